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
 OUTN, OUTP --> comparator --> output: Schmitt trigger, NBOR gated by PGOOD, BOR, KICK --> NBOR
 bias (beta multiplier with start-up) --> VBP, VBN         por (level near 2.4 V, hold timer) --> PGOOD
```

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile. The top level `spice/reuvmon.spice` is SPICE that wires them.

| cell | ports | contents |
|---|---|---|
| divider | VMON TAP0..TAP8 BOR KICK VSS | 96 rhigh units (R_T, trim ladder, R_B, R_H), M_H, C_T, C_B, C_K with R_K |
| filters | INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS | two input low-passes (200 kOhm rppd, 0.35 pF), two gate filters (50 kOhm rppd, 1.5 pF) |
| preamp | VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP | main pair, two replica pairs with 1 pF on CTRL, VBS generator |
| comparator | VDD VSS INP INN OUT VBP VBN | PMOS-input stage and NMOS common-source stage, 3 uA each |
| output | VDD VSS IN PGOOD NBOR BOR KICK VBP | Schmitt trigger, NBOR driver gated by PGOOD, BOR, KICK |
| por | VDD VSS PGOOD VBP VBN | threshold-chain level detector and MIM hold timer |
| bias | VDD VSS VBP VBN | rppd beta multiplier with start-up, 1 uA unit current |
| reuvmon | VDD VSS VMON VREF NBOR | the leaves wired, TAP4 on the preamp |

The preamp and filters schematics are written by hand in xschem's file format. The divider, bias, por, comparator and output schematics are drawn by the scripts in `xschem/draw/`, and each says so in a text on its sheet. `make test` checks that the scripts still draw the committed sheets.

## Results

Every figure below is from the schematic with estimated wire loads, because no layout is extracted yet. The corner figures are from `signoff run signoff/reuvmon.toml` as CI runs it on this commit. The plain-pair figure is from `signoff sim signoff/reuvmon.toml rf_plain --corner tt`.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 mismatch samples (V) | 1.07 to 1.13 | 1.0822 to 1.1173 | 1.0823 to 1.1163 | 1.0832 to 1.1192 |
| hysteresis (mV) | 20 to 40 | 30.6 | 31.2 | 28.8 |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | -1.65 | -1.97 | -4.39 |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 103.7 | 104.3 | 102.8 |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 138 | 177 | 96 |
| highest NBOR on the 10 us supply ramp (mV) | at most 400 | 1.9 | 2.3 | 2.0 |
| NBOR release after the ramp (us) | at most 20 | 5.7 | 11.2 | 1.4 |
| supply current, pin at 1.2 V (uA) | at most 40 | 26.5 | | |
| wrong NBOR states in the function sequence | 0 | 0 | 0 | 0 |
| replica loop phase margin, tap side (deg) | at least 45 | 82.1 | 81.3 | 83.4 |
| replica loop phase margin, reference side (deg) | at least 45 | 78.3 | 78.7 | 80.5 |
| bias settled from the ramp start (us) | at most 15 | 8.6 | 10.7 | 7.9 |

For comparison with a plain pair, the rf bench at tt with both degeneration gates tied to VBS and the replica loops opened reads -66.6 mV, against -1.65 mV with the loops closed. A negative shift moves the falling trip down, so under CW a plain pair would miss a brown-out rather than reset falsely. The rf measurement's known answer, VREF raised by 5 mV with no CW (`signoff sim signoff/reuvmon.toml rf --corner tt --at known=1`), reads +9.13 mV against the expected +9.17 mV.

The trip rows are from `signoff sim signoff/reuvmon.toml trip --corner tt,ss_cold,ff_hot --samples 30`, in which all 90 samples ran. Under 1 V peak CW at 30 MHz the GATE ripple is 58 to 78 mV peak to peak (loop bench), far above the 5 mV that the plan aimed for. The ripple reaches the main and the replica degeneration devices alike, and the rf rows are met with it. The replica loops cross over at 0.20 to 0.24 MHz, below the 0.3 to 0.7 MHz that the plan aimed for, with a DC loop gain of 19 at ff_hot and 64 to 80 at the other corners. The crossings of the corners are in `doc/crossings.md`, the design review in `doc/design_review.rst` and the failures met on the way in `doc/failures.md`.

Two planted faults in `tests/faults/` are patches that signoff applies to a copy of the project, and each must fail the function row at tt. `replica_tap_input` feeds the tap-side replica the tap itself instead of the low-passed tap, so loop P stops correcting and NBOR stays high with the pin at 1.08 V under CW. `kick_to_ground` wires the kick network to VSS, so NBOR rises again on the quick return to 1.118 V.

Rows not met yet stand in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The machine must have the IHP SG13G2 kit under `$PDK_ROOT`, and xschem, ngspice and `signoff` on the PATH. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # netlists, then the function and rf benches at tt (and the plain-pair rf bench)
make test       # netlists, the project's own tests and signoff run on every configuration
```

`make test` installs pytest where it is missing. `bash .ci/run` also installs make where it is missing, prints `signoff/pending` and runs `make test`.
