# Mismatch at the lowest- and highest-code corners

cutoff_mismatch runs its 12 samples at typ only. `make matching` calibrates 12 fixed-seed samples of the ac bench at slow_cold and at fast_cold, the corners with the highest and the lowest calibrated code, and records each sample's code and cutoff, so that you can see whether the DAC range and the cutoff limits hold across mismatch there too.

## Results

The target has not been run yet with the present cell (6 um by 0.6 um outer units, stacked tails), so no figure stands here. Its expected cost is 24 calibrated ac runs, about 7 minutes each on one core on the schematic.
