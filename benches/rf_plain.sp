* rf_plain: the rf bench with the replica loops opened and both degeneration gates at VBS

.param pin_trip=1.10

xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 0 cparasitic C=18.7f
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp vbs ctrln vbs vbs vbp preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
xbias vdd 0 vbp vbn bias

.include rf_drive.inc
.end
