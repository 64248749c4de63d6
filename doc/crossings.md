# Crossings

The locked corners pair slow devices with cold, low supply and weak passives, and fast devices with hot, high supply and strong passives. We ran each block's shortest bench once more at the crossings that the specification's ranges allow. Each deck is the ss_cold run deck that `signoff sim` leaves, with its model sections, temperature and supply edited by a short script outside the project and run by ngspice alone. All figures are from the schematic with estimated wire loads, one nominal sample each, and none of these runs is part of CI. They were run on the first cut, before the replica loop was retuned, the preamp was drawn and the output cell gained its rise delay, so they do not describe the current design. The trip row at the two supply crossings was rerun on the current design and is in the mismatch record.

| crossing | devices | passives | temperature | VDD |
|---|---|---|---|---|
| ss_cold_bcs | ss | bcs | -40 C | 3.0 V |
| ss_cold_3v6 | ss | wcs | -40 C | 3.6 V |
| ff_hot_3v0 | ff | bcs | 125 C | 3.0 V |
| ff_hot_3v0_wcs | ff | wcs | 125 C | 3.0 V |

| bench | figure | ss_cold_bcs | ss_cold_3v6 | ff_hot_3v0 | ff_hot_3v0_wcs |
|---|---|---|---|---|---|
| trip | falling trip (V) | 1.0995 | 1.0993 | 1.1011 | 1.1004 |
| trip | hysteresis (mV) | 30.3 | 31.0 | 28.2 | 29.4 |
| rf | shift at 100 MHz (mV) | -1.60 | -1.95 | -4.28 | -2.75 |
| tap | pass at 100 MHz (%) | 103.1 | 104.3 | 102.8 | 104.1 |
| step | NBOR delay (ns) | 118 | 174 | 102 | 146 |
| powerup | NBOR peak on the ramp (mV) | 2.3 | 2.3 | 2.1 | 2.0 |
| powerup | release after the ramp (us) | 6.3 | 10.5 | 1.7 | 4.3 |
| loop | phase margin, tap side (deg) | 80.6 | 81.2 | 82.9 | 83.0 |
| loop | phase margin, reference side (deg) | 77.5 | 78.6 | 80.8 | 80.0 |
| loop | lowest CTRL under 1 V peak at 30 MHz (V) | 0.250 | 0.263 | 0.181 | 0.175 |
| startup | bias settled (us) | 10.0 | 11.2 | 8.8 | 8.6 |
| idd | supply current (uA) | 27.4 | 20.3 | 39.0 | 28.0 |
| function | wrong NBOR states | 0 | 0 | 0 | 0 |

Every figure meets its row's limit. The supply current at ff_hot_3v0 (39.0 uA) is close to the 40 uA that the specification sets at the typical corner only, because the beta multiplier's unit current rises to about 1.5 uA with fast devices, hot and with strong resistors.
