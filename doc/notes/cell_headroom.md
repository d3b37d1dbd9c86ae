# gm_cell headroom and DC gain

The NMOS stack (tail, pair, cascode) has 0.70 V from VSS to the output common mode. PSP's VDSAT stays near 0.15 V for the tails and cascodes even in weak inversion, so the three margins together need about 0.62 V and little is left for corners and code.

## Headroom

Margins are VDS - VDSAT from the operating point of one cell beside a second cell on the same node, with 10 uA into tail_dac's IREF.

| Device | Target | typ, code 22 | slow_hot, code 63 | slow_cold, code 40 |
|---|---|---|---|---|
| PMOS code-tracking load | 60 mV | 276 mV | 137 mV | 217 mV |
| NMOS cascode | 60 mV | 50 mV | 81 mV | 101 mV |
| outer input pairs | 50 mV | 89 mV | 53 mV | 199 mV |
| outer tails | 50 mV | 171 mV | 89 mV | 99 mV |
| centre tail | 50 mV | 37 mV | -75 mV | -22 mV |

The centre pair runs at a high current density for linearity, so its source sits near 0.12 V at slow_hot and code 63 and its tail cannot saturate. Moving current into the centre pair for Gm/ID made this worse (it was -37 mV with equal tails). A wider centre pair restores the node but costs 10 dB of HD3, and a wider tail gains at most 40 mV because the kit's VDSAT does not fall below about 0.11 V. The remaining fixes are a smaller current at code 63 (a larger DAC offset, since calibration needs about 2.5:1 of current) or a higher VCM.

The wider cascode (39 um) lets the pair drains sit higher, which brought the outer pairs and the cascode within target at slow_hot. The output common mode sits 45 mV high at slow_cold and code 0 (0.745 V).

## DC gain

benches/cell.sp measures a lowest gain over codes 0, 32 and 63 of 30.2 dB at typ, 30.4 dB at slow_cold, 32.8 dB at fast_cold and 27.4 dB at slow_hot, at a node with two cells. At typ and code 22 each output sees about 5.3 uS from the code-tracking load, 2.9 uS from the CMFB load and 13.8 uS through the cascode. The cascode term dominates because the L = 0.2 um input devices present about 176 uS at the cascode source while the cascode's own gm/gds is only 13, so longer loads alone cannot reach 34 dB.

## Raising VCM

A higher VCM was tried in scratch copies with the tail unit widened 2.5 times (every VBN device in the cell and in tail_dac, so the ratios hold), the code-tracking loads and the VBP replica widened 2 times, and the bottom diode of the VBC replica narrowed to 0.4 um. A ladder with a 33-unit bottom segment and a 1.6 um top resistor gives VCM = 0.821 V, VTP - VTN = 251.7 mV and VIP - VIN exactly 1/6 of it at typ (0.824 V and 252.3 mV at slow_hot).

Margins in mV at VCM = 0.82 V. Each entry gives the static margin with the loop closed and, after the slash, the margin at the end of the replica's integration (inputs at VIP/VIN, outputs 125 mV either side of the output common mode).

| Device | Target | slow_hot, code 63 | slow_cold, code 56 | typ, code 28 |
|---|---|---|---|---|
| PMOS code-tracking load | 60 | 103 / -22 | 135 / 10 | 179 / 54 |
| NMOS cascode | 60 | 72 / -43 | 163 / 45 | 79 / -36 |
| outer input pairs | 50 | 37 / 1 | 139 / 108 | 80 / 45 |
| centre tail | 50 | 49 / 50 | 79 / 80 | 145 / 146 |

Two sums are fixed by the supply and the devices, not by VCM. The output common mode equals the input common mode, so the outer pair and cascode share the outer pairs' gate-source voltage (about 0.43 V at slow_hot) and their margins add up to about 105 mV. The centre tail and the load share VDD minus the centre pair's gate-source voltage, and their margins add up to about 150 mV. The 125 mV swing comes out of the cascode on the low side and out of the load on the high side, so at slow_hot both need about 130 mV more than this topology has at 1.14 V, at any VCM.

The higher VCM also brings the centre tail out of triode, so the tail current rises by about 12% at a given code and Gm per current falls by 3 to 4% (typ, code 28: 325 uA and 0.584 mS against 289 uA and 0.536 mS at 0.70 V). The replica then integrates 234.7, 245.7 and 254.4 mV at codes 48, 56 and 63 at slow_hot against a threshold of 255.9 mV under load, so Gm rises with code again but the search still tops out. The cells were left unchanged.
