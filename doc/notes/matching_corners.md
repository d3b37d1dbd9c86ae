# Mismatch at the lowest- and highest-code corners

cutoff_mismatch runs its 12 samples at typ only. `make matching` calibrates 12 fixed-seed samples of the ac bench at slow_cold and at fast_cold, the corners with the highest and the lowest calibrated code, and records each sample's code and cutoff, so that you can see whether the DAC range and the cutoff limits hold across mismatch there too.

## Results

`make matching` was run with the drawn gm_cell (extracted, fingers merged) in every slot, cal_sar loading the first trial code at enable, and the start-up changes of cgm_bias, tail_dac and ref_ladder (run folder build/studies/matching, about 15 minutes on 8 cores). The target exits with an error because the cutoff_centre and cutoff_corner_spread rows miss at these corners, as they do in CI.

| Corner | Nominal code | Nominal cutoff | Sample codes | Sample cutoffs | Sample group-delay deviation |
|---|---|---|---|---|---|
| slow_cold | 41 | 39.27 MHz | 38 to 44 (sigma 1.8) | 38.77 to 40.02 MHz (sigma 0.45 MHz) | 1.99 to 3.96% |
| fast_cold | 7 | 39.11 MHz | 6 to 8 (sigma 0.8) | 38.32 to 39.78 MHz (sigma 0.48 MHz) | 3.61 to 5.53% |

Every sample's code stays inside the calibrated_code range (4 to 59), and every cutoff inside 37.6 to 42.4 MHz. At fast_cold the group-delay deviation of 5 of the 12 samples exceeds the 5% of the group_delay row (samples 4, 5, 7, 11 and 12, 5.00 to 5.53%, worst sample 7 at code 8), where the nominal run reads 4.56%. The group_delay row is judged at the corners without mismatch, so CI does not see this miss, and it is listed in signoff/pending as matching_fast_cold_group_delay. The cause has not been analysed yet.
