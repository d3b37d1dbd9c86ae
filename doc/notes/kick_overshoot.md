# Start-up kick without overshoot

The start-up kick of cgm_bias pulls VBP down through XMN2 while VBN is low. XMN2's gate (KICK) is held
at VDD by the weak, always-on PMOS XMP2, and XMN4 pulls KICK to VSS once VBN rises, so the kick stops by
itself when the core runs. The enable switch XMN3 sits between XMN2's source (NS) and VSS. No node of the
kick floats, and only a PMOS to VDD drives KICK upwards, so KICK cannot be pumped above the rail.

| Device | Size | Reason |
|---|---|---|
| XMP2 | 0.3 um by 20 um, gate on VSS | 0.36 to 0.90 uA over the corners, the only current that the kick draws once the core runs |
| XMN2 | 0.5 um by 16 um | 3.2 to 8.9 uA at full gate drive, so VBP falls slowly enough that VBN stays near VSS |
| XMN3 | 0.3 um by 0.5 um, gate on EN | opens the kick path in power-down, long L for leakage |
| XMN4 | 0.5 um by 2 um, gate on VBN | a quarter of the W/L of XM1, so it sinks XMP2's current well before the core reaches its final current |
| XMN5 | 1 um by 1 um, gate on NS, rest on VSS | about 15 fF on NS, so EN's edge lifts NS by under 20 mV when NS starts at VDD |

The device currents were read from a DC deck of each device with the kit's corner libraries (tt 27 C,
ss 85 C and -40 C at 1.14 V, ff -40 C at 1.32 V, ff 85 C at 1.14 V), and the starting sizes from the gm/ID
tables of scripts/gmid_table.py at the same corners.

## Cause

In the previous kick, KICK was precharged to VDD in power-down and then floated. When EN rose, NS jumped
from VSS towards VBP and lifted KICK through XMN2's channel, and the edge of the precharge switch and the
wiring from EN (2.9 fF in the drawn cell) added to it. The same floating node cannot be held down by a
capacitor, since it must charge within the power-down.

Two more faults of the start-up were found with the node figures of the bias_startup bench:

- The bench started from `uic`, and the kit's transistors began from charges that did not match the
  initial conditions. VBP of the copy started dead was at 0.94 V after 2 ps, and NR of the copy from VDD
  reached 5 V. The bench now solves the operating point with the initial conditions held, so every copy
  starts from a consistent state, and the copy started dead takes its power-down operating point.
- When VBP falls through the threshold of the large PMOS mirror (64 um2 a device), their channels draw
  charge from their drains faster than the subthreshold current can replace it. VBN (the drain of XM3)
  fell to -0.13 to -0.20 V, and IREF (the drain of XM5 into the bench's 2 um by 1 um diode) to -0.48 to
  -0.86 V. A slower kick reduces both.

## Attempts

All runs are `signoff sim signoff/cgm_bias.toml bias_startup --schematic --samples 0` with the bench
started from operating points. The figures are the worst of the three copies at fast_cold unless a
corner is named.

| Kick | KICK or NS above VDD | VBN below VSS | t_bias_us | Verdict |
|---|---|---|---|---|
| XMN2 0.5/2, XMN3 0.5/0.5, no XMN5 | NS 216 mV (dead copy with NS at VDD) | 120 mV | 0.055 | NS starts at VDD in the copy started dead |
| same, dead copy from its operating point (NS 1.18 V) and XMN3 0.3/0.5 | NS 39 mV | 114 mV | 0.065 | VBN too low, kick too fast |
| XMN2 0.5/8 | NS 29 mV | 57 mV | 0.065 | VBN still too low |
| XMN2 0.3/16 | NS 106 mV (copy from VDD) | 37 mV | 0.074, 0.121 at slow_cold | narrow XMN2 leaves NS too little capacitance |
| XMN2 0.5/12 | NS 56 mV at slow_hot | 47 mV | 0.127 at slow_hot | NS over at slow_hot and fast_hot |
| XMN2 1/24 | NS 24 mV, VBP 36 mV | 39 mV at slow_cold | 0.243 at slow_hot | too slow, XMN2's channel lifts VBP |
| XMN2 0.5/12, XMN3 0.15/0.5 | none | 46 mV | 0.131 at slow_hot | the layout script leaves the source of a 0.15 um device unconnected, so LVS failed |
| XMN2 0.5/16, XMN3 0.3/0.5, XMN5 1/1 | 20 mV (VBP) | 42 mV at slow_cold | 0.171 at slow_hot | taken |

## Results

The table gives the new figures of bias_startup. node_over_vdd_mv is the highest excursion of an internal
node (KICK, NR, NS, VBN, VBP) above VDD and node_under_vss_mv the lowest below VSS, over the three copies
from 0 to the fall of EN. The "before" column is the same bench on the previous netlist, extracted (a copy
of the previous commit with the new bench and scripts/bias_node_figures.py). The "after" columns are
`signoff run signoff/cgm_bias.toml` (extracted) and the schematic run above.

| Corner | Over VDD before | Over VDD after | Over VDD, schematic | Under VSS before | Under VSS after | Under VSS, schematic | IREF lowest after | t_bias_us before | t_bias_us after |
|---|---|---|---|---|---|---|---|---|---|
| typ | 201.5 (KICK) | 33.5 (KICK) | 16.8 (VBP) | 157.3 (VBN) | 61.3 (VBN) | 30.8 | -0.274 V | 0.165 | 0.116 |
| slow_hot | 194.7 | 34.4 | 14.7 | 129.0 | 51.5 | 23.3 | -0.248 V | 0.166 | 0.183 |
| slow_cold | 196.4 | 37.0 | 14.6 | 161.5 | 80.8 | 42.3 | -0.263 V | 0.587 | 0.113 |
| fast_cold | 216.0 | 32.1 | 20.2 | 197.1 | 73.2 | 41.0 | -0.310 V | 0.166 | 0.068 |
| fast_hot | 181.7 | 20.7 | 16.5 | 127.0 | 33.7 | 14.5 | -0.252 V | 0.109 | 0.143 |

Excursions are in mV. With the bench started from operating points, the previous kick missed the
start-up row at slow_cold (0.587 us against 0.4 us), because its dead copy starts with NS at VSS and
KICK is pulled down when NS rises. The figures with `uic` in the earlier notes came from the inconsistent
first step.

The steady state is unchanged: iref_ua reads 9.9066, 10.648, 6.2036, 9.0087 and 14.659 at typ, slow_hot,
slow_cold, fast_cold and fast_hot, as before to the last digit but at fast_hot (14.667 before). XMP2 adds
0.36 to 0.90 uA to the supply current of the enabled block.

## Open items

- VBN dips 51 to 81 mV below VSS in the extracted cell at four corners (34 mV at fast_hot), against 14 to
  42 mV in the schematic. The extra dip comes from 21 fF of wiring between VBN and VBP, which couples the
  fall of VBP into VBN. The row node_under_vss fails until the VBN and VBP tracks are spaced or shielded.
- IREF dips 0.25 to 0.31 V below VSS in the bench, where it drives a 2 um by 1 um diode. In the whole
  circuit it drives the tail_dac diodes (over 60 um2 of gate), which were not probed. IREF is a port, so it
  is left out of the two figures and printed as iref_min_v.
- In the whole circuit the copy started from VDD settles later, and the startup row is missed.
  `signoff sim signoff/majolica.toml startup bias_startup --corner fast_cold --samples 0 -j 2` read
  0.392 us (0.297 us before), with IREF settling in 0.27 us against 0.17 us, and `signoff sim
  signoff/majolica.toml startup --corner slow_hot --samples 0 -j 2` read 0.588 us against the 0.4 us of
  the row (0.331 us before), with the bias lines of the copy from VDD settling in 0.42 to 0.43 us and
  those of the copy from VSS in 0.20 to 0.22 us. The kick engages again while VBN undershoots to about
  0.2 V on its way down from VDD (seen in the bias_startup copy from VDD). A kick that rises slowly
  once enabled (more capacitance on KICK, or a weaker XMP2) should stop this, since KICK already sits at
  VDD at the end of a power-down. It was not tried. typ, slow_cold and fast_hot were not run.
- KICK still couples 2.9 fF of wiring from EN, which lifts it by 21 to 37 mV in the extracted cell.
- The power-down edge, outside the figures, takes NS and NR to about -0.16 V below VSS.
