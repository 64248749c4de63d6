# reuvmon brown-out monitor

reuvmon watches a 1.2 V core rail at VMON and pulls NBOR low when the rail falls below 1.10 V. NBOR rises again above about 1.13 V. It runs from a 3.0 to 3.6 V supply over -40 to 125 C on IHP SG13G2 and uses sg13_hv devices only. The threshold is set by a compensated 6/11 divider and the external 0.600 V reference at VREF.

Conducted RF on the rail reaches the input pair almost undivided, because the divider is flat with frequency. Each input device of the PMOS preamplifier has a triode PMOS in its source, and a replica loop holds that branch's baseband current while RF is present. With 0.5 V peak of CW at the pin the falling trip moves by well under a millivolt, where a plain pair of the same size moves by 15 to 34 mV.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | |
| VMON | input | the monitored rail, about 240 kOhm to VSS (5.0 uA at 1.2 V) |
| VREF | input | 0.600 V reference, from a source of at most 1 kOhm. The IP sinks 0.23 to 0.49 uA from it. |
| NBOR | output | low during brown-out, during power-up and while VREF is below the reference check's level, CMOS to VDD |

## Operating conditions

| parameter | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| VREF | 0.600 V through at most 1 kOhm, settled before the power-on hold releases NBOR |
| NBOR load | 1 pF in every testbench |
| lowest VDD at which NBOR reports a good rail, 1 ms supply ramp | 2.41 V (tt), 2.64 V (ss_cold), 2.15 V (ff_hot) |

Below these supply levels the power-on hold keeps NBOR low, which is the safe state, so NBOR is valid through the whole ramp. With the pin at 1.0 V NBOR stays below 11 mV through the whole 1 ms ramp at all three corners. These figures are from the slowramp bench (`make datasheet` on commit f80c3f1, with the preamp, divider and filters extracted and the other leaves as schematics).

## Operation

The comparator's decision passes a Schmitt trigger and a rise delay to NBOR of 0.70 us at tt, 0.73 us at ss_cold and 0.75 us at ff_hot, measured from the comparator's good decision to NBOR on the return from the droop of the function bench (its decks from `signoff sim` on commit 1a3fdf6, run again with these measures added, schematic with the extracted preamp, divider and filters). A falling decision reaches NBOR at once, so a droop is reported within the step response below. A 'good' decision must persist through the delay, so a short false 'good' at the onset of an RF burst never reaches NBOR. NBOR switches a segment of the divider for about 30 mV of hysteresis, and a small capacitor from a buffered copy of NBOR moves the tap by the same step as NBOR switches.

The power-on hold keeps NBOR low until VDD passes about 2.4 V and a hold timer has run out. The reference check keeps NBOR low while VREF is below 0.135 of VDD, and passes only after VREF has stayed above it for about 1 us. The check's level is 0.40 V at 3.0 V and 0.49 V at 3.6 V, so a 0.600 V reference keeps at least 96 mV above it at 3 sigma of mismatch at every corner and supply (reflevel row in the results below). A floating VREF is pulled below the check by the internal sink within 0.28 to 0.97 us (refpass bench, `signoff sim signoff/reuvmon.toml refpass` at the three corners on commit ea4307e, extracted preamp, other cells schematic). The trip follows VREF, and the check catches only a VREF below its level, so VREF must therefore reach 0.600 V before the power-on hold releases NBOR, or rise from the check's level to 0.600 V within the check's pass delay, which is 0.91 us at its shortest (ff_hot, refpass bench of the same runs). A VREF that rises more slowly lowers the trip with it, and NBOR can then report a good rail while the rail is in brown-out.

## Power-down

When the supply falls by about a volt within a few microseconds, NBOR goes low while the output stage still has supply to drive it. A 0.6 pF capacitor in the output cell holds the supply of the moment (HELD) and follows slow moves of VDD through a long PMOS. Once VDD is about a volt under HELD, a small PMOS with its gate on VDD clears the rise-delay node, and NBOR falls. On falls from the corner's supply to 0 V in 1 us and in 3.3 us, NBOR goes under 0.4 V at VDD 2.27 V (tt), 1.87 to 1.89 V (ss_cold) and 2.67 to 2.68 V (ff_hot) (powerdown bench, `signoff sim` on commit 1a3fdf6, extracted preamp, divider and filters with the other cells as schematics). A step from 3.6 V to 3.0 V in 100 ns and 0.1 V peak of 1 MHz ripple on the supply do not fire the path (supplydip bench). A slower fall is followed by HELD, and the power-on hold then takes NBOR low as VDD passes its level.

Every internal node of the output cell stays within the rails. The rise-delay node TIMER is charged by a long PMOS with its gate on VSS, so no TRIGGER edge couples into it, and over the function sequence it stays between -14 mV and VDD + 2 mV at the three corners (function decks of the same commit and netlists, run again with these measures added). HELD is charged from VDD only, so it never rises above the highest supply that it has seen, and over the function sequence at ff_hot it stays within 1.4 mV of VDD. No gate or junction of the cell sees more than the supply range.

## Results

All figures below are from `signoff run signoff/reuvmon.toml` in the CI run of commit 2f8ec10 on a clean clone, which ended in SIGNOFF PASS, with all nine leaves extracted (capacitance only) and the 18.7 fF tap line ("extracted" below). The model rows are from the model bench in the same run, whose parameters come from block simulations at each corner on the same netlists.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 samples (V) | 1.07 to 1.13 | 1.0808 to 1.1149 | 1.0814 to 1.1144 | 1.0807 to 1.1152 | extracted |
| hysteresis (mV) | 20 to 40 | 31.5 | 31.9 | 30.6 | extracted |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | +0.26 | +0.34 | +0.15 | extracted |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 100.2 | 101.3 | 98.6 | extracted |
| worst trip shift, 30 MHz to 1 GHz at 0.5 V peak (mV) | -15 to 15 | -0.60 | -0.53 | -0.60 | model |
| model minus extracted, 100 MHz shift (mV) | -3 to 3 | -0.08 |  |  | model and extracted |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +0.76 | +0.89 | +0.63 | model |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.07 | +1.19 | +0.72 | extracted |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 188 | 261 | 127 | extracted |
| highest NBOR on a 10 us supply ramp (mV) | at most 400 | 5.4 | 6.8 | 4.4 | extracted |
| NBOR release after the ramp (us) | at most 20 | 6.8 | 12.1 | 2.0 | extracted |
| highest NBOR once VDD is under 1.5 V, 1 us and 3.3 us falls (V) | at most 0.4 | 0 | 0 | 0 | extracted |
| supply current, pin at 1.2 V (uA) | at most 40 | 28.8 |  |  | extracted |
| wrong NBOR states, function sequence | 0 | 0 | 0 | 0 | extracted |
| wrong NBOR states, supply step to 3.0 V and 1 MHz ripple | 0 | 0 | 0 | 0 | extracted |
| replica loop phase margin, tap side (deg) | at least 45 | 65.0 | 64.6 | 65.1 | extracted |
| replica loop phase margin, reference side (deg) | at least 45 | 64.0 | 63.6 | 63.8 | extracted |
| bias settled from the ramp start (us) | at most 15 | 7.0 | 10.8 | 6.7 | extracted |
| wrong NBOR states with a lost, floating or returning VREF | 0 | 0 | 0 | 0 | extracted |
| reference check level, highest of three supplies, mean and 3 sigma of 30 samples (V) | at most 0.55 | 0.473 to 0.499 | 0.473 to 0.499 | 0.473 to 0.499 | extracted |
| wrong NBOR states under 100 MHz bursts, stretch | 0 | 0 | 0 | 0 | extracted |
| plain-pair shift at 100 MHz, model over extracted | 0.9 to 1.1 | 0.904 |  |  | model and extracted |

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs). The supply current is bounded at tt only. At the crossing with fast devices, 125 C, 3.0 V and strong passives it reaches 43.0 uA (`doc/crossings.md`).

![falling trip and hysteresis against temperature](trip_temperature.png)

The trip against temperature is nominal (no mismatch), from the trip bench at each corner's supply and process at -40, 27 and 125 C (`make datasheet` on commit f80c3f1, with the preamp, divider and filters extracted and the other leaves as schematics). The falling trip stays within 1.0986 to 1.0989 V and the hysteresis within 30.5 to 31.9 mV.

![NBOR after a pin step](step.png)

![power-up](powerup.png)

The step and power-up waveforms are the step and powerup benches at tt, run again by `python3 -m model.plots` from the folders of the same `make datasheet`.

## RF immunity

![trip shift against CW frequency](rf_frequency.png)

![trip shift against CW level](rf_level.png)

The lines are the model from `make datasheet` on commit f80c3f1 (preamp, divider and filters extracted, the other leaves as schematics), and the points are the rf bench from `doc/rf_sweep.md`, which was run on commit 48fd345 with the preamp extracted and the divider and filters as schematics with estimated wire loads. The sweep was not run again on the drawn divider and filters. Across the band at 0.5 V peak the model and those points differ by less than 0.09 mV. In the results run, where both sit on the same extracted netlists, the model reads +0.18 mV at 100 MHz and 0.5 V peak against +0.20 mV on the transistors at tt, and +0.76 mV against +1.09 mV at 1 V peak. That largest gap, at 1 V peak, comes from the model's linear swings, which leave out the harmonics at the source nodes.

For comparison with a plain pair, the rf bench was run at 100 MHz and 0.5 V peak with the replica loops opened and both degeneration gates on the fixed bias VBS:

| corner | loops closed (mV) | plain pair (mV) | plain pair, model (mV) | source |
|---|---|---|---|---|
| tt | +0.26 | -24.39 | -22.04 | extracted, model |
| ss_cold | +0.34 | -34.21 | -29.46 | extracted (plain pair: extracted preamp only), model |
| ff_hot | +0.15 | -15.63 | -14.96 | extracted, model |

The closed-loop figures are from the results run above. The plain-pair transistor figures at tt and ff_hot are from the model bench of that run, and at ss_cold from `signoff sim signoff/reuvmon.toml rf_plain --corner ss_cold` on commit ef90963, with the preamp extracted and the divider and filters as schematics. The plain-pair model reads about 5 mV low at ss_cold. Its linear swings leave out the harmonics at the source nodes, and those grow where the plain pair rectifies most. The closed-loop design does not rely on this figure, because the loops remove what the replica sees.

## Threshold and noise

The model places the nominal falling trip at 1.1002 V at tt and ss_cold and 1.1007 V at ff_hot, with 29.0, 29.0 and 28.1 mV of hysteresis, from the divider ratio (6/11 in the normal state, 0.5315 in reset) and the offsets of the preamp and comparator. The trip bench reads 1.0986 to 1.0989 V nominal on the transistors. The model leaves out the reference check, whose 0.23 to 0.49 uA sink through the bench's 1 kOhm lowers VREF and so the trip by about 0.5 mV at the pin.

Trip noise is an estimate from .noise, which the model bench prints at each corner (trip_noise_uv): the noise of the preamp and comparator, input-referred at the pin with the pin at the comparator's switching point, over the comparator's bandwidth. No figure is given here, because the model bench's printout of the results run was not kept; the model notes say why earlier figures are withdrawn too.

## Mismatch and crossings

The falling trip with 3 sigma of mismatch is in the results table (30 samples a corner, sigma 5.4 to 5.6 mV). On the schematic divider a 300-sample run at tt gave falling trips from 1.0864 to 1.1118 V with a sigma of 4.95 mV, and ten mismatch samples of the rf bench gave +0.03 to +0.42 mV at tt and +0.09 to +0.26 mV at ff_hot (`doc/mismatch.md`). Those runs were made before the reference check was added and before the divider and filters were drawn, and were not run again.

Every bench was run once more at four crossings of the corners (`make crossings` on commit f80c3f1, `doc/crossings.md`, with the preamp, divider and filters extracted), and every row holds there except the supply current, which the specification bounds at tt only and which reaches 43.0 uA with fast devices, 125 C, 3.0 V and strong passives. The reference check's nominal level stays at 0.485 to 0.486 V at 3.6 V, and on a 1 us or 3.3 us supply fall NBOR goes under 0.4 V at VDD 1.87 to 2.47 V. The first run of the crossings, on commit 1722e08, counted one wrong NBOR state in the function sequence with fast devices, 125 C, 3.0 V and weak passives, where NBOR was released 1.57 us after the rail recovered. A smaller rise-delay capacitor mended it (`doc/failures.md`).

## Layout

reuvmon is delivered as one hard macro of 404.6 x 344.1 um (139200 um2), with the LEF abstract `lef/reuvmon.lef`. It passes DRC and LVS as a whole, and the step and tap rows hold on its own extraction at every corner (CI run of commit 2f8ec10, extracted layout).

![reuvmon macro layout](reuvmon_layout.png)

| pin | layer | edge |
|---|---|---|
| VDD | TopMetal2 | left |
| VSS | TopMetal2 | right |
| VMON | TopMetal2 | top |
| VREF | Metal3 | left |
| NBOR | Metal4 | bottom |

| row on the macro | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 196 | 274 | 134 |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 99.9 | 101.5 | 98.4 |

Every metal below TopMetal2 is blocked over the whole outline in the LEF, and TopMetal2 where it is drawn. A p+ ring on VSS surrounds the leaves. The tap line between the divider, the filters and the preamp extracts at 18.7 fF, and the results above carry that value. Every leaf is drawn by its own Magic Tcl script in `layout/` and passes DRC and LVS in its own configuration, and every row of the results above simulates all leaves extracted (capacitance only). The README lists each leaf's area, matching and own row.

![preamp layout](preamp_layout.png)

The preamp and its replicas take 39051 um2, with the six input devices and the six degeneration devices in common-centroid rows with dummies.

![divider layout](divider_layout.png)

The divider takes 14565 um2. Its 96 rhigh units of one width stand in six rows of sixteen, with R_T, R_B, R_H and the trim ladder interleaved and a dummy at each end of a row. C_T and C_B stand beside the array, with their bottom plates on VMON and VSS. The extracted tap carries 30.0 fF (22.3 fF of it to VSS) and VMON 38.7 fF, from the divider's netlist in the results run above.

![filters layout](filters_layout.png)

The filters take 5997 um2. The tap and reference halves are mirror images: R_LP as 13 rppd segments of 30 um and R_G as 10 of 29 um, each with its MIM next to it. INP_LP and INN_LP extract at 4.82 fF each (3.96 fF to VSS), and GATEP and GATEN at 6.10 fF each, from the same run.

## reuvmon_io, the trimmed variant for the 3.3 V I/O rail

reuvmon_io watches a 3.3 V I/O rail at VMON and pulls NBOR low when the rail falls below 2.90 V, with about 30 mV of hysteresis. It uses every leaf of reuvmon but the divider. divider_io brings 2.90 V to the same 0.600 V tap (ratio 0.2066 at code 0), so the preamplifier, the comparator and everything after them work as in reuvmon. The falling trip is trimmed by a static five-bit code, so that every trimmed part trips within 0.5 % of 2.90 V and releases below the rail's 2.97 V minimum. VMON may be a rail of its own or VDD itself.

### Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, or VMON itself |
| VSS | ground | |
| VMON | input | the monitored I/O rail, about 590 kOhm to VSS (5.6 uA at 3.3 V and tt, which adds to the supply current when VMON is VDD) |
| VREF | input | 0.600 V reference, as on reuvmon |
| NBOR | output | low during brown-out, during power-up and while VREF is below the reference check's level, CMOS to VDD |
| TRIM0 to TRIM4 | input | trim code at VDD levels, two's complement from -16 (10000) to +15 (01111), TRIM4 the sign. Each pin has a pull-down of about 0.09 uA (tt, 3.3 V), so a floating pin reads 0. |

The code must be valid before NBOR first rises, and must not be cleared by NBOR. A fuse or OTP block that reads 00000 until the chip leaves reset is allowed, because 00000 is the untrimmed nominal and a working code. The IP holds no state of its own, so the code is read continuously. A register on the 1.2 V core rail must not hold it, since that rail is the one that browns out.

### Trim

Each bit switches a binary-weighted segment of rhigh units directly above the tap. Bits 0 to 3 add their segment when set. Bit 4 shorts a segment of 16 steps when set, which gives the two's complement. Each code step raises the falling trip by about 0.155 % (4.5 mV). The switches are sg13_hv NMOS of 49 Ohm at ff_hot with VDD at 2.9 V, under a tenth of a step. Their gates are driven through long-channel inverters of about 0.5 MOhm, so above a few MHz each gate follows its channel and the switch does not load the tap.

Production trims at one temperature. For each part, the untrimmed trip is measured at 27 C, the code that puts the falling trip nearest 2.90 V is read from the step of about 0.155 % a code, and a confirming measurement moves the code by one where the trip is more than half a step off. The trim_io bench does exactly that on each mismatch sample, then holds the code and measures the trip at the corner's temperature.

### Operating conditions

| parameter | value |
|---|---|
| supply | 3.0 to 3.6 V, or VMON tied to VDD |
| temperature | -40 to 125 C |
| VMON | up to 3.6 V, with up to 1.0 V peak of conducted RF when VMON is separate from VDD |
| VREF | as on reuvmon: 0.600 V through at most 1 kOhm, settled before the power-on hold releases NBOR |
| NBOR load | 1 pF in every testbench |

### Results

The figures are from `signoff run signoff/reuvmon_io.toml` in the CI run of commit 2f8ec10 on a clean clone, which ended in SIGNOFF PASS, with all eight leaves of reuvmon_io extracted (capacitance only) and the 18.7 fF tap line ("extracted").

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| trimmed falling trip, mean and 3 sigma of 30 samples (V) | 2.8855 to 2.9145 | 2.8967 to 2.9041 | 2.8962 to 2.9050 | 2.8964 to 2.9054 | extracted |
| untrimmed falling trip at 27 C, mean and 3 sigma of 30 samples (V) | 2.842 to 2.958 | 2.8608 to 2.9304 | 2.8608 to 2.9299 | 2.8608 to 2.9311 | extracted |
| trim step, smallest and largest (% of the trip) | 0.134 to 0.2 | 0.149 to 0.164 |  | 0.144 to 0.180 | extracted |
| trim range, code -16 and +15 against code 0 (%) | beyond -2 and +2 | -2.48, +2.32 |  | -2.47, +2.29 | extracted |
| hysteresis, nominal sample, trimmed (mV) | 20 to 40 | 29.0 | 29.7 | 28.0 | extracted |
| dip to 2.8 V and return to 2.97 V, wrong NBOR states in 30 trimmed samples | 0 | 0 | 0 | 0 | extracted |
| NBOR release after the return to 2.97 V (us) | at most 20 | 0.85 to 0.91 | 0.95 to 1.03 | 0.85 to 0.90 | extracted |
| code loaded 2 us after NBOR first rises, +15 and -16, wrong NBOR states | 0 | 0 | 0 | 0 | extracted |
| trip shift, 1.0 V peak CW at 100 MHz (mV) | -10 to 10 | +0.39 | +0.65 | +0.26 | extracted |
| trip shift, 2.0 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +2.01 | +2.82 | +1.17 | extracted |
| trip shift, worst of 30 MHz to 1 GHz at 1.0 V peak (mV) | -15 to 15 | -1.02 | -0.90 | -1.03 | model |
| trip shift, 2.0 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.32 | +1.48 | +1.09 | model |
| tap transfer at 100 MHz, codes -16, 0, +15 (% of DC ratio) | at least 95 | 103.2, 106.5, 111.3 | 104.3, 107.6, 112.5 | 101.7, 105.0, 109.8 | extracted |
| NBOR delay after a 3.3 V to 2.7 V step (ns) | at most 500 | 320 | 495 | 198 | extracted |
| highest NBOR on the 10 us supply ramp, pin at 3.3 V (mV) | at most 400 | 5.2 | 6.6 | 4.3 | extracted |
| NBOR release after the ramp (us) | at most 20 | 6.8 | 12.1 | 2.0 | extracted |
| supply current, pin at 3.3 V (uA) | at most 40 | 28.8 |  |  | extracted |

Trim is what holds the trip. The untrimmed trip spreads with a sigma of 11.6 mV at tt (0.40 %), and 30 trimmed samples keep a sigma of 1.23 mV, most of it the half-step quantisation. Codes from -5 to +7 were chosen at every corner, and the trimmed sigma is 1.48 mV at ss_cold and 1.51 mV at ff_hot, where the code found at 27 C holds at -40 and 125 C. The model places the nominal trip at code 0 at 2.905 V with 23.0 mV of hysteresis from its DC sweeps. The trip benches read 28.0 to 29.7 mV, and reuvmon shows the same gap (`doc/model.md`).

The tap is overcompensated to about 107 % at code 0, because the switch gates load the tap between the divider's resistive corner and the pole of their drivers, so the transfer sags to 88 to 98 % between about 0.1 and 3 MHz. The extra overshoot keeps the step response at ss_cold under 500 ns, where the preamplifier has to recover from 82 mV above the reference.

With VMON tied to VDD, the node ramped from 0 to 3.3 V, taken down through the trip to 2.8 V at 2 mV/us and returned, NBOR has no wrong state at any corner (tied_io bench in the same run).

Falling trip against the trim code at tt (trimstep_io bench, same run as the table):

| code | trip (V) | code | trip (V) |
|---|---|---|---|
| -16 | 2.8276 | +0 | 2.8996 |
| -15 | 2.8321 | +1 | 2.9040 |
| -14 | 2.8366 | +2 | 2.9085 |
| -13 | 2.8410 | +3 | 2.9130 |
| -12 | 2.8456 | +4 | 2.9176 |
| -11 | 2.8500 | +5 | 2.9220 |
| -10 | 2.8545 | +6 | 2.9265 |
| -9 | 2.8589 | +7 | 2.9309 |
| -8 | 2.8636 | +8 | 2.9356 |
| -7 | 2.8680 | +9 | 2.9400 |
| -6 | 2.8725 | +10 | 2.9445 |
| -5 | 2.8769 | +11 | 2.9489 |
| -4 | 2.8815 | +12 | 2.9535 |
| -3 | 2.8859 | +13 | 2.9579 |
| -2 | 2.8904 | +14 | 2.9624 |
| -1 | 2.8949 | +15 | 2.9669 |

![trim transfer](trim_transfer.png)

The plot is written by `python3 -m model.plots --trim` from the trimstep_io runs of the same CI run, at tt and ff_hot.

### Layout

![divider_io layout](divider_io_layout.png)

divider_io takes 24557 um2 (201.8 by 121.7 um). Its 174 rhigh units stand in nine rows of 20 with dummies at the ends, the trim segments in the row next to TAP, the five switches and their drivers beside the array and C_T, C_B and C_K to the right. With M_H off the centroids of the two legs lie within 0.03 um in x and 0.09 um in y at every code, so a gradient of 1 % per 100 um moves the trip by about 22 uV. `signoff run signoff/divider_io.toml` passes DRC, LVS and the tap row at the three codes on the extracted cell.
