# Design failures

Each entry is a failure met while designing the first cut, with its cause and fix. Figures are from schematic runs at the corner named.

## Preamplifier and replica loops

- **Residual RF shift of -10.5 mV at tt with the loops closed.** The replica mirror output sat near 0.3 V with a short NMOS mirror, so the loop's DC gain was low and the replica balanced with a large error. Fix: NMOS mirrors made longer and wider (w=24u l=8u), and the degeneration raised to about 66 kOhm (I R_S near 0.2 V) for more authority per volt of GATE. The rf bench now reads -4.2 mV at tt.
- **Falling trip spread of 9.7 mV (1 sigma) at the pin, and an rf shift of -10.5 mV at ff_hot.** A mismatch run with each group of devices switched on in turn (20 seeds, tt, preamp alone) showed the NMOS mirrors giving 3.9 mV of the 4.2 mV sigma at the tap. With I R_S near 0.2 V the pair's transconductance is small, so a mirror current error is referred to the input magnified. Fix: every mirror device grown to w=48u l=16u. The trip sigma fell to 5.1 mV at the pin, the replica loop's DC gain rose from 37 to 80, and the rf shift at ff_hot fell to -4.4 mV. Larger degeneration devices (w=6u l=6u) alone had moved the sigma only from 9.7 to 9.3 mV.
- **Gain of 3 from the tap instead of about 10.** The mirror diode feeds R_O's current back to OUTP, which halves the gain from R_O times the pair transconductance. Fix: R_O raised to 560 um of rhigh at w=0.5u.
- **GATE ripple of 45 mV peak to peak at 100 MHz.** The source nodes of M1 and M1c carry 0.48 V of RF and couple through the MS gate capacitance into a 0.4 pF gate filter. Fix: C_G raised to 1.5 pF and R_G cut to match. The ripple still exceeds the 5 mV target under 1 V peak at 30 MHz and stays open.
- **Low-pass leakage onto INP_LP.** M2c's gate capacitance couples its RF-carrying source into the low-pass output (47 mV peak to peak). It accounts for about a tenth of the residual shift and is left as it is for now.

## Divider

- **100 MHz pass of 98.1 % with the 0.4 pF load.** C_B was sized without the rhigh units' own capacitance to substrate. Fix: C_B cut from 43.6 to 42.5 um on a side.
- **Tap transfer peaking to 232 % near 350 kHz with the comparator on the preamp outputs.** Seen in the tap bench with the first preamp (short NMOS mirrors) and a stand-in bias. Its path was not traced. With the final mirrors and the real bias the same bench reads 98.4 to 105.4 % from 10 kHz to 1 GHz at every corner, so the comparator now stays in the tap bench as the preamp's load.
- **KICK step 0.5 mV larger than the hysteresis shift.** M_H's on-resistance makes the final shift a little smaller than the ideal. Fix: C_K cut to 4.72 um on a side (34 fF).
- **Timestep too small at the NBOR edges in trip runs.** Between 2 and 10 of 30 mismatch samples stopped at an NBOR edge or on the supply ramp. Fixes so far: 200 kOhm of rhigh in series with C_K, so that the KICK path has a pole, 5 fF wire loads on the Schmitt trigger's stack nodes, which floated mid-flip, the trip bench started from the operating point, and abstol=1e-14, trtol=1 and rshunt=1e12 in every run. One or two samples out of 90 still stop, each at its own trip point while the comparator's first stage swings through its switching level. A held supply, maximum steps of 50 ns and 10 ns, and the KLU solver each moved the stop to another sample without removing it, so the row stays pending.

- **Timestep too small at the trip point, traced.** With the preamp bodies on VDD, tt sample 13 of the 30-sample trip run stopped at its falling trip. We logged every Newton iteration of that sample's deck through a wrapper around the kit's compiled models, outside the project. STAGE1 did not settle in the 100 ns step at the crossing. It cycled between 0.51 and 0.97 V for 78 iterations and then diverged, and ngspice starts the shorter retries from the diverged solution, where the models return NaN. The loop behind it ran through the shared bias line. As OUT falls, the channel charge of the comparator's M6 (24 um2 of gate) pulls VBP down by about 8.5 mV, every preamp tail on VBP steps up, the large mirror gates on OUTN hold the mirrored current, and OUTP (the comparator's INN) rises by about 13 mV, which pushes the comparator further through its decision. Newton failed at the falling crossing in 87 of the 90 samples and recovered in all but one. A separate ideal bias for the preamp tails or for M6 removed those failures, and one for the comparator tail did not. Fix: M6 takes VBP through 540 kOhm of rhigh (w=0.5u l=200u) with a 0.6 pF MIM from its gate to VDD.
- **The same stop at the rising trip.** With the RC alone, tt sample 1 stopped at its rising trip instead. There the output Schmitt trigger flipped inside one 12 ns step while IN rose on the 3 uA of M6, and the flip kicked IN back by about 150 mV through M2 and M3. Its minimum-length feedback devices gave about 0.8 V of hysteresis and a hard snap. Fix: M5 and M6 of the output cell at l=4u, which leaves 50 to 90 mV of hysteresis (1.52/1.45 V at tt, 1.39/1.30 V at ss_cold, 1.69/1.64 V at ff_hot, cell alone). Newton failures at the rising crossing went from 44 of 90 samples to none.
- With both fixes, `signoff sim signoff/reuvmon.toml trip --corner tt,ss_cold,ff_hot --samples 30` gives all 90 values on the schematic. The falling trip is 1.0998 V mean (1.0822 to 1.1173 V at 3 sigma) at tt, 1.0993 V (1.0823 to 1.1163 V) at ss_cold and 1.1012 V (1.0832 to 1.1192 V) at ff_hot. The iteration counts above are from the same decks. A run with the RC alone and without abstol, trtol and rshunt stopped on 6 of 90 samples, so those options stay.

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

## Testbenches

- **The quick return in the function bench did not catch a missing kick network.** The pin stepped back to 1.118 V at a fixed time, 0.7 us after NBOR fell, when the resistive hysteresis had already settled, so the bench read no error at tt with C_K cut away. Fix: a latch in the bench times the return from the NBOR edge (about 40 ns after it). With C_K cut away NBOR then rises again and the bench counts one error, and the planted fault kick_to_ground keeps that case in CI.
- **A flat preamp output stopped the rf measurement with a divide error.** With the stand-in clipped, the gain secant was zero and the shift was divided by it before the window check. Fix: the shift is withheld with its own message when the gain is under 0.1, and computed only inside the window check.
