# Cascode bias over supply

## Fault

At two hot crossings with slow passives the calibrated cutoff left the cutoff row: 37.28 MHz at ss,
1.32 V, 85 C (slow_hot_high) and 42.60 MHz at ff, 1.14 V, 85 C (fast_hot_wcs), both at code 34, with
-3.506 dB and -2.579 dB at 40 MHz in the wake bench (note Corner crossings, Hot crossings with the
passives against the transistors). The crossing at ff, 1.32 V, 85 C read 37.43 MHz, below the row too.

## Cause

The first explanation was the replica's large-signal Gm at V_in of 84 mV against the filter's
small-signal Gm. A DC transfer of the extracted cell at code 32, with its outputs held at VCM and its
bias from cgm_bias and tail_dac, does not support it. I(84 mV)/84 mV lies within 0.3 to 0.7% of the
small-signal Gm at typ, slow_hot, slow_hot_high, fast_hot and fast_hot_wcs. From 1.14 to 1.32 V at ss
and 85 C the small-signal Gm itself rises 6.1%, as much as the replica's ramp. The filter's cutoff at
the same code rises only 1.3%, because the cell's excess phase and gain move as well.

Both move because VBC follows the supply. VBC comes from a PMOS mirror of VPR (XQ1, 1.3 um by 2 um
fingers) into two stacked NMOS diodes. Its VDS is VDD - VBC, about 0.1 V at 1.14 V, so XQ1 runs in the
linear region at the low supply and VBC rises with VDD. The stack's current comes from IREF, so VBC also
falls with wcs resistors. The operating point of the extracted cell and tail_dac at code 32 (outputs at
VCM, a DC deck built from benches/model_cell.sp and not kept) gave the figures below, beside the
calibrated cutoffs of the clean-clone run of be653a9 and of the crossing runs:

| Corner | VBC | Outer pair VDS | Cascode VDS | Cutoff after calibration |
|---|---|---|---|---|
| typ | 1.021 V | 189 mV | 96 mV | 39.23 MHz |
| slow_hot | 1.041 V | 195 mV | 92 mV | 40.18 MHz |
| slow_hot_high | 1.124 V | 243 mV | 44 mV | 37.28 MHz |
| fast_hot | 0.948 V | 120 mV | 104 mV | 39.59 MHz |
| fast_hot_wcs | 0.892 V | 82 mV | 135 mV | 42.60 MHz |
| fast_hot_high | 0.985 V | 144 mV | 80 mV | 37.43 MHz |

Where the cascodes are squeezed the cutoff calibrates low, and where the outer pairs are squeezed it
calibrates high. At the fast, hot corners the two share only about 0.22 V, so the split matters most
there.

## Attempted repair, not in the design

The repair tried here is not in cells/tail_dac.sp; it is kept in this note with its figures. VBC
was made to follow the cell's own headroom. A follower XQ3 with its gate on VCM copies the outer pairs'
common source, and a diode XQ2 of the cascode's length sits on it, so VBC = VCM - VGS(XQ3) + VGS(XQ2).
The cell's pair drains then sat above the outer pairs' common source by the log of two density ratios,
which the code did not change. The feed XQ1 mirrored a new gate line VPQ from a weak-inversion diode
(XQ4), so it kept its current down to about 0.2 V of VDS, and the follower's sink mirrored the same
line (XQ7, XQ8, XQ6), so the follower's share did not change with the feed's. tail_dac took a VCM port for it.
VCM rises to VREF in power-down, so a switch (XZ7) opened the follower's drain, and the powerdown bench read 1.605 uA
at fast_cold and 85 C (`signoff sim signoff/majolica.toml powerdown`), against 2.021 uA without the
switch and 1.446 uA before the change. The operating point at code 34, from the same DC deck with the
schematic tail_dac, gave:

| Corner | VBC | Outer pair VDS | Cascode VDS |
|---|---|---|---|
| typ | 0.911 V | 103 mV | 188 mV |
| slow_hot | 0.935 V | 116 mV | 178 mV |
| slow_hot_high | 0.948 V | 124 mV | 173 mV |
| slow_cold | 0.872 V | 83 mV | 280 mV |
| fast_cold | 0.885 V | 90 mV | 203 mV |
| fast_hot | 0.941 V | 115 mV | 110 mV |
| fast_hot_wcs | 0.927 V | 107 mV | 108 mV |
| fast_hot_high | 0.954 V | 124 mV | 104 mV |

The margin was about 0.12 V hot and 0.085 V cold, close to the outer pairs' weak-inversion VDSAT. VBC still
rose about 13 mV from 1.14 to 1.32 V, against 83 mV before, because IREF rises 5% with the supply.

## Attempts

Each attempt was run with `signoff sim studies/crossings.toml ac --corner
typ,slow_hot,slow_cold,fast_cold,fast_hot,slow_hot_high,fast_hot_wcs,fast_hot_high --samples 0`.

| Attempt | typ | slow_hot | slow_cold | fast_cold | fast_hot | slow_hot_high | fast_hot_wcs | fast_hot_high |
|---|---|---|---|---|---|---|---|---|
| before, trim 1.0695, Q predistorted for a gain of 61 | 39.23 | 40.18 | 39.59 | 40.77 | 39.59 | 37.28 | 42.60 | 37.43 |
| 1. new VBC, same caps | 40.05 | 41.17 | 40.31 | 41.14 | 39.86 | 39.95 | 41.10 | 38.85 |
| 2. new VBC, gain 200, trim 1.078 | 39.17 | 40.29 | 39.42 | 40.29 | 39.05 | 39.05 | 40.25 | 38.10 |

The cutoffs are in MHz. The row before takes the locked corners from the clean-clone run of be653a9 and
the crossings from their own runs. The first attempt met the cutoff row everywhere, but slow_hot and fast_cold left the
2% window of cutoff_corner_spread, and the group-delay deviation read 5.23% at fast_cold against 5%. The
cascodes kept more headroom, so the cell's gain rose by about 2 dB and its excess phase lead fell by
about 0.4 degrees at typ (cell bench), which raised every section's Q. The whole group-delay span moved
up by 1 to 2% and narrowed from 7.9% to 7.1%. The second attempt predistorts Q for a gain of 200 instead
of 61, which took the span to -3.32% (slow_cold) to +4.11% (fast_cold). Its trim of 1.078 put typ and
fast_hot below 39.2 MHz, so the third attempt trimmed to 1.069, which scales every cutoff up by 0.84%,
and added XZ7.

With the cell bench's typical excess-phase profile retaken at typ and code 32 with the new VBC, as the
bench requires, the worst phase deviation of the locked corners was 3.27 degrees at slow_cold
and code 0, against 3.34 degrees before.

## Third attempt

With the trim at 1.069, `signoff run signoff/majolica.toml` (stopped after the benches below, before
the model, wake_load, thd_low_code and cell benches and the faults, extracted blocks) gave:

| Corner | Code | Cutoff | Group-delay deviation | Gain at 40 MHz (wake) | Start-up |
|---|---|---|---|---|---|
| typ | 20 | 39.53 MHz | 1.41% | -3.090 dB | 0.324 us |
| slow_hot | 42 | 40.63 MHz | -2.52% | -2.972 dB | 0.359 us |
| slow_cold | 42 | 39.78 MHz | -3.21% | -3.019 dB | 0.342 us |
| fast_cold | 8 | 40.64 MHz | 4.14% | -2.878 dB | 0.287 us |
| fast_hot | 10 | 39.40 MHz | 3.41% | -3.120 dB | 0.340 us |

The 12 mismatch samples at typ read 39.28 to 40.45 MHz. The common-mode margins read 57.5 to 67.7 degrees
for the filter and 60.3 to 71.2 degrees for the replica, and the THD -43.07 dB at worst (fast_cold). That
run drew 2.021 uA in power-down, which XZ7 then mended as described above. The seven crossings then
read 38.46 to 40.61 MHz after calibration and -2.898 to -3.314 dB at 40 MHz (`signoff sim studies/crossings.toml ac wake`), all inside
the cutoff and function rows.

The clean-clone `.ci/run` of that commit (dfe5f25, taken out again by the next commit) failed three rows that the design
meets without the change: model_agreement read 3.74% at slow_cold (at most 3%), model_replica_agreement
2.07% at fast_hot (at most 2%), and thd_lowest_code -39.48 dB at fast_cold (at most -40 dB).  Their causes
were not traced. The DC deck put the outer pairs' VDS at about 90 mV at fast_cold, against 151 mV
before, which may raise the third harmonic at code 4, and was not checked further. The run also took 23,063 core-seconds (384.8 minutes
of user and 4.2 of system time, 60.8 minutes on 8 cores), against 13,836 for be653a9. None of the three was
mended, so the change was taken out and the crossings stay in signoff/pending.

The three attempts leave these directions: a margin that does not fall when cold, for example from a
strong-inversion follower and diode, which the DC deck showed flat with temperature at 65 to 80 mV but
more sensitive to the supply; a model refit for the new operating point; and the cost of the extra gate
line in the transients, which was not traced.
