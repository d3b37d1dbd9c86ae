# Cascode bias and input-pair headroom

VBC sets the drains of all three input pairs through the cascodes XC1 and XC2. tail_dac makes it from a copy of the cascode (XQ2) on a narrow bottom diode (XQ3), fed from the PMOS reference. At ff, 1.14 V, 85 C with fast passives the former VBC fell to 0.77 V and the centre pair left saturation (Corner crossings).

## What the headroom allows

The outer pair and the cascode share the outer pairs' gate-source voltage, because the output common mode equals the input common mode (Cell headroom and DC gain). Their two margins therefore add up to

    VGS(outer) - VDSAT(outer) - VDSAT(cascode)

whatever VBC is. The 0.2 um devices of the former cell had a VT about 70 mV above that of longer devices (the kit's short-channel VT rises towards 0.2 um), which gave that sum about 120 mV at typ. The 0.8 um outer devices of the resized cell sit at VGS 0.31 V, and the sum falls to about 25 to 50 mV at typ and below zero at ff, 85 C. Lengthening or widening the outer devices lowers VGS at their small current, and a narrower, denser device raises VDSAT by as much as VGS, so no outer unit that meets the Gm sigma restores the sum (typ, code 32, outer units 4 um by 0.3 to 0.8 um, 2 um by 1.2 um, 1.5 um by 1.6 um and 1 um by 2.4 um all gave sums of 50 to 100 mV).

## Bias chosen

The bottom diode XQ3 was narrowed from 1.5 um to 0.6 um. In strong inversion its VGS rises with temperature and offsets part of the VT fall of the fast corners. VBC was taken from the cell bench with cgm_bias into tail_dac (build/cellwork/cellop.sp, `signoff sim build/cellwork/cw.toml cellop --corner typ,slow_hot,slow_cold,fast_cold,fast_hot_low --samples 0`). Margins are VDS - VDSAT from the kit's model, over codes 0, 32 and 63.

| Corner | VBC | outer pairs | centre pair | cascodes |
|---|---|---|---|---|
| typ | 1.041 V | 43 to 72 mV | 164 to 190 mV | -42 to -6 mV |
| slow_hot | 1.049 V | 27 to 44 mV | 161 to 181 mV | -56 to +42 mV |
| slow_cold | 1.078 V | 122 to 145 mV | 229 to 248 mV | 19 to 36 mV |
| fast_cold | 0.983 V | 32 to 64 mV | 133 to 161 mV | 19 to 35 mV |
| ff, 1.14 V, 85 C, bcs | 0.968 V | -53 to -25 mV | 75 to 103 mV | -75 to +1 mV |

The centre pair now keeps at least 75 mV everywhere, which mends the failure of the crossing. The outer pairs keep 50 mV only at slow_cold and at the low codes of typ and fast_cold. The cascodes run below the model's VDSAT at typ and slow_hot, and the cell still reaches 34.6 dB at typ because the cascodes are in weak inversion, where the current saturates at about four thermal voltages. At 1.14 V the PMOS source XQ1 leaves its own saturation once VBC passes about 1.0 V, so VBC cannot rise further at the slow corners.

Narrowing XQ3 to 0.45 um moved the fast, hot corner to -1.7 degrees of excess phase but lowered the typical gain to 31.7 dB, and widening it to 0.8 um gave 35.6 dB at typ and -6.6 degrees at the fast, hot corner. A rppd resistor under the bottom diode (5 and 10 kOhm) raised VBC at fast_cold more than at the fast, hot corner and was dropped.

## Open

Every input pair at 50 mV at every corner needs about 50 to 100 mV more than this topology has with 0.8 um outer devices at VCM = 0.70 V. A higher VCM does not help, because the sum above does not depend on it. The options are a cascode with a lower VDSAT than the kit's sg13_lv_nmos gives, or outer devices with a higher VT at the same area.

## Second cut

The output that falls during the replica's integration (127 mV below the common mode at the threshold) also takes drain voltage from the cascode, but the slow_hot failure of the first cut came from the centre tail and the output common mode, not from this sum (Cell matching, Second cut). With the 6 um by 0.6 um outer unit, the wider centre pair and the 15 + code law, VBC is 1.021 V at typ and 1.041 V at slow_hot. The sum of the outer pair's and the cascode's margins, from the closed-loop cell bench (`python3 build/cell2work/gen/var2.py final '{}' cellop slow_hot,fast_hot_low,typ 1`, schematic, codes 0, 32, 55 and 63):

| Corner | VBC | output common mode | outer pairs | cascodes | sum |
|---|---|---|---|---|---|
| typ | 1.021 V | 0.705 to 0.719 V | 15 to 46 mV | -13 to +19 mV | 33 to 38 mV |
| slow_hot | 1.041 V | 0.703 to 0.718 V | -2 to +27 mV | -33 to +15 mV | -6 to +13 mV |
| ff, 1.14 V, 85 C, bcs | 0.948 V | 0.690 to 0.710 V | -86 to -50 mV | -42 to -6 mV | -97 to -92 mV |

The replica still reaches the threshold at slow_hot with 23 mV to spare at code 63, because both devices are in weak inversion, where the model's VDSAT overstates what the current needs. At ff, 1.14 V, 85 C the outer pairs run in the linear region. That corner is not one of the locked corners of the wake bench and was not run through it.
