"""Layout of tail_dac"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
import draw_cmp_front as front  # noqa: E402
import draw_strongarm as latch  # noqa: E402
from draw_strongarm import PIECE_GAP, Mirror, Piece, Row  # noqa: E402
from kit_layout import METAL, rect  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "tail_dac"
VDD_NETS = ("VDD", "VDD", "VDD")

# unit array, six rows of 13 units and a ring of dummies
ARRAY_ROWS = 6
ARRAY_COLUMNS = 13
OFFSET_UNITS = 15
BITS = 6
TIE_EVERY = 2

# devices narrower than SHORT um take a lower bottom bar
SHORT = 0.4
SHORT_BOTTOM_METAL = (-0.75, -0.45)
SHORT_BOTTOM_Y = -0.60
SHORT_BAR_HEIGHT = 0.26

# widest row of the other devices, about the array's width, and the finger pitch used to plan it
ROW_LIMIT = 88.0
FINGER_SPACE = 0.5


# netlist

def read_block(netlist):
    """Ports, MOS devices and kit cells of tail_dac."""
    pdk = Path(os.environ["PDK_ROOT"])
    port_orders = latch.read_port_orders((pdk / latch.STDCELL_SPICE).read_text())
    return read_text(Path(netlist).read_text(), port_orders)


def read_text(text, port_orders):
    text, instances = latch.split_standard_cells(text, CELL, port_orders)
    ports, devices = cell_netlist.read_subcircuit(text, CELL)
    for device in devices:
        if device.bulk != ("VDD" if device.pmos else "VSS"):
            raise RuntimeError(f"{device.name} has its bulk on {device.bulk}")
    return ports, devices, instances


def plan(devices, instances):
    """The unit sources and cascodes by weight, each bit's switches and inverter, and the rest.

    Returns {"units": {label: (source, cascode)}, "bits": [(inverter, steer, dump)], "gate": net,
    "cascode_gate": net, "other": [devices]}, with label "offset" or the bit number.
    """
    pmos = [device for device in devices if device.pmos]
    units = {}
    bits = []
    for inverter in instances:
        if not inverter.master.startswith("sg13g2_inv"):
            raise RuntimeError(f"{inverter.name} is a {inverter.master}, not an inverter")
        code, code_bar = inverter.pins["A"], inverter.pins["Y"]
        steer = front.one([device for device in pmos if device.gate == code_bar], f"switches gated by {code_bar}")
        dump = front.one([device for device in pmos if device.gate == code], f"switches gated by {code}")
        if steer.source != dump.source:
            raise RuntimeError(f"{steer.name} and {dump.name} do not share a source")
        cascode = front.one([device for device in pmos if device.drain == steer.source], f"cascodes into {steer.source}")
        source = front.one([device for device in pmos if device.drain == cascode.source], f"sources into {cascode.source}")
        weight = math.log2(source.ng)
        if weight != int(weight) or int(weight) in units:
            raise RuntimeError(f"{source.name} has {source.ng} units, which is no bit of its own")
        units[int(weight)] = (source, cascode)
        bits.append((inverter, steer, dump))
    if sorted(units) != list(range(BITS)):
        raise RuntimeError(f"the bits found weigh {sorted(units)}")

    # the offset shares the bits' gate lines and has no switch
    source, cascode = units[0]
    gate, cascode_gate = source.gate, cascode.gate
    used = {device.name for pair in units.values() for device in pair}
    offsets = [device for device in pmos if device.gate == cascode_gate and device.name not in used
               and device.drain != device.gate]
    offset_cascode = front.one(offsets, f"cascodes gated by {cascode_gate} outside the bits")
    offset_source = front.one([device for device in pmos if device.drain == offset_cascode.source],
                              f"sources into {offset_cascode.source}")
    if offset_source.ng != OFFSET_UNITS:
        raise RuntimeError(f"the offset has {offset_source.ng} units, not {OFFSET_UNITS}")
    units["offset"] = (offset_source, offset_cascode)

    # one unit size for every source and every cascode
    for label, (source, cascode) in units.items():
        if source.gate != gate or source.source != "VDD" or cascode.gate != cascode_gate:
            raise RuntimeError(f"the units of {label} are not on the common gate lines")
        if cascode.ng != source.ng:
            raise RuntimeError(f"{cascode.name} has {cascode.ng} fingers for {source.ng} units")
        for device, reference in ((source, units[0][0]), (cascode, units[0][1])):
            if (device.finger, device.l) != (reference.finger, reference.l):
                raise RuntimeError(f"{device.name} is not built from the unit of {reference.name}")

    used = {device.name for pair in units.values() for device in pair}
    used |= {device.name for _, steer, dump in bits for device in (steer, dump)}
    other = [device for device in devices if device.name not in used]
    return {"units": units, "bits": bits, "gate": gate, "cascode_gate": cascode_gate, "other": other}


# unit array

def array_labels(rows=ARRAY_ROWS, columns=ARRAY_COLUMNS, offset=OFFSET_UNITS, bits=BITS):
    """Label of every unit in the array, rows bottom first, point-symmetric about the centre.

    Units lie in pairs through the centre, so each weight has its centroid there. Bit 0 has one unit,
    which pairs with the offset's odd one in the middle of the array. The other pairs are dealt out
    from the centre outwards, each to the weight furthest behind its share, so every weight spreads
    over the whole array.
    """
    total = offset + 2 ** bits - 1
    if rows * columns != total or rows % 2:
        raise RuntimeError(f"{rows} rows of {columns} do not hold {total} units in pairs")
    grid = [[None] * columns for _ in range(rows)]
    middle = (rows // 2 - 1, columns // 2)
    grid[middle[0]][middle[1]] = "offset"
    grid[rows - 1 - middle[0]][columns - 1 - middle[1]] = 0

    pairs = {"offset": (offset - 1) // 2}
    pairs.update({bit: 2 ** bit // 2 for bit in range(1, bits)})
    places = [(row, column) for row in range(rows // 2) for column in range(columns) if (row, column) != middle]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    places.sort(key=lambda place: ((place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2, place))
    dealt = {label: 0 for label in pairs}
    count = len(places)
    for index, (row, column) in enumerate(places):
        label = max(pairs, key=lambda name: (pairs[name] * (index + 1) / count - dealt[name], -pairs[name]))
        if dealt[label] >= pairs[label]:
            raise RuntimeError("the pairs were dealt unevenly")
        dealt[label] += 1
        grid[row][column] = label
        grid[rows - 1 - row][columns - 1 - column] = label
    return grid


def array_rows(parts, grid):
    """Unit rows with a dummy row below and above, each unit's cascode to its right, a dummy at each end."""
    source, cascode = parts["units"][0]
    rows = []
    dummy = [Piece(cascode, 1, nets=VDD_NETS)]
    for _ in range(len(grid[0])):
        dummy += [Piece(source, 1, nets=VDD_NETS), Piece(cascode, 1, nets=VDD_NETS)]
    dummy.append(Piece(source, 1, nets=VDD_NETS))
    rows.append(Row("array_dummy", dummy, well=True))
    for index, labels in enumerate(grid):
        # well ties between every two rows of units, symmetric about the middle (LU.a, 20 um)
        if index and index % TIE_EVERY == 0:
            rows.append(Row("ntap", well=True, tie=True))
        pieces = [Piece(cascode, 1, nets=VDD_NETS)]
        for label in labels:
            unit_source, unit_cascode = parts["units"][label]
            pieces += [Piece(unit_source, 1), Piece(unit_cascode, 1)]
        pieces.append(Piece(source, 1, nets=VDD_NETS))
        rows.append(Row(f"array_{index}", pieces, well=True))
    rows.append(Row("array_dummy", list(dummy), well=True))
    return rows


# other devices

class ShortPiece(Piece):
    """A device narrower than SHORT, with its bottom bar lower, its drain bar thinner and its drain pad taller.

    On a 0.3 um device the standard gate and bottom pads would lie 0.2 um from the drain bar (M2.b
    asks for 0.21 um), and the drain's Metal1 pad would stay under the 0.09 um2 of M1.d.
    """

    def draw(self, cell, library_cells):
        saved = latch.BOTTOM_METAL, latch.BOTTOM_Y, latch.BAR_HEIGHT
        latch.BOTTOM_METAL, latch.BOTTOM_Y, latch.BAR_HEIGHT = SHORT_BOTTOM_METAL, SHORT_BOTTOM_Y, SHORT_BAR_HEIGHT
        try:
            super().draw(cell, library_cells)
        finally:
            latch.BOTTOM_METAL, latch.BOTTOM_Y, latch.BAR_HEIGHT = saved
        middle = self.y + self.height / 2
        for index, net in enumerate(self.stripe_nets):
            if net == self.drain:
                x = self.stripe_x(index)
                rect(cell, METAL[1], x - 0.145, middle - 0.2, x + 0.145, middle + 0.2)


def piece(device, fingers):
    return (ShortPiece if device.finger < SHORT else Piece)(device, fingers)


def pieces_of(device, limit=ROW_LIMIT):
    """A device as the fewest pieces of nearly equal fingers that each fit within LIMIT."""
    count = math.ceil(device.ng * (device.l + FINGER_SPACE) / (limit - 1.0))
    fingers = [device.ng // count + (1 if index < device.ng % count else 0) for index in range(count)]
    return [piece(device, one) for one in fingers]


def packed_rows(name, devices, well, limit=ROW_LIMIT):
    """Pieces of DEVICES in netlist order, as many to a row as fit within LIMIT."""
    rows = []
    width = limit
    for device in devices:
        for one in pieces_of(device, limit):
            estimate = one.fingers * (device.l + FINGER_SPACE) + 1.0
            if width + PIECE_GAP + estimate > limit:
                rows.append(Row(f"{name}_{len(rows)}", [], well=well))
                width = -PIECE_GAP
            rows[-1].pieces.append(one)
            width += PIECE_GAP + estimate
    return rows


def floorplan(parts):
    other = parts["other"]
    nmos = packed_rows("nmos", [device for device in other if not device.pmos], False)
    pmos = packed_rows("pmos", [device for device in other if device.pmos], True)
    switches = [piece(device, device.ng) for _, steer, dump in parts["bits"] for device in (steer, dump)]
    logic = front.Logic([inverter for inverter, _, _ in parts["bits"]])

    # a tie row between every two rows of the other devices, to keep each within reach of its ties
    rows = [Row("ptap", tie=True)]
    for row in nmos:
        rows += [row, Row("ptap", tie=True)]
    rows.append(Row("ntap", well=True, tie=True))
    for row in pmos:
        rows += [row, Row("ntap", well=True, tie=True)]
    rows += array_rows(parts, array_labels())
    rows += [Row("ntap", well=True, tie=True), Row("switches", switches, well=True),
             Row("logic", [logic], well=True), Row("ptap", tie=True)]
    return rows


def build(netlist, out):
    ports, devices, instances = read_block(netlist)
    print(f"read {len(devices)} devices and {len(instances)} kit cells of {CELL} from {netlist}", flush=True)
    parts = plan(devices, instances)
    for row in array_labels():
        print("array row: " + " ".join("O" if label == "offset" else str(label) for label in row), flush=True)
    front.draw(floorplan(parts), ports, Mirror([]), out, CELL, spine_order=[], joins={}, beside_logic=[])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / f"{CELL}.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


if __name__ == "__main__":
    main()
