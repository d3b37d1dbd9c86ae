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

