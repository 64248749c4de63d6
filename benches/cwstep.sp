* cwstep: replica loop settling after 0.5 V peak CW at 100 MHz switches on at 1 us

xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 0 cparasitic C=18.7f
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
xbias vdd 0 vbp vbn bias

.param arf=0 vpk=0.5

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 1k
vpeak peakflag 0 {vpk}
rpeak peakflag 0 1meg

* BIAS TEE, CW SWITCHED ON WITH A 50 NS EDGE
vmon dcsrc 0 1.10
lfeed dcsrc vmon 1u
venvelope envelope 0 pwl(0 0 1u 0 1.05u 1)
bcw cwburst 0 v = {arf} * v(envelope) * sin(2 * pi * 100e6 * time)
vcw cwsrc cwburst dc 0 ac 1
rcw cwsrc cwout 50
ccw cwout vmon 10n

* NORMAL STATE HELD
vbor borsrc 0 0
rbor borsrc bor 1k
vkick kicksrc 0 {vdd}
rkick kicksrc kick 1k

.control
save v(vmon) v(outp) v(outn) v(peakflag)

* GAIN
dc vmon 1.09 1.11 0.02
let out = v(outp) - v(outn)
let gain = (out[1] - out[0]) / 0.02
let peak_v = v(peakflag)[0]
set gain = $&gain
set peak_v = $&peak_v

* CW AMPLITUDE FOR THE STATED PEAK AT THE PIN
ac lin 1 100meg 100meg
let cw_amplitude = $peak_v / mag(v(vmon))
print cw_amplitude
set drive = $&cw_amplitude

* CW STEP
alterparam arf=$drive
reset
tran 0.2n 7u
let out = v(outp) - v(outn)
meas tran mean_off avg out from=0.2u to=1u
meas tran mean_final avg out from=6u to=7u
let final_mv = -1000 * (mean_final - mean_off) / $gain

* SHIFT IN 100 NS WINDOWS
* Each window holds ten whole CW periods, so the ripple averages out. With BOR held the comparator
* sits at its threshold and its input kicks leave about 0.6 mV of scatter between windows, so the
* settling band is 1 mV.
let settle_us = 0
let peak_error_mv = 0
let k = 0
while k lt 50
  let t_start = 1u + k * 100n
  let t_stop = t_start + 100n
  set t_start = $&t_start
  set t_stop = $&t_stop
  meas tran window avg out from=$t_start to=$t_stop
  let window_mv = -1000 * (window - mean_off) / $gain
  if abs(window_mv - final_mv) gt abs(peak_error_mv)
    let peak_error_mv = window_mv - final_mv
  end
  if abs(window_mv - final_mv) gt 1
    let settle_us = (k + 1) * 0.1
  end
  let k = k + 1
end
print final_mv peak_error_mv settle_us
.endc
.end
