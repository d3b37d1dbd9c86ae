# THD at the lowest code

The thd bench calibrates before it takes the spectrum, so it measures THD only at the code that each corner
finds without mismatch (7 at fast_cold, 12 at fast_hot). Mismatch moves the code by about 3 codes sigma,
and a lower code means less tail current and a narrower linear range in the triplet. The calibrated_code
row holds the code at 4 or above, so benches/thd_code.sp (run by scripts/thd_bench.py --code 4) drives the core's code inputs at code 4 from
bench sources through kit buffers, holds the replica in reset as cal_sar leaves it after DONE, and takes
THD of a 200 mVpp differential 4 MHz tone over the last two periods of 1.1 us, as the thd bench does (the last four periods of 1.6 us when the figures below were taken).

`signoff sim` of that deck at three corners (extracted gm_cell, other blocks schematic, V_thr/V_in = 3,
filter trim 1.087) gave:

| Corner | THD at code 4 |
|---|---|
| typ | -41.80 dB |
| fast_cold | -40.48 dB |
| fast_hot | -42.28 dB |

The row thd_lowest_code holds it at -40 dB at the two fast corners, which calibrate to the lowest codes.
fast_cold keeps 0.5 dB of margin.
