* rf_standin: ideal stand-ins around the rf measurement, with a known square-law offset

.param vdd=3.3 vref=0.6 square=1 clip=0 pin_trip=1.10

* tap at 6/11 of the pin, and a slow copy of it
btap tap 0 v = v(vmon) * 6 / 11
rslow tap tapdc 1meg
cslow tapdc 0 10n

* output: gain 10 from tap to V(OUTP) - V(OUTN), plus square * (tap RF)^2, or a clipped output
boutp outp 0 v = {clip} > 0.5 ? 3.0 : 0.9 + 10 * (v(vref) - v(tap)) + {square} * (v(tap) - v(tapdc)) ** 2
boutn outn 0 v = 0.9

* loads that the drive expects
rborload bor 0 1meg
rkickload kick 0 1meg
rpinload vmon 0 1k

.include ../../benches/rf_drive.inc
.end
