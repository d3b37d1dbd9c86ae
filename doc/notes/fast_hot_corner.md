# The fast_hot corner

The locked corners now include fast_hot (ff, 1.14 V, 85 C, bcs passives). It is the corner where fast
transistors run hot at the low supply, and it gives the lowest cell gain of the specification's range.
Before it was locked it was run as the crossing fast_hot_low of `make crossings` (Corner crossings), with
the same figures as below.

## Figures

Each bench was run alone at fast_hot with `signoff sim signoff/majolica.toml BENCH --corner fast_hot
--samples 0`, on the extracted gm_cell in every filter slot and the replica, with the other blocks as
schematics.

| Row | Figure | Limit | Status |
|---|---|---|---|
| cutoff | 44.43 MHz, code 14 | 37.6 to 42.4 MHz | missed |
| group_delay | 9.44% | at most 5% | missed |
| function | -2.24 dB | -3.45 to -2.65 dB | missed |
| thd | -44.5 dB | at most -40 dB | met |
| noise | 23.1 nV/rtHz | at most 50 nV/rtHz (stretch) | met |
| wake_time | 1.481 us | at most 2 us | met |
| replica_swing | 251.5 mV | at least 200 mV | met |
| calibrated_code | 14 | 4 to 59 | met |
| cm_phase_margin | 63.9 deg | at least 50 deg | met |
| replica_cm_phase_margin | 65.8 deg | at least 50 deg | met |
| startup | 0.302 us | at most 0.4 us | met |
| bias_startup | 0.010 us | at most 0.4 us | met |
| reset_residue | 0.001 mV | at most 1 mV | met |
| comparator_systematic_offset | 0.029 mV | at most 1 mV | met |
| comparator_memory | 0.040 mV | at most 0.3 mV | met |
| model_fit | 0.50% | at most 1% | met |
| model_agreement | 2.92% (model 43.13 MHz at code 12) | at most 3% | met |
| cell_gain | 23.2 dB | at least 34 dB | missed |
| cell_phase_spread | 6.06 deg | at most 0.2 deg | missed |
| gm_cell cm_phase_margin (drawn cell alone) | 89.2 deg | at least 50 deg | met |

The active supply current was 3.18 mA there, against 3 mA, but that row holds at typ alone.

The table is from the former ratio V_thr/V_in = 6. With the ratio at 3 and the filter trim at 1.087
(Droop against loss), fast_hot calibrates to code 12 and 41.57 MHz, its gain at 40 MHz is -2.70 dB and
its group-delay deviation 8.74% (-2.679 dB at the final trim of 1.0845), so the cutoff and function rows are met there and group_delay is not.
The model agrees within 0.85% at fast_hot and 0.58% at fast_cold.

## Cause

The output common mode equals the input common mode, so an outer pair and its cascode share the outer
pair's gate-source voltage, and VGS(outer) - VDSAT(outer) - VDSAT(cascode) is -92 to -97 mV at fast_hot
whatever VBC is (Cascode bias and input-pair headroom). The outer pairs run in the linear region, the
cell's gain falls to 23.2 dB, and its excess phase leaves the typical profile by 6.1 degrees because the
lead compensation no longer tracks. The replica then loses about w_R T/(2A) of its swing, so cal_sar
picks a higher code, and the filter's cutoff lands 11% above typ. The excess phase raises the group delay
towards 40 MHz.

The mend needs either a cell that keeps its outer pairs in saturation at fast_hot, or a calibration whose
droop cancels the filter's loss (V_thr/V_in near 2.5, C_R near 6.2 pF). The wider cascodes of the last
section give the outer pairs most of their margin back, which is enough for the group delay. The cell's
gain at fast_hot is still short, and the missed rows stand in signoff/pending.

## Model fits at fast_hot

The model bench first stopped at fast_hot. Above code 15 the cell's input admittance has no pole inside
the 1 to 200 MHz sweep, and the fit placed it at about -1e-18 s. At code 59 the transadmittance's pole
and zero nearly cancel, and the fit placed the pair at -0.48 and -0.59 ns, which would make the model
unstable. Each fit now holds a pole beyond ten times the sweep's top (80 ps) at that floor and fits the
remaining terms again, and the model clamps each law's time constant at the same floor. At code 59 the
held fit is within 0.08% of Gm, against 0.03% for the free one.

## Attempts at the group delay

The cascodes are now three times as wide (117 um by 0.3 um, 39 fingers). Their VGS is about 45 mV lower,
so the pair drains sit higher, and at fast_hot the outer pairs keep most of their drain voltage while
the cascodes take the shortfall. That brings fast_hot's group-delay deviation from 9.05% to 4.04% on the
schematic and to 3.97% with the drawn cell. Two other directions of the design review were run as
attempts and fell short: denser outer devices of the same gate area and a larger outer share of the
tail current.

### How the attempts were run

The schematic figures come from a configuration that is signoff/majolica.toml without the gm_cell
layout and extracted netlist, so every filter slot and the replica simulate cells/gm_cell.sp. In the
commands below it is called `schematic.toml`. Attempts 2 and 3 were run on copies of the project that
held their netlists.

The filter and replica capacitors of each attempt were recomputed with scripts/filter_caps.py for the
attempt's change of the cell's input and output capacitance, at the same gain (61) and trim (1.0845).
The trim itself was not changed. Without this step the first attempt reads 5.61% at fast_hot (code 12,
40.80 MHz) and 2.57% at typ (code 20, 38.95 MHz), because its larger output capacitance is then taken
as part of the node capacitors.

The headroom sum is VGS(outer) - VDSAT(outer) - VDSAT(cascode) from the kit model's operating point
(vdss) of the cell bench's device under test at fast_hot, at the code that the ac bench calibrated to.
The margins are VDS - VDSAT of one large outer device and one cascode.

### Group delay and cutoff

`signoff sim schematic.toml ac --corner fast_hot --samples 0` and the same at typ. Group delay is the
signed deviation.

| Attempt | Change | fast_hot | typ | Headroom sum | Outer, cascode margin |
|---|---|---|---|---|---|
| none (cell of the previous section) | | +9.05%, code 12, 42.90 MHz | +1.44%, code 20, 39.41 MHz | -92.9 mV | -59.5, -31.2 mV |
| 1 | cascodes 117 um by 0.3 um instead of 39 um | +4.04%, code 11, 40.66 MHz | -1.04%, code 20, 39.70 MHz | -81.1 mV | -12.2, -67.0 mV |
| 2 | outer unit 3 um by 1.2 um instead of 6 um by 0.6 um | +8.06%, code 13, 43.05 MHz | +0.80%, code 23, 40.69 MHz | -60.3 mV | -27.7, -28.5 mV |
| 3 | tails 13:49:13 instead of 10:55:10 | +8.28%, code 14, 43.24 MHz | +1.44%, code 21, 38.86 MHz | -84.8 mV | -54.3, -34.5 mV |

The capacitors were recomputed for the former 112 fF in and 58 fF out plus the change measured on the
attempt's cell (typ, code 21, outputs held, 40 MHz): 106 fF and 93 fF for attempt 1, 105 fF and 56 fF
for attempt 2, and 114 fF and 58 fF for attempt 3. Attempt 1 at the other three corners (same command):

| Corner | none | Attempt 1 |
|---|---|---|
| slow_hot | -1.73%, code 44, 41.35 MHz | -2.76%, code 44, 41.55 MHz |
| slow_cold | -3.12%, code 41, 39.47 MHz | -3.72%, code 40, 39.61 MHz |
| fast_cold | +4.39%, code 7, 39.55 MHz | +4.05%, code 7, 40.15 MHz |

With attempt 1 every corner is within 5% and every cutoff within 37.6 to 42.4 MHz. The nearest to the
limit are fast_cold and fast_hot at about 4.0%, and slow_cold at -3.7%.

### Cell bench

`signoff sim schematic.toml cell --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2`.
The gain is the lowest of codes 0, 32 and 63, and the phase deviation is the worst against the bench's
typical profile, which still holds the extracted cell of the previous section at typ. The schematic
cell therefore reads about -2.5 degrees at typ, and only the differences between corners count.

| Corner | none | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| typ | 35.85 dB, -2.46 deg | 35.49 dB, -2.77 deg | 35.99 dB, -1.89 deg | 35.60 dB, -1.38 deg |
| slow_hot | 29.71 dB, -3.06 deg | 29.63 dB, -3.12 deg | 29.56 dB, -2.68 deg | 29.98 dB, -1.83 deg |
| slow_cold | 39.92 dB, -3.80 deg | 40.00 dB, -4.62 deg | 39.92 dB, -2.40 deg | 39.78 dB, -2.07 deg |
| fast_cold | 45.01 dB, -2.11 deg | 45.62 dB, -2.57 deg | 45.46 dB, -1.45 deg | 44.92 dB, -1.44 deg |
| fast_hot | 23.18 dB, -6.96 deg | 25.39 dB, -2.62 deg | 24.37 dB, -5.51 deg | 22.83 dB, -6.99 deg |

The excess phase that sets the filter's Q is the one at each corner's calibrated code and near the
sections' f0. A copy of the cell bench's deck at code 12 gives the fast_hot excess phase minus that of
typ at code 20:

| Attempt | 40 MHz | 57 MHz | 64 MHz | 110 MHz |
|---|---|---|---|---|
| none | -0.86 deg | -1.49 deg | -1.72 deg | -3.00 deg |
| 1 | +0.07 deg | -0.20 deg | -0.29 deg | -0.71 deg |
| 2 | -0.59 deg | -1.07 deg | -1.24 deg | -2.15 deg |
| 3 | -0.80 deg | -1.41 deg | -1.63 deg | -2.91 deg |

The other corners stay within 0.5 degrees of typ at every frequency in all four cells.

### Why the cascode works and the others do not

The excess phase at fast_hot follows the outer pairs' margin far more than the cascodes'. In attempt 1
the sum improves by only 12 mV, but the outer pairs go from -59.5 to -12.2 mV while the cascodes, in
weak inversion at gm/ID 18, run 67 mV below the model's VDSAT and still pass their current. The
cascodes' margin is not needed for the phase.

Attempt 2 raises the outer pairs' VGS by 45 mV and the sum by 33 mV, more than attempt 1 does, but it
leaves the outer pairs at -27.7 mV and takes away only a third of the fast_hot lag. At about the same
outer margin a 78 um cascode (cell bench only) left 0.58 degrees at 64 MHz against 1.24 degrees, so
the longer outer devices give part of the gain back through their own delay. Attempt 3 moves 30% more
current into the outer pairs, whose VGS then rises by only 9 mV in weak inversion.

### Screens not taken further

These were run through the cell bench and the calibrated-code deck only.

| Change | fast_hot minus typ at 64 MHz | Reason it was dropped |
|---|---|---|
| lead capacitors 78 um instead of 67.6 um | -1.80 deg | shifts every corner by about +0.35 degrees and leaves the difference |
| cascodes 78 um | -0.58 deg | not enough alone |
| cascodes 156 um | -0.12 deg | output capacitance 110 fF against 92 fF, typ gain 35.0 dB |
| cascodes 117 um and outer unit 3 um by 1.2 um | -0.22 deg | little over attempt 1, and the denser unit moves the outer pairs toward moderate inversion (gm/ID 18 against 23), which costs HD3 (Cell matching) |

A cross-coupled pair whose tail current rises with temperature was not tried. It would raise the cell's
gain at the hot corners, but a lower output conductance at 40 MHz raises Q, which is already too high
at fast_hot.

### Attempt 1 in the other rows

Each row was run on the schematic at the five corners unless stated, with
`signoff sim schematic.toml BENCH --corner ... --samples 0 -j 2`.

| Row | Attempt 1 | Where |
|---|---|---|
| thd | -43.15 dB (code 7), -43.11 dB before | fast_cold only |
| thd_lowest_code | -40.37 dB, -40.43 dB before | fast_cold only |
| cm_phase_margin | 57.76 deg | fast_cold |
| replica_cm_phase_margin | 61.21 deg | fast_cold |
| startup | 0.329 us | slow_cold |
| bias_startup | 0.052 us | slow_cold |
| reset_residue | 0.031 mV | slow_cold |
| powerdown_current | 1.378 uA | fast_cold at 85 C |
| wake_time | 1.525 us | typ |
| function | -3.062 to -2.774 dB | slow_hot, -2.887 dB at fast_hot |
| replica_swing | 249.4 mV | fast_hot |
| calibrated_code | 7 to 44 | fast_cold to slow_hot |
| active_current | 2.489 mA | typ |
| cell_gain | 25.39 dB | fast_hot, still missed |
| cell_phase_spread | 4.62 deg | slow_cold, still missed |

The cell's own figures at typ, code 21, with the outputs held (scratch deck of the cell and tail_dac):

| Quantity | Before | Attempt 1 |
|---|---|---|
| differential input capacitance, 40 MHz | 134.3 fF | 128.0 fF |
| differential output capacitance, 40 MHz | 57.4 fF | 92.3 fF |
| differential output conductance, 40 MHz | 3.68 uS | 4.59 uS |
| Gm | 0.540 mS | 0.545 mS |

The cascodes now run below the model's VDSAT at typ (-26 mV, gm/ID 22) as well, and the typical gain
falls by 0.4 dB.

### Drawn cell

`make layout` draws the wider cascodes in the same 94.8 um by 89.3 um outline (621 fingers).
`signoff run signoff/gm_cell.toml` passes, with 83.3 degrees of common-mode margin for the drawn cell
alone. With the extracted cell in every filter slot and the replica
(`signoff sim signoff/majolica.toml ac --corner fast_hot --samples 0`, and the same at the other corners):

| Corner | Group delay | Code | Cutoff |
|---|---|---|---|
| typ | -1.77% | 20 | 38.66 MHz |
| slow_hot | -3.12% | 44 | 40.59 MHz |
| slow_cold | -4.20% | 40 | 38.64 MHz |
| fast_cold | +3.90% | 7 | 38.93 MHz |
| fast_hot | +3.97% | 12 | 40.58 MHz |

Against the drawn cell of the previous section (Results table of the README) fast_hot falls from 8.77%
and 41.67 MHz, and slow_cold moves from -3.43% to -4.20%, which is now the corner nearest the limit.
The 12 mismatch samples at typ (`signoff sim signoff/majolica.toml ac --corner typ --samples 12 -j 2`)
calibrate to 38.21 to 39.81 MHz (codes 19 to 22), against 37.73 MHz at the lowest before, and read 1.49%
to 2.60% of group-delay deviation. The cutoff_centre and cutoff_corner_spread rows are still missed,
with typ at 38.66 MHz.

The cell bench on the extracted cell (`signoff sim signoff/majolica.toml cell --corner
typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0`) gives the same gains as the schematic and phase
deviations of -1.19, -1.55, -3.30, -0.96 and -1.16 degrees in that order, so cell_phase_spread is now
worst at slow_cold (3.30 degrees, against 6.06 degrees at fast_hot before). The bench's typical profile
was not taken again from the new cell.

### The crossing at ff, 1.32 V, 85 C

The crossing fast_hot_high of `make crossings` was run alone with the extracted cell (`signoff sim
studies/crossings.toml ac --corner fast_hot_high --samples 0`), for the cell of the previous section
and for the new one.

| Cell | Group delay | Code | Cutoff |
|---|---|---|---|
| previous section | +5.71% | 7 | 37.92 MHz |
| wider cascodes | +3.37% | 7 | 36.42 MHz |

The group delay there is now met, but the cutoff falls below 37.6 MHz at the same code, since the
filter peaks less. The drawn cell reaches 27.7 dB there (cell bench, same configuration).

A lower trim raises every cutoff. A copy of the project with the capacitors recomputed at a trim of
1.045 instead of 1.0845 was run with the extracted cell (`signoff sim signoff/majolica.toml ac --corner
CORNER --samples 0`, the crossing as above, and `signoff sim signoff/majolica.toml wake --corner
fast_hot,slow_hot --samples 0 -j 2`):

| Corner | Group delay | Code | Cutoff | Gain at 40 MHz |
|---|---|---|---|---|
| typ | +1.17% | 20 | 40.15 MHz | |
| slow_hot | -2.70% | 44 | 42.15 MHz | -2.692 dB |
| slow_cold | -3.76% | 40 | 40.12 MHz | |
| fast_cold | +3.94% | 7 | 40.45 MHz | |
| fast_hot | +4.13% | 12 | 42.14 MHz | -2.649 dB |
| fast_hot_high | +3.51% | 7 | 37.77 MHz | |

That trim puts typ inside the cutoff_centre window and the crossing above 37.6 MHz, but the gain at
40 MHz at fast_hot then misses the function row (at most -2.65 dB) by less than 0.001 dB. The crossing's
cutoff and the function row at fast_hot leave no trim with room at both ends, so the trim stays at
1.0845.

### The crossing with C_R preset to -V_in

With C_R preset to -V_in and the filter trim at 1.0695, the crossing fast_hot_high (ff, 1.32 V, 85 C,
fast passives) calibrates to code 7 and 37.43 MHz, below the cutoff row's 37.6 MHz, with 3.63% of group
delay and 60.3 MHz uncalibrated (`signoff sim studies/crossings.toml ac --corner fast_hot_high --samples
0 -j 1`, commit 09d78d8, extracted blocks). At the trim of 1.068 it would read about 37.48 MHz, since the
trim moves no code. Before the preset the hot corners calibrated high, which held this crossing above
the limit (37.75 MHz at the trim of 1.06). What is left is the DAC's step at code 7: the tail current is
I_u (15 + code), so one step there is about 4.5% of the cutoff, and the search's result lies anywhere
within one step of the ideal code. The five locked corners and the 12 samples at typ meet the cutoff
row; this crossing does not, and stands in signoff/pending (crossing_fast_hot_high). A finer step at the
low codes (a larger fixed share of the tail current, or a seventh bit) is the direction left; neither was
tried.

