* burst: 100 MHz bursts of 0.5 V peak, 2 us on and 2 us off, with the pin held below and above the trip
.param low=1.080 high=1.140 run=0 cw=0.5008

* SOURCES
.include rails.inc

* BIAS TEE
vmon dcsrc 0 {low + run * (high - low)}
lfeed dcsrc vmon 1u

* BURSTS
* Three bursts from 35 us with 50 ns edges, 2 us on between the edge midpoints and 2 us off. The
* source amplitude is the rf bench's AC figure for 0.5 V peak at VMON at tt; the measured peak is printed.
venvelope envelope 0 pwl(0 0 34.975u 0 35.025u 1 36.975u 1 37.025u 0
+ 38.975u 0 39.025u 1 40.975u 1 41.025u 0 42.975u 0 43.025u 1 44.975u 1 45.025u 0)
bcw cwsrc 0 v = {cw} * v(envelope) * sin(2 * pi * 100e6 * time)
rcw cwsrc cwout 50
ccw cwout vmon 10n

* CIRCUIT
xdut vdd 0 vmon vref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

.control
save v(nbor) v(vmon) v(vdd) v(dcsrc)

* ERRORS
* Counted as crossings: every crossing of vdd/2 towards the wrong state from 34 us (settled, before
* the first burst) to 49 us (4 us after the last), plus one for a wrong state at either end. NBOR
* must stay low with the pin at the low level and high at the high level. The wrong time is the time
* NBOR spends on the wrong side of vdd/2 over the same window.
set total_errors = 0
foreach run 0 1
  alterparam run=$run
  reset
  * At most 10 ns a step, as in the function bench, whose CW the error control resolves alike at 1 ns.
  tran 5n 49u 0 10n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let last = length(time) - 1
  meas tran start_v find v(nbor) at=34u
  meas tran end_v find v(nbor) at=49u
  if $run eq 0
    let wrong = v(nbor) gt half
    let ends_wrong = (start_v gt half) + (end_v gt half)
  else
    let wrong = v(nbor) lt half
    let ends_wrong = (start_v lt half) + (end_v lt half)
  end
  let inside = (time ge 34u) and (time le 49u)
  let turns = inside[1,last] * ((wrong[1,last] - wrong[0,last - 1]) gt 0.5)
  let run_errors = mean(turns) * length(turns) + ends_wrong
  let wrong_ns = 1e9 * mean(inside[0,last - 1] * wrong[0,last - 1] * (time[1,last] - time[0,last - 1])) * last
  meas tran vmon_max max v(vmon) from=36u to=37u
  meas tran vmon_min min v(vmon) from=36u to=37u
  let vmon_peak_v = (vmon_max - vmon_min) / 2
  let pin_v = v(dcsrc)[last]
  if $run eq 0
    let pin_low_v = pin_v
    let vmon_peak_low_v = vmon_peak_v
    let errors_low = run_errors
    let wrong_low_ns = wrong_ns
    print pin_low_v vmon_peak_low_v errors_low wrong_low_ns
  else
    let pin_high_v = pin_v
    let vmon_peak_high_v = vmon_peak_v
    let errors_high = run_errors
    let wrong_high_ns = wrong_ns
    print pin_high_v vmon_peak_high_v errors_high wrong_high_ns
  end
  set run_errors = $&run_errors
  let total = $total_errors + $run_errors
  set total_errors = $&total
end
echo "errors = $total_errors"
.endc
.end
