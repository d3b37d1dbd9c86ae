# Cell matching

The calibration trims the replica's gm_cell, and the filter follows only as far as its eight cells match that one cell. Each damping cell also sets its section's Q against its own integrators, which the calibration cannot see (Cutoff outliers with mismatch), so the revised budget asks for a cell Gm sigma of 0.5% or less. The former cell (triplet 24:1, 1:1, 1:24 with 3 um by 0.2 um units) spread by 1.4%, and the small devices of the unbalanced pairs caused most of it. The first resized cell spread by 0.49% but did not calibrate at slow_hot. The cell of the second cut (last section) spreads by 0.53% and calibrates at every corner.

## Former cell

### Measurement

Every figure below is from typ (tt, 1.2 V, 27 C) at code 23, with 30 fixed-seed mismatch samples drawn by signoff (`signoff sim build/scratch/match.toml match --corner typ --samples 30 -j 2`). The bench holds each cell's outputs at 0.70 V with voltage sources and reads the differential output current at 10 MHz for a 1 V differential input. It also reads the chord Gm from 0 to 42 mV at DC, which is what the replica integrates once its offset period has subtracted the zero-input current. Many cells share one tail_dac in each sample, and that tail_dac is a copy without mismatch, because its errors are common to the replica and the filter and cancel in the trim. The cell is the former version of gm_cell.sp (without the cross-coupled pair, which carries no signal current with the outputs held).

Groups were isolated by switching off the kit's mismatch (`mm_ok=0`) on every other device of a copy of the cell, so each line is that group's own contribution.

| Mismatch present in | sigma(Gm)/Gm, 10 MHz | chord, 0 to 42 mV |
|---|---|---|
| every device (270 cells) | 1.43% | 1.46% |
| small devices of the unbalanced pairs (XM2, XM5) | 1.25% | 1.26% |
| tails (XT1 to XT3) | 0.57% | 0.58% |
| large devices of the unbalanced pairs (XM1, XM6) | 0.37% | 0.36% |
| centre pair (XM3, XM4) | 0.16% | 0.34% |
| cascodes | 0.01% | 0.01% |
| loads, lead capacitors, CMFB | below 0.01% | below 0.01% |

The groups add in quadrature to the total. The scratch row on one cell alone (30 samples, statistic sigma/mean) reads 1.59%. The 3 um by 0.2 um device has a VT sigma of about 5 mV, and the unbalanced pairs sit far from their balance point, so their gm follows that offset almost linearly. The tails follow next, because a 14-unit tail at gm/ID 14 has about 2% current sigma.

Nine cells in each sample were read as one replica and eight filter cells. The mean small-signal Gm of the eight over the replica's chord Gm has a sigma of 1.68%, so the 3-sigma error is 5.0% of cutoff against the 1.8% budget. The replica's chord and its own small-signal Gm differ by 0.33% sigma, so the 42 mV integration adds little. The mean of eight is a simplification, since the cutoff depends mostly on the integrator cells and Q on the damping cells.

This accounts for the budget failure but not for the worst samples of cutoff_mismatch (33.5 MHz, 13% below nominal), which are about eight of these sigmas out. A 0.33 dB change in the filter's DC gain, as in sample 12, is about 2 sigma of the ratio of two cells (2.0%), so it fits. The rest of the low cutoffs needs another cause in the ac bench's calibrated path, which this study did not look for.

### Resizing

Copies of the cell were measured the same way. In every copy the ratio stays 24:1 and the centre pair stays at two 3 um by 0.2 um fingers. "Stacked tails" means every tail unit is replaced by two parallel strings of two 0.96 um by 0.5 um units in series, which keeps the unit's W/L and quadruples its area. Cost figures come from a nominal run of the cost bench (`signoff sim build/scratch/match_cost.toml cost --corner typ --samples 0`). It uses the same held-output setup, with the input capacitance taken from the input current at 10 MHz, HD3 from a 200 mVpp differential 4 MHz tone at code 0 over four periods, and the phase of the short-circuit Gm against its 1 MHz value. The short-circuit phase omits the loaded node, so read it as the change in excess phase, not the cell bench's figure.

| Variant | sigma(Gm)/Gm | chord | Gm, code 23 | input capacitance | HD3, code 0 | Gm phase, 40 / 110 MHz |
|---|---|---|---|---|---|---|
| former, unit 3 um by 0.2 um | 1.43% | 1.46% | 0.524 mS | 43.7 fF | -50.9 dB | -0.17 / -0.50 deg |
| former, stacked tails | 1.43% | 1.49% | 0.511 mS | 43.4 fF | -50.1 dB | -0.06 / -0.18 deg |
| unit 12 um by 0.2 um | 1.39% | 1.43% | 0.543 mS | 150 fF | -40.1 dB | -2.07 / -5.79 deg |
| unit 6 um by 0.4 um | 1.04% | 1.04% | 0.534 mS | 108 fF | -56.3 dB | -1.08 / -3.03 deg |
| unit 6 um by 0.4 um, stacked tails | 0.81% | 0.87% | 0.519 mS | 107 fF | -57.9 dB | -0.98 / -2.76 deg |
| unit 3 um by 0.8 um | 0.79% | 0.88% | 0.511 mS | 97.6 fF | -39.2 dB | -0.70 / -2.01 deg |
| unit 3 um by 0.8 um, stacked tails | 0.47% | 0.58% | 0.498 mS | 95.8 fF | -39.0 dB | -0.56 / -1.63 deg |
| unit 6 um by 0.8 um, stacked tails | 0.52% | 0.60% | 0.508 mS | 190 fF | -46.9 dB | -2.16 / -6.06 deg |
| centre one finger, tails 10:55:10 | 1.38% | 1.42% | 0.419 mS | 39.3 fF | -46.1 dB | -0.06 / -0.21 deg |

A wider unit alone helps little, because the wider unbalanced pairs go deeper into weak inversion and take a larger share of the Gm, so their tails count for more (1.2% in the 12 um copy). A longer unit helps most, since it raises the area and moves the unbalanced pairs toward moderate inversion. The tails must grow as well once the small devices no longer dominate. The tail unit count is unchanged in every copy, so Gm per current moves with Gm.

HD3 from this bench moved by up to 2 dB between two runs of the same former cell (-50.9 and -52.9 dB), so differences smaller than that are not significant.

### Outcome of the first study

Only the 3 um by 0.8 um unit with stacked tails reached 0.5%, but its HD3 at code 0 was -39.0 dB, its input capacitance doubled and its Gm phase lagged by a further 0.4 to 1.1 degrees. Its Gm per current fell by 5%, about half of it from the stacked tails, which carry less current than single units under the same VBN. The second study below starts from there.

### Not run in the first study

Only typ was simulated, and only code 23 (code 0 for HD3). No candidate was run through the cell, thd or ac benches. The effect on cutoff_mismatch is inferred from the Gm figures and was not simulated.

### Files of the first study

Scratch files are under build/scratch/match/: `mkmatch.py` writes the cell copies, the mismatch bench and `build/scratch/match.toml` (study) or `match2.toml` (the candidates with stacked tails, given a third argument). `mkcost.py` writes the cost bench for `build/scratch/match_cost.toml`, and `stats.py` (tests in `test_stats.py`) pools the samples. Results are in `stats30.txt`, `stats30_final.txt`, `cost_round1.log` and `cost.log`.

## Resized cell

The cell now uses a 4 um by 0.8 um unit for the unbalanced pairs (24:1, large device as 24 fingers of the small one), a centre pair of two 3.75 um by 0.4 um fingers a side, and stacked tails of 10, 55 and 10 units. Its Gm sigma is 0.49% at the typical code.

### Bench

The scratch bench puts 30 copies of the cell on one tail_dac without mismatch, holds every output at 0.70 V and reads each cell's differential output current at 10 MHz for a 1 V differential input. Three seeds give 90 cells. IREF is an ideal 10 uA here, because the bias chain is common to all cells and is studied separately (see DAC range). The cost figures come from a single cell in the same setup: HD3 from a 4 MHz tone of 200 mVpp differential at code 0 over four periods, the input capacitance from the input current at 10 MHz, and the phase of the short-circuit Gm at 110 MHz against 1 MHz. A DC sweep of the same cell (the third-order coefficient of a fifth-order fit over +-100 mV) was used to screen candidates, and every candidate in the table was then run in transient.

    python3 build/cellwork/gen/mm_run.py NAME '{"wu":4,"lu":0.8,...}'
    python3 build/cellwork/gen/sweep.py BASE GRID
    python3 build/cellwork/gen/dcgrid.py BASE GRID

These scripts and their results are under build/cellwork/ (not tracked). Every figure is typ (tt, 1.2 V, 27 C), schematic, at code 22 of the DAC law of its time unless stated.

### Candidates

| Outer unit | Centre pair, a side | Tails | sigma(Gm)/Gm | Gm | HD3, code 0 | Input capacitance |
|---|---|---|---|---|---|---|
| 3 um by 0.2 um (former cell) | 2 x 3 um by 0.2 um | 15:45:15, single | 1.25% (60 cells) | 0.523 mS | -50.7 dB | 43.6 fF |
| 3 um by 0.8 um | 2 x 3 um by 0.2 um | 15:45:15 | 0.54% (60 cells) | 0.520 mS | -39.1 dB | 96 fF |
| 3 um by 0.8 um | 2 x 2 um by 0.2 um | 10:55:10 | 0.52% | 0.467 mS | -46.4 dB | 91 fF |
| 3 um by 0.8 um | 2 x 2.5 um by 0.2 um | 10:55:10 | 0.48% | 0.512 mS | -42.0 dB | 93 fF |
| 4 um by 0.6 um | 2 x 2.5 um by 0.2 um | 10:55:10 | 0.56% | 0.518 mS | -47.6 dB | 95 fF |
| 4 um by 0.6 um | 2 x 3.75 um by 0.4 um | 10:55:10 | 0.54% | 0.523 mS | -48.3 dB | 104 fF |
| 4 um by 0.8 um | 2 x 3.75 um by 0.4 um | 10:55:10 | 0.45% | 0.520 mS | -45.0 dB | 132 fF |

The 0.8 um outer devices sit in moderate inversion, so their gm follows a VT offset less than in weak inversion, and that is what brings the sigma down. They also expand less, so a 24:1 triplet with a 0.2 um centre pair keeps a compressive third order (-39 dB). The outer pairs' share cannot grow to fix it, because more outer tail current moves them further into moderate inversion (15:45:15 gives -39 dB, 20:35:20 -38 dB, 25:25:25 -37 dB at n = 24). The centre pair has to become more linear instead. A 0.4 um centre pair of the same W/L has a higher gm/ID than the 0.2 um one (no velocity saturation) and less third order, and 10:55:10 then cancels to -45 to -48 dB.

The last row is the cell. Its input capacitance of 132 fF falls to 112 to 117 fF once VBC is raised (see Cascode bias), because the outer pairs then leave the linear region. Its HD3 at code 0 with the final VBC is -45.3 dB at typ, 0.7 dB short of the -46 dB target.

### The cell's own figures

| Quantity (typ, schematic) | Value |
|---|---|
| sigma(Gm)/Gm, code 17, 90 cells | 0.49% |
| Gm at code 23, held outputs, cgm_bias into tail_dac | 0.551 mS |
| cell current at code 23, CMFB included | 306 uA |
| HD3 at code 0, 200 mVpp | -45.3 dB |
| sigma(Gm)/Gm, code 22, 90 cells | 0.48% |
| share of the small outer devices (XM2, XM5), 60 cells | 0.32% |
| share of the tails | 0.30% |
| share of the centre pair | 0.14% |
| share of the large outer devices | 0.07% |

The small devices and the tails now count about equally. The next step down would take a longer tail unit, and every VBN device of the IP shares that unit.

### Cost in the filter

The input capacitance rises from 44 to 112 fF differential and the output capacitance from 52 to 58 fF (typ, code 17, schematic, cgm_bias into tail_dac). The filter capacitors must be recomputed with `scripts/filter_caps.py` for these figures. The replica's input switches and the ladder's input taps now charge 2.6 times the gate capacitance at the start of every integration, which costs about two codes at typ (DAC range at slow_cold, last section).

The 0.8 um outer devices have a VT about 70 mV below that of the 0.2 um devices, and at their small current their VGS is about 0.31 V. That leaves the outer pairs and the cascodes too little drain voltage between them (Cascode bias and input-pair headroom), and at slow_hot the replica no longer reaches the comparator threshold at any code. This must be solved before the resized cell can be used.

### Not run

The ac bench was not run with mismatch samples, so cutoff_mismatch is inferred from the Gm sigma and the weights of Cutoff outliers with mismatch (a cutoff sigma of about 2.3 x 0.49% = 1.1%). The filter capacitors were not recomputed, so no cutoff figure of the resized cell exists yet.

## Second cut

### Cause of the slow_hot failure

The outer pairs were not what stopped the replica at slow_hot. With the first cut's cell and only the outer unit changed, the replica bench at fixed codes (`build/cell2work/repint.sp`, cgm_bias into tail_dac, two periods of reset, one of offset, one of reference, slow_hot, schematic) peaked at 241.8 mV with the 4 um by 0.8 um unit, 249.4 mV with the former 3 um by 0.2 um unit and 250.1 mV with 4 um by 0.3 um, all against a threshold of 254.0 mV. The shorter units gave the outer pairs 100 mV of margin and still left the replica short.

The centre pair carries 73% of the current in strong inversion, and with two 3.75 um fingers its VGS was about 0.59 V at slow_hot. That left its stacked tail (XT2A, XT2B) 114 mV at code 55, about 110 mV below the top device's VDSAT, so the centre tail current stopped following the code. The cell's Gm then saturated at high codes, and the cell sank less than the VBP replica expected, which pushed the output common mode to 0.74 V and the high output into the PMOS loads' triode region.

### Fix

The centre pair is now two 5 um by 0.4 um fingers a side, which lowers its VGS by about 40 mV at slow_hot and gives its tail 148 mV at code 55. The wider centre pair carries more of the Gm, so the outer pairs must expand more to cancel its third order. A 6 um unit in weaker inversion does that where 4 um did not.

With the centre tail out of triode the cell sinks the full tail current, and the former VBP replica (40 load fingers) then left the output common mode at 0.66 V, because the DDA's diode loads give the CM loop little gain and the CMFB loads' share sets the common mode. The VBP replica now has 37 load fingers, which puts the common mode at 0.68 to 0.72 V over corners and codes (34 fingers gave 0.74 to 0.76 V).

### Candidates

Every figure is typ (tt, 1.2 V, 27 C), schematic, at code 22 of the former law (17 + code, I_u = 8/7 uA) with an ideal 10 uA into IREF. HD3 is from a 200 mVpp differential 4 MHz tone at code 0 with held outputs. The margins are VDS - VDSAT of the outer pair and of the cascode at slow_hot, code 55, from the same held-output bench. The replica column gives the replica bench's voltage at codes 40 and 63 at slow_hot, with the VBP replica at 37 load fingers. Tails are 10:55:10 unless stated.

    python3 build/cell2work/gen/screen.py '{"NAME": {"wu": 6, "lu": 0.6, "mw": 5}}'
    python3 build/cell2work/gen/mm_run.py NAME '{"wu": 6, "lu": 0.6, "mw": 5}'
    python3 build/cell2work/gen/var2.py NAME "$(bash build/cell2work/gen/mk.sh x PARAMS 37)" repint slow_hot 1

| Outer unit | Centre finger | Tails | sigma(Gm)/Gm, 90 cells | Gm | Input capacitance | HD3, code 0 | Outer, cascode margin | Replica, code 40 / 63 |
|---|---|---|---|---|---|---|---|---|
| 4 um by 0.8 um (first cut) | 3.75 um | 10:55:10 | 0.49% | 0.545 mS | 114 fF | -45.3 dB | 21, -7 mV | 228 / 240 mV (40 fingers) |
| 4 um by 0.8 um | 5 um | 10:55:10 | not run | 0.606 mS | 119 fF | -39.7 dB | 17, -5 mV | not run |
| 4 um by 0.3 um | 5 um | 13:49:13 | 0.92% | 0.599 mS | 74 fF | -46.9 dB | 55, -4 mV | 259 / 288 mV |
| 5 um by 0.4 um | 5 um | 13:49:13 | 0.76% | 0.601 mS | 97 fF | -48.5 dB | 29, -4 mV | not run |
| 6 um by 0.4 um | 5 um | 10:55:10 | 0.64% | 0.616 mS | 111 fF | -47.8 dB | 12, -5 mV | 262 / 281 mV |
| 8 um by 0.4 um | 5 um | 12:51:12 | 0.69% | 0.613 mS | 140 fF | -67.3 dB | 1, -4 mV | not run |
| 6 um by 0.45 um | 5 um | 10:55:10 | 0.60% | 0.616 mS | 117 fF | -46.9 dB | 8, -5 mV | not run |
| 6 um by 0.5 um | 5 um | 10:55:10 | 0.57% | 0.616 mS | 123 fF | -46.1 dB | 5, -5 mV | 260 / 279 mV |
| 6 um by 0.6 um | 5 um | 10:55:10 | 0.52% | 0.614 mS | 135 fF | -44.7 dB | 0, -5 mV | 258 / 277 mV |
| 6 um by 0.6 um | 5 um | 12:51:12 | 0.57% | 0.606 mS | 137 fF | -46.2 dB | 5, -4 mV | not run |
| 6 um by 0.7 um | 5 um | 10:55:10 | not run | 0.613 mS | 148 fF | -43.5 dB | -2, -5 mV | not run |
| 6 um by 0.6 um | 4.5 um | 10:55:10 | not run | 0.592 mS | 133 fF | -48.3 dB | 2, -6 mV | not run |

The 6 um by 0.6 um unit with 10:55:10 tails is used. It gives the lowest sigma of the candidates whose HD3 stays within 1 dB of the first cut. A larger outer tail share moves the outer pairs toward moderate inversion and costs matching (0.57% at 12:51:12), and longer or wider units raise the input capacitance by about 13 fF for each 0.1 um. The 8 um by 0.4 um unit with 12:51:12 cancels HD3 almost exactly, but its input capacitance is 140 fF and its Gm phase lags 2.2 degrees at 110 MHz.

### Figures of the second cut

| Quantity (schematic) | Value |
|---|---|
| sigma(Gm)/Gm, typ, code 21, 90 cells, held outputs | 0.53% |
| Gm at code 21, typ, held outputs, cgm_bias into tail_dac | 0.537 mS |
| cell current at code 21, typ, CMFB included | 259 uA |
| differential input capacitance, typ, code 21, 40 MHz | 134 fF |
| differential output capacitance, typ, code 21, 40 MHz | 57.1 fF |
| differential output conductance, typ, code 21, 40 MHz | 3.67 uS |
| calibrated code, fast_cold, typ, slow_cold, slow_hot | 7, 21, 41, 47 |
| IP current at typ, wake bench | 2.53 mA |
| HD3 at code 0, typ, 200 mVpp | -44.7 dB |

The sigma comes from `mm({'cell_file': '/work/main/cells/gm_cell.sp'}, 'final_c21', seeds=(1, 2, 3), code=21)` of build/cell2work/gen/mm_run.py, and the capacitances and conductance from `python3 build/cell2work/gen/props.py typ 21`. Both were run with the 39 um lead capacitors. The wake, thd and cell runs are listed in DAC range at slow_cold, Triplet ratio and Cell gain. The ac bench finished at typ with its second deck at code 32 (`signoff sim signoff/majolica.toml ac --corner typ --samples 0`). With the 39 um lead capacitors it calibrated to code 21 with a cutoff of 41.2 MHz and 3.1% of group-delay deviation, and with the committed 67.6 um capacitors to code 20 with 39.0 MHz and 1.4%. The wake bench was run with the 39 um capacitors only.

### Not run in the second cut

No mismatch samples of the ac bench were run, so cutoff_mismatch is again inferred from the Gm sigma. The filter capacitors were not recomputed for 134 fF of input capacitance. The replica's input switches and the ladder's VIP and VIN tap capacitors were left as they were. The wake bench was not run at ff, 1.14 V, 85 C.
