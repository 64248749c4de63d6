* refcheck: NBOR with a lost, floating or returning reference, pin at 1.2 V and at 1.0 V

* SOURCES
.include rails.inc
vpinhigh highsrc 0 1.2
rpinhigh highsrc pin_high 10
vpinlow lowsrc 0 1.0
rpinlow lowsrc pin_low 10

* REFERENCE
* Each VREF is fed from {vref} through 1 kOhm while connect is 1, and otherwise has only 1 GOhm to VSS.
* The vref node of rails.inc is left unused.
*   0 to 35 us   supply ramp with VREF floating
*   35 us        VREF returns to 0.600 V
*   45 us        VREF driven to 0 V
*   55 us        VREF back at 0.600 V
*   65 us        VREF released, its source opened
*   75 us        VREF returns to 0.600 V
vlevel level 0 pwl(0 1 45u 1 45.01u 0 55u 0 55.01u 1)
vconnect connect 0 pwl(0 0 35u 0 35.01u 1 65u 1 65.01u 0 75u 0 75.01u 1)
bdrive drive 0 v = v(refsrc) * v(level)
bhigh drive ref_high i = v(drive, ref_high) / 1k * v(connect)
rleakhigh ref_high 0 1g
blow drive ref_low i = v(drive, ref_low) / 1k * v(connect)
rleaklow ref_low 0 1g

* CIRCUIT
xhigh vdd 0 pin_high ref_high nbor_high reuvmon
cloadhigh nbor_high 0 1p
xlow vdd 0 pin_low ref_low nbor_low reuvmon
cloadlow nbor_low 0 1p
.include ../spice/reuvmon.spice

.tran 10n 85u 0 50n

* CHECKPOINTS
* With the pin at 1.0 V NBOR must stay low through every phase. With the pin at 1.2 V it is judged
* 5 us after each event, except on the ramp, where it must stay low throughout.
.meas tran low_ramp_max_v max v(nbor_low) from=0 to=35u
.meas tran low_return_max_v max v(nbor_low) from=35u to=45u
.meas tran low_zero_max_v max v(nbor_low) from=45u to=55u
.meas tran low_back_max_v max v(nbor_low) from=55u to=65u
.meas tran low_open_max_v max v(nbor_low) from=65u to=75u
.meas tran low_again_max_v max v(nbor_low) from=75u to=85u
.meas tran high_ramp_max_v max v(nbor_high) from=0 to=35u
.meas tran high_return_min_v min v(nbor_high) from=40u to=45u
.meas tran high_zero_max_v max v(nbor_high) from=50u to=55u
.meas tran high_back_min_v min v(nbor_high) from=60u to=65u
.meas tran high_open_max_v max v(nbor_high) from=70u to=75u
.meas tran high_again_min_v min v(nbor_high) from=80u to=85u
.meas tran errors param='(low_ramp_max_v > vdd/2) + (low_return_max_v > vdd/2) + (low_zero_max_v > vdd/2) + (low_back_max_v > vdd/2) + (low_open_max_v > vdd/2) + (low_again_max_v > vdd/2) + (high_ramp_max_v > vdd/2) + (high_return_min_v < vdd/2) + (high_zero_max_v > vdd/2) + (high_back_min_v < vdd/2) + (high_open_max_v > vdd/2) + (high_again_min_v < vdd/2)'
.end
