# Mismatch at the corners

cutoff_mismatch runs its 12 samples at typ only. `make matching` calibrates 12 fixed-seed samples of the ac bench at slow_hot, fast_cold and fast_hot (at slow_cold and fast_cold before the fifth corner), the corners that bound the code and the cutoff, and records each sample's code and cutoff, so that you can see whether the DAC range and the cutoff limits hold across mismatch there too.

## Results

`make matching` was run with the drawn gm_cell (extracted, fingers merged) in every slot, cal_sar loading the first trial code at enable, and the start-up changes of cgm_bias, tail_dac and ref_ladder (run folder build/studies/matching, about 15 minutes on 8 cores). The target exits with an error because the cutoff_centre and cutoff_corner_spread rows miss at these corners, as they do in CI.

| Corner | Nominal code | Nominal cutoff | Sample codes | Sample cutoffs | Sample group-delay deviation |
|---|---|---|---|---|---|
| slow_cold | 41 | 39.27 MHz | 38 to 44 (sigma 1.8) | 38.77 to 40.02 MHz (sigma 0.45 MHz) | 1.99 to 3.96% |
| fast_cold | 7 | 39.11 MHz | 6 to 8 (sigma 0.8) | 38.32 to 39.78 MHz (sigma 0.48 MHz) | 3.61 to 5.53% |

Every sample's code stays inside the calibrated_code range (4 to 59), and every cutoff inside 37.6 to 42.4 MHz. At fast_cold the group-delay deviation of 5 of the 12 samples exceeds the 5% of the group_delay row (samples 4, 5, 7, 11 and 12, 5.00 to 5.53%, worst sample 7 at code 8), where the nominal run reads 4.56%. The group_delay row is judged at the corners without mismatch, so CI does not see this miss, and it is listed in signoff/pending as matching_fast_cold_group_delay. The cause has not been analysed yet.

## With the fifth corner

`make matching JOBS=6` was run again at slow_hot, fast_cold and fast_hot with V_thr/V_in = 3, the filter
trim of 1.0845, the extracted ref_ladder and the strongarm schematic (run folder build/studies/matching,
18 minutes on 6 cores, 6,100 core-seconds).

| Corner | Nominal code | Nominal cutoff | Sample codes | Sample cutoffs | Sample group-delay deviation |
|---|---|---|---|---|---|
| slow_hot | 45 | 40.76 MHz | 43 to 48 (sigma 1.6) | 40.13 to 41.44 MHz (sigma 0.41 MHz) | 1.01 to 2.82% |
| fast_cold | 7 | 38.35 MHz | 6 to 9 (sigma 1.0) | 37.48 to 39.03 MHz (sigma 0.60 MHz) | 2.67 to 5.86% |
| fast_hot | 12 | 41.67 MHz | 12 to 14 (sigma 0.8) | 41.49 to 43.48 MHz (sigma 0.55 MHz) | 7.62 to 10.05% |

Three of the 36 samples leave the cutoff window: samples 2 and 10 at fast_cold (37.48 and 37.51 MHz) and
sample 11 at fast_hot (43.48 MHz). One fast_cold sample exceeds 5% of group delay (5.86%), and every
fast_hot sample misses it, as the nominal run does. The codes stay inside 4 to 59. The window of the
cutoff row does not hold the fast corners and mismatch together while fast_hot calibrates 8.6% above
typ, so these misses are listed in signoff/pending as matching_fast_corners.

## With C_R preset to -V_in and every block drawn

`make matching JOBS=7` at commit 09d78d8 (C_R preset to -V_in, filter trim 1.0695, every block but the
replica's switches and capacitors extracted; run folder build/studies/matching, 21 minutes on 7 cores,
8,280 core-seconds):

| Corner | Nominal code | Nominal cutoff | Sample codes | Sample cutoffs | Sample group-delay deviation |
|---|---|---|---|---|---|
| slow_hot | 42 | 40.18 MHz | 41 to 45 (sigma 1.3) | 39.33 to 41.15 MHz (sigma 0.59 MHz) | -4.60 to -2.80% |
| fast_cold | 8 | 40.77 MHz | 7 to 8 (sigma 0.5) | 39.09 to 40.52 MHz (sigma 0.50 MHz) | +1.98 to +4.54% |
| fast_hot | 10 | 39.59 MHz | 10 to 12 (sigma 0.8) | 38.61 to 41.46 MHz (sigma 0.91 MHz) | +3.03 to +4.69% |

Every one of the 36 samples meets the cutoff limits (37.6 to 42.4 MHz) and the group-delay limit (5%),
and every code stays inside 4 to 59. The nearest to a limit are sample 3 at fast_hot (41.46 MHz and
4.69%) and sample 9 at slow_hot (-4.60%). The study exits non-zero because cutoff_centre, a typ row, is
judged at these corners too. Each sample:

| Corner | Sample | Code | Cutoff | Group-delay deviation |
|---|---|---|---|---|
| slow_hot | 1 | 44 | 40.68 MHz | -3.03% |
| slow_hot | 2 | 43 | 40.90 MHz | -3.08% |
| slow_hot | 3 | 45 | 41.15 MHz | -2.80% |
| slow_hot | 4 | 42 | 40.35 MHz | -3.59% |
| slow_hot | 5 | 42 | 39.96 MHz | -3.59% |
| slow_hot | 6 | 41 | 39.39 MHz | -4.26% |
| slow_hot | 7 | 44 | 40.12 MHz | -3.88% |
| slow_hot | 8 | 41 | 39.63 MHz | -3.79% |
| slow_hot | 9 | 41 | 39.33 MHz | -4.60% |
| slow_hot | 10 | 42 | 39.53 MHz | -3.90% |
| slow_hot | 11 | 43 | 39.95 MHz | -4.44% |
| slow_hot | 12 | 42 | 40.02 MHz | -3.55% |
| fast_cold | 1 | 8 | 40.48 MHz | +4.27% |
| fast_cold | 2 | 7 | 40.52 MHz | +4.53% |
| fast_cold | 3 | 8 | 40.10 MHz | +4.48% |
| fast_cold | 4 | 7 | 40.14 MHz | +3.45% |
| fast_cold | 5 | 8 | 40.43 MHz | +3.90% |
| fast_cold | 6 | 7 | 39.09 MHz | +2.62% |
| fast_cold | 7 | 8 | 39.53 MHz | +3.51% |
| fast_cold | 8 | 8 | 40.52 MHz | +3.78% |
| fast_cold | 9 | 7 | 39.45 MHz | +2.63% |
| fast_cold | 10 | 8 | 39.45 MHz | +3.03% |
| fast_cold | 11 | 8 | 39.67 MHz | +1.98% |
| fast_cold | 12 | 7 | 40.15 MHz | +4.54% |
| fast_hot | 1 | 12 | 41.10 MHz | +4.33% |
| fast_hot | 2 | 11 | 41.24 MHz | +4.50% |
| fast_hot | 3 | 12 | 41.46 MHz | +4.69% |
| fast_hot | 4 | 10 | 40.08 MHz | +3.92% |
| fast_hot | 5 | 10 | 39.37 MHz | +3.95% |
| fast_hot | 6 | 10 | 39.09 MHz | +3.23% |
| fast_hot | 7 | 11 | 39.89 MHz | +3.82% |
| fast_hot | 8 | 10 | 39.51 MHz | +4.09% |
| fast_hot | 9 | 10 | 39.37 MHz | +3.15% |
| fast_hot | 10 | 10 | 38.61 MHz | +3.54% |
| fast_hot | 11 | 11 | 40.08 MHz | +3.03% |
| fast_hot | 12 | 10 | 39.32 MHz | +3.89% |
