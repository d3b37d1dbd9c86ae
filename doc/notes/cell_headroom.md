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
