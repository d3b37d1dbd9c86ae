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

## Third attempt: resized cell and cascode bias

The cell was resized for matching (Cell matching, Resized cell) and VBC was raised (Cascode bias), which was expected to give the outer pairs more drain voltage and a higher output resistance at the cascode source. benches/cell.sp now takes its bias from cgm_bias, as the filter does (`signoff sim signoff/majolica.toml cell --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2`, schematic).

| Corner | gain_db, second attempt | gain_db, third attempt | code 0, 32, 63 |
|---|---|---|---|
| typ | 35.7 | 34.6 | 35.7, 35.3, 34.6 dB |
| slow_hot | 30.1 | 26.3 | 32.1, 31.6, 26.3 dB |
| slow_cold | 36.6 | 39.4 | 43.3, 40.9, 39.4 dB |
| fast_cold | 43.5 | 44.2 | 48.4, 46.4, 44.2 dB |

The row is still missed at slow_hot, now by 7.7 dB. At code 63 the centre tail runs 123 mV below its VDSAT, so the cell's NMOS current falls short of the VBP replica's, and the output common mode rises to 0.75 V. The code-tracking loads then sit 77 mV from their own VDSAT and present 29 uS a side against 12 uS at typ. The 0.8 um outer pairs keep only 20 to 44 mV at slow_hot, so their output conductance (92 uS a device) lowers the cascode's output resistance as well. Variants that were run at the five corners of the cell bench and dropped:

| Variant | typ | slow_hot | fast, 1.14 V, 85 C |
|---|---|---|---|
| as committed | 34.6 dB | 26.3 dB | 22.0 dB |
| code-tracking loads 32 fingers instead of 35 | 31.0 dB | 28.0 dB | 20.7 dB |
| CMFB loads 12 um instead of 18 um | 24.6 dB | 23.2 dB | 11.6 dB |
| VBP replica cascode 6 um instead of 24 um | 33.8 dB | 28.2 dB | 23.3 dB |
| cascodes 78 um by 0.3 um | 32.8 dB | 26.6 dB | 23.0 dB |
| VBC bottom diode 0.45 um instead of 0.6 um | 31.7 dB | 26.2 dB | 21.9 dB |

No variant reaches 34 dB at slow_hot without losing it at typ. The common mode has little range at slow_hot and code 63 in either direction, because the 1.14 V supply is shared by the PMOS loads, the output swing and an NMOS stack that the 0.8 um outer devices made taller.

## Fourth attempt: centre tail out of triode

The second cut of the cell (Cell matching, Second cut) keeps the centre tail out of triode and sets the output common mode with the VBP replica's load fingers. The cell bench (`signoff sim signoff/majolica.toml cell --corner typ,slow_hot,fast_cold,slow_cold --samples 0 -j 1`, schematic, 39 um lead capacitors, which do not change the DC gain) gives 35.9 dB at typ, 29.7 dB at slow_hot, 39.9 dB at slow_cold and 45.0 dB at fast_cold, the worst of codes 0, 32 and 63. slow_hot gains 3.4 dB over the first cut and still misses 34 dB by 4.3 dB, with 34.2 dB at its best code.
