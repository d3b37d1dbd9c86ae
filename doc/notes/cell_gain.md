# Cell gain

The gm_cell output conductance is mostly the cascode path (cell_headroom.md), so each cell now carries a cross-coupled NMOS pair on OUTP/OUTN that cancels part of its own differential conductance. The pair (0.5 um by 1 um, weak inversion) sits on a tail of four VBN units in series, about a quarter of a unit, so its current follows the code like the cell tails. For the common mode the tail holds the pair current, so the CMFB loop sees only the tail's small positive conductance. The pair adds about 0.85 uA to the cell at code 23.

## Results

benches/cell.sp and benches/cmfb.sp through signoff/majolica.toml, before and after the pair. Each phase deviation is taken against the typical profile of its own cell (the profile in benches/cell.sp now holds the typ run of the new cell, code 32).

| Corner | gain_db before | gain_db after | phase_dev_deg before | phase_dev_deg after | pm_deg before | pm_deg after |
|---|---|---|---|---|---|---|
| typ | 29.9 | 35.7 | 0.119 | 0.119 | 70.9 | 70.3 |
| slow_hot | 26.5 | 30.1 | 0.160 | 0.159 | 75.4 | 74.7 |
| slow_cold | 29.9 | 36.6 | 0.535 | 0.534 | 70.8 | 70.3 |
| fast_cold | 32.7 | 43.5 | 0.143 | 0.134 | 67.8 | 67.2 |

The lowest gain is at code 63 at every corner. The replica loop margin (pm_replica_deg) moved from 78.2 to 78.6 degrees at typ and stays above 73 degrees everywhere.

| Quantity at typ | before | after |
|---|---|---|
| Gm, codes 0, 22, 32, 63 (outputs held) | 0.314, 0.518, 0.594, 0.781 mS | unchanged |
| cell current, code 23 | 279.4 uA | 280.2 uA |
| input capacitance, differential | 43.6 fF | 43.6 fF |
| output capacitance, differential, 40 MHz | 49.2 fF | 51.6 fF |
| output conductance, differential, 40 MHz, code 22 | 7.3 uS | 3.5 uS |
| HD3, code 0, 200 mVpp, outputs held | -50.3 dB | -50.3 dB |
| filter THD (benches/thd.sp, calibrated) | -55.8 dB (code 23) | -52.7 dB (code 22) |

The cancellation holds at 40 MHz, so the pair lowers the conductance that sets the filter's Q and not only the DC gain. The filter capacitors must be trimmed again for the extra 2.4 fF at every cell output. The filter THD lost 3 dB, most likely from the pair's compression at the node swing, since the pair sees no swing with the outputs held. The calibrated code also moved, and the two causes were not separated. The result is far inside the -40 dB row.

## Why slow_hot stays short

The cancelled fraction of a cell's own conductance, from an operating point of one cell at each corner, is given below.

| Corner | code 0 | code 22 | code 32 | code 63 |
|---|---|---|---|---|
| typ | 0.52 | 0.52 | 0.52 | 0.49 |
| slow_hot | 0.41 | 0.40 | 0.39 | 0.33 |
| slow_cold | 0.64 | 0.60 | 0.59 | 0.54 |
| fast_cold | 0.74 | 0.74 | 0.73 | 0.71 |

34 dB at slow_hot and code 63 needs 58% cancellation. The pair's gm/ID follows 1/T in weak inversion, while the cell's conductance per tail current is highest at slow_hot (0.066 uS/uA a side at code 63) and lowest at fast_cold (0.039 uS/uA). Any pair whose current follows the tails therefore cancels about 2.2 times more at fast_cold than at slow_hot, so 58% at slow_hot would over-cancel fast_cold (about 130%) and latch the node. The pair is sized to leave at least a quarter of the conductance at fast_cold. Even a pair with a temperature-independent gm/ID could not close slow_hot, because fast_cold then still needs gm/ID at least 10% below slow_hot.

## Variants that failed

A PMOS cross-coupled pair with a VBP tail (one narrow load finger) shares VDD - VCM with the pair's source-gate voltage, so its tail sat in or near triode. Its current then followed the supply and not the code (0.06 uA at slow_cold, 2.6 uA at fast_cold), and it over-cancelled at fast_cold. A single VBN unit under the NMOS pair gave four times the wanted current and over-cancelled at every corner.

Raising the tail's share of headroom so that cold corners starve the pair does not help, because fast_cold (ff, 1.32 V) has more tail headroom than slow_hot.

A regulated cascode was not simulated. Within a few microamperes per booster its loop crosses near 50 MHz, so it would raise the DC gain but leave the conductance in the 30 to 110 MHz band almost unchanged and move the excess phase.
