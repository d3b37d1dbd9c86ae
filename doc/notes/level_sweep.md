# Input-level sweep of the model

`make level-sweep` fits and calibrates the model at each corner from that corner's own block runs, as
the model bench does, and then drives the model filter alone with a differential tone of 100 to
300 mVpp through 200 Ohm a side, at 4 MHz and at 36 MHz near the cutoff (studies/level_sweep.toml,
benches/model_level.sp). The gain is the tone's output over its input, and the THD takes harmonics 2
to 9 over the last eight periods. The peaking shift is the gain against that of the same tone at
100 mVpp, and a jump is a gain step of more than 0.5 dB between adjacent levels. The sweep gates
nothing. The figures below are from one run of the target on the extracted gm_cell, which took 84 s on
four cores.

| Corner | Code | THD at 4 MHz, 100 / 200 / 300 mVpp | Gain shift at 4 MHz, 300 mVpp | Gain shift at 36 MHz, 300 mVpp | Jumps |
|---|---|---|---|---|---|
| typ | 19 | -65.7 / -50.6 / -39.6 dB | -0.12 dB | -0.28 dB | none |
| slow_hot | 43 | -68.5 / -56.4 / -47.9 dB | -0.08 dB | -0.06 dB | none |
| slow_cold | 39 | -60.5 / -45.4 / -34.3 dB | -0.13 dB | -0.51 dB | none |
| fast_cold | 5 | -49.6 / -36.3 / -27.0 dB | -0.19 dB | -1.17 dB | none |

The response compresses smoothly at every corner, and the gain near the cutoff falls rather than
peaks as the level rises. No jump was found.

## Failure

At fast_cold the model reads -36.3 dB of THD at 200 mVpp and 4 MHz, against -43.3 dB from the thd
bench on the transistors and the -40 dB of the thd row. Two causes were found, and neither was
simulated apart. The model calibrates at code 5 where the transistors calibrate at code 7
(doc/notes/model_agreement.md), and at code 5 the cells carry about 9% less tail current, so their
linear range is smaller. The model's transfer is also fitted minimax within 0.86% of full scale at
fast_cold, and an error of that size over +-300 mV is of the order of the harmonics that the row bounds,
so the model's THD below about -45 dB is not a figure to trust. The thd row stays judged on the
transistors. A transistor run at fast_cold with the code held at 5 was not made, and is listed in
signoff/pending as model_thd_fast_cold.

## With V_thr/V_in at 3

`make level-sweep` was run again at commit cfef0a9, with V_thr/V_in = 3, the filter trim of 1.0845 and the extracted
ref_ladder and strongarm (build/level_sweep/level_sweep.csv, 425 core-seconds on four cores):

| Corner | Code | THD at 4 MHz, 100 / 200 / 300 mVpp | Gain shift at 4 MHz, 300 mVpp | Gain shift at 36 MHz, 300 mVpp | Jumps |
|---|---|---|---|---|---|
| typ | 19 | -65.7 / -50.6 / -39.5 dB | -0.12 dB | -0.28 dB | none |
| slow_hot | 42 | -68.5 / -56.4 / -47.8 dB | -0.08 dB | -0.06 dB | none |
| slow_cold | 41 | -62.3 / -46.5 / -35.0 dB | -0.12 dB | -0.47 dB | none |
| fast_cold | 6 | -50.3 / -37.0 / -27.7 dB | -0.18 dB | -1.10 dB | none |

The model at fast_cold and code 6 still reads -37.0 dB at 200 mVpp, where the transistors read -40.50 dB
at code 4 (thd_low_code bench), a lower code with less tail current. The model's THD at fast_cold is
therefore at least 3.5 dB pessimistic there, which fits the fit error described above.


## Model and transistors at the same code

`make thd-same-code` (studies/thd_same_code.toml) fits the model at each corner as the model bench does,
calibrates the transistors, and sweeps the model's input level at the transistors' code; the thd bench
gives the transistors' THD at the code that their own calibration finds, which is the same code. It was
run at commit 4e723a5, before the cascodes were widened (extracted gm_cell, ref_ladder, strongarm and
cmp_front), and the transistors' figure at fast_hot is that of the thd bench at commit 716d364, because
the study's own thd run there tried a wake from a loaded code that came back one code higher (Wake from a
loaded code, A code at the boundary):

| Corner | Code | Model, 200 mVpp at 4 MHz | Transistors (thd bench) | Model minus transistors |
|---|---|---|---|---|
| typ | 20 | -51.14 dB | -51.40 dB | +0.26 dB |
| slow_hot | 45 | -56.02 dB | -54.45 dB | -1.57 dB |
| slow_cold | 41 | -46.38 dB | -51.02 dB | +4.64 dB |
| fast_cold | 7 | -37.95 dB | -43.19 dB | +5.24 dB |
| fast_hot | 12 | -50.37 dB | -44.26 dB | -6.11 dB |

At the same code the model agrees at typ and misses by up to 6 dB elsewhere, pessimistic at the cold
corners and optimistic at fast_hot, where the transistors' outer pairs then ran out of saturation, which
the seventh-order fit of the transfer around the operating point does not carry into the filter. The
model's THD is therefore not used for any row, and the thd row is judged on the transistors.
