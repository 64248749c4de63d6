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
                                        fast power-down: FALL clears the rise delay when VDD drops under HELD
 bias (beta multiplier with start-up) --> VBP, VBN
 por (level near 2.4 V, hold timer) --> refcheck: VREF above 0.135 of VDD, delayed pass, sink on VREF --> PGOOD
```

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile. The top level `spice/reuvmon.spice` is SPICE that wires them.

| cell | ports | contents |
|---|---|---|
| divider | VMON TAP0..TAP8 BOR KICK VSS | 96 rhigh units (R_T, trim ladder, R_B, R_H), M_H, C_T, C_B, C_K with R_K |
| filters | INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS | two input low-passes (200 kOhm rppd, 0.35 pF), two gate filters (150 kOhm rppd, 0.8 pF) |
| preamp | VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP | main pair, two replica pairs with 0.3 pF on CTRL, VBS generator |
| comparator | VDD VSS INP INN OUT VBP VBN | PMOS-input stage and NMOS common-source stage, 3 uA each |
| output | VDD VSS IN PGOOD NBOR BOR KICK VBP | Schmitt trigger, 0.7 us delay on the good edge, NBOR driver gated by PGOOD, BOR, KICK, held supply (0.6 pF) that clears the delay on a fast supply fall |
| por | VDD VSS PGOOD VBP VBN | threshold-chain level detector and MIM hold timer |
| refcheck | VDD VSS VREF POR_GOOD PGOOD VBP VBN | PMOS comparator of VREF against 0.135 of VDD, delayed pass, gate on the por cell's PGOOD, 0.23 to 0.49 uA sink on VREF |
| bias | VDD VSS VBP VBN | rppd beta multiplier with start-up, 1 uA unit current |
| reuvmon | VDD VSS VMON VREF NBOR | the leaves wired, TAP4 on the preamp, the tap line between the leaves as its extracted 18.7 fF |

Every schematic is the source and is edited directly in xschem's file format. A short text beside each device gives the reason for its size.

## Results

Every leaf is drawn by its own Magic Tcl script in `layout/` and passes DRC, LVS and its own row in `signoff/CELL.toml` (section Layout and macro below). Every row of `signoff/reuvmon.toml` and `signoff/reuvmon_io.toml` simulates the extracted netlists of all the leaves (capacitance only). The leaves are assembled into one hard macro by `layout/macro.tcl`, which `signoff/macro.toml` checks as a whole. The tap line that joins the divider, the filters and the preamp is extracted only there, so the top level and every deck that wires the leaves by hand carry it as an 18.7 fF capacitor on TAP4, the value read from the macro's extraction.

The corner figures below are from the CI run of commit 2f8ec10 (`.ci/run` on a clean clone, where `signoff run signoff/reuvmon.toml` ended in SIGNOFF PASS with its three planted faults caught). The trip and reference-level rows give the mean and 3 sigma of 30 mismatch samples a corner. In the source column, "extracted" means all nine leaves from their extracted netlists (capacitance only) with the 18.7 fF tap line. The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions and the curves.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| falling trip, mean and 3 sigma of 30 samples (V) | 1.07 to 1.13 | 1.0808 to 1.1149 | 1.0814 to 1.1144 | 1.0807 to 1.1152 | extracted |
| hysteresis (mV) | 20 to 40 | 31.5 | 31.9 | 30.6 | extracted |
| trip shift, 0.5 V peak CW at 100 MHz (mV) | -10 to 10 | +0.26 | +0.34 | +0.15 | extracted |
| trip shift, worst of 30 MHz to 1 GHz at 0.5 V peak (mV) | -15 to 15 | -0.60 | -0.53 | -0.60 | model |
| model minus extracted on the 100 MHz shift (mV) | -3 to 3 | -0.08 |  |  | model and extracted |
| plain-pair shift at 100 MHz, model over extracted | 0.9 to 1.1 | 0.904 |  |  | model and extracted |
| trip shift, 1 V peak CW at 100 MHz, stretch, model (mV) | -10 to 10 | +0.76 | +0.89 | +0.63 | model |
| trip shift, 1 V peak CW at 100 MHz, stretch (mV) | -10 to 10 | +1.07 | +1.19 | +0.72 | extracted |
| tap transfer at 100 MHz (% of DC ratio) | at least 95 | 100.2 | 101.3 | 98.6 | extracted |
| NBOR delay after a 1.2 V to 1.0 V step (ns) | at most 500 | 188 | 261 | 127 | extracted |
| highest NBOR on the 10 us supply ramp (mV) | at most 400 | 5.4 | 6.8 | 4.4 | extracted |
| NBOR release after the ramp (us) | at most 20 | 6.8 | 12.1 | 2.0 | extracted |
| supply current, pin at 1.2 V (uA) | at most 40 | 28.8 |  |  | extracted |
| wrong NBOR states in the function sequence | 0 | 0 | 0 | 0 | extracted |
| wrong NBOR states with a lost, floating or returning VREF | 0 | 0 | 0 | 0 | extracted |
| reference check level, highest of 3.0 V, the corner's supply and 3.6 V, mean and 3 sigma (V) | at most 0.55 | 0.473 to 0.499 | 0.473 to 0.499 | 0.473 to 0.499 | extracted |
| highest NBOR once VDD is under 1.5 V, 1 us and 3.3 us supply falls (V) | at most 0.4 | 0 | 0 | 0 | extracted |
| wrong NBOR states, supply step to 3.0 V and 1 MHz ripple | 0 | 0 | 0 | 0 | extracted |
| replica loop phase margin, tap side (deg) | at least 45 | 65.0 | 64.6 | 65.1 | extracted |
| replica loop phase margin, reference side (deg) | at least 45 | 64.0 | 63.6 | 63.8 | extracted |
| bias settled from the ramp start (us) | at most 15 | 7.0 | 10.8 | 6.7 | extracted |
| wrong NBOR states under bursts, stretch | 0 | 0 | 0 | 0 | extracted |

In the same run the trip's mismatch sigma reads 5.5 to 5.8 mV, against 4.2 mV on the schematic divider of commit 1ae31fe, and the 3 sigma band keeps 10.7 mV to the lower limit. The mean trip is 1.0979 to 1.0980 V.

The extraction puts 30.0 fF on TAP4 inside the divider (22.3 fF of it to VSS, mostly the MIM top-plate model of C_B), and with the 30 fF tap-line estimate the 100 MHz tap transfer reads as in the table. The divider configuration runs the same tap bench on the extracted divider with the tap-line estimate and the filters and preamp as schematics, which carry no wire loads, and reads 100.8 %, 101.9 % and 99.2 % at tt, ss_cold and ff_hot. INP_LP and INN_LP extract at 4.82 fF each (3.96 fF to VSS), and GATEP and GATEN at 6.10 fF each. The filters' own row, the RF left at INP_LP and INN_LP against INP and INN at 30 MHz with the preamp as the load, reads -23.8 dB (INP_LP) and -23.8 dB (INN_LP) at tt, -25.1 and -25.1 dB at ss_cold and -22.4 and -22.4 dB at ff_hot. These two sets of figures are from `signoff run signoff/divider.toml` and `signoff run signoff/filters.toml` in the same clone, both SIGNOFF PASS with DRC, LVS and their layout faults caught, and the capacitances from the extracted netlists of the reuvmon run.

The replica loops cross over at 0.44 to 0.52 MHz with a DC loop gain of 140 to 170 (`signoff sim` of the loop bench at the three corners on commit 8ef3d5c, schematic with the extracted preamp). After 0.5 V peak CW at 100 MHz switches on, the shift is back within 1 mV of its final value in 0.7 to 0.9 us (cwstep bench in the same runs; CI does not run it). Under 1 V peak CW at 30 MHz the GATE ripple is 60 to 111 mV peak to peak (loop bench on commit 753635f, schematic, before the preamp was drawn), far above the 5 mV that the plan aimed for, and the rf rows are met with it.

Burst response: with the pin at 1.080 V and at 1.140 V, three 100 MHz bursts of 0.5 V peak (2 us on, 2 us off, 50 ns edges) leave NBOR in its correct state at every corner, with no wrong time (burst bench in the run above). NBOR rises about 0.7 us after the comparator reports a good rail, so a short false 'good' at a burst onset does not reach it, while NBOR still falls within the step row's time.

Power-down: the output cell holds the supply of the moment on a 0.6 pF capacitor (HELD) and clears the rise delay once VDD is about a volt under it, so NBOR falls while the output stage still has supply. On falls from the corner's supply to 0 V in 1 us and 3.3 us, NBOR goes under 0.4 V at VDD 2.27 to 2.28 V at tt, 1.87 to 1.89 V at ss_cold and 2.67 to 2.68 V at ff_hot (powerdown bench in the run above). A 100 ns step from the corner's supply to 3.0 V and 0.1 V peak of 1 MHz ripple do not fire the path (supplydip bench). Before this path, NBOR went under 0.4 V only with VDD at 0.03 to 0.32 V on such falls.

Reference check: NBOR is held low while VREF is below 0.135 of VDD (0.40 V at 3.0 V, 0.49 V at 3.6 V), so a lost reference fails safe. VREF must come from a source of at most 1 kOhm output resistance, because the IP sinks a fraction of a microampere from it so that a floating VREF falls below the check. The check passes only after VREF has stayed above it for about a microsecond, so that the preamplifier and comparator have turned a returning VREF into a bad rail first. The refcheck bench counts wrong NBOR states with the pin at 1.2 V and at 1.0 V through a supply ramp with VREF floating, VREF at 0 V, VREF released from 0.600 V (source opened, 1 GOhm to VSS) and VREF returning to 0.600 V. The reflevel bench reads the check's level by DC sweeps of VREF at 3.0 V, the corner's supply and 3.6 V, so the crossings of supply and temperature lie inside each corner's run. Its row holds the highest level at 3 sigma to 0.55 V, which leaves at least 50 mV to a 0.600 V reference. The figures below are from `signoff sim signoff/reuvmon.toml refpass` at the three corners on commit ea4307e, whose reference check is that of this design (extracted preamp, every other cell as a schematic). That bench steps VREF down with the pin at 1.2 V, returns it to 0.600 V and then releases it, and CI does not run it. The trip follows VREF, and the check catches only a VREF below its level, so VREF must therefore reach 0.600 V before the power-on hold releases NBOR, or rise from the check's level to 0.600 V within the check's pass delay (0.91 us at its shortest, in the table below). A VREF that rises more slowly lowers the trip with it, and NBOR can then report a good rail while the rail is in brown-out.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF at which PGOOD falls, stepped down (V) | 0.439 | 0.398 | 0.480 |
| sink current with VREF at 0.600 V (uA) | 0.32 | 0.23 | 0.49 |
| pass delay after VREF returns (us) | 1.31 | 1.70 | 0.91 |
| released VREF to PGOOD low (us) | 0.55 | 0.97 | 0.28 |

Extracted wiring capacitance of the preamp's source nodes (`signoff extract signoff/preamp.toml preamp`, sum of the C elements on each net): S1 25.8 fF, S2 26.7 fF, S1P 25.7 fF, S2P 26.2 fF, S1N 26.8 fF, S2N 26.6 fF. Every PMOS of the preamp has its body on VDD and shares one well on the supply, so no well junction sits on these nodes. Their diffusion junctions come from the device model, with the same extracted areas on all six.

For comparison with a plain pair, the rf bench with both degeneration gates tied to VBS and the replica loops opened reads -24.05 mV at tt and -15.42 mV at ff_hot (model bench of the run above), and -34.21 mV at ss_cold (`signoff sim signoff/reuvmon.toml rf_plain --corner ss_cold` on commit ef90963, extracted preamp, schematic divider and filters), against +0.20, +0.30 and +0.15 mV with the loops closed. Mismatch runs are in `doc/mismatch.md`, the crossings of the corners in `doc/crossings.md`, the design review in `doc/design_review.rst` and the failures met on the way in `doc/failures.md`.

The Python model in `model/` runs as the command bench `model` and takes every parameter from block simulations at the corner (`doc/model.md`). Its rows above are from the run above, on the same extracted netlists. The same bench runs the rf and plain-pair benches at tt and ff_hot for the comparison. It also prints the nominal trip point and hysteresis and the trip noise, which is an estimate from .noise. No noise figure is given here, for the reason in the datasheet's section Threshold and noise. `make rf-sweep` runs the rf bench across the band and the CW level at tt and ff_hot, outside CI, and writes `doc/rf_sweep.md`.

Six planted faults of reuvmon in `tests/faults/` (a seventh, of reuvmon_io, is described below) are patches that signoff applies to a copy of the project. In `signoff/reuvmon.toml`, `replica_tap_input` feeds the tap-side replica the tap itself, and `kick_to_ground` wires the kick network to VSS in the divider's sheet and layout script alike. Each must fail the function row at tt. The NBOR rise delay would hide a missing kick at NBOR, so the function bench also counts the comparator's own 'good' on the quick return to 1.118 V after NBOR falls. `rf_lowpass_short` draws both input low-pass resistors at 6.5 um instead of 390 um, in the filters sheet and layout script alike, and the model's band row must fail. In the run above it fails at ss_cold only (-17.90 mV against 15 mV, with -14.12 mV at tt and -10.21 mV at ff_hot), as recorded in `doc/model.md`. Three layout faults must fail LVS in their leaf's configuration: `replica_drain_on_main` straps the tap-side replica input's drain to OUTP in the preamp, `divider_cb_on_tap3` puts C_B's top plate on TAP3 instead of TAP4, and `gate_filter_ends_swapped` swaps the ends of the reference-side gate filter in the filters' net table, so C_G hangs on CTRLN.

There is no synthesised logic in reuvmon. The only gates are sg13_hv transistors in the output cell, and the kit's standard cells run from the 1.2 V rail that reuvmon judges, so there is no OpenROAD flow, and signoff reports its logic checks as not applicable for that reason. Parts and rows not built yet would stand in `signoff/pending` with their reasons, and CI prints that list. It is empty.

CI: the CI run of commit 2f8ec10 (`.ci/run` on a clean clone with HOME unset, on 8 cores) ended with SIGNOFF PASS for all twelve configurations: reuvmon, reuvmon_io, the nine drawn leaves and the macro. It took 56.3 minutes of wall time and 403 CPU minutes (24021 s user, 181 s system). The two models configurations run side by side with the drawn stream (`make signoff`), so on fewer cores the wall time grows roughly as the CPU minutes over the cores: about 100 minutes on 4 cores, which was not run. The benches that start a run from the supply (trip, trim_io) ramp it from 1.5 V, the configurations use the KLU solver except the comparator's, and the function and burst benches bound their steps at 10 ns; `doc/failures.md`, section Whole IP with every leaf extracted, gives the reasons.

## Layout and macro

Each leaf is drawn by one short Magic Tcl script with the kit's device generators, and `make` builds its GDS. Its own configuration checks DRC and LVS and simulates one row on the extracted leaf alone. The figures and areas below are from the leaves' configurations in the CI run of commit 2f8ec10, where each ended in SIGNOFF PASS, on the extracted layouts. The preamp's and the divider's own rows are in the results table above.

| cell | area (um2) | matching | own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| preamp | 39051 | input, degeneration, tail and mirror devices as unit fingers in common-centroid rows with dummies | both replica loop phase margins (deg) | at least 45 | in the results table | | |
| divider | 14565 | rhigh units of one width in one interleaved array with dummies | tap transfer at 100 MHz (%) | at least 95 | in the results table | | |
| filters | 5997 | the two low-passes and the two gate filters side by side and alike | RF left at INP_LP and INN_LP at 30 MHz (dB) | -35 to -20 | -23.8 | -25.1 | -22.4 |
| comparator | 3085 | input pair and NMOS mirror common-centroid with dummies | input offset, mean and 3 sigma of 30 samples (mV) | -10 to 10 | -4.37 to 6.02 | -4.57 to 5.78 | -3.75 to 6.57 |
| output | 7614 | compact, FALL and TIMER on quiet tracks | Schmitt hysteresis (mV) | 5 to 300 | 20.2 | 30.0 | 13.6 |
| por | 5218 | compact | VDD at which PGOOD rises on a 2 ms ramp (V) | 2.0 to 2.8 | 2.393 | 2.617 | 2.142 |
| refcheck | 5366 | pair common-centroid, R1 and R2 interleaved in one rhigh array | VREF at which PGOOD rises (V) | at most 0.55 | 0.444 | 0.404 | 0.485 |
| bias | 6608 | M1 and M2 as five unit fingers common-centroid, R1 in equal segments with dummies | bias settled from the ramp start (us) | at most 15 | 7.03 | 10.85 | 6.73 |
| divider_io | 24283 | as divider, with the trim segments in the same array | tap transfer at codes -16, 0 and +15 (%) | at least 95 | 103.8 to 112.0 | 104.8 to 113.1 | 102.4 to 110.5 |

The macro is 404.6 x 344.1 um (139200 um2) and is shown in `doc/reuvmon_layout.png`. The filters sit upside down above the preamp's free corner, so their inputs face the preamp's port column, and the divider sits beside them with its TAP4 plate level with the filters' VSS rail. The bias cell fills the corner left of the divider, and refcheck, the comparator, the output cell and por stand in two rows under the preamp. A p+ ring on VSS surrounds every leaf. VDD comes in on a TopMetal2 rail along the left side and VSS on one along the right side. The tap line runs on TopMetal2 from C_T's plate along the filters' VSS rail and drops to the filters' input and the preamp's tap riser, which has a VSS riser on each side, and BOR, KICK and NBOR run down the far side of the macro.

| pin | layer | edge |
|---|---|---|
| VDD | TopMetal2 | left |
| VSS | TopMetal2 | right |
| VMON | TopMetal2 | top |
| VREF | Metal3 | left |
| NBOR | Metal4 | bottom |

`layout/lef.py` writes the LEF abstract from the built GDS (size, pins with their layers, every metal below TopMetal2 blocked over the outline and TopMetal2 where it is drawn), and `lef/reuvmon.lef` is its committed output, which `make lef` renews. `signoff/macro.toml` checks the LEF against the layout and against a fresh copy, passes DRC and LVS on the whole macro against `spice/reuvmon.spice` without its tap line capacitor, and runs the step and tap rows on the macro's extraction at every corner: 196, 274 and 134 ns, and 99.9, 101.5 and 98.4 % at tt, ss_cold and ff_hot (CI run of commit 2f8ec10, SIGNOFF PASS, extracted layout). The macro's tap bench measures a 10 mV sine at 100 MHz after power-up, because ngspice finds no operating point of the whole macro at ss_cold. `python3 -m model.tapline` reads the tap line from the macro's extraction as its tap net less the divider's, filters' and preamp's own, 108.4 fF less 89.7 fF.

DRC in every configuration runs the kit's KLayout deck, whose LU.b flags only an N+ diffusion that no substrate tie reaches at all. `make latchup` (`layout/latchup.py`, run by `make test`) checks the rest of that rule: each part of every N+ diffusion outside the n-well, in every leaf and the macro, must lie within 20 um of a p+ tie. The preamp's mirror units are 24 um tall, so besides the VSS rail below them a p+ tie crosses the drain channel above them, midway between the OUTP and OUTN tracks.

The planted layout fault `comparator_mirror_diode_swapped` ties the comparator mirror's gate to M4's drain instead of M5's in `layout/comparator.tcl`, and LVS in `signoff/comparator.toml` refuses it.

## reuvmon_io, the trimmed variant for the 3.3 V I/O rail

reuvmon_io watches a 3.3 V I/O rail at VMON and pulls NBOR low below 2.90 V (falling), with about 30 mV of hysteresis. A static two's-complement code on TRIM4 to TRIM0 trims the falling trip in steps of about 0.155 %, from -2.5 % at -16 to +2.3 % at +15, and 00000 is the untrimmed nominal. The code must be valid before NBOR first rises and must not be cleared by NBOR. Each TRIM pin has a weak pull-down, so a floating pin reads 0. VMON may be a rail of its own or VDD itself.

The variant uses every leaf of reuvmon but the divider. `xschem/divider_io.sch` brings 2.90 V to the same 0.600 V tap with 174 rhigh units of the core divider's size, the five binary trim segments directly above the tap with their NMOS switches and drivers, R_H and M_H for the hysteresis, C_T, C_B and the kick network. It is drawn by `layout/divider_io.tcl` and passes DRC, LVS and its tap row at codes -16, 0 and +15 in `signoff/divider_io.toml`. The top level is `spice/reuvmon_io.spice` (ports VDD VSS VMON VREF NBOR TRIM0 to TRIM4), and `signoff/reuvmon_io.toml` judges the plan's rows with the preamp, the filters and divider_io extracted.

The benches that both variants share are split into a thin deck per variant, which sets the pin levels and places the monitor, and a shared body (`benches/step.inc`, `powerup.inc`, `idd.inc`, `tap.inc`, `loads.inc` and `rf_drive.inc`). The variant's own benches are:

| bench | what it does |
|---|---|
| trim_io | one ngspice run a sample: the untrimmed trip at 27 C and the corner's process, the code from the step table, up to three confirming transients, then the trimmed trip, the hysteresis and a dip of the pin from 3.3 V to 2.8 V and back to 2.97 V in one transient at the corner's temperature; each transient ramps the supply from 1.5 V |
| trimstep_io | the falling trip at every code from -16 to +15 in one transient, for the step and range rows at tt and ff_hot |
| codeload_io | TRIM at 00000 until 2 us after NBOR first rises, then +15 or -16, with the pin at 2.95 V between the two codes' trips |
| tied_io | VMON and VDD as one node, ramped to 3.3 V, taken down through the trip to 2.8 V and returned |
| rf_io | the rf bench at 2.90 V, 1.0 V and 2.0 V peak at 100 MHz |
| model | `python3 -m model --variant io`, the model over 30 MHz to 1 GHz at 1.0 V peak and up to 2.0 V peak at 100 MHz |

The trimmed trip of 30 mismatch samples stays within 2.8962 to 2.9054 V at 3 sigma at every corner, against 2.8608 to 2.9311 V untrimmed (CI run of commit 2f8ec10, every leaf extracted), and the figures at every corner, the trim table and the trim transfer plot are in the datasheet (`doc/datasheet.md`, section reuvmon_io). The planted fault `trim_sign_like_others` drives the sign bit's switch like the other four, in the sheet and the layout script alike, and the trim step row catches it (smallest step -4.7 % at tt).

## Set-up

The machine must have the IHP SG13G2 kit under `$PDK_ROOT`, and xschem, ngspice, Magic, KLayout and `signoff` on the PATH. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # netlists and layouts, then the function and rf benches at tt (and the plain-pair rf bench)
make test       # netlists, layouts, the latch-up check, the project's own tests and signoff run on every configuration
```

`make test` installs pytest and KLayout's Python module where they are missing. `bash .ci/run` also installs make where it is missing, prints `signoff/pending` and runs `make test`.

Longer runs stay outside CI and write their records into `doc/`:

| target | runs | writes |
|---|---|---|
| `make rf-sweep` | rf bench on the extracted cells at 30 MHz to 1 GHz and at 0.5 to 1.0 V peak, tt and ff_hot | `doc/rf_sweep.md` |
| `make crossings` | every bench once at the four crossing corners of `runs/crossings.toml` | `doc/crossings.md` |
| `make datasheet` | slow supply ramp, trip against temperature, step and power-up at tt, model at tt and ff_hot, reuvmon_io's trim transfer at tt and ff_hot | the datasheet plots in `doc/` (installs matplotlib where it is missing) |
| `make picture` | the built GDS of the preamp, the divider, divider_io and the filters | `doc/preamp_layout.png`, `doc/divider_layout.png`, `doc/divider_io_layout.png`, `doc/filters_layout.png` |
