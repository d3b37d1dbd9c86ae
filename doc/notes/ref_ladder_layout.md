# Drawn ref_ladder

scripts/draw_ref_ladder.py reads cells/ref_ladder.sp, traces the rppd string from VREF through the taps
to the foot switch, and places every unit, capacitor and tie from the kit's PCells, so `make layout`
redraws the block after a change of units or capacitors. The floorplan helpers (string tracing, the
common-centroid order and the channel tracks) are in scripts/ladder_plan.py.

The calibrated cutoff follows (VTP-VTN)/(VIP-VIN) one to one, so the 12 tap units between VTP and VTN
form one matched row. Their segments are A (VTP to VIP, 4 units), B (VIP to VCM, 2), C (VCM to VIN, 2)
and D (VIN to VTN, 4). The row reads A D B C A D D A C B D A, which is its own mirror image, so every
segment has its centroid at the row's centre and a linear gradient cancels in the ratio. Two dummy units
with both heads on VSS close the row at each end, and full rows of units lie above and below it, so all
12 units have the same neighbours. Every unit is the same PCell in the same orientation. The current runs
up through half of them and down through the other half, and each unit has the same Metal1 stub and
3 by 3 Via1 array at both heads.

| Part | Contents |
|---|---|
| upper row | bottom segment XRE12 to XRE27, right to left, ending at the foot switch |
| upper channel | four Metal2 tracks that join the inner nodes of the segments |
| matched row | two dummies, the 12 tap units in common centroid, two dummies |
| lower channel | three Metal2 tracks for the taps and the inner nodes, with the links to the lower row |
| lower row | top segment XRTOP to XRT4, then XRE1 to XRE11 |
| foot | XMF above the upper row at the left, drain to the last unit, source to the tie ring |
| ties | a ptap1 ring around the array, taken up to Metal5 at both columns |
| capacitors | XCTP left and XCTN right of the array, XCIP, XCCM and XCIN in a row below |
| bus | five Metal4 tracks between the capacitor rows, one a tap, each with a TopVia1 to its top plate |

The units of the top and bottom segments are joined head to head in Metal1, so only the matched row uses
tracks. Each tap leaves the lower channel by a Metal3 drop to its bus track. VTP and VTN leave at their
matched units, so the wire from the lower row to the matched row lies outside the ratio. The bottom
plates are joined in Metal5, and 3 um straps join the upper plates to the tie columns. Every port is
labelled in the top cell: the taps on their bus tracks, VREF on the first unit's head, EN on the gate
bar, VSS on the tie column, and ENB and VDD, which have no device in the block, on Metal2 stubs.

doc/ref_ladder_layout.png is drawn by `scripts/layout_png.py --gds build/gds/ref_ladder.gds --out
doc/ref_ladder_layout.png` from the GDS of `make layout`. The block is 127.2 um by 101.4 um, and most of
it is the 7684 um2 of MIM of the five capacitors.

## Sign-off

signoff/ref_ladder.toml holds the five corners of the specification and one row on the block alone.
benches/ref_ladder_taps.sp feeds VREF = 1.0 V through rvref (1 kOhm unless a corner or `--at` sets it),
enables the foot switch and prints V_thr, V_in, VCM and the error of V_thr/V_in against 3. In the IP
ref_buffer drives the top of the string with no source resistance (doc/notes/vcm_source_resistance.md),
so `--at rvref=0` gives the IP's tap voltages, and the default 1 kOhm places VCM near 0.655 V. The ratio
does not depend on it. The [[cell]] asks for `parasitics = "rc"`, so the
extracted netlist holds the wiring resistance that the string current flows through.

| Row | Limit | Statistic |
|---|---|---|
| tap_ratio | -1.2% to 1.2% | mean and 3 sigma of 30 mismatch samples, at each of the five corners |

The limit comes from the 3-sigma cutoff budget of 3.9% in the design review. The cell's Gm takes 3.45%
of it (a cell sigma of 0.5%, 2.3 times in the cutoff), and the comparator offset 0.79% (0.67 mV sigma
against 252 mV). The MIM ratios of C_R against the filter's capacitors add well under 0.1%. That leaves
1.64% in quadrature, of which the ladder is held to 1.2%.

`signoff run -j 1 signoff/ref_ladder.toml` ended in SIGNOFF PASS (build/signoff/ref_ladder):

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck |
| lvs | 50 devices and 10 ports match (the four dummies are dropped as shorted) |
| pex | 168 fF and 272 resistors of wiring |
| tap_ratio | 3 sigma values from -1.04% to 0.95%, worst -1.04% at slow_hot |

That run is of the top segment of five 3.45 um units, trimmed for ref_buffer. With the earlier top
segment, trimmed for 1 kOhm at VREF, the same run read 164 fF of wiring and 3 sigma values from -0.82%
to 1.05%. The extracted netlist numbers its devices anew after such a change, so the 30 samples are
other draws. Their sigma is now 0.32% to 0.33% over the corners (a sixth of the distance between the two 3 sigma values).

On the schematic the sigma was 0.36% at typ, 3 sigma from -1.08% to 1.05% (`signoff sim
signoff/ref_ladder.toml taps --schematic --corner typ --samples 30`, earlier top segment), and the
schematic and the extracted netlist draw different samples too. Almost all of it is the kit's rppd
mismatch of 2 um by 2 um units, which the layout can not reduce. Without mismatch the ratio is exact on
the schematic and 0.036% to 0.043% high on the extracted netlist over the corners (`signoff sim
signoff/ref_ladder.toml taps --samples 0 --at rvref=0`), which is the difference in track length between
the segments. The same run puts V_thr at 253.9 mV at typ against 252.8 mV on the schematic, because each
matched unit carries its two Via1 arrays and stubs, and VCM at 0.7012 V against 0.7011 V.

## The salicide blocks of neighbouring units were too close

The first KLayout DRC run (`signoff run -j 2 signoff/ref_ladder.toml --only drc,lvs`) gave 45 Sal.b
errors. The rppd PCell draws its SalBlock 0.2 um beyond the poly on both sides, so at the 2.5 um slot
pitch the blocks of neighbouring units were 0.1 um apart. The script now bridges the gap between
neighbours with SalBlock over the length of the shorter body, as it does with pSD and EXTBlock over
each row. The pitch was kept, so the array still fits between the upper capacitors.

## The Metal5 shield needed slits

The same run gave one Slt.c.M5 error. The array was first covered by a Metal5 plane that joined the
plates of XCTP and XCTN, 53 um by 38 um, and Metal5 wider than 30 um needs slits. The plane was replaced
by two 3 um straps on each side, from the upper plates to the tie columns. The next run had no DRC error,
and LVS matched in both.
