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

