# reuvmon

reuvmon is a brown-out monitor for the 1.2 V core rail of a power-management chip, on IHP SG13G2 with sg13_hv devices only. It runs from a 3.0 to 3.6 V supply over -40 to 125 C and pulls NBOR low when the rail at VMON falls below 1.10 V, with about 30 mV of hysteresis. A compensated divider brings VMON to 0.600 V at the trip point, where a PMOS preamplifier compares it with the external reference VREF.

Conducted RF on the rail reaches the preamplifier almost undivided, because the divider ratio is flat with frequency. A plain input pair rectifies that RF and moves the trip point. In reuvmon each input device has a triode PMOS in its source, and a replica loop drives that degeneration gate so that the branch keeps its baseband current while RF is present. The technique follows the input stage of "A CMOS Opamp Immune to EMI with no Penalty in Baseband Operation" (Crovetti and Fiori, sections II.B and III.A).

## Block diagram

```
 VMON --[divider: R_T | C_T, R_B | C_B, R_H switched by BOR, C_K from KICK]-- TAP4
                                                                              |
 TAP4 --[filters: R_LP C_LP]-- INP_LP          VREF --[R_LP C_LP]-- INN_LP    |
   |                              |              |                     |      |
   +------------------------------+--> preamp: main pair M1 (TAP4), M2 (VREF), MS1 and MS2 in triode,
                                       NMOS mirror, R_O from OUTP to OUTN;
                                       replica P (TAP4, INP_LP) -> CTRLP --[filters: R_G C_G]--> GATEP -> MS1, MS1P
                                       replica N (VREF, INN_LP) -> CTRLN --[filters: R_G C_G]--> GATEN -> MS2, MS1N
 OUTN, OUTP --> comparator --> output: Schmitt trigger, rise delay, NBOR gated by PGOOD, BOR, KICK --> NBOR
 bias (beta multiplier with start-up) --> VBP, VBN
 por (level near 2.4 V, hold timer) --> refcheck: VREF above 2/13 of VDD, delayed pass, sink on VREF --> PGOOD
```

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile. The top level `spice/reuvmon.spice` is SPICE that wires them.

| cell | ports | contents |
|---|---|---|
| divider | VMON TAP0..TAP8 BOR KICK VSS | 96 rhigh units (R_T, trim ladder, R_B, R_H), M_H, C_T, C_B, C_K with R_K |
| filters | INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS | two input low-passes (200 kOhm rppd, 0.35 pF), two gate filters (150 kOhm rppd, 0.8 pF) |
| preamp | VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP | main pair, two replica pairs with 0.3 pF on CTRL, VBS generator |
| comparator | VDD VSS INP INN OUT VBP VBN | PMOS-input stage and NMOS common-source stage, 3 uA each |
| output | VDD VSS IN PGOOD NBOR BOR KICK VBP | Schmitt trigger, 0.7 us delay on the good edge, NBOR driver gated by PGOOD, BOR, KICK |
| por | VDD VSS PGOOD VBP VBN | threshold-chain level detector and MIM hold timer |
| refcheck | VDD VSS VREF POR_GOOD PGOOD VBP VBN | PMOS comparator of VREF against 2/13 of VDD, delayed pass, gate on the por cell's PGOOD, 0.3 uA sink on VREF |
| bias | VDD VSS VBP VBN | rppd beta multiplier with start-up, 1 uA unit current |
| reuvmon | VDD VSS VMON VREF NBOR | the leaves wired, TAP4 on the preamp |

Every schematic is the source and is edited directly in xschem's file format. A short text beside each device gives the reason for its size.

## Results

The preamp and its replicas are drawn by `layout/preamp.tcl` (picture in `doc/preamp_layout.png`) and pass DRC and LVS in `signoff/preamp.toml`. Every row that uses the preamp simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. The corner figures below are from `signoff run signoff/reuvmon.toml -j 4` on a clean clone of commit 1ae31fe, outside CI, which ended in SIGNOFF PASS with every planted fault caught. The trip row is the mean and 3 sigma of its 30 samples a corner. In the source column, "schematic, extracted preamp" means the preamp's extracted netlist with every other cell as a schematic with estimated wire loads. The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions and the curves.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 samples (V) | 1.07 to 1.13 | 1.0865 to 1.1119 | 1.0869 to 1.1115 | 1.0862 to 1.1126 | schematic, extracted preamp |
| hysteresis (mV) | 20 to 40 | 31.5 | 31.9 | 30.5 | schematic, extracted preamp |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | +0.25 | +0.35 | +0.19 | schematic, extracted preamp |
| trip shift, worst of 30 MHz to 1 GHz at 0.5 V peak (mV) | -15 to 15 | -0.64 | -0.57 | -0.63 | model |
| model minus extracted on the 100 MHz shift (mV) | -3 to 3 | -0.02 | | | model and extracted |
| plain-pair shift at 100 MHz, model over extracted | 0.9 to 1.1 | 0.905 | | | model and extracted |
| trip shift, 1 V peak CW at 100 MHz, stretch, model (mV) | -10 to 10 | +0.97 | +1.16 | +0.78 | model |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.28 | +1.40 | +0.87 | schematic, extracted preamp |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 99.8 | 100.8 | 98.6 | schematic, extracted preamp |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 173 | 243 | 116 | schematic, extracted preamp |
| highest NBOR on the 10 us supply ramp (mV) | at most 400 | 1.7 | 2.1 | 1.9 | schematic, extracted preamp |
| NBOR release after the ramp (us) | at most 20 | 5.7 | 11.3 | 1.3 | schematic, extracted preamp |
| supply current, pin at 1.2 V (uA) | at most 40 | 29.1 | | | schematic, extracted preamp |
| wrong NBOR states in the function sequence | 0 | 0 | 0 | 0 | schematic, extracted preamp |
| wrong NBOR states with a lost, floating or returning VREF | 0 | 0 | 0 | 0 | schematic, extracted preamp |
| replica loop phase margin, tap side (deg) | at least 45 | 64.9 | 64.7 | 64.8 | schematic, extracted preamp |
| replica loop phase margin, reference side (deg) | at least 45 | 64.6 | 64.3 | 64.5 | schematic, extracted preamp |
| bias settled from the ramp start (us) | at most 15 | 8.6 | 10.7 | 7.9 | schematic |
| wrong NBOR states under bursts, stretch | 0 | 0 | 0 | 0 | schematic, extracted preamp |

The replica loops cross over at 0.44 to 0.52 MHz with a DC loop gain of 140 to 170 (`signoff sim` of the loop bench at the three corners on commit 8ef3d5c, schematic with the extracted preamp). After 0.5 V peak CW at 100 MHz switches on, the shift is back within 1 mV of its final value in 0.7 to 0.9 us (cwstep bench in the same runs; CI does not run it). Under 1 V peak CW at 30 MHz the GATE ripple is 60 to 111 mV peak to peak (loop bench on commit 753635f, schematic, before the preamp was drawn), far above the 5 mV that the plan aimed for, and the rf rows are met with it.

Burst response: with the pin at 1.080 V and at 1.140 V, three 100 MHz bursts of 0.5 V peak (2 us on, 2 us off, 50 ns edges) leave NBOR in its correct state at every corner, with no wrong time (burst bench in the same run, extracted preamp). NBOR rises about 0.7 us after the comparator reports a good rail, so a short false 'good' at a burst onset does not reach it, while NBOR still falls within the step row's time.

Reference check: NBOR is held low while VREF is below 2/13 of VDD, so a lost reference fails safe. VREF must come from a source of at most 1 kOhm output resistance, because the IP sinks a fraction of a microampere from it so that a floating VREF falls below the check. The check passes only after VREF has stayed above it for about a microsecond, so that the preamplifier and comparator have turned a returning VREF into a bad rail first. The refcheck bench counts wrong NBOR states with the pin at 1.2 V and at 1.0 V through a supply ramp with VREF floating, VREF at 0 V, VREF released from 0.600 V (source opened, 1 GOhm to VSS) and VREF returning to 0.600 V. On the top level before the check (the deck run outside signoff with the por cell's PGOOD wired straight to the output cell) it counts 4 at each corner, and on commit 6056c1d it counts none at the three corners and at the crossings ss_cold with 3.6 V and ff_hot with 3.0 V. The figures below are from `signoff sim signoff/reuvmon.toml reflevel` on commit ce8f7d8, whose circuit is that of 6056c1d (extracted preamp, other cells schematic). The bench ramps VREF down with the pin at 1.2 V, returns it to 0.600 V and then releases it.

The sink draws its current through the benches' 1 kOhm, so the falling trip without mismatch moves down by 0.5, 0.4 and 0.9 mV at tt, ss_cold and ff_hot (trip bench with `--samples 0`, commit 6056c1d against 92ccd56), and the hysteresis by under 0.03 mV. With 30 mismatch samples at tt the falling trip reads 1.0865 to 1.1119 V at 3 sigma. The step delay grew by about 1.3 ns at each corner, and the supply current at tt rose from 27.7 to 29.1 uA.

| figure | tt | ss_cold | ff_hot | ss_cold, 3.6 V | ff_hot, 3.0 V |
|---|---|---|---|---|---|
| VREF at which PGOOD falls (V) | 0.502 | 0.455 | 0.549 | 0.548 | 0.457 |
| sink current with VREF at 0.600 V (uA) | 0.32 | 0.23 | 0.49 | 0.23 | 0.49 |
| pass delay after VREF returns (us) | 1.33 | 1.71 | 0.94 | 2.08 | 0.76 |
| released VREF to PGOOD low (us) | 0.36 | 0.71 | 0.16 | 0.31 | 0.33 |

Extracted wiring capacitance of the source nodes (`signoff extract signoff/preamp.toml preamp`, sum of the C elements on each net): S1 25.8 fF, S2 26.7 fF, S1P 25.7 fF, S2P 26.2 fF, S1N 26.8 fF, S2N 26.6 fF. Every PMOS of the preamp has its body on VDD and shares one well on the supply, so no well junction sits on these nodes. Their diffusion junctions come from the device model, with the same extracted areas on all six.

For comparison with a plain pair, the rf bench with both degeneration gates tied to VBS and the replica loops opened reads -23.95 mV at tt, -34.21 mV at ss_cold and -15.47 mV at ff_hot (`signoff sim signoff/reuvmon.toml rf_plain --corner tt,ss_cold,ff_hot` on commit ef90963, extracted preamp, and the same at tt and ff_hot inside the model bench of the run above), against +0.25, +0.35 and +0.19 mV with the loops closed (run above, extracted preamp). Mismatch runs are in `doc/mismatch.md`, the crossings of the corners in `doc/crossings.md`, the design review in `doc/design_review.rst` and the failures met on the way in `doc/failures.md`.

The Python model in `model/` runs as the command bench `model` and takes every parameter from block simulations at the corner (`doc/model.md`). Its rows above are from the run above, with the preamp extracted. The same bench runs the rf and plain-pair benches at tt and ff_hot, on the same netlist, for the comparison. It also prints the nominal trip point and hysteresis and the trip noise, which is an estimate from .noise (191, 137 and 312 uV rms at the pin at tt, ss_cold and ff_hot). `make rf-sweep` runs the rf bench on the extracted preamp across the band and the CW level at tt and ff_hot, outside CI, and writes `doc/rf_sweep.md`.

Four planted faults in `tests/faults/` are patches that signoff applies to a copy of the project. `replica_tap_input` feeds the tap-side replica the tap itself, and `kick_to_ground` wires the kick network to VSS; each must fail the function row at tt. The NBOR rise delay would hide a missing kick at NBOR, so the function bench also counts the comparator's own 'good' on the quick return to 1.118 V after NBOR falls. `rf_lowpass_short` draws both input low-pass resistors at a hundredth of their length, and the model's band row must fail. It fails at ss_cold only (-17.5 mV against 15 mV), as recorded in `doc/model.md`. `replica_drain_on_main` straps the tap-side replica input's drain to OUTP in the layout script, and LVS in the preamp configuration must refuse it.

There is no synthesised logic in reuvmon. The only gates are sg13_hv transistors in the output cell, and the kit's standard cells run from the 1.2 V rail that reuvmon judges, so there is no OpenROAD flow, and signoff reports its logic checks as not applicable for that reason. Rows not met yet stand in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The machine must have the IHP SG13G2 kit under `$PDK_ROOT`, and xschem, ngspice and `signoff` on the PATH. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # netlists, then the function and rf benches at tt (and the plain-pair rf bench)
make test       # netlists, the project's own tests and signoff run on every configuration
```

`make test` installs pytest where it is missing. `bash .ci/run` also installs make where it is missing, prints `signoff/pending` and runs `make test`.

Longer runs stay outside CI and write their records into `doc/`:

| target | runs | writes |
|---|---|---|
| `make rf-sweep` | rf bench on the extracted preamp at 30 MHz to 1 GHz and at 0.5 to 1.0 V peak, tt and ff_hot | `doc/rf_sweep.md` |
| `make crossings` | every bench once at the four crossing corners of `runs/crossings.toml` | `doc/crossings.md` |
| `make datasheet` | slow supply ramp, trip against temperature, step and power-up at tt, model at tt and ff_hot | the datasheet plots in `doc/` (installs matplotlib where it is missing) |
| `make picture` | the built GDS of the preamp | `doc/preamp_layout.png` |
