# Lead capacitance of the unbalanced pairs

The pole-zero pair of the unbalanced pairs' source nodes (XA, XB) cancels the cascode pole at the pair drains. Without it the loaded cell lags by 3.8 to 4.7 degrees at 110 MHz (benches/cell.sp, code 0, all corners).

## Failure with cap_cmim

A floating cap_cmim between XA and XB (about 55 fF) cancelled the lag at typ to within 0.25 degrees, but left -0.47 degrees at fast_cold and +1.39 degrees at slow_cold at code 0. The MIM capacitance follows its own wcs/bcs spread and not the cascode's gate and junction capacitance, so the cancellation did not track.

## Fix

Each source node now carries an inversion-mode NMOS gate capacitor (26 um by 0.3 um, gate on VBC, source and drain on the node, about 90 fF). Its oxide capacitance tracks the cascode's Cgs, as the reference does with scaled tail devices. At code 0 to 63 the excess phase from 30 to 110 MHz is now within -0.19 to +0.22 degrees at typ, -0.16 to +0.19 at fast_cold and -0.19 to +0.32 at slow_hot.

With the 15:45:15 tail split the same capacitors leave the cell within -0.60 to +0.12 degrees from 30 to 110 MHz at every corner and code. Against the typical profile (code 32) the deviation is -0.11 degrees at typ, -0.14 at slow_hot, +0.13 at fast_cold and +0.54 at slow_cold. Scaling the capacitors by 1.25 shifts every corner by about +0.3 degrees and does not reduce the slow_cold deviation, which is a slope over frequency (less cascode lag when cold) and not an offset.

## Resize for the 0.8 um pairs

The 0.8 um outer devices put more capacitance on the pair drains and on XA and XB, and with the former 26 um capacitors the loaded cell lagged by 4.3 degrees at typ (benches/cell.sp, worst of codes 0, 32, 63 from 30 to 110 MHz, schematic). Part of that lag was the outer pairs running in the linear region. Once VBC was raised (Cascode bias) the same capacitors left -2.2 degrees, 52 um gave +1.0 degree and 39 um gives -0.71 degrees at typ, -0.76 at fast_cold, -0.84 at slow_cold and -1.07 at slow_hot. The capacitors are now 39 um by 0.3 um (15 fingers).

The typical profile of the cell bench was taken again from the typ run of the resized cell at code 32 (+0.333, +0.046, -0.153, -0.326, -0.521 degrees at 30, 50, 70, 90 and 110 MHz). The deviation from it is 0.19 degrees at typ, 0.23 at fast_cold, 0.32 at slow_cold and 0.55 at slow_hot (`signoff sim signoff/majolica.toml cell --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2`), so cell_phase_spread is still missed at slow_hot and slow_cold. In every corner the worst point is code 0 at 110 MHz, where the cascode pole moves with the lower tail current, so the spread is again a slope over frequency that no capacitor size removes.

## Second cut

The 6 um by 0.6 um outer unit (Cell matching, Second cut) puts more capacitance on XA and XB, and with 39 um capacitors the loaded cell lagged by 3.2 degrees at typ. The cell bench was run with three sizes (`python3 build/cell2work/gen/var2.py NAME SUBS cell typ,slow_hot,fast_cold,slow_cold 2`, schematic). The excess phase is the worst of codes 0, 32 and 63 from 30 to 110 MHz, and the deviation is against the typical profile of the first cut that benches/cell.sp still holds.

| Capacitor | excess phase, typ | deviation, typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| 39 um, 15 fingers | -3.23 deg | 2.71 deg | 3.24 deg | 2.41 deg | 3.63 deg |
| 59.8 um, 23 fingers | -1.42 deg | 0.90 deg | 1.46 deg | 0.58 deg | 2.07 deg |
| 67.6 um, 26 fingers | -0.89 deg | 0.88 deg | 0.96 deg | 0.75 deg | 1.70 deg |
| 78 um, 30 fingers | +1.43 deg | 1.53 deg | 1.37 deg | 1.35 deg | 2.09 deg |

The capacitors are now 67.6 um by 0.3 um (26 fingers). The deviation no longer has a common offset to remove, because the second cut's profile over frequency differs from the stored one, so the profile must be taken again from the typ run of this cell before cell_phase_spread can be judged.
