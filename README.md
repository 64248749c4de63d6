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
 bias (beta multiplier with start-up) --> VBP, VBN         por (level near 2.4 V, hold timer) --> PGOOD
```

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile. The top level `spice/reuvmon.spice` is SPICE that wires them.

| cell | ports | contents |
|---|---|---|
| divider | VMON TAP0..TAP8 BOR KICK VSS | 96 rhigh units (R_T, trim ladder, R_B, R_H), M_H, C_T, C_B, C_K with R_K |
| filters | INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS | two input low-passes (200 kOhm rppd, 0.35 pF), two gate filters (50 kOhm rppd, 1.5 pF) |
| preamp | VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP | main pair, two replica pairs with 1 pF on CTRL, VBS generator |
| comparator | VDD VSS INP INN OUT VBP VBN | PMOS-input stage and NMOS common-source stage, 3 uA each |
| output | VDD VSS IN PGOOD NBOR BOR KICK VBP | Schmitt trigger, 1 us delay on the good edge, NBOR driver gated by PGOOD, BOR, KICK |
| por | VDD VSS PGOOD VBP VBN | threshold-chain level detector and MIM hold timer |
| bias | VDD VSS VBP VBN | rppd beta multiplier with start-up, 1 uA unit current |
| reuvmon | VDD VSS VMON VREF NBOR | the leaves wired, TAP4 on the preamp |

Every schematic is the source and is edited directly in xschem's file format. A short text beside each device gives the reason for its size.

## Results

The preamp and its replicas are drawn by `layout/preamp.tcl` (picture in `doc/preamp_layout.png`) and pass DRC and LVS in `signoff/preamp.toml`. Every row that uses the preamp simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. The figures below are from `signoff sim` runs of the benches at their corners outside CI: the trip rows from commit 69df207 (`doc/mismatch.md`), the rf, loop and cwstep figures on the extracted preamp from commit 8ef3d5c, and the other rows from commit 753635f on the schematic. The output cell's NBOR rise delay and its longer Schmitt feedback devices came after some of these runs, so CI's own run of this commit is the figure of record.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 samples (V) | 1.07 to 1.13 | 1.0871 to 1.1125 | 1.0873 to 1.1120 | 1.0871 to 1.1135 | schematic |
| hysteresis (mV) | 20 to 40 | 31.8 | 32.2 | 29.8 | schematic |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | +0.25 | +0.35 | +0.19 | extracted |
| trip shift, worst of 30 MHz to 1 GHz at 0.5 V peak (mV) | -15 to 15 | -0.64 | -0.57 | -0.63 | model |
| model minus extracted on the 100 MHz shift (mV) | -3 to 3 | -0.02 | | | model and extracted |
| plain-pair shift at 100 MHz, model over extracted | 0.9 to 1.1 | 0.905 | | | model and extracted |
| trip shift, 1 V peak CW at 100 MHz, stretch, model (mV) | -10 to 10 | +0.97 | +1.16 | +0.78 | model |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.28 | +1.40 | +0.87 | extracted |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 100.6 | 101.5 | 99.4 | schematic |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 126 | 175 | 85 | schematic |
| highest NBOR on the 10 us supply ramp (mV) | at most 400 | 1.9 | 2.3 | 2.0 | schematic |
| NBOR release after the ramp (us) | at most 20 | 5.7 | 11.3 | 1.2 | schematic |
| supply current, pin at 1.2 V (uA) | at most 40 | 27.7 | | | schematic |
| wrong NBOR states in the function sequence | 0 | 0 | 0 | 0 | schematic |
| replica loop phase margin, tap side (deg) | at least 45 | 64.9 | 64.7 | 64.8 | extracted |
| replica loop phase margin, reference side (deg) | at least 45 | 64.6 | 64.3 | 64.5 | extracted |
| bias settled from the ramp start (us) | at most 15 | 8.6 | 10.7 | 7.9 | schematic |
| wrong NBOR states under bursts, stretch | 0 | 0 | 0 | 0 | extracted preamp |

The replica loops cross over at 0.44 to 0.52 MHz with a DC loop gain of 140 to 170 (loop bench, extracted preamp). After 0.5 V peak CW at 100 MHz switches on, the shift is back within 1 mV of its final value in 0.7 to 0.9 us (cwstep bench, extracted). Under 1 V peak CW at 30 MHz the GATE ripple is 60 to 111 mV peak to peak on the schematic, far above the 5 mV that the plan aimed for, and the rf rows are met with it.

Burst response: with the pin at 1.080 V and at 1.140 V, three 100 MHz bursts of 0.5 V peak (2 us on, 2 us off, 50 ns edges) leave NBOR in its correct state at every corner, with no wrong time (burst bench, extracted preamp, run before the Schmitt change). NBOR rises about 1 us after the comparator reports a good rail, so a short false 'good' at a burst onset does not reach it, while NBOR still falls within the step row's time.

Extracted wiring capacitance of the source nodes (`signoff extract signoff/preamp.toml preamp`, sum of the C elements on each net): S1 25.8 fF, S2 26.7 fF, S1P 25.7 fF, S2P 26.2 fF, S1N 26.8 fF, S2N 26.6 fF. Every PMOS of the preamp has its body on VDD and shares one well on the supply, so no well junction sits on these nodes. Their diffusion junctions come from the device model, with the same extracted areas on all six.

For comparison with a plain pair, the rf bench with both degeneration gates tied to VBS and the replica loops opened reads -32.6 mV at tt, -46.2 mV at ss_cold and -21.0 mV at ff_hot (`signoff sim signoff/reuvmon.toml rf_plain`, schematic), against +0.25, +0.35 and +0.19 mV with the loops closed on the extracted preamp. Mismatch runs are in `doc/mismatch.md`, the crossings of the corners in `doc/crossings.md` (run on the first cut, before the loop and layout changes), the design review in `doc/design_review.rst` and the failures met on the way in `doc/failures.md`.

The Python model in `model/` runs as the command bench `model` and takes every parameter from block simulations at the corner (`doc/model.md`). Its rows above are from `signoff sim signoff/reuvmon.toml model --corner tt,ss_cold,ff_hot -j 1` on commit 86b8e95, with the preamp extracted. The same bench runs the rf bench at tt and ff_hot and the plain-pair bench at tt, on the same netlist, for the comparison. It also prints the nominal trip point and hysteresis and the trip noise, which is an estimate from .noise (191, 137 and 312 uV rms at the pin at tt, ss_cold and ff_hot). `make rf-sweep` runs the rf bench on the extracted preamp across the band and the CW level at tt and ff_hot, outside CI, and writes `doc/rf_sweep.md`.

Four planted faults in `tests/faults/` are patches that signoff applies to a copy of the project. `replica_tap_input` feeds the tap-side replica the tap itself, and `kick_to_ground` wires the kick network to VSS; each must fail the function row at tt. `rf_lowpass_short` draws both input low-pass resistors at a hundredth of their length, and the model's band row must fail. It fails at ss_cold only (-17.5 mV against 15 mV), as recorded in `doc/model.md`. `replica_drain_on_main` straps the tap-side replica input's drain to OUTP in the layout script, and LVS in the preamp configuration must refuse it.

There is no synthesised logic in reuvmon. Rows not met yet stand in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The machine must have the IHP SG13G2 kit under `$PDK_ROOT`, and xschem, ngspice and `signoff` on the PATH. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # netlists, then the function and rf benches at tt (and the plain-pair rf bench)
make test       # netlists, the project's own tests and signoff run on every configuration
```

`make test` installs pytest where it is missing. `bash .ci/run` also installs make where it is missing, prints `signoff/pending` and runs `make test`.
