.param arf=0 known=0 bump=0 vpk=0.5 frf=100meg

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {vref + 0.005 * bump}
rref refsrc vref 1k
vknown knownflag 0 {known}
rknown knownflag 0 1meg
vpeak peakflag 0 {vpk}
rpeak peakflag 0 1meg
vfreq freqflag 0 {frf}
rfreq freqflag 0 1meg
vtrip tripflag 0 {pin_trip}
rtrip tripflag 0 1meg

* BIAS TEE
vmon dcsrc 0 {pin_trip}
lfeed dcsrc vmon 1u
vcw cwsrc 0 dc 0 ac 1 sin(0 {arf} {frf} 0 0)
rcw cwsrc cwout 50
ccw cwout vmon 10n

* NORMAL STATE HELD
vbor borsrc 0 0
rbor borsrc bor 1k
vkick kicksrc 0 {vdd}
rkick kicksrc kick 1k

.control
save v(vmon) v(outp) v(outn) v(knownflag) v(peakflag) v(freqflag) v(tripflag)

* GAIN AND LINEAR WINDOW
* the pin swept 1/11 of the trip either side in 100 steps (1.00 to 1.20 V on reuvmon), the gain read 1/110 either side
op
let trip = v(tripflag)
let sweep_low = trip * 10 / 11
let sweep_high = trip * 12 / 11
let sweep_step = trip / 550
let gain_low = trip * 109 / 110
let gain_high = trip * 111 / 110
let gain_span = trip / 55
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high
set sweep_step = $&sweep_step
set gain_low = $&gain_low
set gain_high = $&gain_high
set gain_span = $&gain_span
dc vmon $sweep_low $sweep_high $sweep_step
let out = v(outp) - v(outn)
let slope = deriv(out)
meas dc out_lo find out at=$gain_low
meas dc out_hi find out at=$gain_high
let gain = (out_hi - out_lo) / $gain_span
let known_flag = v(knownflag)[0]
let peak_v = v(peakflag)[0]
let freq = v(freqflag)[0]
let step = 0.05 / freq
if step gt 0.2n
  let step = 0.2n
end
let top = 50
while top lt length(out) - 1
  if abs(slope[top + 1]) lt 0.8 * abs(gain)
    break
  end
  let top = top + 1
end
let bottom = 50
while bottom gt 0
  if abs(slope[bottom - 1]) lt 0.8 * abs(gain)
    break
  end
  let bottom = bottom - 1
end
let window_high = max(out[bottom], out[top])
let window_low = min(out[bottom], out[top])
print gain window_low window_high
set gain = $&gain
set window_low = $&window_low
set window_high = $&window_high
set known_flag = $&known_flag
set peak_v = $&peak_v
set freq = $&freq
set step = $&step

* CW AMPLITUDE FOR THE STATED PEAK AT THE PIN
ac lin 1 $freq $freq
let cw_amplitude = $peak_v / mag(v(vmon))
print cw_amplitude
let drive = cw_amplitude * (1 - $known_flag)
set drive = $&drive

* WITHOUT CW
tran $step 5u
let out = v(outp) - v(outn)
meas tran mean_off avg out from=3u to=5u
set mean_off = $&mean_off

* WITH CW, OR WITH VREF RAISED FOR THE KNOWN ANSWER
alterparam arf=$drive
alterparam bump=$known_flag
reset
tran $step 5u
let out = v(outp) - v(outn)
meas tran mean_on avg out from=3u to=5u
meas tran vmon_max max v(vmon) from=3u to=5u
meas tran vmon_min min v(vmon) from=3u to=5u
let vmon_peak_v = (vmon_max - vmon_min) / 2
print vmon_peak_v

if abs($gain) lt 0.1
  echo "shift withheld: the output does not follow the pin"
else
  if (mean_on le $window_high) & (mean_on ge $window_low) & ($mean_off le $window_high) & ($mean_off ge $window_low)
    let shift_mv = -1000 * (mean_on - $mean_off) / $gain
    print shift_mv
  else
    echo "shift withheld: a mean lies outside the linear window"
  end
end
.endc
