# Cutoff outliers with mismatch

The calibration trims one quantity, the replica's Gm/C_R, and that sets the scale of every f0 in the filter. The shape of the response is set by the ratio of the cells inside each biquad, and the calibration cannot see it. In every sample that was taken apart, the low cutoffs of cutoff_mismatch come from these ratios. The damping cell GR of a section sets its Q against the section's integrators (Q follows sqrt(G1 G2)/GR), and the cutoff of the Bessel response is more sensitive to Q than to f0. No sample showed a fault in a cell, the replica or the comparator.

## Runs

The ac bench was run with `signoff sim signoff/majolica.toml ac --corner typ --samples 12 -j 2 --out build/scratch/diag/ac12` on the committed netlist, which has the gain-enhanced cell. The typical run calibrated to code 22 and gave 38.59 MHz. The samples gave 36.44 to 40.49 MHz (sigma 1.22 MHz, 3.2%) at codes 19 to 29, and two were below 37.6 MHz: sample 10 (36.44 MHz, code 21) and sample 4 (37.51 MHz, code 22). Sample 12 now gives 40.06 MHz at code 29. Adding the cross-coupled pair to gm_cell changed the order of the mismatch draws, so the filter cells of a given seed no longer draw what they drew before.

The 13% outlier was therefore studied in the saved folders of an earlier run, build/scratch/run1/spec/ac, made with the cell before the cross-coupled pair and with the DAC at 24 + code. Its sample 12 calibrated to code 31 (typical 25) and gave 34.33 MHz with a DC gain of -0.203 dB against -0.526 dB. Its sample 2 gave 35.78 MHz at code 21. The run with code 27 and 33.5 MHz was not found on disk.

A run folder's run.sp holds the kit's mismatch libraries and `.option seed=N`, and ngspice draws every device's mismatch from that seed when it reads the netlist. A copy of the deck therefore reproduces the sample exactly. The copies gave the same node offsets to 1 uV and the same cutoffs as signoff (36.47 against 36.44 MHz for sample 10). A copy that adds or removes a device ahead of a cell changes that cell's draw.

Each copy keeps the netlist and replaces the .control section. It is run from its own folder with the ngspice command of run.log.cmd and signoff's start-up file (`SPICE_USERINIT_DIR=build/scratch/diag/ac12/spice`). Every copy is set to the code that the sample found and runs:

- an operating point, AC from the input to MIDP/MIDN and from there to the output, and one replica step
- three AC runs with a 0 V source in series with each filter cell's outputs, driven in turn from the input, node 1 and node 2 of each biquad, which give each cell's Gm and output conductance in the circuit

Section f0 is read where the phase is -90 degrees, and Q is the gain there over the DC gain.

## Results

| Run | Code | Cutoff | Biquad 1 f0, Q | Biquad 2 f0, Q | GR over sqrt(G1 G2), biquads 1 and 2 |
|---|---|---|---|---|---|
| earlier typ | 25 | 38.53 MHz | 57.31 MHz, 0.5165 | 64.39 MHz, 0.7875 | 1.014, 1.014 |
| earlier sample 12 | 31 | 34.36 MHz | 56.33 MHz, 0.4878 | 63.21 MHz, 0.7609 | 1.074, 1.046 |
| earlier sample 2 | 21 | 35.79 MHz | 54.16 MHz, 0.5082 | 61.89 MHz, 0.7875 | 1.029, 1.008 |
| typ | 22 | 38.63 MHz | 54.52 MHz, 0.5272 | 61.18 MHz, 0.8150 | 1.007, 1.007 |
| sample 10 | 21 | 36.47 MHz | 53.17 MHz, 0.5253 | 59.90 MHz, 0.7868 | 1.010, 1.040 |
| sample 4 | 22 | 37.51 MHz | 54.79 MHz, 0.5156 | 61.29 MHz, 0.8086 | not probed |

The GR column includes GR's own output conductance (about 1.4% of its Gm in the earlier cell, 0.7% now). Two ideal biquads with the measured f0 and Q give each sample's cutoff error within 0.2%:

| Run | Cutoff error, measured | From Q alone | From f0 alone |
|---|---|---|---|
| earlier sample 12 | -10.8% | -9.1% | -1.7% |
| earlier sample 2 | -7.1% | -1.9% | -5.2% |
| sample 10 | -5.6% | -3.2% | -2.4% |
| sample 4 | -2.9% | -3.2% | +0.4% |

In the earlier sample 12 the damping cell of biquad 1 is 5.9% strong against its integrators (0.554 mS against 0.513 and 0.519 mS in the circuit), so Q1 falls by 5.6%. The damping cell of biquad 2 is 3.2% strong, so Q2 falls by 3.4%. With the damping cell of biquad 1 replaced by a copy of gm_cell without mismatch, Q1 rose from 0.4878 to 0.5047 and f0 stayed at 56.3 MHz. A device with mm_ok=0 takes no draw, so that copy redraws biquad 2 and the replica, and only biquad 1 can be compared. The DC gain of that sample is 0.32 dB high mostly because the input cell of biquad 2 is 3.3% stronger than its G1 (0.532 against 0.515 mS), which does not move the cutoff. The earlier sample 2 is a scale error instead. Its replica is about 5% stronger than the filter's integrators, so the sections are 5.5% and 3.9% slow.

Nothing in the operating point is out of place. In these seven runs the filter's CMFB gates are at 0.672 to 0.698 V (0.681 V typical), and the node common modes are within 19 mV of VCM. Differential node offsets are 19 mV at most, and the input pairs keep at least 0.14 V of drain-source voltage. At the found code the replica's held voltage at 140 ns was 2.9 to 4.9 mV (about one code step) from VTP - VTN, and the comparator returned what the search had read.

## Sensitivity

From the typical sections, the cutoff moves by 1.14% for 1% of Q1, 0.82% for Q2, 0.83% for f0 of biquad 1 and 0.17% for f0 of biquad 2. With every cell independent at 1.43%, each cell's weight on the cutoff is:

| Cell | Weight |
|---|---|
| replica | -0.99 |
| G1 and G2 of biquad 1, each | +0.98 |
| GR of biquad 1 | -1.14 |
| G1 and G2 of biquad 2, each | +0.49 |
| GR of biquad 2 | -0.82 |

That gives a cutoff sigma of 3.3%, against 1.65% with ideal damping cells. The 12 samples above spread by 3.2%. The budget line for replica against filter Gm and the 1.68% of cell_matching.md count only the scale, the mean of the filter cells against the replica. The damping cells do not average, since each one sets its own section's Q. The earlier sample 12 is a 3.4 sigma draw of GR1 against its integrators (sigma 1.75% for one cell against the mean of two).

The typical cutoff of 38.6 MHz also sits 3.5% below 40 MHz, which leaves 2.6% to the 37.6 MHz limit. Sample 4 fails only because of that offset.

## Proposed fix

The per-cell Gm sigma must come down, because the calibration cannot trim Q. For the cutoff to stay inside +-6% at 3 sigma, the cell needs about 0.85% or less. At 0.47% (3 um by 0.8 um unit with stacked tails, cell_matching.md) the cutoff sigma would be 1.1%, and at 0.81% (6 um by 0.4 um, stacked tails) it would be 1.9%. The filter trim should also be moved up so that the typical cutoff sits at 40 MHz and the margin is equal on both sides. The budget table must then carry the Q terms with the weights above.

Neither change was simulated. Only typ was run, and the earlier outlier was studied on the earlier netlist. Sample 4 was not probed cell by cell.

## Files

Scratch files are in build/scratch/diag/. `mkdiag.py` writes the operating point, section and replica deck, `mkprobe.py` the three probe decks, and `mkideal.py` the copy with a mismatch-free damping cell. `readdiag.py` reads sections and replica steps, `cellgm.py` solves the probe runs for each cell, and `sens.py` gives the sensitivities and the cutoff sigma. `corr.py` and `oplog.py` read the search logs, and `runpair.sh` runs decks two at a time. The known-answer tests are in `test_diag.py`. The copies are in `diag/` and `probe/`.
