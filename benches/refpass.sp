* refpass: sink current on VREF, pass delay after VREF returns and release time of the reference check, whole circuit

* SOURCES
.include rails.inc
vpin pinsrc 0 1.2
rpin pinsrc pin 10

* REFERENCE
* VREF is fed from a share of {vref} through 1 kOhm while connect is 1, and otherwise has only 1 GOhm to VSS.
* The vref node of rails.inc is left unused.
* It falls from 0.600 V to 0.350 V between 30 and 50 us, steps back to 0.600 V, and is released at 60 us.
vlevel level 0 pwl(0 1 30u 1 50u 0.5833 50.01u 1)
vconnect connect 0 pwl(0 1 60u 1 60.01u 0)
bdrive drive 0 v = v(refsrc) * v(level)
bref drive ref i = v(drive, ref) / 1k * v(connect)
rleak ref 0 1g

* CIRCUIT
xdut vdd 0 pin ref nbor reuvmon
cload nbor 0 1p
.include ../spice/reuvmon.spice

.tran 10n 65u 0 50n

* FIGURES
.meas tran drive_avg avg v(drive) from=26u to=30u
.meas tran ref_avg avg v(ref) from=26u to=30u
.meas tran sink_ua param='(drive_avg - ref_avg) * 1e3'
.meas tran threshold_v find v(ref) when v(xdut.pgood)='vdd/2' fall=1 from=30u
.meas tran pass_at when v(xdut.pgood)='vdd/2' rise=1 from=50u
.meas tran pass_us param='(pass_at - 50.01u) * 1e6'
.meas tran release_at when v(xdut.pgood)='vdd/2' fall=1 from=60u
.meas tran release_us param='(release_at - 60.01u) * 1e6'
.end
