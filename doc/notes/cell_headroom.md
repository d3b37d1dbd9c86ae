# gm_cell headroom and DC gain

The NMOS stack (tail, pair, cascode) has 0.70 V from VSS to the output common mode. PSP's VDSAT stays near 0.15 V for the tails and cascodes even in weak inversion, so the three margins together need about 0.62 V and little is left for corners and code.

## Headroom

Margins are VDS - VDSAT from the operating point of one cell beside a second cell on the same node, with 10 uA into tail_dac's IREF.

| Device | Target | typ, code 22 | slow_hot, code 63 | slow_cold, code 40 |
|---|---|---|---|---|
| PMOS code-tracking load | 60 mV | 326 mV | 222 mV | 260 mV |
| NMOS cascode | 60 mV | 86 mV | 55 mV | 97 mV |
| outer input pairs | 50 mV | 38 mV | 28 mV | 185 mV |
| outer tails | 50 mV | 148 mV | 64 mV | 83 mV |
| centre tail | 50 mV | 68 mV | -37 mV | 9 mV |

The centre pair runs at six times the outer pairs' current density, so its source sits about 65 mV lower and its tail is the first to leave saturation. Widening the centre pair would raise that node, but it degrades HD3 by 20 dB (see triplet_ratio.md). VBC comes from a fixed replica stack, so at slow_cold it rises to 1.05 V and favours the pairs over the tails, while at slow_hot it favours the cascode.

Because Gm follows the tail current almost linearly, calibration needs far less than the 87/24 current range. A larger DAC offset would lower the current at code 63 and recover most of the slow_hot margin.

## DC gain

benches/cell.sp measures a lowest gain over codes 0, 32 and 63 of 28.5 dB at typ, 28.9 dB at slow_cold, 30.8 dB at fast_cold and 26.7 dB at slow_hot, at a node with two cells. One cell alone loaded only by its caps to VSS measures about 36 dB at typ and code 0. Both are short of the 34 dB and 40 dB targets. The output conductance splits between the PMOS loads (about 7.5 uS a side at typ) and the cascoded NMOS side (about 8 uS), whose input devices and cascodes both sit within 0.1 V of VDSAT.
