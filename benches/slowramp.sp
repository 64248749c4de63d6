* slowramp: lowest supply at which NBOR is valid, from a 1 ms supply ramp with the pin held good and bad
.param pin=1.2

* SOURCES
vdd vddsrc 0 pwl(0 0 1m {vdd})
rdd vddsrc vdd 1
cdd vdd 0 100p
vref refsrc 0 {vref}
rref refsrc vref 1k
vmon monsrc 0 {pin}
rmon monsrc vmon 10

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

* NBOR AGAINST HALF THE SUPPLY
bhalf nbor_over_half 0 v = v(nbor) - 0.5 * v(vdd)

.control
save v(nbor) v(vdd) v(nbor_over_half)

* GOOD RAIL
* NBOR is valid once it has risen past half the supply for the last time, and the supply at that
* moment is the figure. The last rise is taken, so that a rise early in the ramp, before the
* devices can hold NBOR low, cannot stand as the figure.
alterparam pin=1.2
reset
tran 100n 1.1m 0 200n
meas tran valid_at when v(nbor_over_half)=0 rise=last
meas tran valid_vdd_v find v(vdd) at=valid_at

* BAD RAIL
* With the pin at 1.0 V NBOR must stay low through the whole ramp.
alterparam pin=1.0
reset
tran 100n 1.1m 0 200n
meas tran bad_max_v max v(nbor)
.endc
.end
