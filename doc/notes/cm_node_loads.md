# Common-mode margin with the filter's own node loads

The cmfb bench used to carry its own capacitor sizes, 0.4 pF to VSS on the one node of biquad 1 that it tested, and did not test biquad 2. It now builds every filter node from the parameters that cells/filter.sp gives the filter, with the cells that drive and load each node, and breaks each node's loop at its sense pairs in turn.

## Runs

The runs are the cmfb bench at codes 0, 32 and 63 on the schematic netlists of commit 72f1d5f with the filter capacitors of that commit, outside CI (`signoff sim` of benches/cmfb.sp at typ, slow_hot, slow_cold and fast_cold).

| Corner | Worst node | Margin |
|---|---|---|
| typ | biquad 2 node 1, code 63 | 53.9 deg |
| slow_hot | | 58.8 deg |
| slow_cold | | 54.2 deg |
| fast_cold | biquad 2 node 1, code 63 | 48.7 deg |

Node 1 of biquad 2 had 0.5 pF to VSS a side and read 48.7 degrees at fast_cold, below the 50 degrees of cm_phase_margin. Node 1 of biquad 1, with 0.87 pF, read 55 degrees there. Node 2 of each biquad carries the damping cell, whose crossed outputs lower the common-mode loop gain, so its margin stays near 70 degrees although its capacitance to VSS is the smallest.

## Fix

scripts/filter_caps.py gives node 1 of each biquad at least 0.9 pF to VSS a side, and the floating capacitor shrinks by half of the increase, so the differential load stays the same. The margins with the drawn cell are those of the signoff run in the README.
