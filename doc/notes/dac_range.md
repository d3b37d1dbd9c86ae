# DAC range at slow_cold

With I_tail = I_u (24 + code) and a seven-unit tail diode, the ac bench calibrated to code 9 at fast_cold, 27 at typ, 61 at slow_hot and 63 at slow_cold, the last at the end of the range. The spread of Gm/C at code 32 is 1.86:1 over the corners (30.6 to 56.9 MHz uncalibrated), and at a Gm-to-current exponent of 0.65 that needs about 2.7:1 of current. The range of 87/24 left no room for mismatch at either end.

The offset is now 20 units and the tail diode has six units, so each DAC unit gives 7/6 of the former tail current and the range is 83/20 = 4.15:1. The ac bench then calibrates to code 8 at fast_cold, 23 at typ, 53 at slow_hot and 57 at slow_cold. The typical code is near the geometric centre of the range, as planned.

## Bias-chain spread and the 17 + code law

The calibrated code spread by about 3.2 codes sigma across mismatch at typ, 7.6% of the tail current. A scratch bench gives the bias chain's own share: cgm_bias and tail_dac with mismatch feed one cell without mismatch, and the cell's held-output Gm is read at 10 MHz over 30 seeds and converted to current with the exponent 0.65 (`python3 build/cellwork/gen/biasmm.py`, typ, schematic).

| Bias chain | sigma of the tail current |
|---|---|
| former (cgm_bias 2 um lengths, 2.5 um by 1 um reference mirror, six single diode units) | 4.9% |
| diode stacked, nothing else changed | 4.5% |
| 4 um lengths in cgm_bias, 7:8 reference mirror of 1.5 um by 3 um fingers, six stacked units | 2.3% |
| the same with the diode at 12 stacked units and the DAC unit at twice the current | 1.8% |

The reference mirror XR1, XR2 (2.5 um2 each) and the single-unit diode carried most of the former spread. The cgm_bias devices now have four times the area at the same W/L, so its current and its start-up are unchanged to first order.

The DAC now gives I_u (17 + code) into a 12-unit stacked diode, with I_u = 8/7 uA at 10 uA into IREF. The 7:8 mirror scales I_u by 8/7 against the former 1/2 uA a unit of a 6-unit diode, so each cell's tail carries 7.14 uA (17 + code) where it carried 6.25 uA (20 + code). The top of the range rises by 10% and the bottom falls by 3%, and one step at code 4 is 4.8% of the tail current, about 3.1% of Gm. The wake bench calibrates (`signoff sim signoff/majolica.toml wake --corner typ,fast_cold,slow_hot,slow_cold --samples 0 -j 2`, schematic, filter capacitors not recomputed):

| Corner | Code | Replica at the strobe | IP current |
|---|---|---|---|
| fast_cold | 6 | 255.8 mV | 1.87 mA |
| typ | 23 | 253.2 mV | 3.09 mA |
| slow_cold | 45 | 253.7 mV | 2.68 mA |
| slow_hot | 63, at the end of the range | 241.0 mV | 5.39 mA |

At fast_cold one step is 2.8% of Gm (4.3% of current at code 6), the limit of the quantisation line. With the bias chain at 1.8% and the resized cell at 0.49% (about 0.8% of current), 3 sigma of the code spread is about 1.4 codes at fast_cold and 3 codes at slow_cold, which fits between 4 and 59 there.

slow_hot does not calibrate. A replica bench at fixed codes (build/cellwork/repint.sp, cgm_bias into tail_dac, two periods of reset, one of offset, one of reference) shows the replica's voltage rising to 241 mV at code 56 and falling beyond, against a threshold of 254 mV, where the former cell reached 250 mV at code 48 and 263 mV at code 63. With the 0.2 um outer devices of the former cell and everything else of the resized cell, the replica reaches 260 mV at code 48. The 0.8 um outer pairs leave no headroom at slow_hot (Cascode bias), and the replica's output conductance at the comparison swing grows faster than its Gm at high codes. The law cannot fix this, because no code reaches the threshold.

At typ the IP draws 3.09 mA at code 23, above the 3 mA row. A held-output Gm of 0.50 mS needs code 17, and the replica calibrates six codes higher. Two codes of that come from the replica's input switches and the ladder's input taps, which charge the larger input capacitance at the start of each integration: a scratch copy of the replica with three times wider input switches calibrated to code 22, and four times larger VIP and VIN tap capacitors to code 23, from 24 in the same run.

## The 15 + code law of the second cut

The second cut of the cell (Cell matching, Second cut) gives 13% more held-output Gm per current at typ (0.614 against 0.545 mS at code 22 of the former law). The reference mirror is now 7:7, so I_u = 1 uA, and the offset is 15 units, so each cell's tail carries 6.25 uA (15 + code) and the range is 78/15 = 5.2:1. The codes that the former law would have given, scaled by the Gm gain, put fast_cold near code 2, and the lower I_u and the smaller offset move it back above 4 while slow_hot stays below 55. The wake bench calibrates (`python3 build/cell2work/gen/var2.py cand1 "$(cat build/cell2work/cand1.json)" wake slow_hot,fast_cold,typ,slow_cold 2`, a copy of signoff/majolica.toml with the committed gm_cell and tail_dac of this cut, schematic, filter capacitors not recomputed):

| Corner | Code | Replica at the strobe | IP current |
|---|---|---|---|
| fast_cold | 7 | 251.4 mV | 1.61 mA |
| typ | 21 | 253.2 mV | 2.53 mA |
| slow_cold | 41 | 252.2 mV | 2.19 mA |
| slow_hot | 47 | 254.3 mV | 4.13 mA |

At fast_cold one step is 1/22 of the tail current, about 2.9% of Gm. At slow_hot the replica bench at fixed codes reaches the threshold near code 39 of the former law and 277 mV at code 63, 23 mV above it, so the search ends within the range with 8 codes to spare.

The replica's input switches and the ladder's input taps were not changed in this cut. The cell's input capacitance rose from 114 to 135 fF, so they cost somewhat more than the two codes measured on the first cut.
