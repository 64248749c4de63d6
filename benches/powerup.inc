* powerup: the sources and measures that powerup.sp (reuvmon) and powerup_io.sp (reuvmon_io) share;
* the including deck sets the pin levels and places the monitor.
* SOURCES
.include rails.inc
vmon monsrc 0 {pin_high}
rmon monsrc vmon 10

* CIRCUIT
cload nbor 0 1p

.tran 10n 40u 0 50n
.meas tran nbor_peak_v max v(nbor) from=0 to=10u
.meas tran rise_at when v(nbor)='vdd/2' rise=1
.meas tran release_us param='(rise_at-10u)*1e6'
.meas tran pgood_at when v(xdut.pgood)='vdd/2' rise=1
.meas tran pgood_us param='pgood_at*1e6'
