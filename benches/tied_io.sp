* tied_io: reuvmon_io at trim code 0 with VMON tied to VDD, ramped to 3.3 V, fallen at 2 mV/us to 2.8 V and returned; the corner's vdd is not used
.param code=0

* SOURCES
* VDD, VMON and the TRIM levels are one node:
*   0 to 10 us      ramp from 0 to 3.3 V
*   10 to 40 us     held at 3.3 V
*   40 to 290 us    falls at 2 mV/us to 2.8 V
*   290 to 310 us   held at 2.8 V
*   310 to 560 us   rises at 2 mV/us to 3.3 V
*   560 to 580 us   held at 3.3 V
vsupply supplysrc 0 pwl(0 0 10u 3.3 40u 3.3 290u 2.8 310u 2.8 560u 3.3)
rsupply supplysrc vdd 1
csupply vdd 0 100p
vref refsrc 0 {vref}
rref refsrc vref 1k

* CIRCUIT
xdut vdd 0 vdd vref nbor trim0 trim1 trim2 trim3 trim4 reuvmon_io
.include trim_pins.inc
cload nbor 0 1p
.include ../spice/reuvmon_io.spice

* NBOR AGAINST THE NODE
bhalf nbor_over_half 0 v = v(nbor) - 0.5 * v(vdd)
bdrop nbor_drop 0 v = v(vdd) - v(nbor)

.control
save v(nbor) v(vdd) v(nbor_over_half) v(nbor_drop)
tran 10n 580u 0 100n

let last = length(time) - 1
let high = v(nbor_over_half) gt 0
let edges = high[1,last] - high[0,last - 1]
* A count taken as a mean times a length is rounded, since it can miss an integer by 1e-16.
let rises = floor(mean(edges gt 0.5) * last + 0.5)
let falls = floor(mean(edges lt -0.5) * last + 0.5)

* CHECKPOINTS
* NBOR must stay under 0.4 V on the ramp, be high from 20 us after the ramp until the node falls
* to 2.95 V, be low from 0.5 us after the node falls under 2.85 V until it rises back to 2.85 V,
* and be high from 20 us after the node rises past 2.93 V. Low is under 0.4 V and high within
* 0.4 V of the node. Between those levels either state is right, but NBOR must cross half the node
* exactly three times (release, fall and recovery). A run that stopped short counts one more.
meas tran ramp_peak_v max v(nbor) from=0 to=10u
meas tran over_at when v(vdd)=2.95 fall=1 from=40u
meas tran under_at when v(vdd)=2.85 fall=1 from=40u
meas tran back_at when v(vdd)=2.85 rise=1 from=290u
meas tran recovered_at when v(vdd)=2.93 rise=1 from=290u
let low_from = under_at + 0.5u
let high_from = recovered_at + 20u
meas tran released_drop_v max v(nbor_drop) from=30u to=over_at
meas tran low_max_v max v(nbor) from=low_from to=back_at
meas tran recovered_drop_v max v(nbor_drop) from=high_from to=580u
let stopped_short = time[last] lt 579.99u
let errors = (ramp_peak_v gt 0.4) + (released_drop_v gt 0.4) + (low_max_v gt 0.4) + (recovered_drop_v gt 0.4) + abs(rises - 2) + abs(falls - 1) + stopped_short

* TRIPS ON THE TIED NODE
if rises gt 0
  meas tran release_at when v(nbor_over_half)=0 rise=1
  let release_us = (release_at - 10u) * 1e6
  print release_us
end
if falls gt 0
  meas tran fall_at when v(nbor_over_half)=0 fall=1 from=40u
  meas tran falling_trip_v find v(vdd) at=fall_at
end
if rises gt 1
  meas tran rise_at when v(nbor_over_half)=0 rise=1 from=290u
  meas tran rising_trip_v find v(vdd) at=rise_at
end
print rises falls
set total_errors = $&errors
echo "errors = $total_errors"
.endc
.end
