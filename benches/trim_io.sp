* trim_io: trim search of reuvmon_io on one sample: the code for the falling trip nearest 2.90 V at 27 C, held for the trimmed trip, the hysteresis and a dip at the corner's temperature

.param code=0

* SOURCES
* Every transient ramps the supply from 1.5 V to the corner's level in 10 us, as the trip bench does, and the
* pin from 0 V to its first level with it, so the I/O divider has no voltage at the operating point, which
* failed on 5 of 30 tt samples with the pin at 3 V. The pin's schedule starts at 30 us, once NBOR is up (at
* most 22 us at the corners).
.include rails.inc
.param vdd_start=1.5
vmon monsrc 0 pwl(0 0 1u 0)
rmon monsrc vmon 10

* CIRCUIT
xdut vdd 0 vmon vref nbor trim0 trim1 trim2 trim3 trim4 reuvmon_io
.include trim_pins.inc
.include ../spice/reuvmon_io.spice
cload nbor 0 1p

* CORNER TEMPERATURE
btemp tempflag 0 v=temper
rtemp tempflag 0 1meg

.control
* Each analysis starts a new plot, so what the search carries over is kept in shell variables.
save v(vmon) v(nbor) v(vdd) v(tempflag)
* The operating point, at the ramp's start, gives the corner's temperature.
op
let corner_temp = v(tempflag)
set corner_temp = $&corner_temp
set target = 2.90
* Trip against code from the unit counts: 645.33 quarter-unit steps make up the whole divider at code 0.
set steps_per_ratio = 645.33
let step_v = $target / $steps_per_ratio
set step_v = $&step_v

* UNTRIMMED TRIP AT 27 C
* 4 mV/us from 2.99 V to 2.81 V, 3 % either side of the target, fast enough for the code estimate
option temp=27
alter @vmon[pwl] = [ 0 0 10u 2.99 32u 2.99 77u 2.81 ]
tran 20n 77u 0 100n
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
meas tran nbor_start_v find v(nbor) at=30u
meas tran untrimmed_v find v(vmon) when v(nbor)=$half fall=1 from=32u
set untrimmed_v = $&untrimmed_v

* CODE FROM THE STEP TABLE
let wanted = floor($steps_per_ratio * ($target / $untrimmed_v - 1) + 0.5)
let wanted = max(-16, min(15, wanted))
set wanted = $&wanted

* CONFIRMING TRANSIENTS AT 27 C
* 1 mV/us through the target, 20 mV either side; a confirmed trip more than half a step off moves the code once
* more, at most twice, until the error changes sign, and the code nearest the target is kept. Each transient holds the pin at 2.98 V, above every
* rising trip, until 32 us, so that NBOR is released before the pin falls.
set best_code = $wanted
set best_error = 1
set tries = 0
while $tries lt 3
  alterparam code=$wanted
  reset
  option temp=27
  alter @vmon[pwl] = [ 0 0 10u 2.98 32u 2.98 34u 2.92 74u 2.88 ]
  tran 20n 74u 0 100n
  meas tran confirm_v find v(vmon) when v(nbor)=$half fall=1 from=34u
  let error = confirm_v - $target
  let turned = ($tries gt 0) & (error * $best_error lt 0)
  let tries = $tries + 1
  set tries = $&tries
  if abs(error) lt abs($best_error)
    set best_error = $&error
    set best_code = $wanted
  end
  if (abs(error) le $step_v / 2) | turned
    break
  end
  let wanted = $wanted - (error gt 0) + (error lt 0)
  if (wanted gt 15) | (wanted lt -16)
    break
  end
  set wanted = $&wanted
end
let code = $best_code
let confirmed_v = $target + $best_error
let tries = $tries
print code confirmed_v tries

* TRIMMED TRIP, HYSTERESIS AND DIP AT THE CORNER'S TEMPERATURE
* One transient: down at 1 mV/us from 25 mV above the target to 25 mV below, up at 3 mV/us to 2.97 V,
* then the pin to 3.3 V and a dip to 2.8 V for 10 us, and back to 2.97 V, the rail's minimum.
alterparam code=$best_code
reset
option temp=$corner_temp
alter @vmon[pwl] = [ 0 0 10u 2.98 32u 2.98 34u 2.925 84u 2.875 87u 2.875 119u 2.97 120u 3.3 125u 3.3 126u 2.8 136u 2.8 137u 2.97 ]
tran 20n 160u 0 100n
meas tran trimmed_v find v(vmon) when v(nbor)=$half fall=1 from=34u
meas tran rising_v find v(vmon) when v(nbor)=$half rise=1 from=84u
let hysteresis_mv = 1000 * (rising_v - trimmed_v)
let trimmed_error_mv = 1000 * (trimmed_v - $target)
print hysteresis_mv trimmed_error_mv
meas tran dip_low_v min v(nbor) from=126u to=137u
meas tran dip_end_v find v(nbor) at=157u
let dip_errors = (dip_low_v gt 0.2 * $half) + (dip_end_v lt 1.8 * $half)
print dip_low_v dip_end_v dip_errors
meas tran dip_release_at when v(nbor)=$half rise=1 from=137u
let dip_release_us = 1e6 * (dip_release_at - 137u)
print dip_release_us
.endc
.end
