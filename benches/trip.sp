* trip: falling and rising trip point at the pin on a slow ramp

* SOURCES
* The supply ramps from 1.5 V, which the run starts from, to the corner's level in 10 us. 1.5 V lies below
* every power-on level, so NBOR is held and released as on a ramp from 0 V, and above the threshold of
* the bias cell's start-up chain, so that its nodes between the pieces are defined. A held supply's
* operating point failed on 6 of 90 samples with every leaf extracted, and a ramp from 0 V stopped on
* 2 of 30 ss_cold samples (failure notes).
.include rails.inc
.param vdd_start=1.5
* Once NBOR is up, a quick step to 1.16 V, then 1 mV/us down to 1.04 V and back up to 1.2 V. The slow
* parts cover falling trips from 1.16 V down to 1.05 V and rising trips up to 1.19 V, beyond the rows' limits.
vmon monsrc 0 pwl(0 1.2 40u 1.2 42u 1.16 162u 1.04 167u 1.04 327u 1.2)
rmon monsrc vmon 10

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

.tran 20n 327u 0 100n
.meas tran nbor_start_v find v(nbor) at=39u
.meas tran falling_v find v(vmon) when v(nbor)='vdd/2' fall=1 from=40u
.meas tran rising_v find v(vmon) when v(nbor)='vdd/2' rise=1 from=162u
.meas tran hysteresis_mv param='1000*(rising_v-falling_v)'
.end
