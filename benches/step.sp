* step: NBOR delay after a 1.2 V to 1.0 V pin step with a 10 ns edge

.param pin_high=1.2 pin_step_low=1.0
xdut vdd 0 vmon vref nbor reuvmon
.include ../spice/reuvmon.spice
.include step.inc
.end
