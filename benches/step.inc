* step: the sources and measures that step.sp (reuvmon) and step_io.sp (reuvmon_io) share;
* the including deck sets the pin levels and places the monitor.
* SOURCES
.include rails.inc
vmon monsrc 0 pwl(0 {pin_high} 40u {pin_high} 40.01u {pin_step_low})
rmon monsrc vmon 10

* CIRCUIT
cload nbor 0 1p

.tran 1n 42u 0 20n
.meas tran nbor_before_v find v(nbor) at=39.9u
.meas tran fall_at when v(nbor)='vdd/2' fall=1 from=40u
.meas tran delay_ns param='(fall_at-40u)*1e9'
.meas tran nbor_after_max_v max v(nbor) from=40.6u to=42u
