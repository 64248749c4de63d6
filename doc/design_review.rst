Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who were given only the requirements and the plan. Each finding below came with
a failing case worked by hand. The plan was fixed before any circuit was drawn,
and no limit was eased. A second set of cases, read from the plan and the
specification without simulation, follows the first table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Step from 1.2 V to 1.0 V at ss_cold. An open-loop preamp (gain 100 to
       360) rests clipped 0.75 V from balance and, with a fast loop, sees only
       the low-passed tap, so NBOR falls 520 to 800 ns late.
     - serious
     - R_O between OUTP and OUTN sets the gain near 10, so the output settles
       linearly. The replica loop is slower than the input low-pass, so the
       pair sees the whole droop at once.
     - step bench (step_response, every corner)
   * - 2
     - 0.27 V peak at 30 MHz on the tap. A 3 to 8 MHz loop with one CTRL
       capacitor leaves 0.1 to 0.6 V of CTRL ripple and settles where the
       clipped replica balances.
     - serious
     - Loop crossover well below the low-pass corner, 1 pF on CTRL, a gate RC
       feeding both MS1 and MS1c, and I R_S raised for authority.
     - loop bench (both stability rows, CTRL excursion and GATE ripple at
       1 V peak, 30 MHz), rf bench
   * - 3
     - rf bench at ss_cold or ff_hot with a preamp gain of 120 to 360. The
       linear window is 3 to 9 mV at the pin, the output can start on its
       clamp, and a real 15 mV shift reads near zero.
     - serious
     - Preamp gain near 10, gain taken as the secant from 1.09 to 1.11 V, and
       the shift withheld when either mean lies outside the linear window.
     - rf bench and its known answer (VREF raised by 5 mV), tests of the rf
       measurement on an ideal stand-in
   * - 4
     - 10 us supply ramp. A 2.7 V power-on level built from thresholds reaches
       3.0 to 3.4 V at ss_cold, so PGOOD never rises, and the ff_hot hold had
       40 ns of margin.
     - serious
     - Level near 2.4 V, hold of at least 4.5 us at ff_hot and at most 15 us
       at ss_cold, timer threshold a fraction of VDD.
     - powerup bench (powerup_hold, powerup_release, every corner), function
       bench
   * - 5
     - The gain from the pin to V(OUTP) - V(OUTN) is negative, so the planned
       quotient reports -2 mV for a trip that moved up by 2 mV.
     - minor
     - The shift is minus the output change over the gain, so a positive
       shift moves the falling trip up.
     - rf known answer, sign test of the rf measurement
   * - 6
     - With MS1c on CTRL inside the preamp, a probe on the wire from CTRLP to
       GATEP sees no return ratio.
     - minor
     - MS1 and MS1c both take GATE, and the loop leaves the preamp at CTRL and
       returns through the gate filter, where the probe sits.
     - loop bench (a finite crossover shows the probe is inside the loop)
   * - 7
     - The input low-pass capacitor reaches the tap through R_LP below a few
       MHz, gives back about 16 mV after a step, and dips the tap transfer to
       about 88 % between 0.3 and 2 MHz.
     - minor
     - The low-pass branch counts in the tap load for the leg compensation,
       and R_LP is 200 kOhm of rppd.
     - tap bench (flatness at 100 MHz, lowest and highest pass from 10 kHz to
       1 GHz), step bench
   * - 8
     - A slow loop corrects a sudden CW onset only after about 1 us, so a CW
       step near the trip can glitch NBOR.
     - minor
     - The function bench raises the CW envelope over 2 us, as immunity tests
       step their power.
     - function bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M_H changes only the resistive ratio while C_T and C_B hold the tap, so
       the 16 mV hysteresis step reaches the tap with a 0.42 us time constant.
       A fall through 1.100 V followed by a quick return to 1.118 V ends the
       reset, although NBOR must stay low up to 1.13 V.
     - serious
     - A 34 fF MIM from KICK, a buffered copy of NBOR, moves the tap by the
       hysteresis step as NBOR switches. A 200 kOhm rhigh in series gives that
       path a pole near 7 ns.
     - function bench: on a slow fall through the trip the pin returns to
       1.118 V about 40 ns after NBOR falls, and the comparator must stay at
       'bad' while NBOR stays low. The planted fault that wires the kick
       network to VSS makes the comparator report 'good' there at tt (the
       NBOR rise delay then hides it at NBOR), and the design holds both at
       every corner

Review of the first cut
-----------------------

The first cut was run against cases that its benches did not cover. The
numbering follows on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A 100 MHz burst of 0.5 V peak, 2 us on and 2 us off with 50 ns edges.
       With the pin at 1.080 V NBOR rose about 235 ns into each burst, and
       with the pin at 1.140 V it fell about 0.35 us after each burst ended.
     - serious
     - Less rectification to correct (bodies on VDD halve the plain-pair
       shift), a loop near 0.5 MHz that settles in under 1 us, and an NBOR
       rise that ignores a short false 'good'.
     - burst bench, a stretch row of the project at every corner
   * - 10
     - 1.0 V peak at 100 MHz: -22.2 mV at tt and -61.3 mV at ff_hot, because
       CTRL fell to the bottom of its range and the loop's DC gain was 19 at
       ff_hot.
     - serious
     - GATE raised to about 0.6 V at every corner by a wider VBS diode, with
       wider MS devices to keep I R_S near 0.12 V. The DC loop gain is now 140
       to 170.
     - rf bench at 1.0 V peak (stretch row rf_shift_1v, every corner, on the
       extracted preamp)
   * - 11
     - Raising the crossover toward 0.7 MHz leaves under 60 degrees at
       ss_cold, and settling the plain-pair error within 2 us needs at least
       0.43 MHz.
     - serious
     - Smaller CTRL and gate-filter capacitors, with R_G raised to hold the
       second pole near 4 MHz. The loops cross at 0.44 to 0.52 MHz with 64 to
       65 degrees on the extracted preamp.
     - loop bench (both stability rows, every corner), cwstep bench (settling
       after a CW step)
   * - 12
     - Each input PMOS had its body on its own source, so each needed its own
       n-well, whose junction to substrate would put 24 to 43 fF on the source
       nodes. The kit's Magic deck does not extract well capacitance.
     - serious
     - Bodies of the inputs, the degeneration devices and the VBS generator on
       VDD, so every PMOS of the preamp shares one well on the supply. The
       source nodes keep only their diffusion junctions, which the device
       model computes from the extracted areas, and their wiring, which Magic
       extracts.
     - rf bench on the extracted preamp, with the extracted capacitance of the
       six source nodes in the README
   * - 13
     - VREF at 0 V, or floating behind 1 GOhm. NBOR reports a good rail with
       the pin at 1.0 V at every corner. A floating VREF is lifted above 1 V
       on the supply ramp and leaks down for 0.3 to 0.6 ms through the window
       between the tap and a check.
     - serious
     - The refcheck cell holds PGOOD low while VREF is below 2/13 of VDD
       (0.455 V at ss_cold), and sinks 0.23 to 0.49 uA from VREF. Its pass
       waits about 1 us, so a returning VREF reaches the comparator first.
     - refcheck bench (refcheck row, every corner), reflevel bench
   * - 14
     - The model fault first planned, C_LP a decade small, moves the 30 MHz
       shift by about 1.2 mV at tt and stays inside 15 mV, so the band row
       would not catch it. The agreement row at tt compares two figures near
       +0.25 mV, so a model that predicts zero passes it.
     - serious
     - The planted model fault draws both R_LP far too short (a hundredth
       of their length on the schematic, 6.5 um of 390 um since the filters
       are drawn), so the reference-side replica inputs see the RF. On the
       final loops and the drawn filters it reads -14.1, -17.9 and -10.2 mV
       worst-case (model, tt, ss_cold, ff_hot, commit f80c3f1), so the band
       row fails at ss_cold only, by 2.9 mV, far less than the -47 mV that
       the review simulated on the circuit of the plan, before the loops
       were retuned. A project row holds the model's plain-pair
       shift at 100 MHz to the rf_plain transistors within 10 % at tt, which
       a model that predicts zero fails.
     - rf_lowpass_short fault on the band row, model_plain_pair row

Review of the built design
--------------------------

The design with its preamp drawn was run against cases beyond the
specification's rows, among them the work that the plan names next. Cases 17
to 20 concern the I/O variant and are entered with it, cases 22 to 26 the
drawn leaves and the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Supply falling from its corner value to 0 V in 1 or 2 us, pin at
       1.2 V: NBOR followed VDD down and went under 0.4 V only with VDD at
       0.03 to 0.32 V, because the por cell's level node is discharged by a
       weak sink while the bias collapses. A 5 us fall passed.
     - serious
     - The output cell holds the supply of the moment on a 0.6 pF capacitor
       (HELD), which follows slow moves of VDD through a long PMOS. Once VDD
       is 0.7 to 1 V under HELD, a small PMOS with its gate on VDD raises
       FALL and clears the rise-delay node, so NBOR falls while the logic
       still has supply. For 1 us and 3.3 us falls NBOR goes under 0.4 V at
       VDD 2.27 V (tt), 1.87 to 1.89 V (ss_cold) and 2.67 to 2.68 V
       (ff_hot), powerdown bench on commit f80c3f1 with the extracted
       RF path. A 100 ns step from
       3.6 V to 3.0 V does not fire it.
     - powerdown row (1 us and 3.3 us falls, every corner); supplydip row
       (step to 3.0 V and 1 MHz ripple, every corner)
   * - 16
     - The reference check's level was 2/13 of VDD, 0.554 V at 3.6 V and
       ff_hot and up to 0.558 V over 30 mismatch samples there, so a
       0.600 V reference kept 42 mV at 3 sigma. The transient reflevel bench
       read the level about 5 mV low, because VREF fell faster than the
       check's pass filter.
     - serious
     - The level is 0.135 of VDD (0.40 V at 3.0 V, 0.49 V at 3.6 V). The
       reflevel bench reads it by DC sweeps at 3.0 V, the corner's supply and
       3.6 V, so the crossings of temperature and supply are inside every
       run. Over 30 samples a corner the highest level is at most 0.504 V at
       3 sigma.
     - reflevel row (30 samples, 3 sigma, every corner); refcheck row
   * - 17
     - I/O variant at 2.93 V with 30 +/- 10 mV of hysteresis: a part trimmed
       to the +0.5 % edge would release at up to 2.985 V, above the rail's
       2.97 V minimum, so a rail that dips and settles in its range would keep
       NBOR low.
     - serious
     - Falling trip 2.90 V, so the worst release is 2.955 V. Every sample of
       the trim_io bench, trimmed, takes the pin from 3.3 V to 2.8 V and back
       to 2.97 V. NBOR goes low and is back within 0.73 to 0.90 us over 30
       samples at every corner (CI run of commit 94d1b56, extracted RF path).
     - dip_and_return row (30 trimmed samples, every corner)
   * - 18
     - A fuse block reads 00000 until the chip leaves reset, and reset is
       NBOR. With 00000 at an end of the range the part would never release
       or would pulse reset, and a floating TRIM pin would leave a switch
       undefined.
     - serious
     - Two's complement code with 00000 at the untrimmed nominal, a pull-down
       of about 0.09 uA on every TRIM pin (w=0.5u l=20u on VBN), and the
       datasheet's rule that the code is valid before NBOR first rises and is
       not cleared by NBOR. With the code loaded 2 us after NBOR first rises
       and the pin at 2.95 V, NBOR rises once and settles low for +15 and
       high for -16 at every corner.
     - code_after_reset row (codes +15 and -16, every corner)
   * - 19
     - Trim switches of the M_H size against a 0.15 % step of a 240 kOhm
       divider would give steps of 0.09 to 0.34 %, a backward step in R_B and
       a trimmed part moving by about 0.6 % by 125 C.
     - serious
     - divider_io is 587 kOhm at tt, with the five segments in R_T directly
       above the tap and switches of w=56u (49 Ohm at ff_hot with VDD at
       2.9 V, under a tenth of the 545 Ohm step there). The steps read 0.149
       to 0.164 % at tt and 0.144 to 0.180 % at ff_hot, the range -2.48 to
       +2.32 %, and 30 trimmed samples stay within 2.8955 to 2.9047 V at
       3 sigma at every corner (CI run of commit 94d1b56).
     - trim step and range rows (tt, ff_hot); trimmed_trip row (30 samples,
       every corner); planted fault trim_sign_like_others
   * - 20
     - CI: the plan budgeted reuvmon alone, and the trim search at 30
       samples and three corners, the variant's other rows and the new leaf
       configurations add about 200 CPU minutes.
     - serious
     - One ngspice run a trim sample (alterparam and reset keep the
       mismatch), with transients of 44 to 89 us, and the step table in one
       transient of 32 slots. The CI run of commit 94d1b56 took 50.9 minutes
       on 8 cores and 285 CPU minutes: reuvmon 24.2 minutes, reuvmon_io
       25.5 minutes, the four drawn leaves under a minute together.
     - CI time of each configuration, recorded with each change
   * - 21
     - Trim moves only the resistive ratio, so a 0.2 % step takes the
       100 MHz pass from 98.6 % to about 95.4 % at one end of the code, and
       the drawn tap line to the filters and preamp (15 to 45 fF), which only
       the macro extracts, takes it to about 95 %.
     - minor
     - The core divider is drawn and extracted, with C_B re-balanced for its
       own tap wiring, and the tap line between the leaves is carried in the
       top level and in every deck that wires the leaves by hand, first as a
       30 fF estimate and now as the 18.7 fF of the macro's extraction. divider_io is overcompensated to about 107 % at code 0
       (106.4 % at tt in reuvmon_io), because the switch gates sag its
       transfer near 0.6 MHz and the step row at ss_cold needs the margin.
       It reads 101.6 to 112.3 % at codes -16, 0 and +15 at every corner.
     - tap row on the extracted divider (divider and reuvmon
       configurations); divider_io's row at codes -16, 0 and +15 (divider_io
       and reuvmon_io configurations); the macro's tap row (case 22)
   * - 22
     - The tap line from the divider to the filters and preamp exists only in
       the macro, so a leaf-by-leaf extraction cannot show what it does to
       the tap transfer and the step, and an estimate can be wrong either way.
     - serious
     - The tap line leaves C_T's plate on TopMetal2 along the filters' VSS
       rail and drops to the filters' input and the preamp's tap riser,
       which has VSS risers on both sides. ``python3 -m model.tapline``
       reads 18.7 fF on it (108.4 fF on the macro's tap net less 89.7 fF in
       the divider's, filters' and preamp's own extractions), and that value
       replaces the 30 fF estimate in the top level and the hand-wired
       decks. On the macro's extraction the step reads 196, 274 and 134 ns
       and the tap transfer 99.9, 101.5 and 98.4 % at tt, ss_cold and ff_hot
       (``signoff run signoff/macro.toml`` on commit 04bfe73).
     - step_response and tap_flatness rows on the macro (every corner);
       every reuvmon row with the extracted tap line
   * - 23
     - reuvmon_io's step at ss_cold had 28 ns of margin on the leaves'
       estimated wire loads. The drawn comparator put 12.4 and 13.3 fF on its
       inputs (3.4 fF between them) and 15 fF on STAGE1, and the step read
       509.6 ns.
     - serious
     - The comparator's inputs run on short tracks with their pads at the
       track ends, three tracks apart, and the step reads 497.3 ns with the
       30 fF tap-line estimate and 495.0 ns with the extracted 18.7 fF
       (``signoff sim signoff/reuvmon_io.toml step_io --corner ss_cold`` on
       commit 04bfe73). The margin is 5 ns, so any added load on the
       comparator's inputs or the tap in the I/O variant must be simulated
       against this row.
     - step_response row of reuvmon_io (every corner)
   * - 24
     - The plan's 5 fF wire load on FALL hid how weak that node is. Drawn
       beside KICK with 2.15 fF between them, FALL rose to 0.68 V on each
       KICK edge, cleared TIMER, and NBOR oscillated while it was high.
     - serious
     - VDD, TIMER, VSS and FALL take fixed tracks at the bottom of the output
       cell's channel, away from KICK, BOR and NBOR (KICK to FALL 0.04 fF).
       The schmitt bench and the function, powerdown and supplydip benches
       run clean on the extracted cell.
     - schmitt_hysteresis row of the output cell; function, powerdown and
       supplydip rows of reuvmon
   * - 25
     - The whole IP has no operating point at ss_cold that ngspice finds:
       gmin stepping, source stepping and the transient operating point fail
       on the extracted macro, so an AC tap bench cannot run there.
     - minor
     - The macro's tap bench ramps the supply as the power-up bench does,
       holds the pin at 1.2 V and measures a 10 mV sine at 100 MHz after
       NBOR is up, with 20 points a cycle. At tt it reads 99.93 %, against
       100.07 % from the AC bench on the same extraction.
     - tap_flatness row on the macro (every corner)
   * - 26
     - CI: the five drawn leaves and the macro add their own configurations
       (the comparator's offset row samples 30 mismatch runs at each corner,
       and the macro's tap bench takes about 3.5 minutes a corner), on a
       budget where the two models configurations already took 50 minutes.
     - serious
     - ``make signoff`` runs the drawn configurations on two cores beside
       the two models configurations, whose last minutes are a few long
       single runs. The CI times of the final run are recorded with the
       change.
     - CI time of each configuration, recorded with each change
   * - 27
     - With every leaf extracted, the held supply's operating point failed
       on some mismatch samples (6 of 90 trip runs, at least 4 trim_io
       runs), and a supply ramp from 0 V stopped on others at ss_cold: the
       bias cell's start-up chain of twelve PMOS pieces leaves nodes of a
       fraction of a fF between them, which the model swings by volts while
       VDD is under their threshold.
     - serious
     - The trip and trim_io benches ramp the supply from 1.5 V, above the
       chain's threshold and below every power-on level, and trim_io's pin
       rises from 0 V with the supply. All 90 trip and 90 trim_io runs end
       with a value in the CI run of commit 2f8ec10. A ramp from 0 V is
       still what the power-up benches run, at the nominal sample only.
     - trip_falling, hysteresis, trimmed_trip, untrimmed_in_range and
       dip_and_return rows (30 samples at every corner)
   * - 28
     - CI took 78 minutes and failed with every leaf extracted (commit
       3d5ee7e): every run of the whole IP took about twice as long.
     - serious
     - KLU in every configuration but the comparator's, 10 ns step bounds
       in the function and burst benches, a shorter trip ramp, trim_io's
       last two transients merged, and the two models configurations side
       by side. The CI run of commit 2f8ec10 took 56.3 minutes and 403 CPU
       minutes on 8 cores; on fewer cores it grows about as the CPU minutes
       over the cores.
     - CI time of each configuration, recorded with each change
   * - 29
     - VREF ramped over 100 us, rail at 1.0 V: NBOR high during part of
       it, every corner (extracted macro, outside the benches, not rerun).
     - serious
     - Condition of use: VREF settled before power-on hold releases NBOR.
     - datasheet only
