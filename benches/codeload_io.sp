* codeload_io: reuvmon_io powering up at trim code 0 and loading the code in code_after 2 us after NBOR first rises, pin at 2.95 V
.param pin=2.95 code_after=15

* SOURCES
.include rails.inc
vmon monsrc 0 {pin}
rmon monsrc vmon 10

* FUSE BLOCK
* The stored code sits on trim0 to trim4 and reaches the pins 2 us after NBOR first rises past half
* the supply. The timer charges at 1 V/us from that rise and holds itself on, so later NBOR edges
* do not move the load. The pins change with a 1 ns edge, as from a 3.3 V gate.
.param code={code_after}
.include trim_pins.inc
btimer 0 timer i = (v(nbor) > {vdd / 2} || v(timer) > 1m) ? 1u : 0
ctimer timer 0 1p
rtimer timer 0 1g
bload load 0 v = min(max((v(timer) - 2) / 0.001, 0), 1)
bpin0 pin0 0 v = v(trim0) * v(load)
bpin1 pin1 0 v = v(trim1) * v(load)
bpin2 pin2 0 v = v(trim2) * v(load)
bpin3 pin3 0 v = v(trim3) * v(load)
bpin4 pin4 0 v = v(trim4) * v(load)

* EXPECTED FINAL STATE
* With +15 the falling trip (about 2.967 V) lies over the pin, so NBOR must end low. With -16 both
* trips lie well under it, so NBOR must stay high. The rule holds for these two codes only.
vexpect expect 0 {code_after < 0 ? 1 : 0}

* CIRCUIT
xdut vdd 0 vmon vref nbor pin0 pin1 pin2 pin3 pin4 reuvmon_io
cload nbor 0 1p
.include ../spice/reuvmon_io.spice

.control
save v(nbor) v(vdd) v(load) v(expect)
tran 10n 50u 0 50n

let last = length(time) - 1
let half = v(vdd)[last] / 2
let expect_high = v(expect)[last]
let high = v(nbor) gt half
let edges = high[1,last] - high[0,last - 1]
let rises = floor(mean(edges gt 0.5) * last + 0.5)
let falls = floor(mean(edges lt -0.5) * last + 0.5)

* ERRORS
* One for no rise, one for each rise after the first, one for NBOR above 0.4 V on the ramp, one for
* an end state more than 0.4 V from its rail, one for each crossing of half the supply from 2 us after
* the load, and one for a run that stopped short. Without a rise there is no load, the settled window
* is empty and the missing rise is the error.
let first_rise_at = vecmin(time[1,last] + (edges lt 0.5) * 1)
let settled = time[1,last] ge (first_rise_at + 4u)
let settled_edges = floor(mean(settled * (abs(edges) gt 0.5)) * last + 0.5)
meas tran ramp_peak_v max v(nbor) from=0 to=10u
let final_v = v(nbor)[last]
let final_wrong = (expect_high gt 0.5) * (final_v lt v(vdd)[last] - 0.4) + (expect_high lt 0.5) * (final_v gt 0.4)
let stopped_short = time[last] lt 49.99u
let errors = (rises eq 0) + (rises gt 1) * (rises - 1) + (ramp_peak_v gt 0.4) + final_wrong + settled_edges + stopped_short

* DIAGNOSTICS
if rises gt 0
  meas tran rise_at when v(nbor)=half rise=1
  meas tran load_at when v(load)=0.5 rise=1
  let rise_us = rise_at * 1e6
  let load_us = load_at * 1e6
  print rise_us load_us
end
print rises falls final_v
set total_errors = $&errors
echo "errors = $total_errors"
.endc
.end
