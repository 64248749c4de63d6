* supplydip: NBOR through a fast supply step to the bottom of the supply range and through supply ripple, pin at 1.2 V
.param low=3.0 ripple=0.1 fripple=1meg

* SOURCES
* VDD steps from the corner's value down to low in 100 ns at 30 us and back at 32 us, then carries ripple
* of the given peak from 35 us. At ss_cold the corner's value is already low, so only the ripple acts.
vramp mid 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u {low} 32u {low} 32.1u {vdd})
vripple vddsrc mid sin(0 {ripple} {fripple} 35u)
rdd vddsrc vdd 1
cdd vdd 0 100p
vref refsrc 0 {vref}
rref refsrc vref 1k
vmon monsrc 0 1.2
rmon monsrc vmon 10

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

.tran 5n 45u 0 5n

* CHECKPOINTS
* NBOR must rise before the step and then stay above half of the lowest supply. The count is tied to
* rose_at, so a run in which NBOR never rose prints no count.
.meas tran rose_at when v(nbor)='vdd/2' rise=1 to=30u
.meas tran step_min_v min v(nbor) from=30u to=35u
.meas tran ripple_min_v min v(nbor) from=35u to=45u
.meas tran errors param='(step_min_v < low/2) + (ripple_min_v < (vdd - ripple)/2) + 0 * rose_at'
.end
