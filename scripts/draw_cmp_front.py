"""Layout of cmp_front"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
import draw_strongarm as latch  # noqa: E402
from draw_strongarm import (PAD, PIECE_GAP, ROW_GAP, STDCELL_HEIGHT, TRACK_PITCH, TRACK_WIDTH, VIA_SIZE,  # noqa: E402
                            WELL_GAP, Mirror, Piece, Placed, Row, join_tracks, pack_tracks, reached, segment,
                            track_order, twin, via_stack)
from kit_layout import (EXTBLOCK, METAL, NWELL, PSD, SALBLOCK, TOP_METAL, TOP_VIA, VIA, label_port,  # noqa: E402
                        make_pcells, rect, snap, square, write_layout)

ROOT = Path(__file__).resolve().parents[1]
CELL = "cmp_front"
SUPPLIES = ("VDD", "VSS")

# drawing rules in um
DROP_WIDTH = 0.40
LOGIC_DROP_WIDTH = 0.20
SPINE_WIDTH = 0.40
SPINE_PITCH = 1.00
LOCAL_WIDTH = 0.20

# resistor units
# Every rppd is drawn as an even number of equal units in series, so that both its ends lie on the
# top heads, next to the rows above, and the 210 um loads fit under the rest. LVS merges the series units. Each inner
# pair of heads adds the kit's 35 ohm um end resistance over the width, 0.6% of a 27 kOhm load.
UNIT_LENGTH = {210.0: 35.0, 77.0: 38.5, 30.0: 15.0, 20.0: 10.0}
UNIT_GAP = 0.5
HEAD = (-0.43, -0.13)
HEAD_Y = -0.28
BODY_MARGIN = 0.65

# hold capacitors
TOP_VIA_SIZE = 0.42
STRAP_WIDTH = 3.0
CAP_MARGIN = 1.0
TERMINAL_DROP = 1.5
TERMINAL_INSET = (2.0, 6.0)
CAP_GAP = 2.0

# via points on the kit cells' pins, in the cell's own coordinates, and a Metal2 jog to the right
# nor2's B and Y pins lie one above the other, so B is taken aside before it drops to its track.
PIN_VIAS = {
    ("sg13g2_inv_1", "A"): (0.42, 1.685, 0.0),
    ("sg13g2_inv_1", "Y"): (0.975, 2.58, 0.0),
    ("sg13g2_inv_2", "A"): (0.445, 1.685, 0.0),
    ("sg13g2_inv_2", "Y"): (1.48, 1.685, 0.0),
    ("sg13g2_buf_2", "A"): (1.95, 1.68, 0.0),
    ("sg13g2_buf_2", "X"): (0.95, 1.685, 0.0),
    ("sg13g2_dlygate4sd1_1", "A"): (0.52, 1.685, 0.0),
    ("sg13g2_dlygate4sd1_1", "X"): (3.36, 1.245, 0.0),
    ("sg13g2_nor2_1", "A"): (0.515, 1.685, 0.0),
    ("sg13g2_nor2_1", "B"): (1.4125, 1.685, 0.66),
    ("sg13g2_nor2_1", "Y"): (1.41, 2.70, 0.0),
}

# vertical Metal5 spines of the nets that join rows, innermost first
# The common nets lie innermost, so that the first spines of each pair are several um apart.
# With A1N and A1P at 0.5 um either side of the axis the extracted offset rose by 0.1 mV.
SPINE_ORDER = ["SRC", "PEN", "SRC2", "TAIL", "TAIL2", "A1N", "INP", "GP", "TOPP"]

# The spines of the hold capacitors' nets pass beside the kit cells, not over them, because the
# cells' nets differ from one side to the other.
BESIDE_LOGIC = ["GP", "TOPP"]

# rows that carry the joins of the spines of pairs that cross the axis
JOINS = {"pair1_b": ["A1N", "GP"], "pair2_b": ["INP"]}


# netlist

def read_block(netlist):
    """Ports, MOS devices, passives and kit cells of cmp_front."""
    pdk = Path(os.environ["PDK_ROOT"])
    port_orders = latch.read_port_orders((pdk / latch.STDCELL_SPICE).read_text())
    return read_text(Path(netlist).read_text(), port_orders)


def read_text(text, port_orders):
    text, instances = latch.split_standard_cells(text, CELL, port_orders)
    ports, devices, passives = cell_netlist.read_elements(text, CELL)
    for device in devices:
        if device.bulk != ("VDD" if device.pmos else "VSS"):
            raise RuntimeError(f"{device.name} has its bulk on {device.bulk}")
    for passive in passives:
        if passive.model == "rppd" and (passive.nodes[2] != "VSS" or passive.bends):
            raise RuntimeError(f"{passive.name} is not a straight rppd on VSS")
    return ports, devices, passives, instances


def one(found, what):
    if len(found) != 1:
        raise RuntimeError(f"found {len(found)} {what}, expected one")
    return found[0]


def plan(ports, devices, passives, instances):
    """Every element by its part in the comparator, each pair left first, and the mirrored nets."""
    rep_p, rep_n, tap_p, tap_n, vcm = ports[:5]
    out_p, out_n = ports[7:9]
    nmos = [device for device in devices if not device.pmos]
    pmos = [device for device in devices if device.pmos]
    caps = [passive for passive in passives if passive.model == "cap_cmim"]
    resistors = [passive for passive in passives if passive.model == "rppd"]

    def between(group, first, second):
        return [device for device in group if {device.drain, device.source} == {first, second}]

    # hold capacitors: the left one's bottom plate takes VTP
    sides = []
    for tap in (tap_p, tap_n):
        cap = one([cap for cap in caps if between(nmos, cap.nodes[1], tap)], f"capacitors switched to {tap}")
        sides.append(cap)
    if len(caps) != 2:
        raise RuntimeError("the block needs exactly two hold capacitors")
    gates = [cap.nodes[0] for cap in sides]
    plates = [cap.nodes[1] for cap in sides]

    # switches and their dummies, left side first
    switches = {"nsw": [], "psw": []}
    for name, group in (("nsw", nmos), ("psw", pmos)):
        for gate, plate, tap, rep in zip(gates, plates, (tap_p, tap_n), (rep_p, rep_n)):
            reset = one(between(group, gate, vcm), f"switches from {gate} to {vcm}")
            store = one(between(group, plate, tap), f"switches from {plate} to {tap}")
            transfer = one(between(group, plate, rep), f"switches from {plate} to {rep}")
            shorted = [device for device in group if device.drain == device.source == plate]
            partner = pmos if group is nmos else nmos

            # each dummy takes the complement of its switch's gate, which is its partner's gate
            def dummy_of(switch):
                other = one(between(partner, switch.drain, switch.source), f"partners of {switch.name}")
                return one([device for device in shorted if device.gate == other.gate], f"dummies of {switch.name}")

            switches[name].append([reset, store, dummy_of(store), transfer, dummy_of(transfer)])

    # preamplifier
    pair1 = [one([device for device in nmos if device.gate == gate], f"devices gated by {gate}") for gate in gates]
    loads1 = [device.drain for device in pair1]
    pair2 = [one([device for device in nmos if device.gate == net], f"devices gated by {net}") for net in loads1]
    if {pair2[0].drain, pair2[1].drain} != {out_p, out_n}:
        raise RuntimeError("the second stage does not drive the outputs")
    outputs = [device.drain for device in pair2]
    stages = []
    for pair in (pair1, pair2):
        source = pair[0].source
        if pair[1].source != source:
            raise RuntimeError(f"{pair[0].name} and {pair[1].name} do not share a source")
        tail_resistor = one([r for r in resistors if source in r.ends], f"resistors from {source}")
        tail_net = [net for net in tail_resistor.ends if net != source][0]
        tail = one([device for device in nmos if device.drain == tail_net and device.source == "VSS"], f"tails on {tail_net}")
        stages.append((pair, tail_resistor, tail))
    loads = []
    for nets in (loads1, outputs):
        loads.append([one([r for r in resistors if set(r.ends) == {"VDD", net}], f"loads of {net}") for net in nets])
    enable = {tail.gate for _, _, tail in stages}
    if len(enable) != 1:
        raise RuntimeError("the two tails are not enabled by one net")

    used = {device.name for group in switches.values() for side in group for device in side}
    used |= {device.name for pair, _, tail in stages for device in pair + [tail]}
    used |= {element.name for element in caps + [r for _, r, _ in stages] + loads[0] + loads[1]}
    missing = [element.name for element in devices + passives if element.name not in used]
    if missing:
        raise RuntimeError(f"elements with no place in the floorplan: {missing}")

    mirror = Mirror([tuple(gates), tuple(plates), (tap_p, tap_n), (rep_p, rep_n), tuple(loads1), tuple(outputs)])
    return {"caps": sides, "nsw": switches["nsw"], "psw": switches["psw"], "pair1": pair1, "pair2": pair2,
            "tails": [tail for _, _, tail in stages], "tail_resistors": [r for _, r, _ in stages],
            "loads1": loads[0], "loads2": loads[1], "logic": instances, "enable": enable.pop()}, mirror


# resistor banks

def units_of(resistor):
    if resistor.l not in UNIT_LENGTH:
        raise RuntimeError(f"{resistor.name} is {resistor.l:g} um long, which has no unit length")
    count = resistor.l / UNIT_LENGTH[resistor.l]
    if abs(count - round(count)) > 1e-6 or round(count) % 2:
        raise RuntimeError(f"{resistor.name} does not divide into an even number of units")
    return int(round(count))


class Bank:
    """Resistor units side by side, each chain's ends on its top heads, dummies with both heads on VSS.

    SLOTS holds (resistor, position in its chain) or (None, width, length) for a dummy.
    """

    def __init__(self, slots):
        self.slots = slots
        self.kind = "rppd"
        self.x = 0.0
        self.y = 0.0
        self.terminals = []
        self.width_of = [slot[0].w if slot[0] else slot[1] for slot in slots]
        self.length_of = [self.unit_length(slot[0]) if slot[0] else slot[2] for slot in slots]
        self.pitch = [width + 0.5 for width in self.width_of]

    def unit_length(self, resistor):
        return UNIT_LENGTH[resistor.l]

    @property
    def keys(self):
        return {("rppd", width, length, 0) for width, length in zip(self.width_of, self.length_of)}

    def measure(self, shapes):
        self.width = snap(sum(self.width_of) + UNIT_GAP * (len(self.slots) - 1) + 0.8)
        self.height = snap(max(self.length_of) + 2 * BODY_MARGIN)

    def unit_x(self, index):
        return snap(self.x + 0.4 + sum(self.width_of[:index]) + UNIT_GAP * index)

    def draw(self, cell, library_cells):
        y0 = snap(self.y + BODY_MARGIN)
        longest = max(self.length_of)
        right = self.unit_x(len(self.slots) - 1) + self.width_of[-1]
        rect(cell, PSD, self.x + 0.22, y0 - 0.61, right + 0.18, y0 + longest + 0.61)
        rect(cell, EXTBLOCK, self.x + 0.2, y0 - 0.61, right + 0.2, y0 + longest + 0.61)
        heads = {}
        for index in range(len(self.slots)):
            x = self.unit_x(index)
            width = self.width_of[index]
            length = self.length_of[index]
            cell.add(gdstk.Reference(library_cells[("rppd", width, length, 0)], (x, y0)))
            heads[index] = (x, x + width, y0 + HEAD_Y, y0 + length - HEAD_Y)

            # salicide block bridged to the next unit, whose own block is only 0.1 um away
            if index + 1 < len(self.slots):
                shorter = min(length, self.length_of[index + 1])
                rect(cell, SALBLOCK, x + width + 0.2, y0, self.unit_x(index + 1) - 0.2, y0 + shorter)

        self.terminals = []
        chains = {}
        for index, slot in enumerate(self.slots):
            if slot[0] is None:
                left, right_x, bottom, top = heads[index]
                middle = snap((left + right_x) / 2)
                for y in (bottom, top):
                    square(cell, VIA[1], middle, y, VIA_SIZE)
                    square(cell, METAL[2], middle, y, PAD)
                rect(cell, METAL[2], middle - 0.2, bottom, middle + 0.2, top)
                self.terminal(cell, middle, top, "VSS")
                continue
            chains.setdefault(slot[0].name, (slot[0], {}))[1][slot[1]] = index

        # each chain joined head to head, bottom first, so that both ends are on top heads
        for resistor, positions in chains.values():
            order = [positions[step] for step in range(len(positions))]
            for step, (first, second) in enumerate(zip(order, order[1:])):
                self.join(cell, heads, first, second, heads[first][2 if step % 2 == 0 else 3])
            for index, net in ((order[0], resistor.ends[0]), (order[-1], resistor.ends[1])):
                left, right_x, _, top = heads[index]
                self.terminal(cell, snap((left + right_x) / 2), top, net)

    def join(self, cell, heads, first, second, y):
        low, high = sorted((first, second))
        rect(cell, METAL[1], heads[low][0] + 0.02, y - 0.15, heads[high][1] - 0.02, y + 0.15)

    def terminal(self, cell, x, y, net):
        y = snap(y)
        square(cell, VIA[1], x, y, VIA_SIZE)
        square(cell, METAL[2], x, y, PAD)
        square(cell, VIA[2], x, y, VIA_SIZE)
        square(cell, METAL[3], x, y, PAD)
        self.terminals.append((x, y, net))


def chain_slots(resistor, mirrored=False):
    slots = [(resistor, step) for step in range(units_of(resistor))]
    return slots[::-1] if mirrored else slots


def matched_bank(left, right):
    """Two loads as mirror images about the axis, their first ends outermost, a dummy at each end."""
    if (left.w, left.l) != (right.w, right.l):
        raise RuntimeError(f"{left.name} and {right.name} differ in size")
    dummy = (None, left.w, UNIT_LENGTH[left.l])
    return Bank([dummy] + chain_slots(left) + chain_slots(right, True) + [dummy])


# hold capacitors

class Capacitor:
    """A cap_cmim with its terminals below it: the bottom plate by a Metal5 tab, the top plate by a TopMetal1 strap."""

    def __init__(self, cap, mirrored=False):
        self.cap = cap
        self.mirrored = mirrored
        self.kind = "cmim"
        self.key = ("cmim", cap.w, cap.l, 0)
        self.x = 0.0
        self.y = 0.0
        self.terminals = []

    def measure(self, shapes):
        self.width = snap(self.cap.w + 2 * CAP_MARGIN)
        self.height = snap(self.cap.l + CAP_MARGIN + TERMINAL_DROP + 1.0)

    def terminal_x(self):
        inner = self.x + CAP_MARGIN + (0.0 if self.mirrored else self.cap.w)
        sign = 1 if self.mirrored else -1
        return [snap(inner + sign * inset) for inset in TERMINAL_INSET]

    def draw(self, cell, library_cells):
        x0 = snap(self.x + CAP_MARGIN)
        y0 = snap(self.y + TERMINAL_DROP + 1.0)
        cell.add(gdstk.Reference(library_cells[self.key], (x0, y0)))
        y = snap(y0 - 0.6 - TERMINAL_DROP + 0.5)
        plate_x, strap_x = self.terminal_x()
        top, bottom = self.cap.nodes

        # bottom plate down to the terminal
        rect(cell, METAL[5], plate_x - 0.5, y - 0.5, plate_x + 0.5, y0)
        # top plate strapped out past the bottom plate, TopVia1 down to Metal5
        rect(cell, TOP_METAL, strap_x - STRAP_WIDTH / 2, y - 0.9, strap_x + STRAP_WIDTH / 2, y0 + 3.0)
        square(cell, TOP_VIA, strap_x, y, TOP_VIA_SIZE)
        square(cell, METAL[5], strap_x, y, 1.0)
        self.terminals = []
        for x, net in ((plate_x, bottom), (strap_x, top)):
            square(cell, VIA[4], x, y, VIA_SIZE)
            square(cell, METAL[4], x, y, PAD)
            square(cell, VIA[3], x, y, VIA_SIZE)
            square(cell, METAL[3], x, y, PAD)
            self.terminals.append((x, y, net))


# kit standard cells

class KitCells(latch.StandardCells):
    def via_point(self, name, pin):
        if (name, pin) not in PIN_VIAS:
            raise RuntimeError(f"no via point for {name} pin {pin}")
        x, y, jog = PIN_VIAS[(name, pin)]
        (left, bottom), (right, top) = self.pins[(name, pin)]
        half = VIA_SIZE / 2 + 0.005
        if not (left + half <= x <= right - half and bottom + half <= y <= top - half):
            raise RuntimeError(f"the via point of {name} pin {pin} is not within the pin")
        return x, y, jog


class Logic:
    """The kit cells in one row in netlist order, turned so that VDD is at the bottom, every pin a terminal."""

    kind = "logic"

    def __init__(self, instances):
        self.instances = instances
        self.kit = KitCells(sorted({instance.master for instance in instances}))
        self.width = snap(sum(self.kit.widths[instance.master] for instance in instances))
        self.height = STDCELL_HEIGHT
        self.x = 0.0
        self.y = 0.0
        self.terminals = []

    def add_cells(self, library):
        for cell in self.kit.cells.values():
            library.add(cell)

    def draw(self, cell, library_cells=None):
        x = self.x
        self.terminals = []
        for instance in self.instances:
            placed = Placed(instance, x, self.y, self.kit.widths[instance.master], False)
            cell.add(placed.reference(self.kit.cells[instance.master]))
            for pin, net in instance.pins.items():
                if net in SUPPLIES:
                    continue
                via_x, via_y, jog = self.kit.via_point(instance.master, pin)
                px, py = placed.point(via_x, via_y)
                square(cell, VIA[1], px, py, VIA_SIZE)
                square(cell, METAL[2], px, py, PAD)
                if jog:
                    rect(cell, METAL[2], px, py - LOCAL_WIDTH / 2, px + jog, py + LOCAL_WIDTH / 2)
                    px = snap(px + jog)
                    square(cell, METAL[2], px, py, PAD)
                square(cell, VIA[2], px, py, VIA_SIZE)
                square(cell, METAL[3], px, py, PAD)
                self.terminals.append((px, py, net))
            x = snap(x + placed.width)


# floorplan

def quad_rows(name, first, second, dummy_nets):
    """Two devices over two rows, each row dummy, A, B, B, A, dummy with the right half mirrored.

    Each piece holds a quarter of a device's fingers, so both devices have their centroid on the
    axis and the same neighbours.
    """
    if first.ng != second.ng or first.ng % 4:
        raise RuntimeError(f"{first.name} and {second.name} need a multiple of four fingers alike")
    if (first.w, first.l, first.model) != (second.w, second.l, second.model):
        raise RuntimeError(f"{first.name} and {second.name} differ in size")
    fingers = first.ng // 4
    rows = []
    for suffix, (left, right) in (("a", (first, second)), ("b", (second, first))):
        pieces = [Piece(left, 1, nets=dummy_nets), Piece(left, fingers), Piece(right, fingers),
                  Piece(right, fingers, True), Piece(left, fingers, True), Piece(left, 1, True, nets=dummy_nets)]
        rows.append(Row(f"{name}_{suffix}", pieces))
    return rows


def switch_row(name, sides, well=False):
    left, right = sides
    pieces = [Piece(device, device.ng) for device in left]
    pieces += [Piece(device, device.ng, True) for device in reversed(right)]
    return Row(name, pieces, well=well)


def floorplan(parts):
    vss = ("VSS", "VSS", "VSS")
    first_tail, second_tail = parts["tails"]
    tail_bank = Bank(chain_slots(parts["tail_resistors"][0]) + chain_slots(parts["tail_resistors"][1]))
    tails = [Piece(first_tail, 1), Piece(second_tail, 1), Piece(second_tail, 1, True), Piece(first_tail, 1, True)]
    return ([Row("ptap", tie=True), Row("loads2", [matched_bank(*parts["loads2"])]),
             Row("tail_resistors", [tail_bank]), Row("loads1", [matched_bank(*parts["loads1"])]),
             Row("ptap", tie=True), Row("tail", tails)]
            + quad_rows("pair1", *parts["pair1"], vss)
            + [Row("ptap", tie=True)]
            + quad_rows("pair2", *parts["pair2"], vss)
            + [switch_row("nsw", parts["nsw"]), Row("ptap", tie=True), Row("ntap", well=True, tie=True),
               switch_row("psw", parts["psw"], well=True), Row("logic", [Logic(parts["logic"])], well=True),
               Row("ptap", tie=True),
               Row("caps", [Capacitor(parts["caps"][0]), Capacitor(parts["caps"][1], True)])])


def row_width(row):
    return sum(piece.width for piece in row.pieces) + PIECE_GAP * max(len(row.pieces) - 1, 0)


def place_pieces(row, base):
    """Pieces side by side about the axis on BASE, and their terminals."""
    row.terminals = []
    x = snap(-row_width(row) / 2)
    tallest = max(piece.height for piece in row.pieces)
    for piece in row.pieces:
        piece.x = x
        piece.y = snap(base + (tallest - piece.height) / 2)
        x = snap(x + piece.width + PIECE_GAP)
    return tallest


# routing

def group_of(net, mirror):
    return min(net, mirror.of(net), key=lambda name: (mirror.side(name), name))


def assign_spines(rows, mirror, least_slot=None, order=SPINE_ORDER):
    """Metal5 spines of every net with terminals in more than one row: {net: [x]}.

    A pair whose nets stay on their own sides gets one spine a net, mirrored. A pair that crosses
    the axis gets two a net, placed as in strongarm: the second spines after all first ones and
    never beside the first, so that no spine runs next to its twin. Spines whose rows do not
    overlap share a position. LEAST_SLOT gives the innermost slot that a group may take, and ORDER
    the groups that go innermost.
    """
    least_slot = least_slot or {}
    extent = {}
    crossing = set()
    for index, row in enumerate(rows):
        for x, _, net in row.terminals:
            if net in SUPPLIES:
                continue
            group = group_of(net, mirror)
            low, high = extent.get(group, (index, index))
            extent[group] = (min(low, index), max(high, index))
            if mirror.side(net) and (x < 0) != (mirror.side(net) < 0):
                crossing.add(group)
    groups = [group for group, (low, high) in extent.items() if high > low]
    groups.sort(key=lambda group: (order.index(group) if group in order else len(order), group))
    requests = [(group, 0) for group in groups] + [(group, 1) for group in groups if group in crossing]
    slots = []
    chosen = {}
    for group, turn in requests:
        low, high = extent[group]
        slot = least_slot.get(group, 0)
        while True:
            while slot >= len(slots):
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
        if group in crossing:
            second = snap(0.5 + chosen[(group, 1)] * SPINE_PITCH)
            spines[group] = [-first, second]
            spines[mirror.of(group)] = [first, -second]
        elif mirror.side(group):
            spines[group] = [-first]
            spines[mirror.of(group)] = [first]
        else:
            spines[group] = [-first, first]
    return spines


def segment_spans(terminals, spines, mirror, extra=(), mirrored=True):
    """Extent of each segment's track; with MIRRORED, the mirror image of its twin's or of its own."""
    reach = {}
    for x, _, net in terminals:
        reach.setdefault(segment(net, x, mirror), []).append(x)
    for key in extra:
        reach[key] = []
    for key in reach:
        reach[key] += reached(key, spines)
    spans = {key: (min(xs), max(xs)) for key, xs in reach.items()}
    if mirrored:
        for key, (low, high) in list(spans.items()):
            other_low, other_high = spans.get(twin(key, mirror), (low, high))
            spans[key] = (min(low, -other_high), max(high, -other_low))
    return spans


def pcells(library, keys, prefix=CELL):
    """PCells of KEYS added to LIBRARY: (their shapes, their cells by key)."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        shapes, names = make_pcells(keys, path, prefix, len(library.cells))
        imported = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    for cell in imported.values():
        library.add(cell)
    return shapes, {key: imported[name] for key, name in names.items()}


def build(netlist, out):
    ports, devices, passives, instances = read_block(netlist)
    print(f"read {len(devices)} devices, {len(passives)} passives and {len(instances)} kit cells of {CELL} from {netlist}",
          flush=True)
    parts, mirror = plan(ports, devices, passives, instances)
    draw(floorplan(parts), ports, mirror, out, CELL)


def draw(rows, ports, mirror, out, name, spine_order=SPINE_ORDER, joins=JOINS, beside_logic=BESIDE_LOGIC):
    """Draw ROWS bottom up into cell NAME, route them on tracks and spines, and write OUT.

    A row named logic holds kit cells with its tracks below them, and a well row of MOS pieces gets
    pSD. JOINS names the rows that carry the joins of crossing pairs, and BESIDE_LOGIC the groups
    whose spines keep clear of the logic row.
    """
    drawn = [row for row in rows if not row.tie]

    # every distinct device from the kit's PCells
    keys = set()
    for row in drawn:
        for piece in row.pieces:
            if isinstance(piece, Bank):
                keys |= piece.keys
            elif not isinstance(piece, Logic):
                keys.add(piece.key)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    shapes, library_cells = pcells(library, keys, name)
    for row in drawn:
        for piece in row.pieces:
            if hasattr(piece, "measure"):
                piece.measure(shapes)

    # terminals at nominal heights for the spines
    for row in drawn:
        row.tallest = place_pieces(row, 0.0)
        for piece in row.pieces:
            piece.draw(gdstk.Cell("probe"), library_cells)
            row.terminals += piece.terminals
    logic = next((row.pieces[0] for row in drawn if row.name == "logic"), None)
    least_slot = {}
    if logic:
        beside = int(logic.width / 2 / SPINE_PITCH + 1)
        least_slot = {group: beside for group in beside_logic}
    spines = assign_spines(drawn, mirror, least_slot, spine_order)
    for row_name, joined in joins.items():
        next(row for row in drawn if row.name == row_name).joined = [net for net in joined if net in spines]
    outermost = max(abs(x) for xs in spines.values() for x in xs)
    half_width = snap(max(max(row_width(row) for row in drawn) / 2, outermost + 0.5) + 0.5)
    spines["VSS"] = [-(half_width + 1.0), half_width + 1.0]
    spines["VDD"] = [-(half_width + 2.0), half_width + 2.0]
    print(f"{len(spines)} nets on spines, outermost signal spine at {outermost} um", flush=True)

    # tie strips from the kit's PCells, as long as the supply spines are apart
    tie_length = snap(2 * (half_width + 2.0) + 1.2)
    ptap_key = ("ptap1", tie_length, 0.5, 0)
    ntap_key = ("ntap1", tie_length, 1.0, 0)
    tie_shapes, tie_cells = pcells(library, {ptap_key, ntap_key}, name)
    if logic:
        logic.add_cells(library)
    top = library.new_cell(name)

    # rows from the bottom up, each band as tall as its tracks need
    y = 0.0
    tracks = []
    drops = []
    ties = []
    well_boxes = []
    previous_well = False
    logic_base = None
    for row in rows:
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
        # The logic row is not symmetric, so its tracks keep their own extent.
        spans = segment_spans(row.terminals, spines, mirror, extra, mirrored=row.name != "logic")
        order = track_order(row.terminals, mirror)
        index, count = pack_tracks(order, spans, mirror)
        if row.name in ("logic", "caps"):
            # tracks below the kit cells and below the capacitors' terminals
            tracks_top = snap(y + 0.6 + count * TRACK_PITCH)
            base = snap(tracks_top + 0.4)
            place_pieces(row, base)
            track_y = {key: snap(y + 0.6 + slot * TRACK_PITCH) for key, slot in index.items()}
            band = base - y + row.tallest
            if row.name == "logic":
                logic_base = base
        elif isinstance(row.pieces[0], Bank):
            # tracks above the resistors' top heads, where their ends are
            base = snap(y + 0.1)
            place_pieces(row, base)
            track_y = {key: snap(base + row.tallest + 0.3 + slot * TRACK_PITCH) for key, slot in index.items()}
            band = row.tallest + 0.5 + count * TRACK_PITCH
        else:
            # The joins lie above every terminal and track of the row, so that no drop passes under
            # one join and not under its twin.
            regular = max(row.tallest + 1.4, count * TRACK_PITCH + 0.4)
            band = regular + len(extra) * TRACK_PITCH
            place_pieces(row, snap(y + (regular - row.tallest) / 2))
            track_y = {key: snap(y + 0.6 + slot * TRACK_PITCH) for key, slot in index.items()}
            for slot, key in enumerate(extra):
                track_y[key] = snap(y + regular + 0.2 + slot * TRACK_PITCH)
                index[key] = count + slot
            count += len(extra)
        row.terminals = []
        for piece in row.pieces:
            piece.draw(top, library_cells)
            row.terminals += piece.terminals
        if row.well and row.name != "logic":
            left = min(piece.x + piece.offset for piece in row.pieces) - 0.18
            right = max(piece.x + piece.offset + piece.active_width for piece in row.pieces) + 0.18
            low = min(piece.y for piece in row.pieces)
            rect(top, PSD, left, low - 0.3, right, low + row.tallest + 0.3)
            well_boxes.append((low - 0.31, low + row.tallest + 0.31))
        width = LOGIC_DROP_WIDTH if row.name == "logic" else DROP_WIDTH
        for x, level, net in row.terminals:
            drops.append((x, level, track_y[segment(net, x, mirror)], width))
        for key, slot in index.items():
            tracks.append((key, track_y[key], spans[key][0] - PAD / 2, spans[key][1] + PAD / 2))
        print(f"row {row.name}: {len(row.terminals)} terminals, {count} tracks", flush=True)
        y = snap(y + band + ROW_GAP)
    height = y

    # supply rails of the logic row out to the supply spines
    rail_end = half_width + 2.0 + PAD
    for net, level in (("VDD", logic_base), ("VSS", logic_base + STDCELL_HEIGHT)) if logic else ():
        rect(top, METAL[1], -rail_end, level - 0.22, rail_end, level + 0.22)
        ties.append((net, level))
    for net, level in ties:
        for x in spines[net]:
            via_stack(top, x, level, 1, 5)

    for x, start, end, width in drops:
        rect(top, METAL[3], x - width / 2, min(start, end), x + width / 2, max(start, end))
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
        if net in SUPPLIES:
            levels += [0.0, height]
        for x in xs:
            rect(top, METAL[5], x - SPINE_WIDTH / 2, min(levels) - PAD / 2, x + SPINE_WIDTH / 2, max(levels) + PAD / 2)

    # one well over the PMOS rows, joined to the logic row's well
    low = min(box[0] for box in well_boxes) - 0.3
    high = logic_base + 1.0 if logic else max(box[1] for box in well_boxes) + 0.3
    edge = half_width + 2.0 + 0.9
    rect(top, NWELL, -edge, low, edge, high)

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
