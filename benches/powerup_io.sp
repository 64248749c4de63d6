* powerup_io: NBOR held low through a 10 us supply ramp with the pin at 3.3 V, and its release, reuvmon_io at trim code 0 unless code says otherwise

.param pin_high=3.3 code=0
xdut vdd 0 vmon vref nbor trim0 trim1 trim2 trim3 trim4 reuvmon_io
.include trim_pins.inc
.include ../spice/reuvmon_io.spice
.include powerup.inc
.end
