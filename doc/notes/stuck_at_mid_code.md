# Mismatch samples that calibrate to the mid code

In a run of `.ci/run` on the resized cell (6 um by 0.6 um outer units, stacked tails, schematic netlists), 2 of the 12 fixed-seed samples of cutoff_mismatch at typ calibrated to code 32 and gave 46.75 MHz (sample 1) and 46.40 MHz (sample 7). The other ten calibrated to codes 19 to 22 and gave 38.95 to 40.33 MHz, and the nominal run gave code 20 and 39.03 MHz.

Code 32 is the search's first trial with every later bit cleared. The comparator therefore read "too little Gm" in the first step, where the replica at code 32 should lie well above the threshold, and "too much Gm" in all five later steps. Only the first decision is wrong, so the fault lies in what differs in the first step of the search: the bias lines stepping from code 0 to code 32 at its start (VBN settles to 1% in about 90 ns at slow_cold, just ahead of the reference period), and the comparator and replica coming out of the long reset of the settling wait rather than from a previous step.

The cause has not been found yet. The next step is to rerun sample 1 (`signoff sim signoff/majolica.toml ac --corner typ --samples 12`, run folder typ_sample_1) with the replica, comparator and bias nodes saved through the first step. cutoff_mismatch stays open until it is mended.
