* trip: falling and rising trip point at the pin on a slow ramp

* SOURCES
* The supply ramps up from 0 V, so the run starts from the trivial operating point. With every leaf
* extracted, a run that starts from the held supply's operating point failed to find it on 6 of 90 samples.
.include rails.inc
* 1 mV/us down to 1.0 V and back, once NBOR is up
vmon monsrc 0 pwl(0 1.2 40u 1.2 240u 1.0 260u 1.0 460u 1.2)
rmon monsrc vmon 10

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

.tran 20n 460u 0 100n
.meas tran nbor_start_v find v(nbor) at=39u
.meas tran falling_v find v(vmon) when v(nbor)='vdd/2' fall=1 from=40u
.meas tran rising_v find v(vmon) when v(nbor)='vdd/2' rise=1 from=250u
.meas tran hysteresis_mv param='1000*(rising_v-falling_v)'
.end
