# Drawn gm_cell

scripts/draw_gm_cell.py reads every device of cells/gm_cell.sp and places it by its role, so
`make layout` redraws the cell after a resize. The floorplan runs from VSS upwards:

| Rows | Contents |
|---|---|
| tails | every string of two series devices (or plain tail device) as a unit in one diffusion a row, XA and XB units mirrored about the axis with YC units between them, two-finger dummies at both ends |
| pairs | XM1 split 12 + 12 around XM2, the centre pair, and XM6 around XM5 as the mirror image |
| leads | XKA, the second half of the centre pair with its halves exchanged (a cross-coupled quad with the row below), XKB |
| cascodes, misc | XC1 and XC2 mirrored, then the CMFB pairs outside and the cross-coupled pair and its tail stack on the axis |
| PMOS | XL1 and XL2 split over two rows as a cross-coupled pair, then XF1, the DDA diodes, the pull-up and XF2 |

Each row has one Metal4 track a net, fed by Metal3 drops from the devices, and Metal5 spines join
the tracks of a net over the rows. Every port is labelled on its lowest Metal4 track. ENB has no
device in the cell, so it is a labelled stub. The number of tail rows is the smallest that keeps
them within 15% of the widest other row, so it follows the tail sizes.

doc/gm_cell_layout.png is drawn by `scripts/layout_png.py` from the GDS of `make layout`.
`signoff run signoff/gm_cell.toml` checks the cell with KLayout's DRC, Magic's extraction
(capacitance only) and netgen's LVS, and runs benches/gm_cell_cm.sp on the extracted cell at the
five corners.

## Via pads left notches in Metal3

The first KLayout DRC run gave 18 M3.b errors. A 0.3 um drop between two 0.4 um via pads that
were less than 0.6 um apart left 0.1 um notches. The drops are now as wide as the pads.

## The row failed with schematic bias blocks listed as cells

The cm_phase_margin row failed with "cgm_bias, tail_dac has no layout yet" while both were listed
as cells in signoff/gm_cell.toml without a layout. They are bench parts of the gm_cell row, so
benches/gm_cell_cm.sp now includes their schematics itself and the configuration lists gm_cell
alone. The bias still comes from cgm_bias into tail_dac, with no ideal current.

## A planted fault cancelled over the tail rows

A first planted fault repeated the left half's outer nets in the right half of every tail row.
It was caught with the tails in three rows. Once the resized tails split over four rows, the rows
that favour XA and the rows that favour XB cancelled, the layout matched the schematic, and the
fault went unseen. LVS of the faulted GDS through a scratch configuration
(`signoff run ... --only lvs`) passed. The planted fault is now an off-by-one stripe index of
the outer via (tests/faults/tail_outer_via.patch), which shorts each string's inner node to its
outer net.

## The extracted cell was slow in the whole-filter benches

Magic extracts every finger as its own transistor, so the extracted gm_cell held 569 MOS instances
against 37 in the schematic. With that netlist in every slot, `signoff sim ... cmfb --corner typ
--samples 0` took 37.5 minutes with `minutes = 150`, and the wake bench took 95.6 minutes against
about 3.5 minutes on the schematic.

`make layout` now passes Magic's netlist (`signoff extract signoff/gm_cell.toml gm_cell`) through
scripts/merge_fingers.py. Fingers with the same model, gate, bulk, length and drain-source pair
become one device with the summed width, finger count and diffusion areas and perimeters, each
finger turned so that its drain is the first node by name. Shorted dummies are merged the same way
and kept, because Magic puts a net's whole diffusion on one of them. Every wiring capacitor is kept
(818 fF over 232 node pairs). The result has 38 devices, and signoff/majolica.toml gives it to
signoff as gm_cell's `extracted` netlist, which signoff matches against the schematic before each
run. One calibrated ac run at typ then took about 3 minutes on one core (`signoff sim
signoff/majolica.toml ac --corner typ --samples 0`, run folder build/runs/ac_trim).
