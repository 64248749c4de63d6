reuvmon macro tap transfer, probed on the tap4 net of the top cell

* The tap is measured with the rail good (NBOR high, BOR low), the state that the leaf-by-leaf tap bench holds.
* At the trip point itself the macro's operating point would sit on the comparator's edge.
.param pin_good=1.2
xdut vdd 0 vmon vref nbor reuvmon
.include ../spice/reuvmon.spice

* SOURCES
vvdd vdd 0 {vdd}
vreference ref_source 0 {vref}
rreference ref_source vref 1k
vpin pin_source 0 dc {pin_good} ac 1
rpin pin_source vmon 10
cload nbor 0 1p

.control
save vmon xdut.tap4 nbor
op
let ratio_dc = v(xdut.tap4)/v(vmon)
let nbor_dc_v = v(nbor)
print ratio_dc nbor_dc_v

* TAP TRANSFER
* The pass is taken against the pin node, so the source resistance drops out.
ac dec 50 10 1e9
let pass = 100*mag(v(xdut.tap4)/v(vmon))/mag(v(xdut.tap4)[0]/v(vmon)[0])
meas ac pass_pct find pass at=100e6
meas ac pass_min_pct min pass from=10e3 to=1e9
meas ac pass_max_pct max pass from=10e3 to=1e9
.endc

.end
