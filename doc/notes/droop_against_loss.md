# Droop against loss

The replica integrates V_in onto C_R for one period until its swing reaches V_thr, so w_R T = V_thr/V_in.
Through the cell's output resistance it loses about w_R T/(2A) of that swing, where A is the cell's DC
gain, and cal_sar makes up the loss with a higher code. The filter's own loss through the same finite
gain moves the cutoff the other way, by a smaller multiple of 1/A. At the former ratio of 6 the droop won
by far, and the calibrated cutoff followed the cell's gain from corner to corner.

## Ratio

The ladder's tap ratio and C_R were changed together, so that C_R/V_in and with it the calibrated Gm
stayed the same. The ac bench was run at the five corners, on the extracted gm_cell in every slot, with
the filter trim of 1.064 (`signoff sim signoff/majolica.toml ac --corner typ,slow_hot,slow_cold,fast_cold,fast_hot
--samples 0`, run folders /tmp/exp1/out_ac and /tmp/exp2/out_ac of copies of the project, not kept).

| V_thr/V_in | Taps | C_R drawn | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| 6 (former) | 5:1:1:5 | 2.23 pF | 39.13 MHz (20) | 41.96 MHz (46) | 39.28 MHz (41) | 39.11 MHz (7) | 44.43 MHz (14) |
| 3 | 4:2:2:4 | 4.85 pF | 39.13 MHz (20) | 41.16 MHz (44) | 39.28 MHz (41) | 39.11 MHz (7) | 42.50 MHz (12) |
| 2 | 3:3:3:3 | 7.45 pF | 39.13 MHz (20) | 41.96 MHz (46) | 39.75 MHz (42) | 40.28 MHz (8) | 42.50 MHz (12) |

The codes are in parentheses. The filter at a given code does not change with the ratio, so only the code
moves. A ratio of 3 takes two codes off slow_hot and fast_hot, where the cell's gain is lowest, and
leaves the other corners alone. A ratio of 2 takes the same two codes off fast_hot, but slow_hot, slow_cold
and fast_cold each calibrate one code higher than at 3. At 126 mV of input the triplet's large-signal Gm
falls below its small-signal Gm, which the filter uses, and that error now outweighs the smaller droop.
The ratio is 3 (V_in of about 84 mV, C_R of 5.2 pF in all).

The cutoff at fast_hot still lies 8.6% above typ at the same ratio. That part comes from the filter,
whose cells lose their excess-phase tracking there (The fast_hot corner), and no ratio removes it.

## Trim

With the ratio at 3 and the trim at 1.064, the 12 mismatch samples at typ calibrated to codes 19 to 22
and 38.65 to 39.94 MHz (`signoff sim signoff/majolica.toml ac --corner typ --samples 12`), and fast_hot
to 42.50 MHz. A trim of 1.08 scales every cutoff by 0.985 and leaves about 1.3% to each cutoff limit
(38.08 and 41.87 MHz), but the wake bench then read -2.650 dB at 40 MHz at fast_hot against the -2.65 dB
of the function row, because the filter peaks there. The trim is 1.087, which balances the function row
at fast_hot against the lowest mismatch sample. The ac and wake benches gave (`signoff sim
signoff/majolica.toml ac --corner typ,fast_hot,slow_cold` and `wake --corner fast_hot,fast_cold,slow_cold`):

| Corner | Code | Cutoff | Gain at 40 MHz |
|---|---|---|---|
| typ | 20 | 38.30 MHz | |
| slow_cold | 41 | 38.44 MHz | -3.256 dB |
| fast_cold | 7 | | -3.356 dB |
| fast_hot | 12 | 41.57 MHz | -2.699 dB |

The lowest mismatch sample then sat at about 37.83 MHz, 0.6% above 37.6 MHz, and fast_hot 0.05 dB inside
the function row.

Once ref_ladder's extracted netlist stood in the whole-circuit benches, the mismatch samples drew other
values (the devices are numbered anew), and the lowest of the 12 samples at typ read 37.66 MHz at the trim
of 1.087 (`signoff sim signoff/majolica.toml ac --corner typ --samples 12`, sigma 0.48 MHz). The trim is
now 1.0845, which gave:

| Figure | Value | Limit |
|---|---|---|
| lowest of 12 samples at typ | 37.73 MHz (sample 10, code 19 to 22 over the samples) | at least 37.6 MHz |
| gain at 40 MHz at fast_hot | -2.679 dB | at most -2.65 dB |
| THD at code 4, fast_cold | -40.50 dB | at most -40 dB |

Both ends keep about 0.4% of cutoff. The samples' sigma of 1.25% at typ puts three sigma below 37.6 MHz,
so the window does not hold the mismatch with the margin of the plan while fast_hot calibrates 8.6% above
typ. Typ sits about 4% low, outside the 0.5% window of the cutoff_centre row.

## Gain sweep

`make gain-sweep` fits and calibrates the model at each of the five corners, as the model bench does,
and then multiplies the model cell's output conductance (every term of its polynomial) by 0.25 to 8 at the
model's code. At each step it reads the replica's swing at the strobe (benches/model_gain.sp) and the
model filter's cutoff, and takes the cutoff that calibration would reach as the cutoff times V_thr over
the swing. The gain is the model cell's own g1/go1. The run with the ratio at 3 and the trim at 1.087
(build/gain_sweep/gain_sweep.csv) gave:

| Corner | Code | Gain, cutoff that calibration reaches |
|---|---|---|
| typ | 19 | 54.7 dB 37.94 MHz, 42.6 dB 38.37 MHz (fitted), 30.6 dB 39.82 MHz, 24.6 dB 41.61 MHz |
| slow_hot | 42 | 49.8 dB 38.67 MHz, 37.8 dB 40.04 MHz (fitted), 25.7 dB 43.99 MHz, 19.7 dB 48.56 MHz |
| slow_cold | 41 | 57.3 dB 38.61 MHz, 45.2 dB 39.56 MHz (fitted), 33.2 dB 42.93 MHz |
| fast_cold | 6 | 62.1 dB 39.54 MHz, 50.1 dB 39.68 MHz (fitted), 32.0 dB 40.85 MHz |
| fast_hot | 11 | 47.2 dB 40.63 MHz, 35.2 dB 41.26 MHz (fitted), 17.1 dB 46.92 MHz |

At slow_cold the steps at 2 and 8 times the conductance failed: the transient stopped with a time step
too small at the replica cell's output just after the reset, where the doubled fifth-order term of the
fitted output polynomial makes the conductance negative. The target therefore exits non-zero.

The calibrated cutoff still rises as the gain falls at every corner. At typ, from the fitted 42.6 dB to
30.6 dB, the swing falls by 8.5% and the filter's cutoff by 5.0%, so the droop is still about 1.7 times the
filter's loss. The droop is about twice the linear estimate w_R T/(2A), because the cell's output current
falls faster than linearly at the 125 mV a side of the comparison (Model against transistors, Replica).
First-order cancellation would need a ratio near 1.8, where the run at a ratio of 2 already showed the
triplet's compression. The remaining dependence is listed as droop_against_loss in signoff/pending.

## Retrim after the cascodes were widened

With the cell's cascodes widened to 117 um (The fast_hot corner) the trim of 1.0845 left typ at 38.67 MHz,
and a clean-clone CI run drew the lowest of the 12 samples at typ at 37.23 MHz (sample 6), below the
37.6 MHz of cutoff_mismatch, while the gain at 40 MHz at fast_hot read -2.837 dB, far inside the function
row. Between the two trims that were run (1.0845 and 1.045) the lowest sample moves by about 0.37 MHz
and the fast_hot gain by about 0.048 dB for each 0.01 of trim, and a trim of 1.06 splits the room between
them. The whole configuration was run at 1.06 (`signoff run signoff/majolica.toml` in a copy of the
project, extracted gm_cell, tail_dac, cgm_bias, ref_ladder, cmp_front and strongarm):

| Figure | Value | Limit |
|---|---|---|
| lowest of 12 samples at typ | 38.09 MHz (sample 6) | at least 37.6 MHz |
| gain at 40 MHz at fast_hot, wake | -2.681 dB | at most -2.65 dB |
| gain at 40 MHz at fast_hot, load wake | -2.684 dB | at most -2.65 dB |
| THD at code 4, fast_cold | -40.87 dB | at most -40 dB |
| calibrated cutoff, typ to fast_hot | 39.60 to 41.90 MHz | 37.6 to 42.4 MHz |
| group delay, slow_cold to fast_hot | -3.72% to +4.29% | within 5% |

The codes did not move (typ 20, slow_hot 44, slow_cold 41, fast_cold 7, fast_hot 12).

## Preset of C_R

A smaller ratio was the only lever that the sections above tried, and compression of the triplet
stopped it at 3. The droop can also be cancelled in time. During the offset period the cell's outputs
are crossed onto C_R, so whatever C_R holds then decays towards zero through the output conductance,
and during the reference period the ramp loses in proportion to its mean. With C_R preset to v0 and the
comparison at V_thr, the first-order loss over both periods is

    g_o T/C_R (3 v0 + V_thr)/2

which vanishes for v0 = -V_thr/3 = -V_in. The reset switches therefore drive C_R onto the input taps
crossed (OUTP to VIN, OUTN to VIP) instead of onto VCM with a short across, and no new tap is needed. The
ramp then spans V_thr + V_in, a third more than before, so C_R was scaled by about 3/4. The swing at the
comparison stays at V_thr, 250 mV, inside the replica_swing row.

The steps were run with the ac bench at the five corners in copies of the project (`signoff sim
signoff/majolica.toml ac --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0`, extracted
gm_cell, tail_dac, cgm_bias, ref_ladder, cmp_front and strongarm, trim 1.06 unless named):

| Replica | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| reset to VCM, C_R 5.2 pF | 39.60 MHz (20) | 41.32 MHz (44) | 39.93 MHz (41) | 39.98 MHz (7) | 41.90 MHz (12) |
| preset, C_R 3.9 pF | 38.10 MHz (18) | 37.94 MHz (36) | 37.09 MHz (35) | 38.74 MHz (6) | 37.89 MHz (8) |
| preset, C_R 4.07 pF | 39.60 MHz (20) | 39.24 MHz (39) | 38.51 MHz (38) | 39.98 MHz (7) | 39.95 MHz (10) |
| preset with 32 um switches, C_R 4.07 pF, trim 1.05 | 40.69 MHz (21) | 41.31 MHz (43) | 40.76 MHz (42) | 40.36 MHz (7) | 40.31 MHz (10) |

The hot corners, which calibrated 4 to 6% above typ, now sit with the others, and what is left of the
spread is of the order of one code step (1.8% near code 40, 4.5% near code 7). With 3.9 pF every code
came out lower and slow_cold's group delay read -5.21%, so C_R was raised to 4.07 pF, which returns the
codes to about where they were before.

The reset_residue bench then showed that the preset had not settled: 15.6 mV of the -82 mV target was
left after the two reset periods at slow_cold (`signoff sim signoff/majolica.toml reset_residue --corner
slow_cold`), because the preset has to move C_R by V_thr + V_in through two 8 um switches in series,
where the former reset had the short across C_R as well. The preset switches are 32 um, which leaves
0.019 mV, and their drivers are sg13g2_inv_4. The runs before that change calibrated one code low at
some corners, which is why the last row differs from the one above it.

The whole configuration with 32 um preset switches then read a reset residue of 0.99 mV at typ, 1.45 mV
at fast_cold and 1.34 mV at fast_hot against the 1 mV of reset_residue (0.02 mV at slow_cold). The
residue is no longer settling but the switches' channel charge at the release, which depends on the
tap voltage and so differs between the VIN and VIP sides. Half-size dummy switches on each side of C_R,
driven by the opposite phase, take it up: 0.08 to 0.33 mV at the five corners (`signoff sim
signoff/majolica.toml reset_residue --corner CORNER`). Their gate capacitance adds about 80 fF to C_R,
so the switch load in scripts/filter_caps.py is now 120 fF and C_R is drawn at 3.61 pF.

With the dummies and the filter trim at 1.068, the whole configuration (`signoff run
signoff/majolica.toml` in a copy of the project) gave:

| Corner | Code | Cutoff | Group delay | Reset residue |
|---|---|---|---|---|
| typ | 20 | 39.29 MHz | -1.48% | 0.13 mV |
| slow_hot | 42 | 40.21 MHz | -3.35% | 0.24 mV |
| slow_cold | 41 | 39.64 MHz | -3.80% | 0.24 mV |
| fast_cold | 8 | 40.82 MHz | +4.04% | 0.09 mV |
| fast_hot | 10 | 39.65 MHz | +4.08% | 0.34 mV |

The 12 mismatch
samples at typ read 38.45 to 40.92 MHz, the gain at 40 MHz after the wake -3.13 dB at typ and -2.85 dB
at fast_cold, and THD at code 4 -40.81 dB. The corners span 3.9%, which the +-2% of cutoff_corner_spread
misses by 0.02 MHz at fast_cold, where one DAC step is 4.5%. The trim of 1.068 centres that span in the
cutoff window rather than typ in the 0.5% of cutoff_centre, since one step at typ is 2.9%.
`make gain-sweep` was not run with the preset at this point; see Gain sweep with the preset.

## Trim for the corner window

The five corners at the trim of 1.068 span 40.82/39.29 = 1.039, inside the window's 40.8/39.2 = 1.041,
so a common scale of every filter node fits them: the trim moves no code, since the replica's C_R does not
change, and every cutoff moves by the same factor. The window takes a scale of 0.9978 to 0.9995 of the
cutoffs; the trim of 1.0695 (node caps now written to 0.1 fF by scripts/filter_caps.py) gives 0.9986.
The clean-clone `.ci/run` of commit 6bdf6f7 gave:

| Corner | Code | Cutoff | Group delay |
|---|---|---|---|
| typ | 20 | 39.23 MHz | -1.50% |
| slow_hot | 42 | 40.17 MHz | -3.36% |
| slow_cold | 41 | 39.59 MHz | -3.81% |
| fast_cold | 8 | 40.77 MHz | +4.04% |
| fast_hot | 10 | 39.59 MHz | +4.07% |

cutoff_corner_spread is met with 0.03 MHz to spare at each end (typ against 39.2 MHz, fast_cold against
40.8 MHz); the margin is what one DAC step at fast_cold (4.5%) leaves, not a design margin. The 12
mismatch samples at typ read 38.03 to 40.56 MHz, the gain at 40 MHz after the wake -3.14 dB at typ and
-2.86 dB at fast_cold, and cutoff_centre still misses (39.23 MHz at typ against 39.8 to 40.2 MHz).

## Gain sweep with the preset

The gain sweep's configuration was run at typ alone (`signoff sim studies/gain_sweep.toml gain_sweep
--corner typ --samples 0 -j 1`, then `scripts/model_bench.py --gather`, commit 09d78d8, the model with
the replica's switch and preset capacitances of Model against transistors, After C_R was preset), the
corner the review names; the other four corners of `make gain-sweep` were not run. The model calibrates
to code 20, as the transistors do, and the cutoff that calibration reaches is:

| Output conductance | Gain | Replica at the strobe | Filter's cutoff | Cutoff that calibration reaches |
|---|---|---|---|---|
| x0.25 | 52.7 dB | 257.6 mV | 40.06 MHz | 39.59 MHz |
| x0.5 | 46.6 dB | 255.5 mV | 39.84 MHz | 39.60 MHz |
| x1 (fitted) | 40.6 dB | 251.5 mV | 39.35 MHz | 39.58 MHz |
| x2 | 34.6 dB | 244.0 mV | 38.48 MHz | 39.59 MHz |
| x4 | 28.6 dB | 230.3 mV | 36.99 MHz | 39.71 MHz |
| x8 | 22.6 dB | 207.9 mV | 34.80 MHz | 40.24 MHz |

(V_thr = 253.5 mV, V_in = 84.5 mV; the calibrated cutoff is the filter's cutoff times (V_thr + V_in)
over (swing + V_in), since the swing starts at -V_in.) Over 22.6 to 52.7 dB, which holds the cell gains
of the five corners (25.4 to 45.6 dB at the cell bench), the calibrated cutoff stays within 39.58 to
40.24 MHz, +-0.82% about its middle; from 28.6 dB up it moves by 0.33%. The droop and the filter's loss
now cancel to first order, and the rise below 28 dB is their second-order remainder. This meets the
+-1% that the review asks at typ, so droop_against_loss is off the open items.

