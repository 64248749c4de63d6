reuvmon tap transfer, divider loaded by the preamplifier and its filters

.param vdd=3.3 vref=0.6

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias

* PIN AND REFERENCE
vpin pin_source 0 dc 1.10 ac 1
rpin pin_source vmon 10
vreference ref_source 0 {vref}
rreference ref_source vref 1k

* NORMAL STATE
* BOR is held low and KICK high, as the output cell drives them with the rail good.
rbor bor 0 1k
rkick vdd kick 2k

* DIVIDER AND ITS LOADS
xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
* estimated tap line from the divider to the filters and preamp, until the macro is drawn and extracted
xtapline tap4 0 cparasitic C=30f
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
* In signoff/divider.toml these leaves come from their netlists; in signoff/reuvmon.toml signoff supplies its own.
.include ../build/netlist/filters.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice

* Batch ngspice measures only the last of several analyses, so the operating point
* and the sweep run from a control block.
.control
save vmon tap4
op
let ratio_dc = v(tap4)/v(vmon)
print ratio_dc

* TAP TRANSFER
* The pass is taken against the pin node, so the source resistance drops out.
ac dec 50 10 1e9
let pass = 100*mag(v(tap4)/v(vmon))/mag(v(tap4)[0]/v(vmon)[0])
meas ac pass_pct find pass at=100e6
meas ac pass_min_pct min pass from=10e3 to=1e9
meas ac pass_max_pct max pass from=10e3 to=1e9
.endc

.end
