# Mismatch

Every run below simulates the extracted preamp with the other cells as schematics with estimated wire loads. Each was run once outside CI with the fixed seeds that signoff draws. The trip runs were made on commit 92ccd56. Its preamp, divider, filters, comparator and bias are those of the current design (the sheets were later redrawn with wires, which leaves every netlist the same but for the names of the divider's internal string nodes). The tt, ss_cold and ff_hot rows are CI's own 30-sample runs of that commit on a clean clone. The rf runs were made on commit 8ef3d5c, whose preamp and comparator are those of the current design. Two later changes are not in these runs: the reference check, whose VREF sink lowers the nominal trip by about 0.5 mV, and the smaller rise-delay capacitor of the output cell, which acts only after the comparator has decided. The 30-sample figures of the final design are in the datasheet. Per-sample figures were read from each sample's run.log, and the mean and 3 sigma of each case were computed from its values (sample standard deviation).

## Falling trip and hysteresis

| run | command | samples with a value | falling trip, mean and 3 sigma (V) | hysteresis over the samples (mV) |
|---|---|---|---|---|
| tt | `signoff run signoff/reuvmon.toml` (CI) | 30 of 30 | 1.0871 to 1.1125 | 31.2 to 32.3 |
| ss_cold | same run | 30 of 30 | 1.0873 to 1.1120 | 31.6 to 32.7 |
| ff_hot | same run | 30 of 30 | 1.0871 to 1.1136 | 30.2 to 31.3 |
| ss_cold at 3.6 V | `signoff sim signoff/reuvmon.toml trip --corner ss_cold --at vdd=3.6` | 30 of 30 | 1.0872 to 1.1121 | 31.5 to 32.7 |
| ff_hot at 3.0 V | `signoff sim signoff/reuvmon.toml trip --corner ff_hot --at vdd=3.0` | 30 of 30 | 1.0871 to 1.1135 | 30.3 to 31.4 |
| tt, 300 samples | `signoff sim signoff/reuvmon.toml trip --corner tt --samples 300` | 300 of 300 | 1.0842 to 1.1139 | 30.8 to 32.5 |

Every case meets the falling trip row (1.07 to 1.13 V) and the hysteresis row (20 to 40 mV). Every one of the 300 samples at tt gave a value, with falling trips from 1.0864 to 1.1118 V (mean 1.0990 V, sigma 4.95 mV). The 30-sample spread at tt understates sigma by about 15 % against the 300-sample run (4.2 against 4.95 mV), so the 3-sigma bounds of the 30-sample rows are about 2 mV narrower than the larger run gives.

## RF shift

| run | command | samples | shift at 100 MHz, 0.5 V peak (mV) |
|---|---|---|---|
| tt, extracted preamp | `signoff sim runs/rf_mismatch.toml rf --samples 10` | 10 of 10 | +0.03 to +0.42 |
| ff_hot, extracted preamp | same run | 10 of 10 | +0.09 to +0.26 |

runs/rf_mismatch.toml holds the rf bench with a sampled row at tt and ff_hot. It sits outside signoff/, so CI does not run it.
