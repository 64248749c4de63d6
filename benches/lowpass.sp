* lowpass: RF left at INP_LP and INN_LP against INP and INN at 30 MHz, the preamp as their load

.param pin_ac=0 ref_ac=0

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias

* PIN AND REFERENCE
* The tap side is fed through the divider and the reference side through the benches' 1 kOhm.
vpin pin_source 0 dc 1.10 ac {pin_ac}
rpin pin_source vmon 10
vreference ref_source 0 dc {vref} ac {ref_ac}
rreference ref_source vref 1k

* NORMAL STATE
rbor bor 0 1k
rkick vdd kick 2k

* CIRCUIT
xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
.include ../build/netlist/divider.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias.spice

* Both sides print rf_left_db, so the row judges each of them.
.control
save v(tap4) v(inp_lp) v(vref) v(inn_lp)

* TAP SIDE
alterparam pin_ac=1
reset
ac lin 1 30meg 30meg
let rf_left_db = db(v(inp_lp) / v(tap4))
let inp_lp_db = rf_left_db
print inp_lp_db rf_left_db

* REFERENCE SIDE
alterparam pin_ac=0
alterparam ref_ac=1
reset
ac lin 1 30meg 30meg
let rf_left_db = db(v(inn_lp) / v(vref))
let inn_lp_db = rf_left_db
print inn_lp_db rf_left_db
.endc
.end
