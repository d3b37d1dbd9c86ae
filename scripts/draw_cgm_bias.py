"""Layout of cgm_bias"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
import draw_cmp_front as front  # noqa: E402
import draw_tail_dac as dac  # noqa: E402
from draw_strongarm import PAD, VIA_SIZE, Mirror, Piece, Row  # noqa: E402
from kit_layout import METAL, VIA, snap, square  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "cgm_bias"
VSS_NETS = ("VSS", "VSS", "VSS")

# EN innermost and KICK outermost, three spines apart, because EN's edge coupled into KICK lifts
# KICK above VDD while only the weak XMP2 holds it
SPINE_ORDER = ["EN", "VBN", "IREF", "VBP", "KICK"]

# the kit's rppd PCell with bends: body from y = 0, heads below it, in um
RESISTOR_MARGIN = 0.20
RESISTOR_BELOW = 0.61
RESISTOR_ABOVE = 0.20
HEAD_Y = -0.28


# netlist

def read_text(text):
    ports, devices, passives = cell_netlist.read_elements(text, CELL)
    for device in devices:
        if device.bulk != ("VDD" if device.pmos else "VSS"):
            raise RuntimeError(f"{device.name} has its bulk on {device.bulk}")
    for passive in passives:
        if passive.model != "rppd" or passive.nodes[2] != "VSS":
            raise RuntimeError(f"{passive.name} is not an rppd on VSS")
    return ports, devices, passives


def plan(devices, passives):
    """The core pair (unit diode first), its resistor, and the other devices in netlist order."""
    nmos = [device for device in devices if not device.pmos]
    resistor = front.one(passives, "resistors")
    diodes = [device for device in nmos if device.drain == device.gate and device.source == "VSS"]
    pairs = []
    for unit in diodes:
        scaled = [device for device in nmos if device.gate == unit.gate and device is not unit
                  and device.source in resistor.ends and device.source != "VSS"]
        pairs += [(unit, device) for device in scaled]
    unit, scaled = front.one(pairs, "diodes that mirror into a degenerated device")
    if (unit.finger, unit.l) != (scaled.finger, scaled.l):
        raise RuntimeError(f"{unit.name} and {scaled.name} have different fingers")
    if scaled.ng != 4 * unit.ng:
        raise RuntimeError(f"{scaled.name} has {scaled.ng} fingers for {unit.ng} of {unit.name}, not 4:1")
    if "VSS" not in resistor.ends:
        raise RuntimeError(f"{resistor.name} does not return to VSS")
    other = [device for device in devices if device not in (unit, scaled)]
    return {"unit": unit, "scaled": scaled, "resistor": resistor, "other": other}


# resistor

class BentResistor:
    """One rppd as the kit's PCell draws it with its bends, both heads at the bottom for an odd count."""

    kind = "rppd"

    def __init__(self, resistor):
        if resistor.bends % 2 != 1:
            raise RuntimeError(f"{resistor.name} has {resistor.bends} bends; its ends must both lie at the bottom")
        self.resistor = resistor
        self.key = ("rppd", resistor.w, resistor.l, resistor.bends)
        self.x = 0.0
        self.y = 0.0
        self.terminals = []

    def measure(self, shapes):
        body_width, body_height, _ = shapes[self.key]
        self.body_width = body_width
        self.width = snap(body_width + 2 * RESISTOR_MARGIN)
        self.height = snap(body_height + RESISTOR_BELOW + RESISTOR_ABOVE)

    def draw(self, cell, library_cells):
        x0 = snap(self.x + RESISTOR_MARGIN)
        y0 = snap(self.y + RESISTOR_BELOW)
        cell.add(gdstk.Reference(library_cells[self.key], (x0, y0)))

        # heads up to Metal3, first end on the left
        self.terminals = []
        width = self.resistor.w
        for x, net in ((x0 + width / 2, self.resistor.ends[0]), (x0 + self.body_width - width / 2, self.resistor.ends[1])):
            x = snap(x)
            y = snap(y0 + HEAD_Y)
            square(cell, VIA[1], x, y, VIA_SIZE)
            square(cell, METAL[2], x, y, PAD)
            square(cell, VIA[2], x, y, VIA_SIZE)
            square(cell, METAL[3], x, y, PAD)
            self.terminals.append((x, y, net))


# floorplan

def pair_row(unit, scaled, resistor):
    """The 1:4 pair as dummy, 2 scaled, unit, 2 scaled, dummy, one finger a piece, the resistor beside it."""
    half = scaled.ng // 2
    pieces = [Piece(unit, 1, nets=VSS_NETS)]
    pieces += [Piece(scaled, 1) for _ in range(half)]
    pieces += [Piece(unit, 1) for _ in range(unit.ng)]
    pieces += [Piece(scaled, 1, True) for _ in range(half)]
    pieces += [Piece(unit, 1, True, nets=VSS_NETS), BentResistor(resistor)]
    return Row("pair", pieces)


def floorplan(parts, limit=60.0):
    other = parts["other"]
    nmos = dac.packed_rows("nmos", [device for device in other if not device.pmos], False, limit)
    pmos = dac.packed_rows("pmos", [device for device in other if device.pmos], True, limit)
    rows = [Row("ptap", tie=True), pair_row(parts["unit"], parts["scaled"], parts["resistor"]), Row("ptap", tie=True)]
    for row in nmos:
        rows += [row, Row("ptap", tie=True)]
    rows.append(Row("ntap", well=True, tie=True))
    for row in pmos:
        rows += [row, Row("ntap", well=True, tie=True)]
    return rows


def build(netlist, out):
    ports, devices, passives = read_text(Path(netlist).read_text())
    print(f"read {len(devices)} devices and {len(passives)} resistor of {CELL} from {netlist}", flush=True)
    parts = plan(devices, passives)
    front.draw(floorplan(parts), ports, Mirror([]), out, CELL, spine_order=SPINE_ORDER, joins={}, beside_logic=[])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / f"{CELL}.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


if __name__ == "__main__":
    main()
