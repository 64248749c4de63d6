* trimstep_io: falling trip of reuvmon_io at every trim code from -16 to +15, in one transient of 32 slots of 42 us

.param slot=42u

* SOURCES
vdd vddsrc 0 {vdd}
rdd vddsrc vdd 1
cdd vdd 0 100p
vref refsrc 0 {vref}
rref refsrc vref 1k
rmon monsrc vmon 10

* PIN
* Each slot lifts the pin in 1 us to 3.02 V, above every code's rising trip, loads the slot's code 1 us later, holds it 5 us
* and ramps down at 6 mV/us to 2.81 V. The code and the ramp are the same in every slot, so the delay of NBOR
* shifts every trip alike and leaves the steps.
bmon monsrc 0 v = time > slot && (time - slot * floor(time / slot)) < 1u ? 2.81 + 0.21 * (time - slot * floor(time / slot)) / 1u :
+ max(2.81, 3.02 - 6e3 * max(0, time - slot * floor(time / slot) - 6u))

* TRIM CODE OF THE SLOT
* code = slot index - 16, loaded 1 us into the slot; the pins follow VDD through 100 ns filters, because a bare
* step on five gates at once stalls the time step
btrimcode codeword 0 v = max(0, floor((time - 1u) / slot)) + 16 - 32 * floor((max(0, floor((time - 1u) / slot)) + 16) / 32)
rtrimcode codeword 0 1meg
btrim0 bit0 0 v = v(vdd) * (floor(v(codeword) + 0.5) - 2 * floor((v(codeword) + 0.5) / 2))
btrim1 bit1 0 v = v(vdd) * (floor((v(codeword) + 0.5) / 2) - 2 * floor((v(codeword) + 0.5) / 4))
btrim2 bit2 0 v = v(vdd) * (floor((v(codeword) + 0.5) / 4) - 2 * floor((v(codeword) + 0.5) / 8))
btrim3 bit3 0 v = v(vdd) * (floor((v(codeword) + 0.5) / 8) - 2 * floor((v(codeword) + 0.5) / 16))
btrim4 bit4 0 v = v(vdd) * (floor((v(codeword) + 0.5) / 16) - 2 * floor((v(codeword) + 0.5) / 32))
rtrim0 bit0 trim0 100k
rtrim1 bit1 trim1 100k
rtrim2 bit2 trim2 100k
rtrim3 bit3 trim3 100k
rtrim4 bit4 trim4 100k
ctrim0 trim0 0 1p
ctrim1 trim1 0 1p
ctrim2 trim2 0 1p
ctrim3 trim3 0 1p
ctrim4 trim4 0 1p

* CIRCUIT
xdut vdd 0 vmon vref nbor trim0 trim1 trim2 trim3 trim4 reuvmon_io
.include ../spice/reuvmon_io.spice
cload nbor 0 1p

.control
save v(vmon) v(nbor) v(vdd) v(codeword)
tran 20n 1.344m 0 50n
let half = v(vdd)[0] / 2
set half = $&half
let trips = vector(32)
let index = 0
while index lt 32
  let start = index * 42u + 6u
  set start = $&start
  meas tran trip find v(vmon) when v(nbor)=$half fall=1 from=$start
  let trips[index] = trip
  let code = index - 16
  let value = trips[index]
  echo "code $&code trip $&value V"
  let index = index + 1
end

* STEPS AND RANGE
let step_min_pct = 1
let step_max_pct = 0
let index = 1
while index lt 32
  let step = 100 * (trips[index] / trips[index - 1] - 1)
  let step_min_pct = min(step_min_pct, step)
  let step_max_pct = max(step_max_pct, step)
  let index = index + 1
end
let range_low_pct = 100 * (trips[0] / trips[16] - 1)
let range_high_pct = 100 * (trips[31] / trips[16] - 1)
let trip_code0_v = trips[16]
print step_min_pct step_max_pct range_low_pct range_high_pct trip_code0_v
.endc
.end
