* idd: supply current with the pin at 1.2 V

.param pin_high=1.2
xdut vdd 0 vmon vref nbor reuvmon
.include ../spice/reuvmon.spice
.include idd.inc
.end
