# Drawn tail_dac

scripts/draw_tail_dac.py reads cells/tail_dac.sp, finds each bit from its kit inverter (the steering
switch gated by CODEB, the dump switch gated by CODE, the cascode into their common source and the unit
source below it), finds the offset as the cascode on VPC with no switch, and checks that every source is
built from the 1.3 um by 2 um unit and every cascode from the 2 um by 0.5 um unit. Bit k must hold 2^k
units and the offset 15. `make layout` writes build/gds/tail_dac.gds. The rows are drawn, routed and
labelled by the same code as cmp_front (scripts/draw_cmp_front.py), which takes strongarm's device
pieces, Metal4 tracks, Metal3 drops and Metal5 spines (doc/notes/strongarm_layout.md). No net is
mirrored here, so every net that joins rows has a spine on each side of the axis. The floorplan runs
from VSS upwards:

| Rows | Contents |
|---|---|
| nmos_0 to nmos_2 | XR1, XR2, XR4, XN1A; XN1B, XP1A; XP1B, XP2, XQ2, XQ3, XZ1, XZ2, a ptap row below and above each |
| pmos_0 to pmos_3 | XR3, XR5 and XP3 in two pieces of 19 and 18 fingers, XQ1 in two pieces of 18, XZ3 to XZ5, an ntap row below and above each |
| array_dummy | a dummy cascode, 13 dummy units with their dummy cascodes, and a dummy unit |
| array_0 to array_5 | 13 units a row, each unit's cascode to its right, a dummy at each end, an ntap row after rows 1 and 3 |
| array_dummy | as below the array |
| switches | XA0, XB0 to XA5, XB5, each bit's two switches side by side |
| logic | XI0 to XI5 from sg13g2_stdcell.gds, turned so that VDD is at the bottom |

The 78 units of the offset and the six bits lie in one array of 6 by 13, each unit one finger and each
unit's cascode one finger beside it, so bit k is 2^k units and the offset 15. Each weight is placed in
pairs of units symmetric about the centre of the array, which puts the centroids of bits 1 to 5 on the
centre. Bit 0 and the offset's odd unit form the middle pair, so their joint centroid is on the centre.
The pairs are dealt from the centre outwards, each to the weight that is furthest behind its share,
so every weight spreads over the whole array. The array, rows bottom first (O is the offset):

| Row | Units |
|---|---|
| 0 | 4 O O 1 3 5 O 4 5 O 5 4 5 |
| 1 | 5 2 5 4 5 5 O 3 2 5 3 5 O |
| 2 | 5 4 5 5 5 5 O 4 4 O 4 5 3 |
| 3 | 3 5 4 O 4 4 0 5 5 5 5 4 5 |
| 4 | O 5 3 5 2 3 O 5 5 4 5 2 5 |
| 5 | 5 4 5 O 5 4 O 5 3 1 O O 4 |

The dummies have every terminal on VDD, and LVS leaves them out as shorted devices. The well ties
between array rows 1 and 2 and between rows 3 and 4 are needed because the deck allows 20 um from any
PMOS diffusion to an ntap (LU.a), and they lie symmetric about the middle of the array. cells/tail_dac.sp
was not changed: LVS merges the one-finger units of each weight into the schematic's multi-finger
device, so no bit device had to be split into unit instances.

XR5 is 0.3 um wide, so the standard piece would place its gate and bottom pads 0.2 um from the drain bar
(M2.b asks for 0.21 um) and leave its drain's Metal1 pad under the 0.09 um2 of M1.d. Devices narrower
than 0.4 um are therefore drawn with the bottom bar 0.2 um lower, a 0.26 um drain bar and a taller drain
pad.

doc/tail_dac_layout.png is drawn by `scripts/layout_png.py --gds build/gds/tail_dac.gds --out
doc/tail_dac_layout.png --width 580 --height 1000`.

## Sign-off

`signoff run -j 2 signoff/tail_dac.toml` runs KLayout's DRC, Magic's extraction (capacitance only),
netgen's LVS and the DNL row on the extracted block at the five corners of the specification. It ended
in SIGNOFF PASS after 39 s on two cores, with 71 s of user and 1.5 s of system time.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | match, 45 devices and 6 kit inverters of the schematic |
| Size | 95.6 um by 164.3 um, 15,708 um2 |
| Wiring | 1,761.5 fF in 371 capacitors |

The bench (benches/tail_dac_dnl.sp) feeds IREF with a fixed 10 uA, as cgm_bias gives it, and sweeps
one source from code 0.5 to 63.5 in steps of 1, from which each CODE input is set to 0 or VDD. A copy of
the output diode with its drain held at VBN carries the DAC's current. The DNL of each step is the step
over the mean step from code 0 to 63, less 1. The bench reads 99 when the sweep does not hold 64 codes,
the current falls with the code, or the ratio of code 63 to code 0 lies more than 20% from 78/15, so a
swapped sign or a weight off by a factor of 2 cannot pass.

| Corner | dnl_worst_lsb | dnl_worst_lsb, schematic | lsb_ua | range_ratio |
|---|---|---|---|---|
| typ | 0.00057 | 0.00061 | 1.086 | 5.199 |
| slow_hot | 0.00095 | 0.00095 | 1.051 | 5.199 |
| slow_cold | 0.00114 | 0.00114 | 1.025 | 5.198 |
| fast_cold | 0.00056 | 0.00056 | 1.147 | 5.199 |
| fast_hot | 0.00048 | 0.00048 | 1.108 | 5.199 |

The schematic column is `signoff sim signoff/tail_dac.toml dnl --schematic --samples 0 -j 2`, and the
other columns are from the sign-off run. The row holds the DNL to 0.5 LSB. Without mismatch it only
measures the finite output resistance of the cascoded sources, so
`signoff sim signoff/tail_dac.toml dnl --corner typ --samples 20 -j 2` was run on the extracted block
too. It read a worst DNL of 0.146 LSB on average with a standard deviation of 0.071 LSB and at most
0.308 LSB over the 20 samples. The step at the major carry (code 31 to 32) had a standard deviation of
0.148 LSB. The other corners were not run with mismatch.

The totals below were read from the run's netlist (build/signoff/tail_dac/netlists/tail_dac.spice) with
net_totals of scripts/wiring_caps.py. The largest totals, to every other net, are
VPR 383.9 fF, VBN 267.4 fF, VPC 264.5 fF, S5 216.2 fF and K5 187.1 fF, and the offset's SO carries
147.9 fF.

## In the whole circuit

signoff/majolica.toml gives tail_dac its layout, and every whole-circuit bench simulates Magic's
extraction with its parallel fingers merged by scripts/merge_fingers.py, 526 fingers into 59 devices
(build/merged/tail_dac.spice, written by `make layout`). With the fingers apart, the operating point of
the ac bench's response deck at code 32 (the uncalibrated cutoff) failed in every stepping method, with
the schematic tail_dac it converged, and with the merged extraction it converged at codes 20 and 32. The
same failure with cgm_bias is described in doc/notes/cgm_bias_layout.md.

With both blocks merged, `signoff sim signoff/majolica.toml ac wake_load --corner typ --samples 0 -j 2`
calibrated to code 20 with a cutoff of 38.382 MHz, 1.786% of group-delay deviation, 20.49 nV/rtHz and
46.24 MHz uncalibrated, and the wake from the code above the calibrated one was ready after 0.65 us and
came back to code 20 (code_shift 0), the same as with the schematics. It took 307 s of user time for the
two benches, on a machine that was also running other simulations. `signoff sim
signoff/majolica.toml bias_startup --corner slow_cold --samples 0 -j 1` read 0.0675 us against 0.0518 us
with the schematic, and `signoff sim signoff/majolica.toml startup --corner slow_hot --samples 0 -j 1`
read 0.3547 us, against 0.3338 us from the same command on the configuration with both blocks as
schematics. Both rows stay within 0.4 us. The other corners, the mismatch samples and the other benches
were not run.
