# Start-up kick without overshoot

The start-up kick of cgm_bias pulls VBP down through XMN2 and XMN6 while VBN is low. Their gate (KICK) is
held at VDD by the weak, always-on PMOS XMP2, and XMN4 pulls KICK to VSS once VBN rises, so the kick stops
by itself when the core runs. XMN2 sinks its current to VSS through the enable switch XMN3. XMN6 sends a
third of the kick into VBN through its own enable switch XMN7, so VBN is fed while VBP falls. No node of
the kick floats, and only a PMOS to VDD drives KICK upwards, so KICK cannot be pumped above the rail.

| Device | Size | Reason |
|---|---|---|
| XMP2 | 0.3 um by 20 um, gate on VSS | 0.36 to 0.90 uA over the corners, the only current that the kick draws once the core runs |
| XMN2 | 1 um by 4 um | takes VBP from VDD past its final level in about 50 ns at slow_hot |
| XMN3 | 0.3 um by 0.5 um, gate on EN | opens the kick path in power-down, long L for leakage |
| XMN4 | 1 um by 2 um, gate on VBN | half the W/L of XM1, so it sinks XMP2's current well before the core reaches its final current |
| XMN5 | 1 um by 1 um, gate on NS, rest on VSS | about 15 fF on NS, so EN's edge lifts NS by under 20 mV when NS starts at VDD |
| XMN6 | 0.5 um by 4 um | half of XMN2, into the XM1 diode, so VBN cannot be pulled below VSS while VBP falls |
| XMN7 | 0.3 um by 0.5 um, gate on EN | enable of XMN6, as XMN3 |
| XMN8 | 2 um by 2 um, gate on KICK, rest on VSS | about 40 fF on KICK, so EN's edge lifts KICK by about 20 mV and NS's fall does not take KICK far down |
| XMN9 | 1 um by 1 um, gate on NV, rest on VSS | as XMN5, for NV |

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

## Attempts on the block alone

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
| XMN2 0.5/16, XMN3 0.3/0.5, XMN5 1/1 | 20 mV (VBP) | 42 mV at slow_cold | 0.171 at slow_hot | first cut, misses the whole-circuit start-up |

## Whole-circuit start-up of the first cut

The first cut missed the whole-circuit startup row (0.588 us at slow_hot against 0.4 us). A copy of
benches/startup.sp that also wrote KICK, NS, VBN and VBP of each copy's cgm_bias was run at slow_hot,
outside the project. In the copy started from VDD, VBP starts at VDD and only the kick can take it down:

| Time after EN | KICK | NS | VBN | VBP |
|---|---|---|---|---|
| 0 | 0.87 V | 0.76 V | 0.16 V | 1.09 V |
| 4 ns | 0.53 V | 0.005 V | 0.16 V | 1.08 V |
| 100 ns | 0.81 V | 0.012 V | 0.11 V | 0.87 V |
| 200 ns | 0.98 V | 0.018 V | 0.25 V | 0.69 V |
| 300 ns | 0.47 V | 0 V | 0.46 V | 0.54 V |

Before EN rose, XMN4 had already pulled KICK down from 1.14 V while VBN fell from VDD. At EN's rise NS fell
from 0.76 V to VSS and took KICK down to 0.53 V through XMN2's gate (8 um2), and XMP2's 0.36 uA needed
200 ns to lift it again. XMN2 (0.5 um by 16 um, about 3 uA at slow_hot with full gate drive) therefore
took VBP down at under 2 V/us, and the core then crept up from a low current. The kick never switched
off and on again, as had been supposed: KICK rose all the time until VBN passed about 0.3 V. The filter's
common-mode loops follow the bias lines, so the copy from VDD set the figure.

A stronger kick takes VBP past its final level at once, so the core settles from above as in the copy
from VSS. It pulls VBN further below VSS, though, because the mirror's channels and the 21 fF of wiring
between VBN and VBP draw charge from VBN while VBP falls and nothing feeds VBN. XMN6 and XMN7 feed it
from the kick itself. Capacitance on VBN did not serve: it holds VBN up in the copy started from VDD, so
XMN4 turns the kick off early, and an NMOS capacitor is in depletion near VSS. Sending the whole kick into
VBN limits the kick by XMN4 and is slow.

## Attempts on the whole circuit

The attempts were run on the copy of the startup deck at slow_hot and on bias_startup, with the
extracted netlist of the first cut (build/merged/cgm_bias.spice) edited by hand, outside the project, and
`--schematic` so that the edited copy was simulated. The last three rows were drawn and extracted
again. The start-up figure is the startup bench's t_start_us at slow_hot, and the dip is the lowest node
below VSS in bias_startup.

| Kick | t_start_us | Below VSS | Verdict |
|---|---|---|---|
| first cut | 0.588 | 48 mV (slow_hot) | too slow |
| XMN4 2/2, 4 um by 4 um NMOS capacitor on KICK | 0.597 | | KICK held, but XMN2 still too weak |
| same, XMN2 1/8 | 0.427 | | |
| same, XMN4 0.5/2 | 0.449 | | |
| same, XMN2 1/4 | 0.427 | | the capacitor on KICK keeps the kick on, VBP overshoots to 0.42 V |
| same, XMN4 1/2 | 0.382 | | |
| XMN2 1/4, XMN4 0.5/2, no capacitor on KICK | 0.329 | 116 mV (slow_cold), 128 mV (fast_cold) | fast, VBN too low |
| same, 4 um by 8 um NMOS on VBN to VSS | | 101 mV (fast_cold) | depletion near VSS |
| same, 4 um by 8 um PMOS on VBN to VDD | 0.476 | 42 mV (fast_cold) | VBN held up from VDD, XMN4 stops the kick early |
| same, 8 um by 8 um PMOS | | 25 mV (fast_cold) | t_bias_us 0.198 at slow_cold |
| 4 um by 8 um PMOS, XMN4 0.5/3 | 0.398 | 42 mV (fast_cold) | too slow |
| XMN2 1/4, XMN3's source on VBN | 0.494 | 0.1 mV (fast_cold) | XMN4 limits the kick |
| same, XMN2 2/4 | 0.475 | | |
| same, XMN4 0.5/3 | 0.453 | | |
| XMN2 1/4 to VSS, XMN6 0.5/4 and XMN7 into VBN | 0.330 | 7 mV (fast_cold) | over VDD 30 to 32 mV |
| the same, drawn | 0.330 | 6.4 mV (fast_cold) | KICK 70 to 78 mV over VDD, from 5.5 fF of wiring from EN |
| EN and KICK spines three apart | | | KICK 41 mV over VDD at slow_cold, 2.9 fF from EN |
| XMN8 1/2 on KICK | 0.330, 0.301 at fast_cold | | KICK 28 mV over VDD at slow_cold |
| XMN8 2/2 | 0.353 | | XMN4 too slow to discharge KICK |
| XMN8 2/2, XMN4 1/2 | 0.331, 0.298 at fast_cold | 4.1 mV (slow_cold) | KICK 21 mV over VDD at slow_cold |
| the same, drawn | 0.358 | 35 mV (slow_hot) | EN now couples 0.49 fF into KICK, so KICK starts lower |
| drawn, no XMN8 | 0.451 | | NS's fall takes KICK down |
| drawn, XMN8 1/2 | 0.407 | | |
| drawn, XMN8 3/2 | 0.331, 0.358 at slow_cold | | no better at the worst corner |
| drawn, XMN8 4/2 | 0.331, 0.362 at slow_cold | | no better at the worst corner |
| drawn, XMN8 4/2, XMN4 2/2 | 0.447 | | XMN4 stops the kick early |
| XMN8 2/2, XMN9 1/1 on NV | 0.364 | 43 mV (slow_hot) | taken |

On the schematic, the kick without XMN9 took NV of the copy started from VDD 146 to 170 mV above VDD at
EN's rise, through XMN7's gate, where the drawn cell's 6.9 fF of wiring on NV had hidden it. XMN9 holds
NV as XMN5 holds NS, and the schematic's highest node is then VBP at 13 to 18 mV.

## Results

The whole-circuit figures are `signoff sim signoff/majolica.toml startup bias_startup --corner
typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2`, with cgm_bias, tail_dac and gm_cell from
their extraction. The block's figures are `signoff run -j 2 signoff/cgm_bias.toml` (extracted), which
ended in SIGNOFF PASS with DRC, extraction and LVS.

| Corner | t_start_us | Bias lines from VDD | Bias lines from VSS | Slowest | bias_startup, whole circuit | t_bias_us, block | Over VDD, block | Under VSS, block | iref_ua |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.336 | 0.097 us | 0.184 us | cm_repcell from VSS | 0.0481 | 0.0483 | 11.5 (VBP) | 41.3 (KICK) | 9.9069 |
| slow_hot | 0.364 | 0.230 us | 0.211 us | cm_repcell from VDD | 0.0476 | 0.0490 | 9.5 | 42.9 | 10.649 |
| slow_cold | 0.354 | 0.200 us | 0.186 us | cm_repcell from VDD | 0.0658 | 0.0664 | 9.2 | 41.1 | 6.2036 |
| fast_cold | 0.299 | 0.139 us | 0.152 us | cm_repcell from VSS | 0.0657 | 0.0660 | 14.2 | 35.5 | 9.0087 |
| fast_hot | 0.345 | 0.233 us | 0.188 us | cm_repcell from VDD | 0.0493 | 0.0507 | 11.8 | 32.7 | 14.668 |

Times are in us and excursions in mV. The bias-line columns are bias_vbp of the startup bench. The first
cut read 0.588 us at slow_hot and 0.392 us at fast_cold, and the kick before it 0.331 and 0.297 us.
iref_ua is unchanged from the first cut at every corner, to the last digit at typ, slow_cold and
fast_cold (10.648 and 14.659 at slow_hot and fast_hot before).

The lowest node below VSS is now KICK of the copy started from VSS, about 1 ns after EN rises, and the
highest above VDD is VBP of the copy started dead. VBN stays within 0.3 mV of VSS in every copy. KICK's
dip comes from 3.6 fF of wiring from ENB, whose track runs beside KICK's in the nmos_0 row, while KICK is
still near VSS with little capacitance. On the schematic the lowest node is NS at 3 to 9 mV.

## Figures of the first cut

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

- The startup row is met by 36 ns at slow_hot (0.364 us against 0.4 us). The copy from VDD sets the
  figure at slow_hot, slow_cold and fast_hot, and it moved by up to 0.03 us with the wiring of each redraw
  and with the size of XMN8, so the margin is small against layout changes.
- KICK dips 33 to 43 mV below VSS in the extracted cell (limit 50 mV), through ENB's track. Placing a
  supply track between the ENB and KICK tracks of the nmos_0 row should remove most of it. It was not tried.
- IREF dips 0.32 to 0.48 V below VSS in the bench, where it drives a 2 um by 1 um diode. In the whole
  circuit it drives the tail_dac diodes (over 60 um2 of gate), which were not probed. IREF is a port, so it
  is left out of the two figures and printed as iref_min_v.
- The power-down edge, outside the figures, takes NS and NR to about -0.16 V below VSS (seen with the first
  cut, not read again).
