# Comparator memory between search steps

cal_sar asks the comparator for a decision at the end of every step of its search, and each decision follows another by five clock periods. Any charge that one comparison leaves in cmp_front, in the StrongARM or on the ladder taps can move the trip point of the next. The note "Codes found by a search that restarts from an operating point" found that at slow_hot the trip point in a running search and the trip point of the same step started from an operating point differed by at least 2.3 mV, about one code near code 50. That was measured with the comparator cells from before the change described in the note "Comparator systematic offset".

## Bench

The comparator bench runs two steps in every trial, with cal_sar's timing: five 31.25 ns periods a step, sample low for the first four (two of them the replica's reset) and the strobe in the second half of the fifth. The first step compares a replica level 30 mV above the threshold, which the comparator reads as too much Gm, or 30 mV below it. The second step compares the trial level. Nine halvings of +-5 mV find the trip point after each first step to 0.02 mV, taken on the replica's held difference 1.25 ns before the second step's sample rises, against the ladder's resting V_thr.

| Figure | Meaning |
|---|---|
| offset_mv | mean of the two trip points, used by the mismatch sigma row |
| offset_abs_mv | the larger magnitude of the two trip points |
| memory_mv | magnitude of the difference between the two trip points |

A trip point counts only when the halvings simulated both a high and a low decision. If either search does not bracket its trip point, or a transient stops early, the bench prints none of the three figures and the run fails.

## Failure

The bench was run on the cells from before the systematic-offset change (cmp_front and strongarm as of commit 6a36b96), outside CI, with `signoff sim CONFIG comparator --corner slow_hot --samples 0` and a configuration that lists those cells (schematic, 0.1 ns print step). The trip point was -0.83 mV after a too-much-Gm decision and +1.78 mV after a too-little-Gm decision, so the comparator favoured repeating its last decision and its memory was 2.61 mV. That is the difference that the search note found between the running search and the restarted one.

With the present cmp_front and the old StrongARM (NAND latch driven directly by O1 and O2), the same run reads -0.65 mV and +0.64 mV, a memory of 1.29 mV. About half of the memory was therefore the NAND latch, whose input load depends on its held state, and the rest was the older cmp_front. The front end was not run alone with the present StrongARM.

## Cause of what remains

A diagnostic copy of the bench (typ, schematic, trial level at the threshold) saved the ladder, top-plate, gate, preamplifier and StrongARM nodes after each sign of first step. Every StrongARM node is back at VDD and the preamplifier outputs at their rest well before the next strobe, and the held replica difference agrees within 0.006 mV between the two runs. What differs is the ladder. When SMP falls, the top plates return to the taps still carrying the replica's difference, so VTP - VTN is kicked by 5.3 mV more after a +30 mV step than after a -30 mV step. The taps recover to within 0.044 mV of each other by the threshold sample four periods later, and the gates carry 0.038 mV of it into the comparison. This accounts for most of the memory that the bench measures at typ.

The same kick has a common part. At the threshold sample VTP - VTN is still 0.22 to 0.26 mV below its resting value after either first step, so the offset in a running search is about 0.3 mV more negative than the offset from an operating point (+0.08 mV at typ with the previous bench).

## Result

No cell was changed. The present cells meet 0.3 mV of memory and 1 mV of offset at every corner below, run outside CI as `signoff sim CONFIG comparator --corner CORNER --samples 0 -j 2` with a configuration of these six corners, on the schematic netlists without mismatch. The typ row comes from the bench as it stands. The other rows come from the same bench with a 0.1 ns print step, which at typ gave -0.175 mV and -0.234 mV (memory 0.059 mV).

| Corner | Process, VDD, temperature, passives | After +30 mV | After -30 mV | Offset | Memory |
|---|---|---|---|---|---|
| typ | tt, 1.2 V, 27 C | -0.175 mV | -0.254 mV | -0.214 mV | 0.079 mV |
| slow_hot | ss, 1.14 V, 85 C, wcs | +0.052 mV | -0.066 mV | -0.007 mV | 0.118 mV |
| slow_cold | ss, 1.14 V, -40 C, wcs | -0.015 mV | -0.152 mV | -0.083 mV | 0.137 mV |
| fast_cold | ff, 1.32 V, -40 C, bcs | -0.406 mV | -0.426 mV | -0.416 mV | 0.020 mV |
| fast_hot_low | ff, 1.14 V, 85 C, bcs | -0.159 mV | -0.237 mV | -0.198 mV | 0.079 mV |
| fast_hot_high | ff, 1.32 V, 85 C, bcs | -0.392 mV | -0.431 mV | -0.411 mV | 0.040 mV |

`signoff sim signoff/majolica.toml comparator --corner typ --samples 30 -j 2` gives a sigma of 0.807 mV over the 30 samples with the two-step bench, and a memory between 0.059 and 0.079 mV on every sample (schematic, typ).

The planted hold-capacitor slip (the N side's capacitor drawn 52 um by 42 um) still fails the systematic-offset row. On a patched copy of cmp_front the two-step bench with a 0.1 ns print step reads -2.29 mV and -2.35 mV at typ, so offset_abs_mv is 2.35 mV against 1 mV (`signoff sim CONFIG comparator --corner typ --samples 0`, schematic).

One run of the bench at typ took 98 s on one thread, and 111 to 127 s for each mismatch sample while other simulations shared the machine. The previous bench, one step a trial at a 0.1 ns print step, took 96 s at typ, and the two-step bench with a 0.1 ns print step took 258 s.
