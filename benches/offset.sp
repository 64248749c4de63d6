* offset: input-referred offset of the comparator alone, slow differential ramp at the preamp's output level

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias

* COMMON MODE
* The preamp's outputs rest on its mirror diode (w=48u l=16u) with half the 6 uA tail, so the same diode
* fed from a 3-unit source on VBP gives their level at the corner.
xhalf_tail cm vbp vdd vdd sg13_hv_pmos w=6u l=4u ng=3 m=1
xdiode cm cm 0 0 sg13_hv_nmos w=48u l=16u ng=6 m=1

* DIFFERENTIAL RAMP
* -20 mV to +20 mV and back at 2 mV/us, each side through the preamp's output resistance
vdiff diff 0 pwl(0 -20m 5u -20m 25u 20m 30u 20m 50u -20m)
ep plus_src cm diff 0 0.5
en minus_src cm diff 0 -0.5
rp plus_src inp 100k
rn minus_src inn 100k

* CIRCUIT
* The output cell is the load, enabled by a high PGOOD, with NBOR on 1 pF as in every testbench.
xcomparator vdd 0 inp inn out vbp vbn comparator
xoutput vdd 0 out vdd nbor bor kick vbp output
cnbor nbor 0 1p
.include ../build/netlist/comparator.spice
.include ../build/netlist/output.spice
.include ../build/netlist/bias.spice

.control
save v(diff) v(out) v(cm) v(vdd)
tran 10n 50u

* CROSSINGS
* OUT rises when INP passes INN. The mean of the rising and falling crossings cancels the decision delay.
let half = vecmax(v(vdd)) / 2
set half = $&half
meas tran cm_v avg v(cm) from=1u to=5u
meas tran rise_at when v(out)=$half rise=1
meas tran fall_at when v(out)=$half fall=1 from=30u
meas tran rise_diff find v(diff) at=rise_at
meas tran fall_diff find v(diff) at=fall_at
let rise_mv = rise_diff * 1e3
let fall_mv = fall_diff * 1e3
let offset_mv = (rise_mv + fall_mv) / 2
print cm_v rise_mv fall_mv offset_mv
.endc

.end
