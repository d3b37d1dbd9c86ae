# Calibrated cutoff 25% high

The first whole-circuit runs at typ calibrated to code 51 and gave a cutoff of 49.6 MHz (ac bench) against 40 MHz. A replica transient at code 22 (0.502 mS) integrated the 42 mV reference to 209 mV in one period, which is an integrating capacitance of 3.15 pF where the plan has 2.6 pF. The extra came from the 0.5 pF common-mode capacitors a side (0.25 pF differential), the cell's own 49 fF output capacitance, about 70 fF of switch junctions and the replica's droop at a DC gain of about 37 dB. The filter capacitors had been drawn at the plan's node values with only a guess for the parasitics.

C_R is now drawn at 2.23 pF so that the replica integrates on 2.6 pF with its parasitics, and scripts/filter_caps.py sizes every filter node from the cell's measured input (45 fF) and output (49 fF) capacitance, predistorts Q for a node gain of 32, and applies one trim factor. The trim was set from the ac bench's calibrated cutoffs at the four corners (40.5 to 43.3 MHz at the earlier trim), which after the change read 38.6 to 41.4 MHz.

## Retrim for the drawn cell

With the extracted gm_cell in every slot, the filter capacitors come from
`scripts/filter_caps.py --input-cap 112e-15 --output-cap 58e-15 --gain 61 --trim 1.064`. The trim
moves the filter alone, because the calibrated code is set by the replica and C_R. A trim of 1.059
gave 40.04 MHz at typ and 42.50 MHz at slow_hot, over the 42.4 MHz limit, so typ was set just inside
the low edge of its 0.5% window. The ac bench (`signoff sim signoff/majolica.toml ac`, extracted
gm_cell, run folders build/runs/ac_trim, ac_trim2 and ac_mis) then gave:

| Corner | Code | Cutoff | Group-delay deviation |
|---|---|---|---|
| typ | 21 | 39.87 MHz | 1.86% |
| slow_hot | 47 | 42.31 MHz | 1.22% |
| slow_cold | 41 | 39.26 MHz | 3.13% |
| fast_cold | 7 | 39.15 MHz | 4.58% |
| typ, 12 samples | 19 to 24 | 38.57 to 41.99 MHz | 1.58 to 2.62% |

cal_sar then began to apply the first trial code as the analog enable rises (Mismatch samples that calibrate to the mid code), and cgm_bias, tail_dac and ref_ladder were changed for the start-up row (Start-up at code 32). With the same trim the ac bench (build/runs/merged_corners and ac_mis2) gave:

| Corner | Code | Cutoff | Group-delay deviation |
|---|---|---|---|
| typ | 20 | 39.13 MHz | 1.81% |
| slow_hot | 46 | 41.96 MHz | 1.33% |
| slow_cold | 41 | 39.28 MHz | 3.13% |
| fast_cold | 7 | 39.11 MHz | 4.56% |
| typ, 12 samples | 19 to 22 | 38.65 to 40.23 MHz (sigma 1.3%) | 1.30 to 2.47% |

Every corner and sample meets the cutoff rows. typ now sits 2.2% low, outside the 0.5% window of the cutoff_centre row, because its search ends one code lower. One code moves the cutoff by about 1.8% at typ, so the window is narrower than a code. The trim was left at 1.064, because slow_hot calibrates 7% above typ and a trim that lifts typ into the window puts slow_hot over 42.4 MHz.

The corners do not hold the 2% aim of the cutoff_corner_spread row. slow_hot sits 6 to 7% above typ, the same ratio as on the schematic, so the drawn cell did not cause it. One code step moves the cutoff by about 1% at slow_hot, which explains only part of it. The cause has not been shown by simulation yet. A hand estimate points at the replica's droop. The replica integrates V_in onto C_R until the swing is V_thr = 6 V_in, so Gm T / C_R = 6, and through the cell's output resistance the integral loses about Gm T / (2 A C_R) = 3 / A of its swing, where A is the cell's DC gain. With the cell bench's gains (29.7 dB at slow_hot, 35.9 dB at typ, 39.9 dB at slow_cold, 45.0 dB at fast_cold) that is 9.8%, 4.8%, 3.0% and 1.7%. cal_sar makes up the loss with a higher code, so the estimate puts slow_hot 5% above typ, and slow_cold and fast_cold 2% and 3% below it. The ac bench found +7.2%, +0.4% and -0.1%. The slow_hot excess fits, the cold corners only in sign. The cell bench loads the cell with a second cell, so the replica's own gain is higher than these figures and the estimate is an upper bound. Two remedies follow from it: a higher cell gain (the cell_gain row, pending), or a smaller Gm T / C_R, which needs a larger C_R and V_in against V_thr and so a change of the replica's plan.

## Response deck at slow_cold

At slow_cold the response deck's operating point at code 41 failed to converge from the default start
with the extracted cell, after gmin stepping, source stepping and the transient operating point had
all failed. Nodesets on the bias lines, VCM and the filter nodes fixed it. The same deck run with the
nodesets reproduced the calibration deck's tail-diode voltage exactly (379.03 mV), so the response
runs on the same sample.
