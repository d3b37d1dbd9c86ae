# Drawn cmp_front

scripts/draw_cmp_front.py reads cells/cmp_front.sp, finds every device, resistor, capacitor and kit
cell by its part in the comparator, and draws the block with the kit's PCells and standard cells.
`make layout` writes build/gds/cmp_front.gds. The P side (GP, TOPP, VTP, REP_OUTP, A1N, INP) lies left
of the axis and the N side right of it, and every row is the mirror image of itself with the nets of
each pair exchanged. The script takes strongarm's device pieces, Metal4 tracks, Metal3 drops and kit
cell reader from scripts/draw_strongarm.py, so the routing follows doc/notes/strongarm_layout.md. The
floorplan runs from VSS upwards:

| Rows | Contents |
|---|---|
| ptap | substrate ties over the full width |
| loads2 | XRMP left and XRMN right, two 2 um by 38.5 um rppd units each in series, mirrored, a dummy unit at each end |
| tail_resistors | XRT (two 1 um by 15 um units) and XRT2 (two 1 um by 10 um units) |
| loads1 | XRLN and XRLP the same way as loads2, six 2 um by 35 um units each |
| ptap | ties |
| tail | XMT and XMT2, one finger a piece, XMT outermost, the right pieces mirrored |
| pair1_a, pair1_b | XMP1 and XMP2 in quads: dummy, A, B, B, A, dummy, two fingers a piece, A and B exchanged in row b |
| ptap | ties |
| pair2_a, pair2_b | XMQ2 and XMQ1 in quads, one finger a piece |
| nsw | XNBP, XNTP, XENP, XNRP and XDNP, then the N side's five as their mirror image |
| ptap, ntap | ties below the well |
| psw | the PMOS switches and dummies the same way |
| logic | the 12 kit cells from sg13g2_stdcell.gds in netlist order, turned so that VDD is at the bottom |
| ptap | ties |
| caps | XCP left and XCN right, mirror images, with their terminals at the inner lower corners |

Each switch has its dummy beside it, so a switch and its dummy see the same gate track. The quad
dummies and the resistor dummies are tied to VSS, and LVS leaves them out as shorted devices. No device
was added to cells/cmp_front.sp.

Every rppd is drawn as an even number of equal units in series, joined head to head in Metal1, so both
of its ends lie on top heads and the 210 um loads fit under the rest of the block. The tracks of the
resistor rows lie above the top heads, and loads1 lies next to the tail row, so the spines of A1N and A1P
start just below the preamplifier. LVS merges the
series units. Each inner link adds the kit's end resistance twice (35 ohm um over the width), which
raises the first-stage loads by 0.6%, the second-stage loads by 0.35% and the tail resistors by 0.9%
(XRT) and 1.3% (XRT2) in the extracted netlist.

A net that joins rows has a vertical Metal5 spine on each side of the axis. A pair whose nets stay on
their own sides (TOPP and TOPN) has one spine a net. A pair that crosses the axis in the quads (GP, A1N,
INP) has two a net, joined once above the other tracks of pair1_b (A1N, GP) or pair2_b (INP). The common
nets (SRC, PEN, SRC2, TAIL, TAIL2) take the innermost spines, so the first spines of every pair lie
several um apart. The spines of GP and TOPP pass beside the kit cells, not over them, because the cells'
nets differ from one side to the other. The top plates (GP, GN) are strapped out on TopMetal1 and taken
down through TopVia1, and the bottom plates (TOPP, TOPN) through a Metal5 tab. Every port is labelled on
its lowest Metal4 track.

doc/cmp_front_layout.png is drawn by `scripts/layout_png.py --gds build/gds/cmp_front.gds --out
doc/cmp_front_layout.png --width 480 --height 1000`.

## Sign-off

`signoff run -j 2 signoff/cmp_front.toml` runs KLayout's DRC, Magic's extraction (capacitance only for
cmp_front and strongarm, with wiring resistance for ref_ladder), netgen's LVS and the rows on the
comparator bench (benches/comparator.sp) with the extracted cmp_front, strongarm and ref_ladder at the
five corners of the specification. It ended in SIGNOFF PASS after 201 s on two cores, with 340 s of user
and 3 s of system time, and the planted fault tests/faults/cmp_load_links.patch was caught by LVS.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 78 devices and 11 ports match |
| Size | 115.3 um by 241.9 um, 27,889 um2, of which the two capacitors take 5,408 um2 of MIM |
| Wiring | 822.4 fF |

| Corner | offset_abs_mv | memory_mv | offset_abs_mv, schematic |
|---|---|---|---|
| typ | 0.324 | 0.010 | 0.067 |
| slow_hot | 0.568 | 0.0405 | 0.2735 |
| slow_cold | 0.2895 | 0.0445 | 0.1315 |
| fast_cold | 0.070 | 0.0095 | 0.1085 |
| fast_hot | 0.239 | 0.010 | 0.060 |

The rows hold the offset to 1 mV and the memory to 0.3 mV, the limits of comparator_systematic_offset
and comparator_memory in the whole-circuit configuration. The last column is the same bench with every
block as its schematic (`signoff sim signoff/cmp_front.toml comparator --schematic --samples 0`).

`python3 scripts/wiring_caps.py build/signoff/cmp_front/netlists/cmp_front.spice GP:GN TOPP:TOPN
A1N:A1P INP:INN REP_OUTP:REP_OUTN VTP:VTN` on the run's netlist:

| Nets | Left | Right | Between |
|---|---|---|---|
| GP, GN | 74.660 fF | 74.755 fF | 15.147 fF |
| TOPP, TOPN | 56.103 fF | 56.107 fF | 2.699 fF |
| A1N, A1P | 46.211 fF | 46.268 fF | 6.909 fF |
| INP, INN | 40.175 fF | 40.173 fF | 9.309 fF |
| REP_OUTP, REP_OUTN | 6.987 fF | 6.986 fF | 1.077 fF |
| VTP, VTN | 5.982 fF | 5.979 fF | 0.000 fF |

## In the whole circuit

signoff/majolica.toml gives cmp_front its layout, so every whole-circuit bench and the comparator's 30
mismatch samples simulate the extraction. With it, `signoff sim signoff/majolica.toml ac --corner typ
--samples 0` calibrated to code 20 with a cutoff of 38.376 MHz, 1.783% of group-delay deviation and
20.49 nV/rtHz, the same as with the schematic. `signoff sim signoff/majolica.toml comparator --corner
typ,fast_hot --samples 0` gave an offset of 0.324 mV and a memory of 0.010 mV at typ, and 0.239 mV and
0.010 mV at fast_hot, against 1 mV and 0.3 mV. The mismatch samples were not run.

The extraction makes the comparator bench slower. In that run one comparator search took about 61 s of
CPU, against about 50 s with the schematic in doc/notes/ci_time.md, and the bench in signoff/cmp_front.toml
took 29 s at typ with every block as its schematic and 52 s with cmp_front and strongarm extracted. The
ac run took 140 s, no more than before.

## The extracted offset was several times the schematic's

The first drawing placed the spines of GP and TOPP over the kit cells, and the bench read 0.321 mV at
typ with the extracted cmp_front and strongarm (0.067 mV on the schematic). The next one took those spines
beside the kit cells but put the spines of A1N and A1P 0.5 um either side of the axis, and read 0.419 mV
with the extracted cmp_front and the schematic strongarm. The mirrored nets differed by at most 0.1 fF
to any one net, which moves the gates by a few microvolts. The cause was found by removing groups of
capacitors from that extraction, at typ, in scratch configurations that were not committed:

| Extracted netlist | offset_abs_mv |
|---|---|
| as extracted | 0.419 |
| couplings between nets removed, capacitance to VSS kept | 0.165 |
| every capacitor on GP and GN removed | 0.341 |
| every capacitor on TOPP and TOPN removed | 0.419 |
| every capacitor on A1N and A1P removed | 0.145 |
| every capacitor on INP and INN removed | 0.302 |
| A1N to A1P removed | 0.400 |
| A1N and A1P to other nets removed, to VSS and to each other kept | 0.243 |

So the offset follows the wiring load on the first stage's outputs rather than a difference between
the sides, presumably because the loaded stage settles less between the enable and the strobe. The
common nets now take the innermost spines, which took A1N to A1P from 19.2 fF to 9.4 fF and the offset
at typ to 0.360 mV with the schematic strongarm. The resistor units then had their ends on the bottom
heads and loads1 was the lowest row, so each of A1N and A1P still carried two spines of 140 um. With
the ends on the top heads and loads1 moved up to the tail row, A1N came down from 69.2 fF to 46.2 fF and
the offset at typ to 0.321 mV (schematic strongarm) and 0.324 mV (every block extracted).

Magic gives the diffusion of each shorted dummy's net to one device, which it picks by its own order, so
TOPP's 12 um2 went first to a PMOS and TOPN's to an NMOS. Moving it to the matching PMOS changed the
offset at typ by 0.02 mV, so the netlist is used as extracted.
