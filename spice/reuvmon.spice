* reuvmon top level

.subckt reuvmon VDD VSS VMON VREF NBOR
xdivider VMON tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick VSS divider
* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 VSS cparasitic C=18.7f
xfilters tap4 VREF inp_lp inn_lp ctrlp ctrln gatep gaten VSS filters
xpreamp VDD VSS tap4 VREF inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator VDD VSS outn outp good vbp vbn comparator
xoutput VDD VSS good pgood NBOR bor kick vbp output
xpor VDD VSS pgood_por vbp vbn por
xrefcheck VDD VSS VREF pgood_por pgood vbp vbn refcheck
xbias VDD VSS vbp vbn bias
.ends reuvmon
