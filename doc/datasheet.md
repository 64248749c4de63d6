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
| NBOR | output | low during brown-out, during power-up and while VREF is lost, CMOS to VDD |

## Operating conditions

| parameter | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| VREF | 0.600 V through at most 1 kOhm |
| NBOR load | 1 pF in every testbench |
| lowest VDD at which NBOR reports a good rail, 1 ms supply ramp | 2.41 V (tt), 2.64 V (ss_cold), 2.15 V (ff_hot) |

Below these supply levels the power-on hold keeps NBOR low, which is the safe state, so NBOR is valid through the whole ramp. With the pin at 1.0 V NBOR stays below 11 mV through the whole 1 ms ramp at all three corners. These figures are from the slowramp bench (`make datasheet` on commit 1ae31fe, schematic with the extracted preamp).

## Operation

The comparator's decision passes a Schmitt trigger and a rise delay to NBOR of 0.72 us at tt and 0.75 us at ss_cold (1.11 us at the slowest crossing, fast devices at 125 C and 3.0 V with weak passives), measured from the comparator's good decision to NBOR on the return from the droop of the function bench (its decks from `signoff sim` on the circuit of commit 1ae31fe, run again with these two measures added, schematic with the extracted preamp). A falling decision reaches NBOR at once, so a droop is reported within the step response below. A 'good' decision must persist through the delay, so a short false 'good' at the onset of an RF burst never reaches NBOR. NBOR switches a segment of the divider for about 30 mV of hysteresis, and a small capacitor from a buffered copy of NBOR moves the tap by the same step as NBOR switches.

The power-on hold keeps NBOR low until VDD passes about 2.4 V and a hold timer has run out. The reference check keeps NBOR low while VREF is below 2/13 of VDD (0.455 to 0.549 V over the corners), and passes only after VREF has stayed above it for about 1 us. A floating VREF is pulled below the check by the internal sink within 0.2 to 0.7 us. These figures are from the reflevel bench (`signoff sim signoff/reuvmon.toml reflevel` on commit ce8f7d8, whose reference check, por and bias cells are those of this design, extracted preamp).

## Results

All figures below are from `signoff run signoff/reuvmon.toml -j 4` on a clean clone of commit 1ae31fe, outside CI, with the preamp extracted (capacitance only) and every other cell as a schematic with estimated wire loads. The model rows are from the model bench in the same run, whose parameters come from block simulations at each corner on the same netlists.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 samples (V) | 1.07 to 1.13 | 1.0865 to 1.1119 | 1.0869 to 1.1115 | 1.0862 to 1.1126 | schematic, extracted preamp |
| hysteresis (mV) | 20 to 40 | 31.5 | 31.9 | 30.5 | schematic, extracted preamp |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | +0.25 | +0.35 | +0.19 | schematic, extracted preamp |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 99.8 | 100.8 | 98.6 | schematic, extracted preamp |
| worst trip shift, 30 MHz to 1 GHz at 0.5 V peak (mV) | -15 to 15 | -0.64 | -0.57 | -0.63 | model |
| model minus extracted, 100 MHz shift (mV) | -3 to 3 | -0.02 | | | model and extracted |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +0.97 | +1.16 | +0.78 | model |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.28 | +1.40 | +0.87 | schematic, extracted preamp |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 173 | 243 | 116 | schematic, extracted preamp |
| highest NBOR on a 10 us supply ramp (mV) | at most 400 | 1.7 | 2.1 | 1.9 | schematic, extracted preamp |
| NBOR release after the ramp (us) | at most 20 | 5.7 | 11.3 | 1.3 | schematic, extracted preamp |
| supply current, pin at 1.2 V (uA) | at most 40 | 29.1 | | | schematic, extracted preamp |
| wrong NBOR states, function sequence | 0 | 0 | 0 | 0 | schematic, extracted preamp |
| replica loop phase margin, tap side (deg) | at least 45 | 64.9 | 64.7 | 64.8 | schematic, extracted preamp |
| replica loop phase margin, reference side (deg) | at least 45 | 64.6 | 64.3 | 64.5 | schematic, extracted preamp |
| bias settled from the ramp start (us) | at most 15 | 8.6 | 10.7 | 7.9 | schematic |
| wrong NBOR states with a lost, floating or returning VREF | 0 | 0 | 0 | 0 | schematic, extracted preamp |
| wrong NBOR states under 100 MHz bursts, stretch | 0 | 0 | 0 | 0 | schematic, extracted preamp |
| plain-pair shift at 100 MHz, model over extracted | 0.9 to 1.1 | 0.905 | | | model and extracted |

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs). The supply current is bounded at tt only. At the crossing with fast devices, 125 C, 3.0 V and strong passives it reaches 42.8 uA (`doc/crossings.md`).

![falling trip and hysteresis against temperature](trip_temperature.png)

The trip against temperature is nominal (no mismatch), from the trip bench at each corner's supply and process at -40, 27 and 125 C (`make datasheet` on commit 1ae31fe, schematic with the extracted preamp). The falling trip stays within 1.0986 to 1.0989 V and the hysteresis within 30.5 to 31.9 mV.

![NBOR after a pin step](step.png)

![power-up](powerup.png)

The step and power-up waveforms are the step and powerup benches at tt, run again by `python3 -m model.plots` from the folders of the same `make datasheet`.

## RF immunity

![trip shift against CW frequency](rf_frequency.png)

![trip shift against CW level](rf_level.png)

The lines are the model, and the points are the rf bench on the extracted preamp from `doc/rf_sweep.md`. Across the band at 0.5 V peak, and at 100 MHz from 0.5 to 1.0 V peak, the model and the transistors differ by less than 0.35 mV, far inside the 3 mV that the agreement row allows at 100 MHz. The largest gap is at 1 V peak and tt (+0.97 mV model against +1.28 mV extracted), where the model's linear swings leave out the harmonics at the source nodes.

For comparison with a plain pair, the rf bench was run at 100 MHz and 0.5 V peak with the replica loops opened and both degeneration gates on the fixed bias VBS:

| corner | loops closed (mV) | plain pair (mV) | plain pair, model (mV) | source |
|---|---|---|---|---|
| tt | +0.25 | -23.95 | -21.68 | extracted preamp, model |
| ss_cold | +0.35 | -34.21 | -28.87 | extracted preamp, model |
| ff_hot | +0.19 | -15.47 | -14.82 | extracted preamp, model |

The closed-loop figures are from the results run above. The plain-pair transistor figures at tt and ff_hot are from the model bench of that run, and at ss_cold from `signoff sim signoff/reuvmon.toml rf_plain --corner ss_cold` on commit ef90963, whose circuits are those of this design (extracted preamp). The plain-pair model reads 5.3 mV low at ss_cold. Its linear swings leave out the harmonics at the source nodes, and those grow where the plain pair rectifies most. The closed-loop design does not rely on this figure, because the loops remove what the replica sees.

## Threshold and noise

The model places the nominal falling trip at 1.1002 V at tt and ss_cold and 1.1007 V at ff_hot, with 29.0, 29.0 and 28.1 mV of hysteresis, from the divider ratio (6/11 in the normal state, 0.5315 in reset) and the offsets of the preamp and comparator. The trip bench reads 1.0986 to 1.0989 V nominal on the transistors. The model leaves out the reference check, whose 0.3 uA sink through the bench's 1 kOhm lowers VREF and so the trip by about 0.5 mV at the pin.

Trip noise is an estimate from .noise. The noise of the preamp and comparator, input-referred at the pin with the pin at the comparator's switching point, is 191 uV rms at tt, 137 uV at ss_cold and 312 uV at ff_hot over the comparator's bandwidth (model bench, results run above). That is about 1 % of the hysteresis.

## Mismatch and crossings

The falling trip with 3 sigma of mismatch is in the results table (30 samples a corner). A 300-sample run at tt gave falling trips from 1.0864 to 1.1118 V with a sigma of 4.95 mV, and ten mismatch samples of the rf bench gave +0.03 to +0.42 mV at tt and +0.09 to +0.26 mV at ff_hot (`doc/mismatch.md`). Those runs were made before the reference check was added, which moves the nominal trip down by 0.5 mV at tt.

Every bench was run once more at four crossings of the corners (`make crossings` on commit 1ae31fe, `doc/crossings.md`), and every row holds there except the supply current, which the specification bounds at tt only and which reaches 42.8 uA with fast devices, 125 C, 3.0 V and strong passives. The first run of the crossings, on commit 1722e08, counted one wrong NBOR state in the function sequence with fast devices, 125 C, 3.0 V and weak passives, where NBOR was released 1.57 us after the rail recovered. The smaller rise-delay capacitor of this design mended it (`doc/failures.md`).

## Layout

![preamp layout](preamp_layout.png)

The preamp and its replicas are drawn by `layout/preamp.tcl` in 39051 um2, with the six input devices and the six degeneration devices in common-centroid rows with dummies. The drawn cell passes DRC and LVS in `signoff/preamp.toml`, and every row that uses the preamp simulates its extracted netlist. The other cells are not drawn.
