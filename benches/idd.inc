* idd: the sources and measures that idd.sp (reuvmon) and idd_io.sp (reuvmon_io) share;
* the including deck sets the pin levels and places the monitor.
* SOURCES
.include rails.inc
vmon monsrc 0 {pin_high}
rmon monsrc vmon 10

* CIRCUIT
cload nbor 0 1p

.tran 10n 60u 0 100n
.meas tran supply_avg avg i(vdd) from=50u to=60u
.meas tran pin_avg avg i(vmon) from=50u to=60u
.meas tran supply_ua param='-1e6*supply_avg'
.meas tran pin_ua param='-1e6*pin_avg'
