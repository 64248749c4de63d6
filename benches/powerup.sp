* powerup: NBOR held low through a 10 us supply ramp with the pin at 1.2 V, and its release

.param pin_high=1.2
xdut vdd 0 vmon vref nbor reuvmon
.include ../spice/reuvmon.spice
.include powerup.inc
.end
