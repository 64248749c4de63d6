* function: power-up, CW near the trip, droop and recovery, counted against the expected NBOR states

* SOURCES
.include rails.inc

* PIN: 1.12 V under CW, 1.08 V under CW, droop to 1.0 V, recovery, then a slow fall through the trip
vbase base 0 pwl(0 1.2 40u 1.2 45u 1.12 53u 1.12 54u 1.08 60u 1.08 60.5u 1.2 64u 1.2 64.01u 1.0 67u 1.0 67.01u 1.2
+ 70u 1.2 71u 1.12 74u 1.09 77u 1.09 78u 1.2)

* QUICK RETURN
* About 40 ns after NBOR falls on the slow fall, the pin returns to 1.118 V within 20 ns, before the
* resistive hysteresis has settled, and holds there until 77 us, where the pin starts its rise. The
* latch node fell times the return from the NBOR edge itself.
bfell 0 fell i = (v(nbor) < {vdd/2} && time > 72e-6 && v(fell) < 1) ? 10e-6 : 0
cfell fell 0 1p
rfell fell 0 1g
bmon monsrc 0 v = v(base) + 0.028 * min(max((v(fell) - 0.4) * 5, 0), 1) * (time < 77e-6 ? 1 : 0)
lfeed monsrc vmon 1u

* KICK CHECK
* The NBOR rise delay would hide a short false 'good' on the quick return, so the comparator's
* own decision is watched too: once the latch has set, the kick network must have moved the tap
* by the hysteresis step, and the comparator must stay at 'bad' until the pin rises again at 77 us.
bkickwin kickwin 0 v = v(xdut.good) * (v(fell) > 0.4 ? 1 : 0)

* CW, 0.5 V peak at 100 MHz, raised over 2 us as immunity tests step their power
venvelope envelope 0 pwl(0 0 46u 0 48u 0.5 57u 0.5 58u 0)
bcw cwsrc 0 v = v(envelope) * sin(2 * pi * 100e6 * time)
rcw cwsrc cwout 50
ccw cwout vmon 10n

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

* The error control resolves the CW: with steps of at most 1 ns, the extracted IP at tt gave the same
* checkpoints and CW peak to five digits in 1.4 times the time of this 10 ns bound.
.tran 5n 81u 0 10n

* CHECKPOINTS
.meas tran powered_min_v min v(nbor) from=35u to=40u
.meas tran cw_high_min_v min v(nbor) from=46u to=53u
.meas tran cw_low_max_v max v(nbor) from=55u to=57u
.meas tran recovered_min_v min v(nbor) from=62u to=64u
.meas tran droop_max_v max v(nbor) from=65u to=67u
.meas tran released_min_v min v(nbor) from=68.5u to=70u
.meas tran quick_fall_at when v(nbor)='vdd/2' fall=1 from=72u
.meas tran quick_return_max_v max v(nbor) from=74u to=77u
.meas tran quick_return_good_max_v max v(kickwin) from=72u to=77u
.meas tran final_min_v min v(nbor) from=80u to=81u
.meas tran vmon_cw_max max v(vmon) from=50u to=53u
.meas tran vmon_cw_min min v(vmon) from=50u to=53u
.meas tran vmon_peak_v param='(vmon_cw_max-vmon_cw_min)/2'
.meas tran errors param='(powered_min_v < vdd/2) + (cw_high_min_v < vdd/2) + (cw_low_max_v > vdd/2) + (recovered_min_v < vdd/2) + (droop_max_v > vdd/2) + (released_min_v < vdd/2) + (quick_return_max_v > vdd/2) + (quick_return_good_max_v > vdd/2) + (final_min_v < vdd/2)'
.end
