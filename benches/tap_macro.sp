reuvmon macro tap transfer, probed on the tap4 net of the top cell

* The whole IP has no reliable operating point at ss_cold (gmin and source stepping fail), so the transfer
* is measured in a transient: the supply ramps up, the rail is held good at 1.2 V (NBOR high, BOR low, as the
* leaf-by-leaf tap bench holds it), and a 10 mV sine at 100 MHz rides on the pin once NBOR is up.
.param pin_good=1.2 ripple=10m frf=100e6 ton=26u
xdut vdd 0 vmon vref nbor reuvmon
.include ../spice/reuvmon.spice

* SOURCES
.include rails.inc
vpin pin_source 0 sin({pin_good} {ripple} {frf} {ton})
rpin pin_source vmon 10
cload nbor 0 1p

* The step limit holds 20 points a cycle over the whole run, so that the peaks are read to a fraction of
* a percent.
.tran 0.5n {ton + 200n} 0 0.5n

* DC RATIO
.meas tran nbor_v find v(nbor) at={ton - 10n}
* fails, and so voids the run, unless NBOR is up before the sine starts
.meas tran nbor_up_at when v(nbor)='vdd/2' rise=1 to={ton}
.meas tran tap_dc avg v(xdut.tap4) from={ton - 100n} to={ton}
.meas tran vmon_dc avg v(vmon) from={ton - 100n} to={ton}
.meas tran ratio_dc param='tap_dc / vmon_dc'

* TRANSFER AT 100 MHZ
* over the last ten cycles, after ten to settle
.meas tran tap_pp pp v(xdut.tap4) from={ton + 100n} to={ton + 200n}
.meas tran vmon_pp pp v(vmon) from={ton + 100n} to={ton + 200n}
.meas tran pass_pct param='100 * tap_pp / vmon_pp / ratio_dc + 0 * nbor_up_at'
.end
