"""Layout of strongarm"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
from kit_layout import (CONT, GATPOLY, METAL, NWELL, PIN, PSD, VIA, label_port, make_pcells, rect,  # noqa: E402
                        snap, square, write_layout)

ROOT = Path(__file__).resolve().parents[1]
CELL = "strongarm"

# pins and labels
M1_PIN = (8, 2)
M1_LABEL = (8, 25)

# drawing rules in um
VIA_SIZE = 0.19
PAD = 0.40
M1_VIA_PAD = 0.29
CONT_SIZE = 0.16
CONT_PITCH = 0.36
COLUMN_PITCH = 0.70
DROP_WIDTH = 0.40
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
TRACK_GAP = 0.80
SPINE_WIDTH = 0.40
SPINE_PITCH = 1.00
PIECE_GAP = 0.50
ROW_GAP = 0.60
WELL_GAP = 1.20
LOCAL_WIDTH = 0.20

# gate bar above the active area, bottom bar below it, relative to the active edges
GATE_POLY = (0.10, 0.60)
GATE_METAL = (0.25, 0.55)
GATE_Y = 0.40
BOTTOM_METAL = (-0.55, -0.25)
BOTTOM_Y = -0.40
BAR_HEIGHT = 0.30

# kit standard cells
STDCELL_GDS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
STDCELL_SPICE = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
STDCELL_HEIGHT = 3.78

# via points on the kit cells' pins, in the cell's own coordinates
# The inverter's output takes its via low on the pin, away from the input's via, so that the
# two Metal2 pads keep their spacing.
PIN_VIAS = {
    ("sg13g2_inv_1", "A"): (0.4675, 1.685),
    ("sg13g2_inv_1", "Y"): (0.97, 2.58),
    ("sg13g2_nor2_1", "A"): (0.515, 1.685),
    ("sg13g2_nor2_1", "B"): (1.4125, 1.685),
    ("sg13g2_nor2_1", "Y"): (1.41, 2.70),
    ("sg13g2_buf_4", "A"): (2.925, 1.68),
    ("sg13g2_buf_4", "X"): (0.6625, 1.6825),
}

# vertical Metal5 spines of the nets that join rows, innermost first
SPINE_ORDER = ["CLKI", "TAIL", "INP", "X1", "O1"]

# rows that carry the joins of the spines of mirrored pairs, nested in the order given
JOINS = {"pair_b": ["INP", "X1"], "latch_n_b": ["O1"]}


def via_stack(cell, x, y, lowest, highest, pad=PAD):
    if lowest == 1:
        square(cell, METAL[1], x, y, pad)
    for level in range(lowest, highest):
        square(cell, VIA[level], x, y, VIA_SIZE)
        square(cell, METAL[level + 1], x, y, pad)


# netlist

class Mirror:
    """Pairs of nets that the floorplan places as mirror images, left net first."""

    def __init__(self, pairs):
        self.pairs = list(pairs)

    def of(self, net):
        for left, right in self.pairs:
            if net == left:
                return right
            if net == right:
                return left
        return net

    def side(self, net):
        for left, right in self.pairs:
            if net == left:
                return -1
            if net == right:
                return 1
        return 0


class Instance:
    def __init__(self, name, master, pins):
        self.name = name
        self.master = master
        self.pins = pins


def read_port_orders(text):
    """Port order of every subcircuit in a SPICE library."""
    orders = {}
    for line in cell_netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    return orders


def split_standard_cells(text, name, port_orders):
    """Subcircuit NAME without its kit standard-cell instances, and those instances."""
    kept = []
    instances = []
    inside = False
    for line in cell_netlist.logical_lines(text):
        # ngspice reads a semicolon as the start of a comment
        line = line.split(";", 1)[0].rstrip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and words[-1].startswith("sg13g2_"):
            master = words[-1]
            if master not in port_orders:
                raise cell_netlist.NetlistError(f"{words[0]} places {master}, which the kit does not have")
            nets = words[1:-1]
            if len(nets) != len(port_orders[master]):
                raise cell_netlist.NetlistError(f"{words[0]} has {len(nets)} nets, {master} has {len(port_orders[master])} ports")
            instances.append(Instance(words[0], master, dict(zip(port_orders[master], nets))))
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", instances


def roles(devices, instances, ports):
    """Devices and standard cells by their part in the latch, and the mirrored nets."""
    inputs = ports[:2]
    nmos = [device for device in devices if not device.pmos]
    pmos = [device for device in devices if device.pmos]

    pair = [next(device for device in nmos if device.gate == net) for net in inputs]
    tails = [device for device in nmos if device.drain == pair[0].source and device.source == "VSS"]
    if len(tails) != 1 or pair[0].source != pair[1].source:
        raise RuntimeError("the input pair does not share one tail device")
    tail = tails[0]
    clock = tail.gate
    first = [pair[0].drain, pair[1].drain]

    latch_n = [next(device for device in nmos if device.source == net and device not in pair) for net in first]
    outputs = [device.drain for device in latch_n]
    if latch_n[0].gate != outputs[1] or latch_n[1].gate != outputs[0]:
        raise RuntimeError("the NMOS latch is not cross-coupled")
    latch_p = [next(device for device in pmos if device.drain == net and device.gate != clock) for net in outputs]
    if latch_p[0].gate != outputs[1] or latch_p[1].gate != outputs[0]:
        raise RuntimeError("the PMOS latch is not cross-coupled")
    precharge = [next(device for device in pmos if device.gate == clock and device.drain == net)
                 for net in outputs[:1] + first[:1] + first[1:] + outputs[1:]]

    inverters = [next(one for one in instances if one.master.startswith("sg13g2_inv") and one.pins["A"] == net)
                 for net in outputs]
    middle = [inverter.pins["Y"] for inverter in inverters]
    gates = [next(one for one in instances if one.master.startswith("sg13g2_nor2") and one.pins["A"] == net)
             for net in middle]
    buffers = [one for one in instances if one.master.startswith("sg13g2_buf") and one.pins["X"] == clock]
    if len(buffers) != 1:
        raise RuntimeError(f"no single kit buffer drives {clock}")

    used = {device.name for device in [tail] + pair + latch_n + latch_p + precharge}
    missing = [device.name for device in devices if device.name not in used]
    used_cells = {one.name for one in inverters + gates + buffers}
    missing += [one.name for one in instances if one.name not in used_cells]
    if missing:
        raise RuntimeError(f"devices with no place in the floorplan: {missing}")

    mirror = Mirror([tuple(inputs), tuple(first), tuple(outputs)])
    return {"tail": tail, "pair": pair, "latch_n": latch_n, "latch_p": latch_p, "precharge": precharge,
            "inverters": inverters, "gates": gates, "buffer": buffers[0], "clock": clock}, mirror


# device pieces

class Piece:
    """Fingers of one device drawn as one PCell, gate bar above, bottom bar below, drain on a Metal2 bar."""

    margin = 0.3
    columns_needed = 3

    def __init__(self, device, fingers, mirrored=False, nets=None):
        drain, gate, source = nets or device.nets()
        stripe_nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        if mirrored:
            stripe_nets.reverse()
        self.kind = "pmos" if device.pmos else "nmos"
        self.device = device
        self.finger = device.finger
        self.length = device.l
        self.fingers = fingers
        self.gate = gate
        self.bottom = source
        self.drain = drain
        self.stripe_nets = stripe_nets
        self.mirrored = mirrored
        self.x = 0.0
        self.y = 0.0
        self.terminals = []

    @property
    def key(self):
        return (self.kind, round(self.finger * self.fingers, 4), round(self.length, 4), self.fingers)

    def measure(self, shapes):
        self.active_width, self.height, self.stripes = shapes[self.key]
        self.width = snap(max(self.active_width + 2 * self.margin, self.columns_needed * COLUMN_PITCH))
        self.offset = snap((self.width - self.active_width) / 2)

    def stripe_x(self, index):
        left, right = self.stripes[index]
        return snap(self.x + self.offset + (left + right) / 2)

    def draw(self, cell, library_cells):
        x0 = self.x + self.offset
        y0 = self.y
        top = y0 + self.height
        cell.add(gdstk.Reference(library_cells[self.key], (x0, y0)))
        left = self.x + 0.1
        right = self.x + self.width - 0.1

        # gate bar with contacts
        rect(cell, GATPOLY, left, top + GATE_POLY[0], right, top + GATE_POLY[1])
        rect(cell, METAL[1], left, top + GATE_METAL[0], right, top + GATE_METAL[1])
        count = int((right - left - 0.2 - CONT_SIZE) / CONT_PITCH) + 1
        start = snap((left + right) / 2 - (count - 1) * CONT_PITCH / 2)
        for index in range(count):
            square(cell, CONT, start + index * CONT_PITCH, top + GATE_Y, CONT_SIZE)

        # bottom bar and the stripes that reach it
        rect(cell, METAL[1], left, y0 + BOTTOM_METAL[0], right, y0 + BOTTOM_METAL[1])
        for index, net in enumerate(self.stripe_nets):
            if net == self.bottom:
                stripe_left, stripe_right = self.stripes[index]
                rect(cell, METAL[1], x0 + stripe_left, y0 + BOTTOM_METAL[1], x0 + stripe_right, y0)

        # gate and bottom bars up to Metal3, at opposite ends
        gate_y = snap(top + GATE_Y)
        bottom_y = snap(y0 + BOTTOM_Y)
        near = snap(self.x + 0.35)
        far = snap(self.x + self.width - 0.35)
        if self.mirrored:
            near, far = far, near
        self.terminals = [(near, gate_y, self.gate), (far, bottom_y, self.bottom)]
        for x, y, _ in self.terminals:
            square(cell, VIA[1], x, y, VIA_SIZE)
            square(cell, METAL[2], x, y, PAD)
            square(cell, VIA[2], x, y, VIA_SIZE)
            square(cell, METAL[3], x, y, PAD)

        # drain stripes on a Metal2 bar, up to Metal3 in the middle
        if self.drain == self.bottom:
            return
        middle = snap(y0 + self.height / 2)
        rect(cell, METAL[2], self.x + 0.1, middle - BAR_HEIGHT / 2, self.x + self.width - 0.1, middle + BAR_HEIGHT / 2)
        for index, net in enumerate(self.stripe_nets):
            if net == self.drain:
                x = self.stripe_x(index)
                square(cell, METAL[1], x, middle, M1_VIA_PAD)
                square(cell, VIA[1], x, middle, VIA_SIZE)
        x = snap(self.x + self.width / 2)
        square(cell, VIA[2], x, middle, VIA_SIZE)
        square(cell, METAL[3], x, middle, PAD)
        self.terminals.append((x, middle, self.drain))


# floorplan

class Row:
    def __init__(self, name, pieces=(), well=False, tie=False):
        self.name = name
        self.pieces = list(pieces)
        self.well = well
        self.tie = tie
        self.terminals = []


def matched_rows(name, first, second, dummy_nets, well=False):
    """Two devices of two fingers each as a cross-coupled quad over two rows.

    Each row holds a dummy, one finger of FIRST, one of SECOND and a dummy, the right half the
    mirror image of the left with the two devices exchanged. Both devices then have their centroid
    on the axis, one finger of each current direction and the same neighbours.
    """
    for device in (first, second):
        if device.ng != 2:
            raise RuntimeError(f"{device.name} has {device.ng} fingers; the matched rows take two")
    if (first.w, first.l, first.model) != (second.w, second.l, second.model):
        raise RuntimeError(f"{first.name} and {second.name} differ in size")
    rows = []
    for suffix, (left, right) in (("a", (first, second)), ("b", (second, first))):
        pieces = [Piece(left, 1, nets=dummy_nets), Piece(left, 1), Piece(right, 1, True),
                  Piece(right, 1, True, nets=dummy_nets)]
        rows.append(Row(f"{name}_{suffix}", pieces, well=well))
    return rows


def floorplan(parts):
    tail = parts["tail"]
    outer_o1, inner_x1, inner_x2, outer_o2 = parts["precharge"]
    vss = ("VSS", "VSS", "VSS")
    vdd = ("VDD", "VDD", "VDD")
    precharge = [Piece(outer_o1, outer_o1.ng), Piece(inner_x1, inner_x1.ng),
                 Piece(inner_x2, inner_x2.ng, True), Piece(outer_o2, outer_o2.ng, True)]
    return ([Row("ptap", tie=True), Row("tail", [Piece(tail, tail.ng)])]
            + matched_rows("pair", *parts["pair"], vss)
            + matched_rows("latch_n", *parts["latch_n"], vss)
            + [Row("ptap", tie=True), Row("ntap", well=True, tie=True), Row("precharge", precharge, well=True)]
            + matched_rows("latch_p", *parts["latch_p"], vdd, well=True))


def row_width(row):
    return sum(piece.width for piece in row.pieces) + PIECE_GAP * max(len(row.pieces) - 1, 0)


# routing
# A net of a mirrored pair has a spine on each side. Its terminals left of the axis reach its left
# spine and those right of it its right spine, so every row is its own mirror image with the nets
# of each pair exchanged. The two spines of a net are joined once, on a track as long as its twin's.

FLIP = {"left": "right", "right": "left"}


def segment(net, x, mirror):
    if mirror.side(net):
        return (net, "left" if x < 0 else "right")
    return (net, "whole")


def twin(key, mirror):
    net, part = key
    return (mirror.of(net), FLIP.get(part, part))


def reached(key, spines):
    """Spines that the track of segment KEY joins."""
    net, part = key
    xs = spines.get(net, [])
    if part == "left":
        return [x for x in xs if x < 0]
    if part == "right":
        return [x for x in xs if x > 0]
    return list(xs)


def assign_spines(rows, mirror):
    """Metal5 spines of every net with terminals in more than one row: {net: [x]}.

    Spines whose rows do not overlap share a position. The second spine of every pair is placed
    after the first spines of all pairs, and never beside the first, so that no spine runs next to
    its twin.
    """
    extent = {}
    for index, row in enumerate(rows):
        for _, _, net in row.terminals:
            if net in ("VSS", "VDD"):
                continue
            group = min(net, mirror.of(net), key=lambda name: (mirror.side(name), name))
            low, high = extent.get(group, (index, index))
            extent[group] = (min(low, index), max(high, index))
    groups = [group for group, (low, high) in extent.items() if high > low]
    groups.sort(key=lambda group: (SPINE_ORDER.index(group) if group in SPINE_ORDER else len(SPINE_ORDER), group))
    requests = [(group, 0) for group in groups] + [(group, 1) for group in groups if mirror.side(group)]
    slots = []
    chosen = {}
    for group, turn in requests:
        low, high = extent[group]
        slot = 0
        while True:
            if slot == len(slots):
                slots.append([])
            free = all(high < other_low or low > other_high for other_low, other_high in slots[slot])
            if free and not (turn and abs(slot - chosen[(group, 0)]) < 2):
                break
            slot += 1
        slots[slot].append((low, high))
        chosen[(group, turn)] = slot
    spines = {}
    for group in groups:
        first = snap(0.5 + chosen[(group, 0)] * SPINE_PITCH)
        if mirror.side(group):
            second = snap(0.5 + chosen[(group, 1)] * SPINE_PITCH)
            spines[group] = [-first, second]
            spines[mirror.of(group)] = [first, -second]
        else:
            spines[group] = [-first, first]
    return spines


def segment_spans(terminals, spines, mirror, extra=()):
    """Extent of each segment's track, the mirror image of its twin's or of its own.

    EXTRA segments have no terminals and reach every spine of their net.
    """
    reach = {}
    for x, _, net in terminals:
        reach.setdefault(segment(net, x, mirror), []).append(x)
    for key in extra:
        reach[key] = []
    for key in reach:
        reach[key] += reached(key, spines)
    spans = {key: (min(xs), max(xs)) for key, xs in reach.items()}
    for key, (low, high) in list(spans.items()):
        other = twin(key, mirror)
        other_low, other_high = spans.get(other, (low, high))
        spans[key] = (min(low, -other_high), max(high, -other_low))
    return spans


def track_order(terminals, mirror):
    """Segments by their mean terminal height, mirror images side by side."""
    levels = {}
    for x, y, net in terminals:
        levels.setdefault(segment(net, x, mirror), []).append(y)
    mean = {}
    for key, ys in levels.items():
        both = ys + levels.get(twin(key, mirror), [])
        mean[key] = sum(both) / len(both)
    order = []
    for key in sorted(mean, key=lambda key: (mean[key], mirror.side(key[0]), key)):
        if key in order:
            continue
        order += [key] + [other for other in [twin(key, mirror)] if other != key and other in mean]
    return order


def join_tracks(joined, mirror, shield):
    """Join segments of the pairs JOINED, nested between two supply tracks.

    The pairs' left nets go up and their right nets come down in reverse, so that a join beside
    another pair's join faces the mirror image of what its twin faces.
    """
    lefts = [(net, "join") for net in joined]
    rights = [(mirror.of(net), "join") for net in reversed(joined)]
    return [(shield, "below")] + lefts + rights + [(shield, "above")]


def pack_tracks(order, spans, mirror, gap=TRACK_GAP):
    """Track of each segment, bottom first, and the number of tracks.

    A segment takes the lowest track whose segments all lie GAP or more away from it. Mirror images
    share a track when they lie apart, and otherwise take two new tracks side by side.
    """
    tracks = []

    def fits(keys, track):
        return all(spans[key][0] > spans[other][1] + gap or spans[key][1] < spans[other][0] - gap
                   for key in keys for other in track)

    placed = set()
    for key in order:
        if key in placed:
            continue
        other = twin(key, mirror)
        keys = [key, other] if other != key and other in order else [key]
        placed.update(keys)
        if len(keys) == 2 and not fits(keys[:1], keys[1:]):
            tracks += [[keys[0]], [keys[1]]]
            continue
        for track in tracks:
            if fits(keys, track):
                track += keys
                break
        else:
            tracks.append(keys)
    return {key: index for index, keys in enumerate(tracks) for key in keys}, len(tracks)


# kit standard cells

class StandardCells:
    """The kit's standard cells as read from its GDS, with their pins."""

    def __init__(self, names):
        path = Path(os.environ["PDK_ROOT"]) / STDCELL_GDS
        kit = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        self.cells = {}
        self.widths = {}
        self.pins = {}
        for name in names:
            if name not in kit:
                raise RuntimeError(f"{name} is not in {path}")
            cell = kit[name]
            self.cells[name] = cell
            boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (189, 4)]
            if len(boundary) != 1:
                raise RuntimeError(f"{name} has no single boundary")
            (left, bottom), (right, top) = boundary[0].bounding_box()
            if abs(left) > 1e-6 or abs(bottom) > 1e-6 or abs(top - STDCELL_HEIGHT) > 1e-6:
                raise RuntimeError(f"{name} has an unexpected boundary")
            self.widths[name] = right
            shapes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == M1_PIN]
            for label in cell.labels:
                if (label.layer, label.texttype) != M1_LABEL:
                    continue
                x, y = label.origin
                found = [box for box in shapes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
                if found:
                    self.pins[(name, label.text)] = found[0]

    def via_point(self, name, pin):
        """Via point of PIN, checked to lie within the pin with room for a via."""
        if (name, pin) not in PIN_VIAS:
            raise RuntimeError(f"no via point for {name} pin {pin}")
        x, y = PIN_VIAS[(name, pin)]
        (left, bottom), (right, top) = self.pins[(name, pin)]
        half = VIA_SIZE / 2 + 0.01
        if not (left + half <= x <= right - half and bottom + half <= y <= top - half):
            raise RuntimeError(f"the via point of {name} pin {pin} is not within the pin")
        return x, y


class Placed:
    """A standard cell in a row turned so that VDD is at the bottom, mirrored left to right if asked."""

    def __init__(self, instance, x, y, width, mirrored):
        self.instance = instance
        self.x = x
        self.y = y
        self.width = width
        self.mirrored = mirrored

    def point(self, x, y):
        return (snap(self.x + (self.width - x if self.mirrored else x)), snap(self.y + STDCELL_HEIGHT - y))

    def reference(self, cell):
        if self.mirrored:
            return gdstk.Reference(cell, (self.x + self.width, self.y + STDCELL_HEIGHT), rotation=3.141592653589793)
        return gdstk.Reference(cell, (self.x, self.y + STDCELL_HEIGHT), x_reflection=True)


def draw_logic(top, library, parts, base):
    """The clock buffer, the load inverters and the SR latch in one row on base, VDD at the bottom.

    Returns the Metal3 terminals of the nets that leave the row, and the row's extent.
    """
    left_inverter, right_inverter = parts["inverters"]
    left_gate, right_gate = parts["gates"]
    buffer = parts["buffer"]
    order = [(left_inverter, False), (left_gate, False), (buffer, False), (right_gate, True), (right_inverter, True)]
    kit = StandardCells(sorted({instance.master for instance, _ in order}))
    for cell in kit.cells.values():
        library.add(cell)
    width = sum(kit.widths[instance.master] for instance, _ in order)
    x = snap(-width / 2)
    placed = {}
    for instance, mirrored in order:
        one = Placed(instance, x, base, kit.widths[instance.master], mirrored)
        top.add(one.reference(kit.cells[instance.master]))
        placed[instance.name] = one
        x = snap(x + one.width)

    def pin(instance, name):
        return placed[instance.name].point(*kit.via_point(instance.master, name))

    def lift(point, level):
        square(top, VIA[1], *point, VIA_SIZE)
        square(top, METAL[2], *point, PAD)
        if level >= 3:
            square(top, VIA[2], *point, VIA_SIZE)
            square(top, METAL[3], *point, PAD)

    def wire(layer, points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            rect(top, layer, x0 - LOCAL_WIDTH / 2, y0 - LOCAL_WIDTH / 2, x1 + LOCAL_WIDTH / 2, y1 + LOCAL_WIDTH / 2)

    # inverter outputs into the latch gates on Metal2, each side the mirror of the other
    for inverter, gate in ((left_inverter, left_gate), (right_inverter, right_gate)):
        start = pin(inverter, "Y")
        end = pin(gate, "A")
        lift(start, 2)
        lift(end, 2)
        wire(METAL[2], [start, (end[0], start[1]), end])

    # latch cross-coupling: one output on Metal2 below, the other on Metal3 above
    out_bar = left_gate.pins["Y"]
    out = right_gate.pins["Y"]
    if left_gate.pins["B"] != out or right_gate.pins["B"] != out_bar:
        raise RuntimeError("the NOR gates are not cross-coupled")
    start = pin(left_gate, "Y")
    end = pin(right_gate, "B")
    lift(start, 2)
    lift(end, 2)
    jog = snap(end[0] - 0.53)
    wire(METAL[2], [start, (jog, start[1]), (jog, end[1]), end])
    start = pin(left_gate, "B")
    end = pin(right_gate, "Y")
    lift(start, 3)
    lift(end, 3)
    over = snap(base + 2.9)
    wire(METAL[3], [start, (start[0], over), (end[0], over), end])

    # nets that leave the row
    terminals = []
    for instance, name in ((left_inverter, "A"), (right_inverter, "A"), (buffer, "X"), (buffer, "A")):
        point = pin(instance, name)
        lift(point, 3)
        square(top, METAL[3], *point, PAD)
        terminals.append((point[0], point[1], instance.pins[name]))
    square(top, METAL[3], 0.0, over, PAD)
    terminals.append((0.0, over, out))
    return terminals, (snap(-width / 2), snap(width / 2))


def pcells(library, keys):
    """PCells of KEYS added to LIBRARY: (their shapes, their cells by key)."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        shapes, names = make_pcells(keys, path, CELL, len(library.cells))
        imported = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    for cell in imported.values():
        library.add(cell)
    return shapes, {key: imported[name] for key, name in names.items()}


def build(netlist, out):
    pdk = Path(os.environ["PDK_ROOT"])
    port_orders = read_port_orders((pdk / STDCELL_SPICE).read_text())
    text, instances = split_standard_cells(Path(netlist).read_text(), CELL, port_orders)
    ports, devices = cell_netlist.read_subcircuit(text, CELL)
    print(f"read {len(devices)} devices and {len(instances)} kit cells of {CELL} from {netlist}", flush=True)
    for device in devices:
        if device.bulk != ("VDD" if device.pmos else "VSS"):
            raise RuntimeError(f"{device.name} has its bulk on {device.bulk}")
    parts, mirror = roles(devices, instances, ports)
    rows = floorplan(parts)
    device_rows = [row for row in rows if not row.tie]

    # every distinct device from the kit's PCells
    keys = {piece.key for row in device_rows for piece in row.pieces}
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    shapes, library_cells = pcells(library, keys)
    for row in device_rows:
        for piece in row.pieces:
            piece.measure(shapes)

    # pieces side by side about the axis, and their terminals at nominal heights for the spines
    for row in device_rows:
        row.tallest = max(piece.height for piece in row.pieces)
        x = snap(-row_width(row) / 2)
        for piece in row.pieces:
            piece.x = x
            piece.y = snap((row.tallest - piece.height) / 2)
            piece.draw(gdstk.Cell("probe"), library_cells)
            row.terminals += piece.terminals
            x = snap(x + piece.width + PIECE_GAP)
    logic_row = Row("logic")
    logic_row.terminals, (_, logic_right) = draw_logic(gdstk.Cell("probe"), gdstk.Library("probe"), parts, 0.0)
    routed = device_rows + [logic_row]
    spines = assign_spines(routed, mirror)
    for name, joined in JOINS.items():
        next(row for row in routed if row.name == name).joined = [net for net in joined if net in spines]
    outermost = max(abs(x) for xs in spines.values() for x in xs)
    half_width = snap(max(max(row_width(row) for row in device_rows) / 2, logic_right, outermost + 0.5) + 0.5)
    spines["VSS"] = [-(half_width + 1.0), half_width + 1.0]
    spines["VDD"] = [-(half_width + 2.0), half_width + 2.0]

    # tie strips from the kit's PCells, as long as the supply spines are apart
    tie_length = snap(2 * (half_width + 2.0) + 1.2)
    ptap_key = ("ptap1", tie_length, 0.5, 0)
    ntap_key = ("ntap1", tie_length, 1.0, 0)
    tie_shapes, tie_cells = pcells(library, {ptap_key, ntap_key})
    top = library.new_cell(CELL)

    # rows from the bottom up, each band as tall as its tracks need
    y = 0.0
    tracks = []
    drops = []
    ties = []
    well_boxes = []
    previous_well = False
    for row in rows + [logic_row]:
        if row.well and not previous_well:
            y += WELL_GAP
        previous_well = row.well

        # tie strip, joined to the supply spines
        if row.tie:
            key = ntap_key if row.well else ptap_key
            length, height, _ = tie_shapes[key]
            x0 = snap(-length / 2)
            top.add(gdstk.Reference(tie_cells[key], (x0, y)))
            centre = snap(y + height / 2)
            rect(top, METAL[1], x0 + 0.16, centre - 0.15, x0 + length - 0.16, centre + 0.15)
            ties.append(("VDD" if row.well else "VSS", centre))
            if row.well:
                well_boxes.append((y, y + height))
            y = snap(y + height + ROW_GAP)
            continue

        # one Metal4 track a segment, a Metal3 drop from every terminal, the joins on top
        joined = getattr(row, "joined", [])
        extra = join_tracks(joined, mirror, "VDD" if row.well else "VSS") if joined else []
        spans = segment_spans(row.terminals, spines, mirror, extra)
        order = track_order(row.terminals, mirror)
        if row is logic_row:
            order.sort(key=lambda key: mirror.side(key[0]) == 0)
        index, count = pack_tracks(order, spans, mirror)
        if row is logic_row:
            # The logic row's tracks lie below its pins, the mirrored pairs lowest, so that their
            # spines end before they reach the clock buffer, which is not symmetric.
            if count > 3 or extra:
                raise RuntimeError(f"the logic row needs {count} tracks below its pins")
            base = snap(y + 0.4 + TRACK_PITCH)
            row.terminals, _ = draw_logic(top, library, parts, base)
            track_y = {key: snap(base - 0.3 + slot * TRACK_PITCH) for key, slot in index.items()}
            logic_base = base
            y = snap(base + STDCELL_HEIGHT)
        else:
            # The joins lie above every terminal and track of the row, so that no drop passes under
            # one join and not under its twin.
            regular = max(row.tallest + 1.4, count * TRACK_PITCH + 0.4)
            band = regular + len(extra) * TRACK_PITCH
            base = snap(y + (regular - row.tallest) / 2)
            row.terminals = []
            for piece in row.pieces:
                piece.y = snap(base + (row.tallest - piece.height) / 2)
                piece.draw(top, library_cells)
                row.terminals += piece.terminals
            if row.well:
                left = min(piece.x + piece.offset for piece in row.pieces) - 0.18
                right = max(piece.x + piece.offset + piece.active_width for piece in row.pieces) + 0.18
                rect(top, PSD, left, base - 0.3, right, base + row.tallest + 0.3)
                well_boxes.append((base - 0.31, base + row.tallest + 0.31))
            track_y = {key: snap(y + 0.6 + slot * TRACK_PITCH) for key, slot in index.items()}
            for slot, key in enumerate(extra):
                track_y[key] = snap(y + regular + 0.2 + slot * TRACK_PITCH)
                index[key] = count + slot
            count += len(extra)
            y = snap(y + band + ROW_GAP)
        for x, level, net in row.terminals:
            drops.append((x, level, track_y[segment(net, x, mirror)]))
        for key, slot in index.items():
            tracks.append((key, track_y[key], spans[key][0] - PAD / 2, spans[key][1] + PAD / 2))
        print(f"row {row.name}: {len(row.terminals)} terminals, {count} tracks", flush=True)
    height = y

    # supply rails of the logic row out to the supply spines
    rail_end = half_width + 2.0 + PAD
    for net, level in (("VDD", logic_base), ("VSS", height)):
        rect(top, METAL[1], -rail_end, level - 0.22, rail_end, level + 0.22)
        ties.append((net, level))
    for net, level in ties:
        for x in spines[net]:
            via_stack(top, x, level, 1, 5)

    for x, start, end in drops:
        rect(top, METAL[3], x - DROP_WIDTH / 2, min(start, end), x + DROP_WIDTH / 2, max(start, end))
        square(top, METAL[3], x, end, PAD)
        square(top, VIA[3], x, end, VIA_SIZE)
    for key, level, x0, x1 in tracks:
        rect(top, METAL[4], x0, level - TRACK_WIDTH / 2, x1, level + TRACK_WIDTH / 2)
        for x in reached(key, spines):
            if not x0 < x < x1:
                raise RuntimeError(f"track of {key} misses its spine at {x}")
            square(top, VIA[4], x, level, VIA_SIZE)

    # Metal5 spines, both nets of a pair over the same height
    for net, xs in spines.items():
        levels = [level for (name, _), level, _, _ in tracks if name in (net, mirror.of(net))]
        if net in ("VSS", "VDD"):
            levels += [0.0, height]
        for x in xs:
            rect(top, METAL[5], x - SPINE_WIDTH / 2, min(levels) - PAD / 2, x + SPINE_WIDTH / 2, max(levels) + PAD / 2)

    # one well over the PMOS rows, joined to the logic row's well
    low = min(box[0] for box in well_boxes) - 0.3
    edge = half_width + 2.0 + 0.9
    rect(top, NWELL, -edge, low, edge, logic_base + 1.0)

    # port labels on the lowest Metal4 track of each port
    for port in ports:
        found = [item for item in tracks if item[0][0] == port]
        if not found:
            raise RuntimeError(f"port {port} has no metal")
        _, level, x0, _ = min(found, key=lambda item: item[1])
        label_port(top, port, x0 + PAD / 2, level, PAD)

    write_layout(library, top, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / f"{CELL}.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


if __name__ == "__main__":
    main()
