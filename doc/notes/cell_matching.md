# Cell matching

The calibration trims the replica's gm_cell, and the filter follows only as far as its eight cells match that one cell. The budget allows +-1.8% of cutoff (3 sigma) for all replica-to-filter mismatch, so one cell's Gm should spread by about 0.5% sigma or less. The committed cell (triplet 24:1, 1:1, 1:24 with 3 um by 0.2 um units) spreads by 1.4%, and the small devices of the unbalanced pairs cause most of it.

## Measurement

Every figure below is from typ (tt, 1.2 V, 27 C) at code 23, with 30 fixed-seed mismatch samples drawn by signoff (`signoff sim build/scratch/match.toml match --corner typ --samples 30 -j 2`). The bench holds each cell's outputs at 0.70 V with voltage sources and reads the differential output current at 10 MHz for a 1 V differential input. It also reads the chord Gm from 0 to 42 mV at DC, which is what the replica integrates once its offset period has subtracted the zero-input current. Many cells share one tail_dac in each sample, and that tail_dac is a copy without mismatch, because its errors are common to the replica and the filter and cancel in the trim. The cell is the committed version of gm_cell.sp (without the cross-coupled pair, which carries no signal current with the outputs held).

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

## Resizing

Copies of the cell were measured the same way. In every copy the ratio stays 24:1 and the centre pair stays at two 3 um by 0.2 um fingers. "Stacked tails" means every tail unit is replaced by two parallel strings of two 0.96 um by 0.5 um units in series, which keeps the unit's W/L and quadruples its area. Cost figures come from a nominal run of the cost bench (`signoff sim build/scratch/match_cost.toml cost --corner typ --samples 0`). It uses the same held-output setup, with the input capacitance taken from the input current at 10 MHz, HD3 from a 200 mVpp differential 4 MHz tone at code 0 over four periods, and the phase of the short-circuit Gm against its 1 MHz value. The short-circuit phase omits the loaded node, so read it as the change in excess phase, not the cell bench's figure.

| Variant | sigma(Gm)/Gm | chord | Gm, code 23 | input capacitance | HD3, code 0 | Gm phase, 40 / 110 MHz |
|---|---|---|---|---|---|---|
| committed, unit 3 um by 0.2 um | 1.43% | 1.46% | 0.524 mS | 43.7 fF | -50.9 dB | -0.17 / -0.50 deg |
| committed, stacked tails | 1.43% | 1.49% | 0.511 mS | 43.4 fF | -50.1 dB | -0.06 / -0.18 deg |
| unit 12 um by 0.2 um | 1.39% | 1.43% | 0.543 mS | 150 fF | -40.1 dB | -2.07 / -5.79 deg |
| unit 6 um by 0.4 um | 1.04% | 1.04% | 0.534 mS | 108 fF | -56.3 dB | -1.08 / -3.03 deg |
| unit 6 um by 0.4 um, stacked tails | 0.81% | 0.87% | 0.519 mS | 107 fF | -57.9 dB | -0.98 / -2.76 deg |
| unit 3 um by 0.8 um | 0.79% | 0.88% | 0.511 mS | 97.6 fF | -39.2 dB | -0.70 / -2.01 deg |
| unit 3 um by 0.8 um, stacked tails | 0.47% | 0.58% | 0.498 mS | 95.8 fF | -39.0 dB | -0.56 / -1.63 deg |
| unit 6 um by 0.8 um, stacked tails | 0.52% | 0.60% | 0.508 mS | 190 fF | -46.9 dB | -2.16 / -6.06 deg |
| centre one finger, tails 10:55:10 | 1.38% | 1.42% | 0.419 mS | 39.3 fF | -46.1 dB | -0.06 / -0.21 deg |

A wider unit alone helps little, because the wider unbalanced pairs go deeper into weak inversion and take a larger share of the Gm, so their tails count for more (1.2% in the 12 um copy). A longer unit helps most, since it raises the area and moves the unbalanced pairs toward moderate inversion. The tails must grow as well once the small devices no longer dominate. The tail unit count is unchanged in every copy, so Gm per current moves with Gm.

HD3 from this bench moved by up to 2 dB between two runs of the same committed cell (-50.9 and -52.9 dB), so differences smaller than that are not significant.

## Proposal

Only the 3 um by 0.8 um unit with stacked tails reaches 0.5% (0.47% small-signal, 0.58% chord). It is not ready to use, for three reasons:

- HD3 at code 0 is -39.0 dB against the -46 dB limit, because the 24:1 ratio and the 15:45:15 split were tuned for 0.2 um. The ratio and split must be swept again at L = 0.8 um, as in triplet_ratio.md.
- The input capacitance doubles to about 96 fF differential. Every filter node must be recomputed with `scripts/filter_caps.py --input-cap`, and biquad 1 node 2 then holds about 0.29 pF of cell input out of 0.73 pF.
- The Gm phase lags by a further 0.4 to 1.1 degrees from 40 to 110 MHz, so the lead capacitors XKA and XKB must be resized and the phase spread checked at every corner with the cell bench.

Gm per current falls by 5% (0.498 against 0.524 mS at the same tail current). About half of that comes from the stacked tails, which carry less current than single units. The tail_dac diode should be stacked the same way to restore the ratio, and the tail headroom at slow_hot, code 63, must be checked again.

The 6 um by 0.4 um unit with stacked tails keeps HD3 (-57.9 dB), but it reaches only 0.81%, which is a 3-sigma cutoff error of about 2.6%. It fits only if the budget table gives this line more of the margin.

## Not run

Only typ was simulated, and only code 23 (code 0 for HD3). No candidate was run through the cell, thd or ac benches. The effect on cutoff_mismatch is inferred from the Gm figures and was not simulated.

## Files

Scratch files are under build/scratch/match/: `mkmatch.py` writes the cell copies, the mismatch bench and `build/scratch/match.toml` (study) or `match2.toml` (the candidates with stacked tails, given a third argument). `mkcost.py` writes the cost bench for `build/scratch/match_cost.toml`, and `stats.py` (tests in `test_stats.py`) pools the samples. Results are in `stats30.txt`, `stats30_final.txt`, `cost_round1.log` and `cost.log`.
