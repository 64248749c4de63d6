* loop: replica loop stability by Tian probes at CTRL, and the CTRL excursion under 1 V peak CW at 30 MHz

.param vp_ac=0 ip_ac=0 vn_ac=0 in_ac=0 cw_ac=0 arf=0

* SUPPLY, REFERENCE AND PIN
vdd vdd 0 {vdd}
vref refsrc 0 {vref}
rref refsrc vref 1k
vmon dcsrc 0 1.10
lfeed dcsrc vmon 1u
vcw cwsrc 0 dc 0 ac {cw_ac} sin(0 {arf} 30meg 0 0)
rcw cwsrc cwout 50
ccw cwout vmon 10n
vbor borsrc 0 0
rbor borsrc bor 1k
vkick kicksrc 0 {vdd}
rkick kicksrc kick 1k

* CIRCUIT
xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 0 cparasitic C=18.7f
xfilters tap4 vref inp_lp inn_lp ctrlp_gate ctrln_gate gatep gaten 0 filters
xpreamp vdd 0 tap4 vref inp_lp inn_lp outp outn ctrlp gatep ctrln gaten vbs vbp preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
xbias vdd 0 vbp vbn bias
.include ../build/netlist/divider.spice
.include ../build/netlist/filters.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice

* TIAN PROBES ON THE WIRES FROM CTRL TO THE GATE FILTERS
vprobep ctrlp ctrlp_gate dc 0 ac {vp_ac}
iprobep 0 ctrlp_gate dc 0 ac {ip_ac}
vproben ctrln ctrln_gate dc 0 ac {vn_ac}
iproben 0 ctrln_gate dc 0 ac {in_ac}

.control
save v(ctrlp) v(ctrlp_gate) v(ctrln) v(ctrln_gate) i(vprobep) i(vproben) v(gatep) v(gaten) v(vmon)

* TAP LOOP
alterparam vp_ac=1
reset
ac dec 20 1k 1g
let tv = -v(ctrlp) / v(ctrlp_gate)
set voltage_plot = $curplot
alterparam vp_ac=0
alterparam ip_ac=1
reset
ac dec 20 1k 1g
let ti = -i(vprobep) / (1 + i(vprobep))
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac fu_tap when loop_mag=1 fall=1
meas ac phase_tap find loop_phase when loop_mag=1 fall=1
meas ac dc_gain_tap find loop_mag at=1k
let fu_tap_mhz = fu_tap / 1e6
let pm_tap_deg = 180 + phase_tap
print fu_tap_mhz pm_tap_deg dc_gain_tap

* REFERENCE LOOP
alterparam ip_ac=0
alterparam vn_ac=1
reset
ac dec 20 1k 1g
let tv = -v(ctrln) / v(ctrln_gate)
set voltage_plot = $curplot
alterparam vn_ac=0
alterparam in_ac=1
reset
ac dec 20 1k 1g
let ti = -i(vproben) / (1 + i(vproben))
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac fu_ref when loop_mag=1 fall=1
meas ac phase_ref find loop_phase when loop_mag=1 fall=1
meas ac dc_gain_ref find loop_mag at=1k
let fu_ref_mhz = fu_ref / 1e6
let pm_ref_deg = 180 + phase_ref
print fu_ref_mhz pm_ref_deg dc_gain_ref

* CW AMPLITUDE FOR 1 V PEAK AT THE PIN
alterparam in_ac=0
alterparam cw_ac=1
reset
ac lin 1 30meg 30meg
let cw_amplitude = 1.0 / mag(v(vmon))
print cw_amplitude
set drive = $&cw_amplitude

* CTRL EXCURSION UNDER 1 V PEAK AT 30 MHZ
alterparam cw_ac=0
alterparam arf=$drive
reset
tran 0.5n 5u
meas tran vmon_max max v(vmon) from=4u to=5u
meas tran vmon_min min v(vmon) from=4u to=5u
meas tran ctrl_max_v max v(ctrlp) from=3u to=5u
meas tran ctrl_min_v min v(ctrlp) from=3u to=5u
meas tran gate_pp pp v(gatep) from=4u to=5u
let vmon_peak_v = (vmon_max - vmon_min) / 2
let gate_ripple_mv = 1000 * gate_pp
print vmon_peak_v gate_ripple_mv
.endc
.end
