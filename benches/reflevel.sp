* reflevel: VREF level of the reference check, read by DC sweeps at the corner's supply and at both ends of the supply range

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias

* REFERENCE
vreference refsrc 0 0.6
rreference refsrc vref 1k

* CHECK
* POR_GOOD is held high, so PGOOD follows the check alone.
xcheck vdd 0 vref vdd pgood vbp vbn refcheck
cpgood pgood 0 10f
.include ../build/netlist/refcheck.spice
.include ../build/netlist/bias.spice

.control
save v(vdd) v(vref) v(refsrc) v(pgood) v(vbn)

* SINK AND BIAS AT THE CORNER
op
let sink_ua = (v(refsrc) - v(vref)) * 1e3
let vbn_v = v(vbn)
print sink_ua vbn_v

* LEVEL AT THE CORNER'S SUPPLY, 3.0 V AND 3.6 V
* A DC sweep has no filter to follow, so the level is the static one. Each sweep is a new plot,
* so every level is kept in a variable.
let corner_vdd = v(vdd)
let half = corner_vdd / 2
set half = $&half
dc vreference 0.30 0.70 0.5m
meas dc level_corner_v find v(vref) when v(pgood)=$half rise=1
set level_corner = $&level_corner_v
alter vvdd dc=3.0
dc vreference 0.30 0.70 0.5m
meas dc level_3v0_v find v(vref) when v(pgood)=1.5 rise=1
set level_3v0 = $&level_3v0_v
alter vvdd dc=3.6
dc vreference 0.30 0.70 0.5m
meas dc level_3v6_v find v(vref) when v(pgood)=1.8 rise=1
set level_3v6 = $&level_3v6_v

compose levels values $level_corner $level_3v0 $level_3v6
let level_v = vecmax(levels)
let level_low_v = vecmin(levels)
print level_v level_low_v
.endc

.end
