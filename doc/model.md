# RF and threshold model

The model predicts the trip shift under conducted RF from 30 MHz to 1 GHz, the threshold errors and the trip noise. It is the Python package `model/` (standard library only) and runs as the command bench `model` of `signoff/reuvmon.toml`, once for each corner. Every parameter comes from ngspice runs that this bench makes at the same corner, through the header and netlist that signoff hands it, so the preamp is the extracted one unless `--schematic` is given.

## RF shift

We start from the rf bench's circuit: divider, filters, preamp, comparator as load and bias, with the pin at 1.10 V behind the bias tee and BOR low.

1. An operating point and AC runs at 30, 50, 100, 200, 300 and 500 MHz and 1 GHz give the bias V and the phasor A of every preamp net, per volt at the pin.
2. Each transistor of the preamp is copied alone into a second deck, with its fingers joined. A DC sweep drives its four terminals through one RF period, v(t) = V + Re(A e^(jwt)), in 64 steps. The mean current through the channel minus the current at V is the device's rectified current. This is the quasi-static average of its DC curve over the swing at its gate, source and drain.
3. The rectified currents go back into the closed-loop circuit as DC current sources across their devices, and a DC solution gives the mean preamp output. The shift is minus the change of that output over the pin gain, with the rf bench's sign (positive moves the falling trip up).

The replica loop acts in step 3. The replica's rectified current moves CTRL and GATE as far as the loop's finite DC gain allows, and the main degeneration follows GATE. The rest appears without terms of its own: the main-to-replica difference through unequal swings at S1 and S1P, the low-pass leakage through the swing left at INP_LP and INN_LP, and the GATE ripple mixing through the swing at GATEP and GATEN on the degeneration devices. Each run folder holds `terms.txt` with every device's rectified current and its share of the shift from the small-signal DC transfer. At 100 MHz and tt the main degeneration MS1 (+307 nA) and its replica MS1P (+309 nA) give -42.0 and +41.9 mV, and M1 and M1P give +21.5 and -21.2 mV, so the figure is the small difference of matched pairs.

The loop's range comes from a DC sweep of a current into each CTRL node. `gate_margin_mv` is the smallest distance, over all cases, from the solved GATE to the span over which GATE's response to that current stays within a factor of two of its response at rest. A negative margin means that the loop has left its linear range.

The same three steps on the rf_plain circuit (loops opened, both degeneration gates on VBS) give `plain_mv`. The closed-loop circuit is solved at the seven frequencies at 0.5 V peak and at 100 MHz with 0.75 and 1.0 V peak, and the plain pair at the seven frequencies at 0.5 V peak. The log lists every one of these shifts, and `python3 -m model.plots` draws them against the rf sweep.

## Threshold and trip noise

DC sweeps of the pin in the normal state (BOR low) and the reset state (BOR high) give the divider ratio, the pin voltage at which the preamp balances and the one at which the comparator output crosses half the supply. Each trip point is (VREF + preamp offset + comparator offset) / ratio, with both offsets referred to the tap. These are nominal figures, without mismatch.

Trip noise is an estimate from .noise. The pin is driven directly and held where the comparator output sits at half the supply. The output noise of the comparator, integrated from 10 Hz to 10 GHz, is divided by the DC gain from the pin, which gives the noise at the pin over the bandwidth of the preamp and comparator. The noise run uses the sparse solver, because KLU breaks .noise. The bench fails when the divider's rhigh or the low-pass rppd contributes no noise.

## Printed figures

| figure | meaning |
|---|---|
| shift_worst_mv | largest shift over the seven frequencies at 0.5 V peak, with its sign |
| worst_frequency_mhz | where that shift occurs |
| shift_100m_mv | model at 100 MHz, 0.5 V peak |
| shift_1v_mv | model at 100 MHz, 1 V peak |
| gate_margin_mv | loop range left, as above |
| plain_mv | model of the plain pair at 100 MHz, 0.5 V peak |
| rf_transistor_mv | the rf bench in the same bench (tt and ff_hot) |
| agreement_mv | shift_100m_mv minus rf_transistor_mv |
| plain_transistor_mv | the rf_plain bench in the same bench (tt and ff_hot) |
| plain_ratio | plain_mv over plain_transistor_mv (tt and ff_hot) |
| trip_falling_v, hysteresis_mv | threshold at the pin |
| trip_noise_uv | trip noise at the pin, rms, an estimate from .noise |

The locked rows judge shift_worst_mv, shift_1v_mv (stretch) and agreement_mv at tt. The project's row model_plain_pair holds plain_ratio within 0.9 to 1.1 at tt.

## Results

The figures below are from the model bench in `signoff run signoff/reuvmon.toml -j 4` on a clean clone of commit f80c3f1, outside CI. The model's parameters and the transistor figures in the same bench are from the extracted preamp, divider and filters, with the other blocks as schematics. The transistor runs sit in the bench at tt and ff_hot only.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| worst shift, 30 MHz to 1 GHz at 0.5 V peak (mV) | -0.610 at 30 MHz | -0.544 at 30 MHz | -0.609 at 30 MHz | model |
| shift at 100 MHz, 0.5 V peak (mV) | +0.181 | +0.206 | +0.150 | model |
| shift at 100 MHz, 0.5 V peak (mV) | +0.203 | | +0.154 | extracted, rf bench |
| model minus transistors (mV) | -0.023 | | -0.004 | |
| shift at 100 MHz, 0.75 V peak (mV) | +0.415 | +0.471 | +0.345 | model |
| shift at 100 MHz, 1 V peak (mV) | +0.757 | +0.883 | +0.632 | model |
| plain pair at 100 MHz, 0.5 V peak (mV) | -21.77 | -29.11 | -14.78 | model |
| plain pair at 100 MHz, 0.5 V peak (mV) | -24.05 | | -15.42 | extracted, rf_plain bench |
| plain pair, model over transistors | 0.905 | | 0.958 | |
| plain pair, worst of 30 MHz to 1 GHz at 0.5 V peak (mV) | -29.66 at 1 GHz | -39.01 at 1 GHz | -20.57 at 1 GHz | model |
| GATE margin (mV) | 153 | 104 | 224 | model |
| falling trip (V) | 1.1002 | 1.1002 | 1.1007 | model, nominal |
| hysteresis (mV) | 29.0 | 29.0 | 28.1 | model, nominal |
| model time (s) | 27 | 40 | 27 | |

The table gives no trip noise. This run was made before the comparator and the bias cell were drawn, so its noise figure no longer describes the design, and the model bench's printout in the CI run that the README cites was not kept.

The rf sweep of `doc/rf_sweep.md` was run on commit 48fd345, with the preamp extracted and the divider and filters as schematics with estimated wire loads, and was not run again on the drawn cells. Against it the model of the results run differs by less than 0.09 mV across the band at 0.5 V peak.

| frequency (MHz) | model tt | transistors tt, commit 48fd345 | model ff_hot | transistors ff_hot, commit 48fd345 |
|---|---|---|---|---|
| 30 | -0.610 | -0.629 | -0.609 | -0.632 |
| 100 | +0.181 | +0.249 | +0.150 | +0.189 |
| 300 | -0.006 | +0.068 | +0.010 | +0.036 |
| 1000 | -0.069 | +0.019 | -0.031 | +0.004 |

At 100 MHz and 1 V peak the model reads +0.76 mV at tt and +0.63 mV at ff_hot, against +1.09 and +0.72 mV on the transistors of the results run.

## Limits

- The swings are linear. Harmonics at the source nodes are missing, which is the likeliest reason why the plain-pair model reads about 10 % below the transistors at tt, close to the edge of its row.
- Only the preamp's transistors rectify in the model. The divider's and the filters' resistors and the comparator do not. The closed-loop agreement within a few tenths of a millivolt at tt and ff_hot suggests that these are small at 0.5 V peak.
- There is no mismatch. The rf mismatch runs in `doc/mismatch.md` are transistor runs.

## Planted fault

`tests/faults/rf_lowpass_short.patch` draws both R_LP resistors at 6.5 um instead of 390 um, so the low-pass corner moves up about sixtyfold from near 1.6 MHz and the replicas see the RF on both inputs. The [[fault]] entry expects the row rf_band_model to fail.

In `signoff run signoff/reuvmon.toml -j 4` on a clean clone of commit f80c3f1, where the patch draws R_LP at 6.5 um in the filters sheet and layout script alike so that the extracted filters carry it, the fault run read -17.90 mV at ss_cold and failed the row there, with -14.12 and -10.21 mV at tt and ff_hot inside it. The design without the patch met the row in the same run (-0.61 mV at worst). On the schematic filters of commit cd6e9f8 the same fault read -17.50, -13.1 and -9.1 mV. A copy of commit 0f762b5 with the patch on the tap side only, run with `signoff sim signoff/reuvmon.toml model --corner tt,ss_cold`, gave the same figures as both sides, and the transistors read -7.65 mV at 100 MHz and tt there, 0.51 mV from the model.

The band row therefore fails at ss_cold only, by 2.9 mV. The faster loops remove most of what the reference-side replica rectifies, and no other slip in the schematic cells that we tried moves the model further (`doc/failures.md`).

## I/O variant

The same package models reuvmon_io as the command bench `model` of `signoff/reuvmon_io.toml`, which runs `python3 -m model --variant io`. Without the option the model is that of reuvmon, and its decks and figures are those above. For the variant the circuit is that of the rf_io bench. divider_io replaces the divider, with VDD and VBN wired as at the top level, its tap on TAP4 and TRIM4 to TRIM0 held at code 0 by sources from VDD. The steps are the same, with these settings:

| setting | reuvmon | reuvmon_io |
|---|---|---|
| pin behind the bias tee (V) | 1.10 | 2.90 |
| threshold sweep of the pin, 0.5 mV steps (V) | 1.0 to 1.2 | 2.8 to 3.0 |
| band level, 30 MHz to 1 GHz (V peak) | 0.5 | 1.0 |
| CW levels at 100 MHz (V peak) | 0.5, 0.75, 1.0 | 1.0, 1.5, 2.0 |
| stretch figure | shift_1v_mv | shift_2v_mv |
| transistor benches at tt and ff_hot | rf, rf_plain | rf_io at 1.0 V peak |

For the variant shift_worst_mv and shift_100m_mv are at 1.0 V peak, and agreement_mv compares shift_100m_mv with the rf_io bench at the same level. The bench fails when a transistor run drives the pin more than 5 % away from the model's level. The plain pair is left out, since there is no plain-pair bench for the variant and the preamp and filters are the cells of reuvmon, whose row model_plain_pair already checks the rectification terms. The variant's configuration judges shift_worst_mv in the row rf_band_model (-15 to 15 mV) and shift_2v_mv in the stretch row rf_2v_model (-10 to 10 mV).

The figures below are from `signoff sim signoff/reuvmon_io.toml model --corner X`, one corner a run, on the code of commit 58805f3, outside CI. The preamp and filters are extracted, and divider_io, the comparator and the bias cell are schematics, as the runs were made before divider_io was drawn. The datasheet gives the model rows of the CI run on the extracted divider_io.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| worst shift, 30 MHz to 1 GHz at 1.0 V peak (mV) | -0.993 at 30 MHz | -0.877 at 30 MHz | -0.994 at 30 MHz | model |
| shift at 100 MHz, 1.0 V peak (mV) | +0.307 | +0.356 | +0.253 | model |
| shift at 100 MHz, 1.0 V peak (mV) | +0.379 | | +0.256 | rf_io bench in the same run |
| model minus transistors (mV) | -0.072 | | -0.003 | |
| shift at 100 MHz, 1.5 V peak (mV) | +0.696 | +0.791 | +0.575 | model |
| shift at 100 MHz, 2.0 V peak (mV) | +1.238 | +1.380 | +1.037 | model |
| GATE margin (mV) | 162 | 115 | 224 | model |
| falling trip at code 0 (V) | 2.9053 | 2.9047 | 2.9067 | model, nominal |
| hysteresis (mV) | 23.0 | 23.0 | 22.5 | model, nominal |

The trip noise is left out of this table for the same reason as that of reuvmon: the comparator and the bias cell were schematics in this run.

The divider ratio reads 0.20656 at tt in the normal state, so 1.0 V peak at the pin puts about 0.21 V peak on the tap, against 0.27 V peak on reuvmon at 0.5 V peak. Referred to the tap, the 100 MHz shift at tt is 0.063 mV against 0.099 mV on reuvmon, close to the ratio of the squared swings (0.60). At the pin it is larger because the lower ratio multiplies it by 1/0.2066 instead of 1/0.545. The band and level curves have the shape of those of reuvmon. The model's hysteresis is that of its DC sweeps, 23 mV, while the transient trip benches read 27.5 to 30.0 mV at the three corners (trim_io bench, nominal sample, schematic divider_io). reuvmon shows the same gap (29.0 mV in the model, 31.5 mV on the trip bench), about 1.3 mV at the tap in both, so R_H of divider_io was sized on the transient trip and the variant's hysteresis row judges that bench.
