# Drawn strongarm

scripts/draw_strongarm.py reads cells/strongarm.sp, finds each device and kit cell by its part in
the latch, and draws the block with the kit's PCells and standard cells. `make layout` writes
build/gds/strongarm.gds. Each matched pair is a cross-coupled quad over two rows. Every row is the
mirror image of itself with the nets of each pair exchanged (INP and INN, X1 and X2, O1 and O2),
so both halves of the latch see the same devices, wires and neighbours. The floorplan runs from
VSS upwards:

| Rows | Contents |
|---|---|
| ptap | substrate ties over the full width |
| tail | XMT on the axis |
| pair_a, pair_b | XM1 and XM2, one finger a piece: XM1 left and XM2 right in row a, the opposite in row b, the right pieces mirrored, a one-finger dummy at both ends of each row |
| latch_n_a, latch_n_b | XM3 and XM4 the same way |
| ptap, ntap | ties below the well |
| precharge | XMR3, XMR1, then XMR2 and XMR4 mirrored |
| latch_p_a, latch_p_b | XM5 and XM6 as a quad, dummies on VDD |
| logic | XIS, XNS, XBCK, XNR and XIR from the kit's sg13g2_stdcell.gds, turned so that VDD is at the bottom, XNR and XIR mirrored |

The dummies have gate, source and drain on the supply of their row. Each device of a quad then
has its centroid on the axis, one finger of each current direction and a dummy or a finger of its
partner on either side.

Each row has Metal4 tracks fed by Metal3 drops, and Metal5 spines join the tracks over the rows.
A net of a pair has a spine on each side of the axis. Its terminals left of the axis reach its
left spine, and those right of it reach its right spine. The two spines of a net are joined once,
on a track whose twin has the same length. The joins lie above every terminal and track of their
row, nested between two supply tracks: X1, X2 inside INP, INN in pair_b, and O1, O2 in latch_n_b.
Spines of the two nets of a pair never run side by side. The logic row keeps its tracks below the
pins, the O1 and O2 tracks lowest, so that their spines stop before they reach the clock buffer,
which is not symmetric. S, R, OUT and OUTB are wired inside the logic row on Metal2 and Metal3.
Every port is labelled on its lowest Metal4 track.

doc/strongarm_layout.png is drawn by `scripts/layout_png.py --gds build/gds/strongarm.gds --out
doc/strongarm_layout.png --width 480 --height 1300`.

## Sign-off

`signoff run signoff/strongarm.toml` runs KLayout's DRC, Magic's extraction (capacitance only),
netgen's LVS and the decision_time row on the extracted block at the five corners of the
specification. The last run ended in SIGNOFF PASS after 74 s on two cores.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 27 devices and 6 ports match |
| Size | 18.8 um by 56.0 um, 1052.8 um2 |
| Wiring | 114.7 fF |

No device was added to cells/strongarm.sp. The dummies are shorted devices, which LVS leaves out.

### The bench

benches/strongarm_latch.sp drives each input through the kit's rppd of cmp_front's second-stage
load (2 um by 77 um, about 10 kOhm) and 20 fF of wire, at 0.95 V. That is cmp_front's output
common mode at typ just before the strobe, and it lies between 0.92 and 0.98 V over the five
corners (a copy of benches/comparator.sp that prints it, schematic, not committed). Between 0.90
and 1.00 V the decision time at typ moved by 3 ps (schematic). The strobe
comes from a source with 100 ps edges through a kit sg13g2_buf_4, high in the second half of each
31.25 ns period. OUT is loaded with 20 fF and a kit inverter. The first period sets OUT low, and
+1 mV, -1 mV, +10 mV and -10 mV then flip it in turn. If any decision goes the wrong way, the deck
prints no figure and the run fails.

A decision is timed from CLK rising to the last crossing of OUT through VDD/2 before the strobe
ends. OUT falls as soon as O2 and O1 drop together below the inverters' threshold, before the
latch has regenerated, and it rises only once the losing node O2 is back up. The positive
decision is therefore the slower one, and after a positive decision OUT glitches low on the next
positive one. cal_sar samples OUT at the edge that ends the strobe, so only the last crossing
counts.

### The limit

cal_sar's constraints give cmp 5 ns after the falling clock edge that opens the strobe
(logic/flow/constraint.sdc). cmp_clk reaches CLK through cal_sar's falling-edge flop and AND gate,
about 0.43 ns and 0.25 ns in the kit's slow Liberty at 1.08 V and 125 C. 1 ns is set aside for
that path and the wire, which leaves 4 ns from CLK to OUT.

### Figures

From the run above, extracted block, 1 mV:

| Corner | t_decide_ns | t_neg_ns | tau_ps | t_reset_ns | kick_mv | energy_fj |
|---|---|---|---|---|---|---|
| typ | 1.675 | 0.936 | 138 | 0.535 | 233 | 496 |
| slow_hot | 2.416 | 1.376 | 204 | 0.731 | 208 | 439 |
| slow_cold | 1.992 | 1.434 | 184 | 0.660 | 210 | 394 |
| fast_cold | 1.089 | 0.640 | 93 | 0.354 | 252 | 621 |
| fast_hot | 1.736 | 0.873 | 124 | 0.490 | 238 | 521 |

tau_ps is the regeneration time constant from the 1 mV and 10 mV decisions. t_reset_ns is the
time from CLK falling until O2 is back at 90% of VDD. kick_mv is the dip of INP below its level
during the decision, and energy_fj the supply energy of one decision and its reset, the block's
clock buffer included. The same deck on the schematic (`signoff sim signoff/strongarm.toml latch
--schematic --samples 0`, five corners) gave t_decide_ns from 0.858 (fast_cold) to 1.871
(slow_hot) and tau_ps from 53 to 139. The extracted wiring on X1, X2, O1 and O2 makes the
regeneration up to twice as slow.

`python3 scripts/wiring_caps.py build/signoff/strongarm/netlists/strongarm.spice X1:X2 O1:O2
INP:INN` on the run's netlist:

| Nets | Left | Right | Between |
|---|---|---|---|
| X1, X2 | 20.883 fF | 20.881 fF | 1.998 fF |
| O1, O2 | 23.246 fF | 23.247 fF | 3.815 fF |
| INP, INN | 10.061 fF | 10.064 fF | 0.405 fF |

`signoff sim signoff/strongarm.toml latch --samples 0 --at small=0.3m,0.1m` on the extracted block
resolved 0.3 mV of either sign at all five corners (t_decide_ns up to 3.073 at slow_hot). With
0.1 mV, the positive decision after the -10 mV one went the wrong way at every corner. The drawn
latch therefore favours a low OUT by 0.1 to 0.3 mV at its input. On the schematic the deck
resolved 0.1 mV at typ, fast_hot and slow_hot (at 0.92 V common mode). Mismatch was not simulated.

## DRC: Metal2 pads on the kit cells' pins

The first KLayout DRC run gave 6 M2.d errors (Metal2 area under 0.144 um2). The via stacks on the
kit cells' pins had 0.29 um Metal2 pads. They are 0.4 um now.

LVS matched on the first extraction.

## The extracted latch decided the wrong way

These drawings were checked with `signoff extract signoff/strongarm.toml strongarm` and `signoff
sim signoff/strongarm.toml latch --samples 0` at the five corners, and none was committed. Each
fix keeps the one before it.

1. Each pair in one row as dummy, A, B, B, A, dummy, the right half the plain mirror image, one
   spine a net. X1 sat at the ends of the rows and X2 in the middle, so the two were wired
   differently: X1 10.66 fF against X2 10.98 fF, O1 16.27 fF against O2 14.20 fF, INP 5.19 fF
   against INN 4.10 fF. The pairs became cross-coupled quads, whose rows are the mirror images of
   themselves with the nets exchanged, with a spine on each side of the axis.
2. The two spines of each pair then ran side by side over the whole block, which put 8.9 fF
   between O1 and O2 and 7.6 fF between X1 and X2. At fast_hot the +1 mV decision after the -10 mV
   one went the wrong way. With the O and X wiring halved in the netlist, it went the right way. A
   spine is now never placed beside its twin.
3. A single spine a net, with twin tracks alternating in order from row to row, left 0.4 to
   0.6 fF between the twins. The +1 mV decision went the wrong way at all five corners. The
   spines on both sides stayed.
4. The joins lay within the tracks of their row, where drops crossed under one join and not under
   its twin, and X1, X2 were the outer pair of the nest. X1 carried 0.22 fF more than X2, and
   +1 mV went the wrong way at all five corners. With the joins above every track of the row,
   0.12 fF remained, and with X1, X2 innermost, 0.002 fF.
5. O1 had 0.085 fF more to CLKI than O2, where its spine passed over the output of the clock
   buffer, and +0.3 mV went the wrong way at all five corners. The logic row's O1 and O2 tracks now lie lowest, and the tracks of nets that are not
   paired are made symmetric about the axis. 0.023 fF remains, and 0.3 mV resolves at every
   corner.

A 0.2 fF difference between X1 and X2 moved the latch's trip point by more than 1 mV, so you
should run scripts/wiring_caps.py after every change to the drawing.

## Shared drawing code

scripts/kit_layout.py holds the kit's layers, the grid, the rectangle and square helpers and the PCell
writer of the MOS devices, and scripts/draw_gm_cell.py, scripts/draw_strongarm.py and
scripts/draw_ref_ladder.py draw with it. After the change the three GDS files held the same cells,
polygons, references and labels as before, and the merged gm_cell extraction was byte for byte the same.
The class that draws a device with its gate and source-drain bars is still repeated in draw_gm_cell.py and
draw_strongarm.py, and ref_ladder keeps its own PCell writer, which also draws rppd and cap_cmim.
