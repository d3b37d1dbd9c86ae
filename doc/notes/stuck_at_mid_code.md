# Mismatch samples that calibrate to the mid code

In a run of `.ci/run` on the resized cell (6 um by 0.6 um outer units, stacked tails, schematic netlists), 2 of the 12 fixed-seed samples of cutoff_mismatch at typ calibrated to code 32 and gave 46.75 MHz (sample 1) and 46.40 MHz (sample 7). The other ten calibrated to codes 19 to 22 and gave 38.95 to 40.33 MHz, and the nominal run gave code 20 and 39.03 MHz.

Code 32 is the search's first trial with every later bit cleared. The comparator therefore read "too little Gm" in the first step, where the replica at code 32 should lie well above the threshold, and "too much Gm" in all five later steps.

## Cause

cal_sar held code 0 through its 16-period settling wait and loaded the first trial code (100000) only at the clock edge that started the search, 594 ns into the bench with EN at 50 ns. At code 0 the bias chain comes out of power-down slowly. When the search started, VBP was still about 0.75 V against 0.61 V settled at code 32, VBC was still moving, and the replica cell's output common mode had stayed between 0.04 and 0.22 V from 400 ns on. The first offset and reference integrals of the search therefore came out low. The nominal run still cleared the threshold by 8.6 mV, but samples 1 and 7 fell 17 and 14 mV short of it, so their first decision was wrong. The later steps ran on settled bias and decided correctly, which left code 32. The comparator was not at fault.

## Fix

cal_sar now loads 100000 at the clock edge where AEN rises, which is the edge where the synchroniser's second flop is set. The analog core therefore never runs at code 0 while it is enabled, and the bias settles at the search's starting code through the whole wait. The code is still 0 while RST_N or EN is low. DONE and every phase output keep their timing. An Icarus comparison of the two versions over one wake with random comparator decisions gave the same DONE, AEN, REP_RST, REP_OFS, REP_INT, CMP_SMP and CMP_CLK at every clock edge, and the code differed only during the wait.

## First step of the search

The figures below come from copies of the ac bench's calibration deck (run folder build/runs/ac_typ_s12, typ, schematic) with the bias, replica, ladder and comparator nodes saved. The copies stop at 0.8 us. The "before" rows run the cal_sar of commit 4a0ff66 and the "after" rows the present one, on the same sample. The search starts at 594 ns, its first reset ends at 656 ns and the first strobe is at 734.5 ns.

| Run | cal_sar | VBP at 594 ns | Cell output common mode at 594 ns | Replica at first strobe | VTP - VTN at 656 ns | First decision |
|---|---|---|---|---|---|---|
| nominal | before | 0.749 V | 0.215 V | 260.6 mV | 252.0 mV | too much Gm |
| nominal | after | 0.614 V | 0.715 V | 287.6 mV | 252.7 mV | too much Gm |
| sample 1 | before | 0.747 V | 0.211 V | 235.5 mV | 252.2 mV | too little Gm |
| sample 1 | after | 0.613 V | 0.704 V | 279.0 mV | 252.8 mV | too much Gm |
| sample 7 | before | 0.759 V | 0.171 V | 240.3 mV | 253.8 mV | too little Gm |
| sample 7 | after | 0.619 V | 0.716 V | 282.1 mV | 254.2 mV | too much Gm |

With the change, VBP in sample 1 reaches 0.634 V at 450 ns and its settled 0.613 V by 550 ns, and the cell's output common mode is at 0.70 V from 500 ns on. AEN rises at 94 ns, so the start-up of the bias chain still takes about 400 ns of the 500 ns wait at typ.

## Results

The ac bench at typ with 12 mismatch samples (`signoff sim signoff/majolica.toml ac --corner typ --samples 12 -j 3 --out build/runs/ac_typ_s12`, schematic) gives:

| Run | Code | Cutoff |
|---|---|---|
| nominal | 20 | 39.03 MHz |
| sample 1 | 23 | 40.93 MHz |
| sample 2 | 19 | 38.96 MHz |
| sample 3 | 19 | 39.41 MHz |
| sample 4 | 20 | 39.19 MHz |
| sample 5 | 22 | 40.33 MHz |
| sample 6 | 21 | 40.08 MHz |
| sample 7 | 22 | 39.94 MHz |
| sample 8 | 19 | 38.96 MHz |
| sample 9 | 21 | 39.38 MHz |
| sample 10 | 20 | 39.71 MHz |
| sample 11 | 20 | 38.95 MHz |
| sample 12 | 22 | 39.44 MHz |

The 12 samples span 38.95 to 40.93 MHz, so cutoff_mismatch (37.6 to 42.4 MHz) is met on the schematic. The uncalibrated cutoff of the samples spans 46.00 to 48.17 MHz.

The nominal corners still calibrate inside the calibrated_code row (4 to 59):

| Bench and run folder | Corner | Code | Cutoff or wake time |
|---|---|---|---|
| ac, build/runs/ac_cold | slow_cold | 41 | 39.08 MHz |
| ac, build/runs/ac_cold | fast_cold | 7 | 39.20 MHz |
| wake, build/runs/wake_typ | typ | 20 | 1.4813 us |
| wake with the cal_sar of commit 4a0ff66, build/runs/wake_typ_before | typ | 20 | 1.4813 us |

The wake time is unchanged because the output settles long before DONE (0.761 us after the change against 0.769 us before). The replica held 253.56 mV at the last strobe and the IP drew 2.468 mA in both wake runs. All runs are with `--samples 0` on the schematic netlists.

## Not run

The wake bench was not run at slow_hot, slow_cold or fast_cold, and the ac bench not at slow_hot. No mismatch samples were run at any corner other than typ (`make matching` was not run). The startup, thd, powerdown and comparator benches were not run with this change, and nothing was run on the extracted cell. The margin that the wait leaves after the bias start-up was measured at typ only, and not at slow_hot, where the startup row is slowest.

## With the drawn cell

With the extracted gm_cell in every slot and the start-up changes of cgm_bias, tail_dac and ref_ladder, the same 12 samples at typ calibrated to codes 19 to 22 and gave 38.65 to 40.23 MHz (`signoff sim signoff/majolica.toml ac --corner typ --samples 12`, run folder build/runs/ac_mis2), so cutoff_mismatch is met.
