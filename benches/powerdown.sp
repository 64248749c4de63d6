* powerdown: NBOR on a fast supply fall from the corner's VDD to 0 V, pin at 1.2 V
.param tfall=1u

* SOURCES
* The supply ramps up in 10 us as in rails.inc, holds until NBOR has risen at every corner, then falls in tfall.
vdd vddsrc 0 pwl(0 0 10u {vdd} 35u {vdd} {35u + tfall} 0)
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

* WINDOW
* NBOR is copied out only once the falling supply is under 1.5 V, and is 0 before.
bwindow window 0 v = (time > 35u && v(vdd) < 1.5) ? v(nbor) : 0

.tran 5n 40u 0 5n

* NBOR UP BEFORE THE FALL
.meas tran rose_at when v(nbor)='vdd/2' rise=1 to=35u
.meas tran nbor_before_v find v(nbor) at=34.9u

* NBOR ON THE FALL
* The peak is tied to rose_at, so a run in which NBOR never rose prints no figure.
.meas tran window_max max v(window) from=35u to=40u
.meas tran nbor_peak_v param='window_max + 0 * rose_at'
.meas tran low_vdd_v find v(vdd) when v(nbor)=0.4 fall=last from=35u
.end
