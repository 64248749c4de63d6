* reuvmon_io top level: the trimmed variant for the 3.3 V I/O rail, every leaf of reuvmon but the divider

.subckt reuvmon_io VDD VSS VMON VREF NBOR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xdivider VMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bor kick VDD vbn VSS tap divider_io
* tap line as extracted in the reuvmon macro (python3 -m model.tapline), which has the same leaves around the tap
xtapline tap VSS cparasitic C=18.7f
xfilters tap VREF inp_lp inn_lp ctrlp ctrln gatep gaten VSS filters
xpreamp VDD VSS tap VREF inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator VDD VSS outn outp good vbp vbn comparator
xoutput VDD VSS good pgood NBOR bor kick vbp output
xpor VDD VSS pgood_por vbp vbn por
xrefcheck VDD VSS VREF pgood_por pgood vbp vbn refcheck
xbias VDD VSS vbp vbn bias
.ends reuvmon_io
