* The divider's loads in the benches that wire the leaves themselves (rf, rf_io, tap, tap_io): the extracted
* tap line, the filters, the preamplifier with its replica loops closed, the comparator and the bias cell.
* The including deck places the divider with its tap on net tap4.
* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 0 cparasitic C=18.7f
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
xbias vdd 0 vbp vbn bias
