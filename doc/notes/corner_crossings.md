# Corner crossings

The locked corners cover the slow transistors at low supply, hot and cold, and the fast transistors at high supply and cold. The supply (1.14 to 1.32 V) and temperature (-40 to 85 C) ranges also allow fast transistors when hot, and passives that move against the transistors. The short benches were run once at those crossings, outside CI, on the schematic netlists with estimated wire loads.

## Present state

`make crossings JOBS=5` was run with the drawn gm_cell (extracted, fingers merged) in every slot, cal_sar loading the first trial code as the analog enable rises, and the start-up changes of cgm_bias, tail_dac and ref_ladder. Run folder build/studies/crossings. Every bench ran to completion at every crossing.

| Figure | Limit | fast_hot_low | fast_hot_high | slow_cold_bcs | fast_cold_wcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|
| cell.gain_db | at least 34 dB | 23.18 missed | 30.27 missed | 38.76 | 44.86 | 36.75 | 34.62 |
| cell.phase_dev_deg | at most 0.2 deg | 6.06 missed | 2.66 missed | 1.17 missed | 1.96 missed | 1.80 missed | 0.85 missed |
| cmfb.pm_deg | at least 50 deg | 63.9 | 60.3 | 59.9 | 59.0 | 62.4 | 59.8 |
| cmfb.pm_replica_deg | at least 50 deg | 65.8 | 62.5 | 65.7 | 61.9 | 66.7 | 63.8 |
| comparator.offset_abs_mv, no mismatch | at most 1 mV | 0.029 | 0.189 | 0.129 | 0.210 | 0.050 | 0.050 |
| reset_residue.residue_mv | at most 1 mV | 0.0010 | 0.0054 | 0.0021 | 0.0029 | 0.0000 | 0.0004 |
| startup.t_start_us | at most 0.4 us | 0.302 | 0.302 | 0.284 | 0.314 | 0.336 | 0.296 |
| ac.code | 4 to 59 | 14 | 9 | 16 | 24 | 32 | 12 |
| ac.f3db_mhz | 37.6 to 42.4 MHz | 44.43 missed | 40.85 | 39.43 | 39.11 | 39.47 | 40.30 |
| ac.gd_dev_pct | at most 5 % | 9.44 missed | 6.28 missed | 2.93 | 2.14 | 1.77 | 3.52 |

The cell's phase spread is judged against the typical profile, and it misses at every locked corner too (pending cell_phase_spread). The comparator, reset, start-up and common-mode rows are met at every crossing.

The cell at fast and hot transistors now moves whole-filter rows. At fast_hot_low the calibrated cutoff is 44.4 MHz and the group-delay deviation 9.4%, and at fast_hot_high the group-delay deviation is 6.3%. The cell's DC gain is 23.2 dB and 30.3 dB there, so the sections' Q and the replica's integration both drift from their design values, as described below under "gm_cell, fast and hot". The drawn cell has the same bias as the schematic, so the cause is unchanged. fast_hot_low has since become the locked corner fast_hot, so `make crossings` no longer runs it, and its misses stand in signoff/pending under the rows cutoff, group_delay, function, cell_gain and cell_phase_spread (The fast_hot corner). The miss at fast_hot_high is listed as crossing_fast_hot_high.

The table under "Results" below is from the earlier cells (schematic, before the resize and the comparator fix), kept for comparison.

## Hot crossings with the passives against the transistors

Two further crossings were added to studies/crossings.toml: slow_hot_high (ss, 1.32 V, 85 C, wcs
passives) and fast_hot_wcs (ff, 1.14 V, 85 C, wcs passives). The ac and wake benches were run there on
the whole circuit with every drawn block extracted (`signoff sim studies/crossings.toml ac wake --corner
slow_hot_high,fast_hot_wcs --samples 0`, commit 4b19272 with the two corners added):

| Figure | Limit | slow_hot_high | fast_hot_wcs |
|---|---|---|---|
| ac.code | 4 to 59 | 34 | 34 |
| ac.f3db_mhz | 37.6 to 42.4 MHz | 37.28 missed | 42.60 missed |
| ac.gd_dev_pct | at most 5 % | 4.90 | 3.03 |
| wake.code | 4 to 59 | 34 | 34 |
| wake.fc_gain_db | -3.45 to -2.65 dB | -3.506 missed | -2.579 missed |
| wake.t_ready_us | at most 2 us | 1.600 | 1.525 |
| wake.replica_mv | at least 200 mV | 255.9 | 254.5 |

Both crossings missed the cutoff and function rows, and they still do. The cause and three attempts at a
repair, none of which is in the design, are in the note Cascode bias over supply.

## How it was run

build/scratch/cross/cross.toml holds the [spice] options, cells and benches of signoff/majolica.toml, the crossings below and copies of the project's limits. It does not include signoff/majolica.limits.toml. The build folder is not tracked, so the configuration must be made again from signoff/majolica.toml for another run. From the project root, run one bench at a time:

    signoff sim build/scratch/cross/cross.toml cell --corner fast_hot_low,fast_hot_high,slow_cold_bcs,fast_cold_wcs,typ_wcs,typ_bcs --samples 0 -j 2 --out build/scratch/cross/out_cell

The benches were cell, cmfb, comparator, reset_residue, startup and ac, all without mismatch samples. build/scratch/cross/run.sh runs them in that order. The comparator bench was also run plain at the four locked corners through build/scratch/cross/locked.toml, for comparison.

| Corner | Process | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| fast_hot_high | ff | 1.32 V | 85 C | bcs |
| slow_cold_bcs | ss | 1.14 V | -40 C | bcs |
| fast_cold_wcs | ff | 1.32 V | -40 C | wcs |
| typ_wcs | tt | 1.2 V | 27 C | wcs |
| typ_bcs | tt | 1.2 V | 27 C | bcs |

## Results

Figures outside a limit are marked "missed". Every bench ran to completion and printed its figures at every crossing.

| Figure | Limit | fast_hot_low | fast_hot_high | slow_cold_bcs | fast_cold_wcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|
| cell.gain_db | at least 34 dB | 23.36 missed | 26.54 missed | 36.63 | 43.47 | 35.73 | 35.73 |
| cell.phase_dev_deg | at most 0.2 deg | 3.397 missed | 2.824 missed | 0.537 missed | 0.101 | 0.122 | 0.116 |
| cmfb.pm_deg | at least 50 deg | 75.5 | 69.8 | 68.9 | 69.1 | 71.2 | 69.3 |
| cmfb.pm_replica_deg | at least 50 deg | 81.6 | 78.2 | 75.6 | 75.2 | 79.0 | 78.1 |
| comparator.offset_mv, no mismatch | at most 1 mV | 4.635 missed | 3.128 missed | 0.857 | 1.421 missed | 1.271 missed | 0.684 |
| reset_residue.residue_mv | at most 1 mV | 0.0011 | 0.0069 | 0.0037 | 0.0026 | 0.0001 | 0.0001 |
| startup.t_start_us | at most 0.4 us | 0.228 | 0.239 | 0.231 | 0.360 | 0.329 | 0.245 |
| ac.code | 4 to 59 | 10 | 5 | 22 | 28 | 36 | 11 |
| ac.f3db_mhz | 37.6 to 42.4 MHz | 40.44 | 38.90 | 39.85 | 38.00 | 38.59 | 38.92 |
| ac.gd_dev_pct | at most 5 % | 0.95 | 1.25 | 1.01 | 2.08 | 2.81 | 1.05 |

The project's offset row is the sigma of 30 mismatch samples at typ, and it does not judge the systematic offset. The plain runs above give the systematic part alone, and are held to the same 1 mV here. At the locked corners the same plain bench reads 1.670 mV (typ), 0.856 mV (slow_hot), 0.711 mV (slow_cold) and 1.757 mV (fast_cold). The calibrated code row of the project is judged on the wake bench, which was not run at the crossings. The code of the ac bench stands in for it above.

## Blocks that miss a row

**gm_cell, fast and hot.** The DC gain falls to 23.4 dB at fast_hot_low and 26.5 dB at fast_hot_high (code 63), against 30.1 dB at slow_hot, which is already pending. Even code 0 reads only 29.0 dB at fast_hot_low. The excess phase grows to a lag of 3.8 degrees at 110 MHz, against 0.6 degrees at typ. The higher supply recovers only 3 dB, so the cause is the fast transistors when hot. An operating point of the cell bench at code 32 shows the cascode bias VBC from tail_dac at 0.768 V (fast_hot_low) and 0.778 V (fast_hot_high), against 0.923 V at typ_wcs. The centre input pair (XM3, XM4) then has a VDS of 0.19 to 0.20 V against a VDSAT of 0.21 to 0.22 V, so it leaves saturation and its output conductance doubles (158 uS against 73 uS at typ_wcs). The cross-coupled pair cannot make this up, since its cancellation is lowest when hot (cell_gain.md). VBC must track the input pair's VDSAT with more margin when hot, or the centre pair's drain must sit higher.

**gm_cell, slow and cold.** The phase spread reads 0.537 degrees at slow_cold_bcs, the same as the 0.534 degrees of the locked slow_cold with wcs passives. It is set by the transistors, so this is the pending cell_phase_spread row and nothing new.

**cmp_front and strongarm, fast and hot.** The systematic offset reaches 4.6 mV at fast_hot_low and 3.1 mV at fast_hot_high, about 2.6 times the worst locked corner. Against the 250 mV threshold this moves the calibrated Gm by about 1.9%. The ac bench still calibrates there to 40.4 and 38.9 MHz. The offset at typ_wcs and fast_cold_wcs (1.3 and 1.4 mV) lies in the range of the locked typ and fast_cold.

The filter itself meets every row at every crossing. The margins are smallest in two places. The calibrated code is 5 at fast_hot_high, one step above the lower limit of 4. The cutoff is 38.0 MHz at fast_cold_wcs, 0.4 MHz above its lower limit. The start-up time reads 0.360 us at fast_cold_wcs and 0.329 us at typ_wcs, where the wcs ladder resistors slow the VCM tap (startup_vcm_recharge.md). The common-mode margins and the reset residue are far inside their limits everywhere.

In the reset state the replica's common-mode loop has a loop gain near or below 0 dB at every crossing, as at the locked corners, because the reset switches hold its outputs at VCM.
