# Mismatch

Every run below is on the schematic, except the rf runs, which simulate the extracted preamp. Each was run once outside CI with the fixed seeds that signoff draws. The trip runs were made on commit 69df207, which has the local comparator mirror and the NBOR rise delay but not yet the longer Schmitt feedback devices of the output cell. The rf runs were made on commit 8ef3d5c, whose preamp and comparator are those of the current design. Per-sample figures were read from each sample's run.log, and the mean and 3 sigma of each corner were computed from those 30 values (sample standard deviation).

## Falling trip and hysteresis

| run | command | samples with a value | falling trip, mean and 3 sigma (V) | hysteresis over the samples (mV) |
|---|---|---|---|---|
| tt | `signoff sim signoff/reuvmon.toml trip --corner tt` | 30 of 30 | 1.0871 to 1.1125 | 31.2 to 32.4 |
| ss_cold | `signoff sim signoff/reuvmon.toml trip --corner ss_cold,ff_hot` | 30 of 30 | 1.0873 to 1.1120 | 31.7 to 32.8 |
| ff_hot | same run | 30 of 30 | 1.0871 to 1.1135 | 30.3 to 31.4 |
| ss_cold at 3.6 V | `signoff sim signoff/reuvmon.toml trip --corner ss_cold --at vdd=3.6` | 30 of 30 | 1.0872 to 1.1120 | 31.6 to 32.7 |
| ff_hot at 3.0 V | `signoff sim signoff/reuvmon.toml trip --corner ff_hot --at vdd=3.0` | 30 of 30 | 1.0871 to 1.1134 | 30.3 to 31.5 |

Every case meets the falling trip row (1.07 to 1.13 V) and the hysteresis row (20 to 40 mV).

The 300-sample run at tt (`signoff sim signoff/reuvmon.toml trip --corner tt --samples 300`) has not been run on the current design, so the count of samples that give a value over 300 is not known yet.

## RF shift

| run | command | samples | shift at 100 MHz, 0.5 V peak (mV) |
|---|---|---|---|
| tt, extracted preamp | `signoff sim runs/rf_mismatch.toml rf --samples 10` | 10 of 10 | +0.03 to +0.42 |
| ff_hot, extracted preamp | same run | 10 of 10 | +0.09 to +0.26 |

runs/rf_mismatch.toml holds the rf bench with a sampled row at tt and ff_hot. It sits outside signoff/, so CI does not run it.
