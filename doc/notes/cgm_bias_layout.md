# Drawn cgm_bias

scripts/draw_cgm_bias.py reads cells/cgm_bias.sp, finds the core pair as the NMOS diode on VSS and the
device that it mirrors into the rppd, checks that the second has four fingers of the first's size, and
draws the block with the kit's PCells. `make layout` writes build/gds/cgm_bias.gds. The rows are drawn,
routed and labelled by the code of cmp_front (scripts/draw_cmp_front.py), and the other devices are
packed into rows by the row packer of scripts/draw_tail_dac.py, so the routing follows
doc/notes/strongarm_layout.md with no mirrored nets. The floorplan runs from VSS upwards:

| Rows | Contents |
|---|---|
| ptap | substrate ties over the full width |
| pair | a dummy, two fingers of XM2, XM1, two fingers of XM2, a dummy, then XR1 beside them |
| ptap | ties |
| nmos_0 | XMN1 to XMN9 |
| ptap, ntap | ties below the well |
| pmos_0 | XM3, XM4 and XM5, four fingers each |
| ntap | ties |
| pmos_1 | XMP1, XMP2 |
| ntap | ties |

Every net that runs between rows has a Metal5 spine. The spines take their slots in the order EN, VBN,
IREF, VBP, KICK, so that EN's spine and KICK's lie three slots apart. Beside each other, they coupled 5.5
fF from EN into KICK, which lifted KICK 70 to 78 mV above VDD at EN's rise.

The pair row holds five one-finger pieces of 4 um by 4 um, XM1 in the middle and two of XM2's fingers
on either side, so both devices have their centroid on XM1 and every finger of the pair has a neighbour
of the same size. The dummies have every terminal on VSS, and LVS leaves them out as shorted devices.
XR1 is the kit's rppd PCell drawn with the schematic's one bend (1 um by 23 um a leg), so both of its
heads lie at the bottom and the drawn resistor is the one that the schematic simulates. To draw it, the
PCell reader of scripts/kit_layout.py passes a resistor's bends to the PCell and sizes a resistor from
its body, since it has no active area.

doc/cgm_bias_layout.png is drawn by `scripts/layout_png.py --gds build/gds/cgm_bias.gds --out
doc/cgm_bias_layout.png --width 700 --height 600`.

## Sign-off

`signoff run -j 1 signoff/cgm_bias.toml` runs KLayout's DRC, Magic's extraction (capacitance only),
netgen's LVS and the start-up row on the extracted block at the five corners of the specification. The
bench is benches/bias_startup.sp, the deck of the whole-circuit row bias_startup, which already holds
three copies of the block alone (started dead, from VSS and from VDD). Its post script
scripts/bias_node_figures.py adds the rows node_over_vdd and node_under_vss on the excursions of the
internal nodes. With the kick of the note Start-up kick without overshoot, `signoff run -j 2
signoff/cgm_bias.toml` ended in SIGNOFF PASS after 18 s, with 31.7 s of user and 2.0 s of system time.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | match, 16 devices and the rppd of the schematic |
| Size | 63.1 um by 54.9 um, 3,463 um2 |
| Wiring | 203.5 fF in 49 capacitors |

| Corner | t_bias_us | t_bias_us, schematic | node_over_vdd_mv | node_over_vdd_mv, schematic | node_under_vss_mv | node_under_vss_mv, schematic |
|---|---|---|---|---|---|---|
| typ | 0.0483 | 0.0479 | 11.5 | 15.2 | 41.3 | 8.3 |
| slow_hot | 0.0490 | 0.0513 | 9.5 | 13.2 | 42.9 | 3.4 |
| slow_cold | 0.0664 | 0.0625 | 9.2 | 13.1 | 41.1 | 8.2 |
| fast_cold | 0.0660 | 0.0651 | 14.2 | 18.0 | 35.5 | 4.6 |
| fast_hot | 0.0507 | 0.0508 | 11.8 | 15.3 | 32.7 | 8.9 |

The row holds the start-up to 0.4 us and the excursions to 50 mV. The schematic column is `signoff sim
signoff/cgm_bias.toml bias_startup --schematic --samples 0 -j 2`. The wiring couples 24 fF between VBN
and VBP, which no longer matters, since XMN6 feeds VBN while VBP falls. In the extracted cell the lowest
node is KICK of the copy started from VSS: ENB's track in the nmos_0 row runs beside KICK's and couples 3.6
fF, so the fall of ENB at EN's rise takes KICK, still near VSS and with little capacitance, 33 to 43 mV
below VSS. The highest node is VBP of the copy started dead.

The totals below were read from the run's netlist (build/signoff/cgm_bias/netlists/cgm_bias.spice)
with net_totals of scripts/wiring_caps.py:

| Net | Wiring |
|---|---|
| VBP | 87.4 fF |
| VBN | 60.6 fF |
| KICK | 20.7 fF |
| NR | 15.6 fF |
| EN | 14.5 fF |
| IREF | 13.4 fF |
| NV | 9.6 fF |
| NS | 8.2 fF |
| ENB | 7.6 fF |

## In the whole circuit

signoff/majolica.toml gives cgm_bias its layout, and every whole-circuit bench simulates Magic's
extraction with its parallel fingers merged by scripts/merge_fingers.py (build/merged/cgm_bias.spice,
written by `make layout`), as for gm_cell and tail_dac. The merger copies the rppd and Magic's tie of the
floating net unchanged.

The whole-circuit figures with both blocks drawn are in doc/notes/tail_dac_layout.md. Among them,
`signoff sim signoff/majolica.toml bias_startup --corner slow_cold --samples 0 -j 1` read 0.0675 us.

## The operating point of the ac bench failed with the fingers apart

With Magic's extraction of cgm_bias as it is (every finger a device), the operating point of the ac
bench's response deck at typ and the calibrated code 20 failed. Dynamic gmin stepping, true gmin stepping
and source stepping all failed, the transient operating point ended with a timestep too small, and
every node was left at NaN. The calibration before it, a transient from initial conditions, found code
20 as before, and the block alone gave the schematic's operating point to six digits. The cause was
narrowed down on copies of the response deck at typ (outside the project), changing one block at a time:

| cgm_bias in the deck | tail_dac in the deck | Operating point at code 20 |
|---|---|---|
| schematic | extraction, fingers apart | converged after dynamic gmin stepping |
| extraction, fingers apart | extraction, fingers apart | failed |
| extraction, fingers apart, dummies removed | extraction, fingers apart | failed |
| extracted devices only, no capacitors, no area parameters | extraction, fingers apart | failed |
| schematic, rppd ends exchanged as Magic writes them | extraction, fingers apart | converged |
| extraction, fingers merged | extraction, fingers apart | converged |

So the failure follows only the split of XM2 to XM5 into one-finger devices, which does not change the
circuit but changes the path of the solver. The whole circuit's operating point is marginal in this
deck, since even the converged cases needed gmin stepping. With cgm_bias merged, the mid-code response
deck (code 32) failed the same way with tail_dac's fingers apart and converged with them merged
(doc/notes/tail_dac_layout.md), so both blocks are simulated merged.
