* tap: the sources, loads and measures that tap.sp (reuvmon) and tap_io.sp (reuvmon_io) share;
* the including deck sets pin_trip and places the divider with its tap on net tap4.
* SUPPLY
vvdd vdd 0 {vdd}

* PIN AND REFERENCE
vpin pin_source 0 dc {pin_trip} ac 1
rpin pin_source vmon 10
vreference ref_source 0 {vref}
rreference ref_source vref 1k

* NORMAL STATE
* BOR is held low and KICK high, as the output cell drives them with the rail good.
rbor bor 0 1k
rkick vdd kick 2k

* LOADS
.include loads.inc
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

