* step_io: NBOR delay after a 3.3 V to 2.7 V pin step with a 10 ns edge, reuvmon_io at trim code 0 unless code says otherwise

.param pin_high=3.3 pin_step_low=2.7 code=0
xdut vdd 0 vmon vref nbor trim0 trim1 trim2 trim3 trim4 reuvmon_io
.include trim_pins.inc
.include ../spice/reuvmon_io.spice
.include step.inc
.end
