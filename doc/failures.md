# Design failures

Each entry is a failure met while designing the first cut, with its cause and fix. Figures are from schematic runs at the corner named.

## Preamplifier and replica loops

- **Residual RF shift of -10.5 mV at tt with the loops closed.** The replica mirror output sat near 0.3 V with a short NMOS mirror, so the loop's DC gain was low and the replica balanced with a large error. Fix: NMOS mirrors made longer and wider (w=24u l=8u), and the degeneration raised to about 66 kOhm (I R_S near 0.2 V) for more authority per volt of GATE. The rf bench now reads -4.2 mV at tt.
- **Falling trip spread of 9.7 mV (1 sigma) at the pin, and an rf shift of -10.5 mV at ff_hot.** A mismatch run with each group of devices switched on in turn (20 seeds, tt, preamp alone) showed the NMOS mirrors giving 3.9 mV of the 4.2 mV sigma at the tap. With I R_S near 0.2 V the pair's transconductance is small, so a mirror current error is referred to the input magnified. Fix: every mirror device grown to w=48u l=16u. The trip sigma fell to 5.1 mV at the pin, the replica loop's DC gain rose from 37 to 80, and the rf shift at ff_hot fell to -4.4 mV. Larger degeneration devices (w=6u l=6u) alone had moved the sigma only from 9.7 to 9.3 mV.
- **Gain of 3 from the tap instead of about 10.** The mirror diode feeds R_O's current back to OUTP, which halves the gain from R_O times the pair transconductance. Fix: R_O raised to 560 um of rhigh at w=0.5u.
- **GATE ripple of 45 mV peak to peak at 100 MHz.** The source nodes of M1 and M1c carry 0.48 V of RF and couple through the MS gate capacitance into a 0.4 pF gate filter. Fix: C_G raised to 1.5 pF and R_G cut to match. The ripple still exceeds the 5 mV target under 1 V peak at 30 MHz and stays open.
- **Low-pass leakage onto INP_LP.** M2c's gate capacitance couples its RF-carrying source into the low-pass output (47 mV peak to peak). It accounts for about a tenth of the residual shift and is left as it is for now.

- **Loop out of range under 1 V peak CW (-22 mV at tt, -61 mV at ff_hot).** GATE rested near 0.3 V, so CTRL sat close to the replica mirror's saturation edge. The loop's DC gain was 19 at ff_hot, and under 1 V of CW CTRL fell to 0.15 V, where the mirror left saturation. We tried the bodies of the input and degeneration devices on VDD first (tt -2.1 mV, ff_hot -12.0 mV at 1 V), then a wider VBS diode (w=3u), which put GATE near 0.55 V and the loop gain at 117 at ff_hot but raised I R_S and cut the pin-referred gain from 2.6 to 1.6 at ff_hot. Fix: MD at w=4u puts GATE near 0.60 V at every corner, and MS widened to w=14u brings I R_S back to 0.12 V. The 1 V shift is now -0.8, +1.3 and +2.1 mV at tt, ss_cold and ff_hot (rf bench with vpk=1.0, schematic).
- **Crossover stuck near 0.3 MHz when the CTRL capacitor was cut.** Below the gate filter's pole CTRL is loaded by C_G through R_G as well as by its own capacitor, so going from 1 pF to 0.45 pF on CTRL moved the crossover only from 0.27 to 0.33 MHz at ss_cold. Fix: 0.3 pF on CTRL, C_G cut from 1.5 to 0.8 pF and R_G raised from 50 to 150 kOhm, which keeps the second pole near 4 MHz. The reference loop at ss_cold crosses at 0.46 MHz with 64 degrees (loop bench). The GATE ripple under 1 V peak at 30 MHz rose to 60 to 111 mV peak to peak, since C_G is smaller.
- **Preamp output wandering by 50 mV at the trip point under CW.** With BOR held and the pin at 1.10 V the comparator sat at its threshold. Each output edge kicked the shared VBP by up to 11 mV through the overlap and channel charge of the comparator's M1 and M6, which moved the preamp tails and the VBS generator, so the comparator flipped back about every 0.5 us. A bench with the comparator on its own ideal bias settled in 1.7 us. Fix: the comparator makes its own PMOS gate voltage from VBN with a local 1 uA mirror and 0.3 pF, so the kick stays inside the comparator.
- **About 1,800 kit resistor warnings in every run of the extracted preamp.** The r3_cmc model behind rhigh prints "V(i1,c) voltage is greater than specified by vmax" for each of the 14 R_O segments, about 130 times each. The kit's model card leaves vmax at the model's default of 9.9e9 V, so the warning fires only on Newton iterates far from any real solution. A deck with `op`, `ac` and `tran uic` between markers shows every warning inside an operating-point search (the op's gmin stepping and the one that the AC analysis starts with, 1,842 each), none in the transient, and R_O at 0.70 V once the point converges (tap deck at tt, commit ea4307e). The warnings are harmless and the segments keep their body on VSS, as drawn.

## Divider

- **100 MHz pass of 98.1 % with the 0.4 pF load.** C_B was sized without the rhigh units' own capacitance to substrate. Fix: C_B cut from 43.6 to 42.5 um on a side.
- **Tap transfer peaking to 232 % near 350 kHz with the comparator on the preamp outputs.** Seen in the tap bench with the first preamp (short NMOS mirrors) and a stand-in bias. Its path was not traced. With the final mirrors and the real bias the same bench reads 98.4 to 105.4 % from 10 kHz to 1 GHz at every corner, so the comparator now stays in the tap bench as the preamp's load.
- **KICK step 0.5 mV larger than the hysteresis shift.** M_H's on-resistance makes the final shift a little smaller than the ideal. Fix: C_K cut to 4.72 um on a side (34 fF).
- **Timestep too small at the NBOR edges in trip runs.** Between 2 and 10 of 30 mismatch samples stopped at an NBOR edge or on the supply ramp. Fixes so far: 200 kOhm of rhigh in series with C_K, so that the KICK path has a pole, 5 fF wire loads on the Schmitt trigger's stack nodes, which floated mid-flip, the trip bench started from the operating point, and abstol=1e-14, trtol=1 and rshunt=1e12 in every run. One or two samples out of 90 still stop, each at its own trip point while the comparator's first stage swings through its switching level. A held supply, maximum steps of 50 ns and 10 ns, and the KLU solver each moved the stop to another sample without removing it, so the row stays pending.

- **Timestep too small at the trip point, traced.** With the preamp bodies on VDD, tt sample 13 of the 30-sample trip run stopped at its falling trip. We logged every Newton iteration of that sample's deck through a wrapper around the kit's compiled models, outside the project. STAGE1 did not settle in the 100 ns step at the crossing. It cycled between 0.51 and 0.97 V for 78 iterations and then diverged, and ngspice starts the shorter retries from the diverged solution, where the models return NaN. The loop behind it ran through the shared bias line. As OUT falls, the channel charge of the comparator's M6 (24 um2 of gate) pulls VBP down by about 8.5 mV, every preamp tail on VBP steps up, the large mirror gates on OUTN hold the mirrored current, and OUTP (the comparator's INN) rises by about 13 mV, which pushes the comparator further through its decision. Newton failed at the falling crossing in 87 of the 90 samples and recovered in all but one. A separate ideal bias for the preamp tails or for M6 removed those failures, and one for the comparator tail did not. An RC on M6's gate (540 kOhm of rhigh and 0.6 pF to VDD) removed them. The design keeps the local comparator mirror described under the preamplifier instead, which takes the kick of M1 and M6 alike before it reaches VBP.
- **The same stop at the rising trip.** With the RC alone, tt sample 1 stopped at its rising trip instead. There the output Schmitt trigger flipped inside one 12 ns step while IN rose on the 3 uA of M6, and the flip kicked IN back by about 150 mV through M2 and M3. Its minimum-length feedback devices gave about 0.8 V of hysteresis and a hard snap. Fix: M5 and M6 of the output cell at l=4u, which leaves 50 to 90 mV of hysteresis (1.52/1.45 V at tt, 1.39/1.30 V at ss_cold, 1.69/1.64 V at ff_hot, cell alone). Newton failures at the rising crossing went from 44 of 90 samples to none.
- With the RC and the longer feedback devices, `signoff sim signoff/reuvmon.toml trip --corner tt,ss_cold,ff_hot --samples 30` gave all 90 values on the schematic. The falling trip is 1.0998 V mean (1.0822 to 1.1173 V at 3 sigma) at tt, 1.0993 V (1.0823 to 1.1163 V) at ss_cold and 1.1012 V (1.0832 to 1.1192 V) at ff_hot. The iteration counts above are from the same decks. The figures of the final design are in doc/mismatch.md. A run with the RC alone and without abstol, trtol and rshunt stopped on 6 of 90 samples, so those options stay.

## Bias and power-on hold

- **Bias too slow on the supply ramp (16 to 18 us at ss_cold).** Half current in the resistor branch and a decoupling capacitor on VBP could not follow the ramp. Fix: full unit current in both branches, 0.3 pF on VBP, a quarter-unit release sink on the start-up node and a MIM from it to VDD.
- **Falling VDD stalled the core.** The start-up pull-up had its gate on VBN, and its 0.46 pF of gate tied VBN to VDD. A fall from 3.3 to 2.0 V in 2 us left 3 nA. Fix: that gate moved to VSS, and the start-up capacitor enlarged to keep the ramp settling.
- **Power-on reset never asserted on the ramp.** The level flag was pulled up by a VBP mirror, which lags on the ramp. Fix: the flag is driven up by a copy of the chain current and down by a VBN sink, so it starts low.
- **Power-on level at 1.6 to 2.0 V.** The chain PMOS bodies were tied to their drains. Fix: each body tied to its own source.
- **PGOOD glitch to 0.6 V near VDD of 1 V.** A long threshold inverter could not follow VDD. Fix: a 37 fF MIM from its output to VDD.

## Comparator and output

- **Slow crossing of 85 ns at ss_cold.** The first-stage output had to swing from the tail voltage down to the second-stage threshold through about 30 fF. Fix: smaller second-stage NMOS, wider and shorter input pair, and a PMOS clamp on the first-stage output.
- **A diode-connected NMOS clamp moved the trip by 12 mV.** It conducted at balance. Fix: PMOS clamp with its gate at VSS.
- **Trip moved by 35 to 170 mV at ff_hot with the inputs near 0.6 V.** With the pair's body on its source the pair left saturation. Fix: pair body on VDD.
- **NBOR rise delay from a bias mirror spread from 0.74 to 1.50 us.** The first rise delay charged the 0.18 pF timing capacitor from a quarter-unit PMOS on VBP. The bias current moves further over the corners than VDD moves the threshold of the following inverter, so the delay doubled from ff_hot to ss_cold (output and bias cells alone, schematic). Fix: a long PMOS (w=0.3u l=90u) with its gate on TRIGGER charges the capacitor. Its current rises with VDD, and the delay reads 1.03 us at tt and 1.07 us at ss_cold and ff_hot in the same test.
- **A longer charging device gave a shorter delay.** With a switch between the long PMOS and the timing node, the channel charge of the long device was dumped onto the node as the switch closed. Going from l=150u to l=190u shortened the delay at ss_cold and ff_hot. Fix: no switch, the long device itself takes TRIGGER on its gate.
- **NBOR released 1.57 us after the rail recovered at a crossing.** At fast devices, 125 C, 3.0 V and weak passives, the comparator reported a good rail 0.23 us after the pin returned from 1.0 to 1.2 V, and the rise delay took another 1.57 us, so the function bench, which expects NBOR high 1.5 us after the return, counted one wrong state (`make crossings`, commit 1722e08). The long charging PMOS loses current at low supply and high temperature, and the weak-corner MIM adds capacitance. Fix: the timing capacitor went from 11 x 11 um to 9 x 9 um (0.12 pF), and the delay now reads 0.72 us at tt, 0.75 us at ss_cold and 1.11 us at that crossing. The function bench then counts no wrong state at that crossing and at the three corners, and the burst bench none at the corners and the crossings.
- **More trip samples stopped once the rise delay was added.** On a branch whose comparator still took the shared VBP, 9 of 62 mismatch samples at tt and ff_hot stopped with 'timestep too small' with the l=90u charging device, and a device of l=30u into 0.66 pF gave the same delay with 2 stops in 60. With the local comparator mirror every sample runs with l=90u (90 in CI and 300 at tt, commit 92ccd56), so the design keeps l=90u and the 0.18 pF capacitor, a quarter of the other's area.

## Power-down

- **NBOR followed a fast supply fall.** With the supply falling from its corner value to 0 V in 1 or 2 us and the pin at 1.2 V, NBOR went under 0.4 V only with VDD at 0.03 to 0.32 V, because the por cell's level node is discharged by a weak sink while the bias collapses. A 5 us fall passed. Fix: the output cell holds the supply of the moment on a 0.6 pF MIM (HELD), which a long PMOS lets follow slow moves, and a small PMOS with its gate on VDD raises FALL once VDD is about a volt under HELD, which clears the rise-delay node and so NBOR. On 1 us and 3.3 us falls NBOR now goes under 0.4 V at VDD 2.27 V (tt), 1.87 to 1.89 V (ss_cold) and 2.67 to 2.68 V (ff_hot), and a 100 ns step from 3.6 V to 3.0 V and 0.1 V of 1 MHz ripple do not fire the path (powerdown and supplydip benches, `signoff sim` on commit 1a3fdf6, schematic output cell).
- **The held-supply devices fired inside the supply range with their wells on VDD.** With the n-wells of the three PMOS on HELD moved to VDD, the forward body bias on the sensing PMOS fires FALL at VDD 2.97 V on a 1 us fall from 3.6 V at ff_hot (2.26 V from 3.0 V at ss_cold), which leaves no margin to a supply that steps to 3.0 V (powerdown deck from `signoff sim` on commit 1a3fdf6, run again with the three body terminals on VDD). With the wells on HELD it fires at 2.67 V there, so the wells stay on HELD.
- **The rise-delay node was kicked past the rails.** The long PMOS that charges TIMER had its gate on TRIGGER, so every TRIGGER edge coupled through its 27 um2 of gate into TIMER. The review of the built design read TIMER at VDD + 0.35 V for about 2 ns and at -0.30 V for about 75 ns at ff_hot, where the junctions clamped it. Fix: its gate went to VSS and its length from 90 to 105 um, and the reset NMOS overrides its 0.3 uA while TRIGGER is bad. Over the function sequence TIMER now stays between -14 mV and VDD + 2 mV at the three corners, and the rise delay reads 0.70, 0.73 and 0.75 us at tt, ss_cold and ff_hot (function decks from `signoff sim` on commit 1a3fdf6, extracted preamp, divider and filters with the other cells as schematics, run again with these measures added).

## Divider and filters layout

- **rppd bodies without EXTBlock.** Magic writes the rppd resistors of the filters as it writes rhigh, without the EXTBlock layer over the body, and the GDS fix-up covered only rhigh. Fix: the fix-up adds EXTBlock over every rppd and rhigh body and nSD over rhigh only, and tells the two apart by the generator cell that holds each body (rppd_..., rhigh_...). A body in any other cell stops the build.
- **Fault patches on the sheets no longer reached the simulated circuit.** Once reuvmon simulated the extracted divider and filters, kick_to_ground and rf_lowpass_short, which changed only the sheets, no longer changed the netlists that the rows run. Fix: both patches change the sheet and the layout script alike and rebuild the GDS. R_LP is drawn at 6.5 um in 13 segments of 0.5 um, and the band row still fails at ss_cold (-17.90 mV, `signoff run` on commit f80c3f1).

## Reference check

- **NBOR good with a lost reference.** With VREF at 0 V, or floating behind 1 GOhm, NBOR reported a good rail with the pin at 1.0 V at every corner, because the preamp saw the tap above VREF. A floating VREF is lifted above 1 V by gate capacitance on the supply ramp and, with nothing to discharge it, takes 0.3 to 0.6 ms to leak down through the window between the tap and a check. Fix: the refcheck cell between por and output holds PGOOD low while VREF is below 2/13 of VDD, and a third-unit NMOS on VBN sinks 0.23 to 0.49 uA from VREF, so a floating VREF falls below the check within 0.2 to 0.7 us. The refcheck bench, run on the top level without the new cell, counts 4 wrong states at each corner (VREF at 0 V with the pin at 1.2 V and at 1.0 V, NBOR still high just after VREF returns with the pin at 1.0 V, and a released VREF with the pin at 1.2 V). With the cell it counts none.
- **NBOR rose for 0.22 us when VREF returned.** In the first cut of the check, the pass followed VREF within 140 ns. With the pin at 1.0 V and VREF stepping from 0 V back to 0.600 V, the comparator took 360 ns to report the bad rail, and the output cell's rise delay was already charged by the long false 'good', so NBOR rose as soon as PGOOD did (tt, schematic). Fix: a quarter-unit PMOS on VBP charges 0.18 pF before the pass reaches the PGOOD gate, which waits 0.8 to 2.1 us over the corners and crossings, and a failing check clears the capacitor at once.
- **A 0.600 V reference kept only 42 mV above the check at 3 sigma.** The level was 2/13 of VDD, so it reached 0.554 V at 3.6 V and ff_hot, and 0.540 to 0.558 V over 30 mismatch samples there. The transient reflevel bench also read the level about 5 mV low, because VREF fell faster than the check's pass filter. Fix: the lower leg went from 160 to 140 um of rhigh, so the level is 0.135 of VDD (0.40 V at 3.0 V, 0.49 V at 3.6 V), and the reflevel bench now reads it by DC sweeps at 3.0 V, the corner's supply and 3.6 V. Over 30 samples a corner the highest level is at most 0.504 V at 3 sigma (ff_hot, schematic, commit ea4307e), and the refcheck bench still counts no wrong state at the three corners. A floating VREF now takes 0.28 to 0.97 us to fall below the check (refpass bench), against 0.16 to 0.71 us before.

## Testbenches

- **The burst bench showed no false 'good' with the pin at 1.080 V.** Before the rise delay, the comparator output stayed low through every burst at tt, ss_cold and ff_hot (burst bench, schematic), so the case that the rise delay is meant for did not appear at that level. With the pin at 1.110 V (`--at low=1.11`) each burst onset raised NBOR. BOR and KICK followed it and flipped the hysteresis, so NBOR then stayed high until the burst ended, 3 errors and about 5.7 us wrong at tt and at ss_cold. That level is kept as the check that a false 'good' is swallowed.
- **ngspice has no sum() for vectors.** The first burst deck stopped at the crossing count. The count and the wrong time use mean() times length() instead.
- **The quick return in the function bench did not catch a missing kick network.** The pin stepped back to 1.118 V at a fixed time, 0.7 us after NBOR fell, when the resistive hysteresis had already settled, so the bench read no error at tt with C_K cut away. Fix: a latch in the bench times the return from the NBOR edge (about 40 ns after it). With C_K cut away NBOR then rises again and the bench counts one error, and the planted fault kick_to_ground keeps that case in CI.
- **The rise delay hid a missing kick network.** With the NBOR rise delay in the output cell, the planted fault kick_to_ground no longer failed the function bench (CI on commit 079dbd8). With C_K's far end on VSS the comparator reported 'good' again on the quick return to 1.118 V, while the tap relaxed to its new ratio with its 0.4 us time constant, but NBOR needs about 1 us of 'good' before it rises. Fix: the bench also watches the comparator's own output from the NBOR edge until the pin rises again, and counts an error if it reports 'good'. At tt the design holds it at 25 mV, and with the fault it reaches 3.3 V (function bench at tt with the extracted preamp, commit 92ccd56 with the new bench).
- **divider_io netlisted with its ports out of order.** xschem takes a subcircuit's port order from the symbol, and the first divider_io symbol listed TAP, VDD and VSS on its right side after VBN, so the tap_io bench read a DC ratio of 0.046 at code 0. The Makefile did not rebuild the netlist when only the symbol changed. Fix: the symbol's pins follow the sheet's order, the netlist rule depends on the symbol, and the project tests compare divider_io's symbol pins with its ports.
- **A shared deck that chose the variant with .if stopped on an unknown subcircuit.** ngspice expands an X line inside a false .if branch as well, so reuvmon's step deck failed on divider_io. Fix: each variant has its own thin deck, which sets the pin levels and places the monitor, over a shared body.
- **The rf_plain bench and the RF stand-in stopped on an undefined pin_trip.** When the RF drive was shared between reuvmon and reuvmon_io, it took the pin level from the parameter pin_trip, which rf.sp and rf_io.sp set and rf_plain.sp and the stand-in deck of the measurement tests did not. The model bench of reuvmon then failed at tt on its plain-pair run, and five measurement tests failed. Fix: both decks set pin_trip to 1.10 V. The model of reuvmon at tt then printed the figures recorded in the RF and threshold model notes, to the last digit.
- **A flat preamp output stopped the rf measurement with a divide error.** With the stand-in clipped, the gain secant was zero and the shift was divided by it before the window check. Fix: the shift is withheld with its own message when the gain is under 0.1, and computed only inside the window check.
- **A run that stopped short read no error.** The first codeload_io deck counted NBOR's edges and its end state from whatever the transient had written, so a run that stopped at 16.9 us with 'timestep too small' printed `errors = 0`. It was seen on a scratch copy whose fuse block dropped the code whenever NBOR fell, which made NBOR chatter. Fix: codeload_io and tied_io count one error when the last time point falls short of the stop time, and judge NBOR's end state (codeload_io) and its held states (tied_io) against 0.4 V from each rail instead of half the supply, since the stopped run had left NBOR at 1.43 V.

## Model and its fault

- **The planted low-pass fault no longer landed well past the band row.** The review had simulated R_LP at a hundredth of its length at -47 mV (30 MHz, tt) on the circuit of the plan. On the final loops the model reads -13.1, -17.5 and -9.1 mV worst-case at tt, ss_cold and ff_hot, and the rf bench -7.6 mV at 100 MHz and tt, because the faster, higher-gain loops now remove most of what the reference-side replica rectifies. The fault is caught at ss_cold only, by 2.5 mV. We tried three other slips in the filters cell on copies of the project (model at tt and ss_cold, commit 0f762b5): R_LP shortened on the tap side only (the same -13.1 and -17.5 mV, since VREF carries no RF), the tap-side gate-filter resistor at a hundredth of its length (-0.63 mV) and the tap-side C_LP on the tap instead of INP_LP (-1.8 mV). None of them moved the model further, so the R_LP fault stays, with its margin recorded.
- **The fault patch was made against the unwired filters sheet.** It was written before the sheets gained wires, so it no longer applied. Fix: the patch was made again from the wired sheet and applied to a copy before it was committed.

## Preamp layout

- **Every device landed at the origin.** The kit's Magic generators reset the box to the origin of the cell being edited before they draw, so all units of the first layout overlapped at (0, 0). Fix: each size is drawn once in a cell of its own and placed as an instance centred where the script wants it.
- **Gate via pads 0.20 um from the source and drain stripes.** With the generator's own gate vias the metal2 pad over each gate head runs within 0.20 um of the metal2 stripes, where the stubs leave the device (metal2 spacing is 0.21 um). Fix: the units are drawn without gate vias, and the script puts one via and a small pad at the middle of the gate head.
- **Minimum metal area (M2.d, M3.d, M4.d).** Via pads of 0.3 um square (0.09 um2) failed wherever a pad stood alone, as in the via stacks at the device terminals and beside the capacitors. Fix: every via pad is 0.4 um square.
- **Latch-up spacing (LU.a).** The degeneration and input rows lay more than 20 um from an n-well tie, because the ties were only the top rail and the two end columns. Fix: an n-well tie strip runs across the source channel.
- **Latch-up spacing (LU.b).** The upper 5.6 um of the twelve inner mirror units lay more than 20 um from a substrate tie, because the ties were the VSS rail below and the two end columns, and the units are 24 um tall. The kit's deck flags only a diffusion that no tie reaches at all, so DRC passed. Fix: a p+ tie strip runs across the drain channel, midway between the OUTP and OUTN tracks, which each gain 1.2 fF (`signoff run signoff/preamp.toml --only pex` with and without it, extracted layout). With the tie, `signoff sim signoff/reuvmon.toml rf --corner tt` (every leaf extracted) reads +0.20 mV, as in the CI run of 2f8ec10.
- **Tie columns without contacts (LU.d, LU.d1).** The tap procedure took the corners of a column top-down and drew its contact as a short horizontal bar. Fix: the corners are sorted before the strip is drawn.
- **Contact spacing (Cnt.b) where the tie columns met the VDD rail.** Fix: the columns abut the rails and keep their contacts 0.5 um clear of the rail contacts, and metal1 joins them.
- **A failed layout script still exits 0.** Magic reports a Tcl error and quits with status 0. The GDS is written only at the end of the script, so the Makefile checks that the raw GDS exists before the fix-up.
- **42 to 44 fF of wiring on each source node.** The first layout ran every source track across the full width of the mirror row at a 1 um pitch, so each source track coupled about 14.5 fF to each neighbour. Fix: the source tracks span only their stubs and sit at a 2 um pitch. The six nodes now extract at 23.7 to 24.8 fF.

## I/O divider layout

- **Switch node bars level with the trim channel's tracks (M3.b, M3.e).** The bars that join each trim switch to its node lines run on metal3, and those of MS1 lie level with the tracks above the trim row. With the node lines in the schematic's order, such a bar ran closer than 0.21 um to the ends of other nodes' tracks. Fix: the lines of s1 and s2 stand nearest the switches, so no track reaches past the start of a bar at that height.
- **Four extra switches in LVS.** Each switch's lower bar stopped at the last odd stripe, so the outermost even stripe was left without its via and Magic split MS1 to MS4 into two devices each (MS0's lower bar is the TAP track and was whole). Fix: each bar runs to the last stripe of its own parity.
- **Driver terminal pads under the metal2 area (M2.d) and close to the gate via (M2.b).** The drivers' drains are wired on metal1, which leaves the generator's 0.2 x 0.44 um metal2 pads alone. Fix: a 0.4 um metal2 pad over each free terminal. On the short devices (MN5, MP5) the pad is merged with the drain's via, and the gate via sits 0.125 um higher than on the long devices.
- **NWell enclosure of the VDD tie (NW.e1).** A tie inside ThickGateOx needs 0.62 um of NWell around it, and the well ended 0.5 um below it. Fix: the well reaches 1.2 um below the tie's centre.
- **Leg centroids 0.24 um apart in y.** R_H is a cluster of three units at the left end of row 3, so its lower pads reach the ring through the dummies' ties, and the other rows must make up for it. The first pattern left the two legs 0.17 um apart in x and 0.24 um in y with M_H off. Moving B units between rows changes the y centroid in steps of about 0.16 um only, so the final pattern trades the state with M_H on (0.38 um in x) for the one that sets the falling trip (0.03 um in x and 0.09 um in y, about 22 uV at the pin for a gradient of 1 % per 100 um). The check in the layout script reports both states at every trim code.
- **Tap transfer 102.8 % at code 0 with the sheet's C_B.** The 66.2 um C_B was set on the schematic. The extracted cell adds 46 fF of wiring on TAP, and the tap_io bench read 102.77 % at tt (`signoff sim signoff/divider_io.toml tap_io --corner tt --at code=0`, the layout of commit 8f3816e with C_B at 66.2 um). Fix: C_B at 66.55 um on a side in the sheet and the layout script, which reads 102.0 % at tt and 97.6 % at the lowest point, ff_hot and code -16 (`signoff run signoff/divider_io.toml` on commit 8f3816e).
- **Step response 486 ns at ss_cold against 500 ns.** With the tap compensated to about 103 % at code 0 the step_io bench read 486 ns at ss_cold (schematic divider_io, extracted preamp and filters). The tap steps fully within 50 ns, and most of the delay is the preamplifier's recovery from 82 mV above the reference to 43 mV below, since 3.3 V puts the tap further above its trip than 1.2 V does on reuvmon. The switch gates also load the tap between the divider's resistive corner and the gate drivers' pole, so the transfer sags to 85 to 89 % near 0.6 MHz. Fix: C_B at 64.3 um on a side, which overcompensates the tap to 107.0 % at code 0 and tt (103.7 % at code -16 and ff_hot, 112.9 % at most), and the step reads 472 ns at ss_cold, 300 ns at tt and 183 ns at ff_hot on the extracted divider_io (`signoff run signoff/divider_io.toml` and `signoff sim signoff/reuvmon_io.toml step_io` on the working tree after commit 5346c5b).
- **An error count of 3e-16 in the tied_io bench.** The bench counted NBOR's edges as the mean of an edge vector times its length, which at ss_cold came to 2 plus 3e-16 and failed the vmon_tied row in CI (commit 4194dd5) with no wrong state. Fix: the counts in tied_io and codeload_io are rounded to whole numbers.

## Comparator, output, por, refcheck and bias layouts

- **make reported success with no GDS for a cell without resistors.** The GDS fix-up stopped on a layout with no rppd or rhigh body by calling `sys.exit` with a message, and `klayout -zz` exits 0 and prints nothing in that case, so make deleted the raw file and went on (por, output and comparator, seen by each of the three helpers that drew them). Fix: a layout with no rppd_ or rhigh_ generator cell is written unchanged, a generator cell with no body and a body in any other cell print their message and exit 1, and the Makefile checks that the fix-up wrote its GDS. The LEF writer raises an exception instead, which KLayout does report.
- **reuvmon_io's step at ss_cold rose to 509.6 ns against 500 ns with the first comparator layout.** The extraction put 12.4 fF on INP and 13.3 fF on INN (3.4 fF of it between the two tracks, which counts double for a differential step) and 15 fF on STAGE1, where the sheet had estimated 5 fF on STAGE1 and nothing on the inputs. On the schematic with lumped loads, the STAGE1 load added 23 ns and the input loads 35 ns. Fix: the pair row starts at the west end, the pads sit at their tracks' ends with no risers, INP and INN lie three tracks apart and the mirror is drawn M5 M4 M4 M5. INP now extracts at 8.8 fF, INN at 10.4 fF, and step_io reads 497.3 ns at ss_cold (`signoff sim signoff/reuvmon_io.toml step_io` on commit 5a4160a, with the 30 fF tap line estimate of that time).
- **M7 of the comparator lost its gate in LVS.** With only the top gate head (`topc 1 botc 0`) the generator re-centres the device by 0.095 um, so the gate via missed the poly. Fix: both heads are kept, and the unused head of a device shorter than 1 um is padded for the metal1 area rule.
- **NBOR oscillated while it was high (first output layout).** The FALL track ran beside KICK with 2.15 fF between them. FALL is held low by an eighth of a unit only, so each KICK edge lifted it to 0.68 V, M33 cleared TIMER, and GOOD, NBOR, BOR and KICK toggled without end (schmitt bench at tt, extracted, 59,000 time points in 60 s). Fix: VDD, TIMER, VSS and FALL take fixed tracks at the bottom of the channel. KICK to FALL is now 0.04 fF and the bench runs in 3 s.
- **M1.d on the output cell's long units.** The generator's end pads on the w=0.3u units are under the metal1 area. Fix: each pad is grown away from the gate head.
- **Schmitt levels that followed the comparator's slew.** With the comparator itself driving IN, the hysteresis read 175 mV at 2 mV/us on its input and 220 mV at 4 mV/us. Fix: the schmitt bench drives IN with a slow ramp behind 1 MOhm, about the comparator's output resistance.
- **Two 1 um fingers for M3 and M4 of the bias cell moved every VBP copy by 4 %.** A common-centroid 1:1 pair needs two fingers each, and every copy in the other cells is built from 2 um fingers, so the unit current read 0.964 against 1.007 uA at tt (schematic). Fix: M3 and M4 stay single 2 um fingers, matched as a symmetric pair with dummies.
- **The split start-up device sped the bias up.** M7 (0.3 x 600 um) is drawn as twelve series pieces of 50 um. The DC pull-up is the same (49.6 against 50.6 nA at 3.3 V with KICK at 0 V), but the bias settles in 7.1 instead of 8.6 us at tt and PGOOD comes 0.7 us later (powerup release 5.75 to 6.49 us, schematic copy of main with this change alone). A 600 um channel has a time constant near 20 us, longer than the 10 us ramp, which one quasi-static device does not model and twelve pieces model better. Every row is still met.
- **Segmented R1 reads 0.95 % high.** Ten rppd segments read 134.4 against 133.2 kOhm for one 262 um device (standalone ngspice operating point), from the extra contact ends, and the extracted unit current is 0.992 against 1.007 uA on the schematic at tt. The sheet keeps 262 um.

## Macro

- **No TopVia1 or TopVia2 in the first macro GDS.** Magic cuts a via only where the painted contact holds one cut and its border: 0.62 um for via5 and 1.9 um for via6. The first stacks painted 0.42 and 0.9 um, so no top via was written and VDD, VSS and VMON reached only their TopMetal2 rails (LVS). Fix: via5 and via6 are painted 0.62 and 1.9 um square.
- **Metal3 laid over a via wiped its cut.** A channel jog drawn after the via3 at its end replaced the contact with plain metal3, so CTRLP, CTRLN, VBP and VREF were open between their risers and jogs. Fix: the assembly script collects every via stack and draws them after all wires.
- **Vias that the 5 nm grid shrank away.** Port places were taken from the middle of each label's 5 nm box, which falls between grid points, so a 0.2 um via3 square rounded to 0.195 um and Magic cut nothing. Fix: the label's own point is used, and every stack is snapped to the 5 nm grid.
- **The move to the origin left pieces behind.** `select area` takes only what lies inside the box, so the pin stubs and wire ends that reached past the outline stayed put and failed TM2.a and M3.d. Fix: pins end exactly at the outline, and the whole is selected with a 10 um margin before the move, after which the script checks that the outline starts at (0, 0).
- **VBP and OUTN shorted when the comparator was redrawn.** The comparator's pads moved and its outline narrowed by 4 um, and the drop x of its pads was taken from its left edge, so the VBP drop landed on the OUTN drop. Fix: every leaf is placed by its outline in its own frame, and the comparator's drops are set from the OUTN drop.
- **The ring's VSS ties crowded the other VSS stacks (TM1.b).** Fix: a tie is skipped within 4 um of another stack on the VSS rail.

## Whole IP with every leaf extracted

- **The held-supply operating point failed on some mismatch samples.** With all nine leaves extracted, ngspice found no operating point (gmin stepping, source stepping and the transient operating point all failed, every node at NaN) on 6 of the 90 trip runs (tt sample 26, ss_cold samples 13, 14, 19, 20 and 26) and on at least 4 trim_io runs of reuvmon_io (tt samples 3, 5, 18 and 24) in the CI run of commit 93729d0, which was stopped during reuvmon_io. The failure is numerical, not a circuit state: the same tt sample 26 finds its operating point with rshunt at 1e10, 1e11, 1e13 or 1e14 instead of 1e12, or with any one of the five new leaves as its schematic. The KLU solver found it on 6 of 10 such decks (trip at ss_cold samples 13 and 19, trim_io at tt samples 3, 5, 18 and 24), and not on trip ss_cold samples 14, 20 and 26 and trim_io tt sample 28 (each deck from that CI run, in ngspice alone).
- **A supply ramp from 0 V stopped on some ss_cold samples.** The first fix ramped the supply from 0 V as the power-up bench does. `signoff sim signoff/reuvmon.toml trip --corner ss_cold` then stopped with a time step too small on the ramp at samples 3 and 15, and trim_io of reuvmon_io at samples 1, 4, 5, 18 and 28, between 7.9 and 8.4 us (VDD near 2.4 V). The bias cell's start-up chain, twelve 0.3 x 50 um PMOS pieces in series with their gates on VSS, leaves nodes of a fraction of a fF between the pieces. While VDD is under the pieces' threshold, the channels draw their charge from these nodes as the well rises, and the model swings them between -1.7 and +2 V. chgtol=1e-16 let all seven decks run through but doubled the run time (trip 19 to 36 s, trim_io 72 to 128 s at ss_cold), and cshunt=1e-16 let them through but stopped trim_io at ss_cold sample 23 instead. Fix: trip and trim_io ramp the supply from 1.5 V, where each run starts, to the corner's level. 1.5 V is above the chain's threshold and below every power-on level, so NBOR is still held and released by the power-on path. The pin's schedule starts at 40 us (trip) and 30 us (trim_io), once NBOR is up, and trim_io's trimmed trip, hysteresis and dip share one transient. The eleven decks that had failed from a held supply or a ramp from 0 V at ss_cold (trip samples 3, 14, 15, 20 and 26, trim_io samples 1, 4, 5, 18, 23 and 28) all run through in ngspice alone with KLU, with trips within 5 uV of those under chgtol=1e-16 where both ran. trim_io then failed its first operating point on 5 of 30 tt samples (18, 21, 26, 29 and 30, singular matrix at an inner node of an rhigh segment of the I/O divider) with the pin at 3 V; its pin now rises from 0 V with the supply, and those five decks run through.
- **The models configurations run about twice as long.** In the same CI run the function and burst runs took 1049 and 948 s against 524 and 526 s, the trip runs 2973 against 1310 CPU seconds, and reuvmon took 42 minutes (spec 1844 s, faults 683 s) against 24 minutes, with the drawn configurations running beside it on two cores. The whole CI was then well over the 60-minute aim; the next CI run (commit 3d5ee7e) failed after 78 minutes. The first 12 us of the function deck of that run (tt) take 72.4 s in ngspice alone, 65.4 to 68.9 s with any one of the five new leaves as its schematic, and 45.4 s with all five as schematics, so the extra time comes from all five extractions together (2461 wiring capacitors in all, 477 of them in refcheck and 161 in the output cell) and not from one cell. Fix, with every row and sample kept: KLU in every configuration but the comparator's (function at tt 1038 to 538 s, the same checkpoints; the comparator's offset deck takes 72 s under KLU against 5 s on Sparse 1.3, so it stays there), steps of at most 10 ns instead of 1 ns in the function and burst benches (538 to 392 s, the same checkpoints and CW peak to five digits; burst at tt 948 to 490 s), the trip bench's slow ramp cut to the span the rows need (460 to 327 us), trim_io's last two transients merged, and the two models configurations run side by side with the drawn stream. The CI run of commit 2f8ec10 then took 56.3 minutes and 403 CPU minutes on 8 cores, with SIGNOFF PASS for every configuration.
