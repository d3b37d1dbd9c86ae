"""Layout of gm_cell"""

import argparse
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
from kit_layout import (CONT, GATPOLY, METAL, NWELL, PSD, VIA, label_port, make_pcells, rect, snap,  # noqa: E402
                        square, write_layout)

ROOT = Path(__file__).resolve().parents[1]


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
SPINE_WIDTH = 0.40
SPINE_PITCH = 1.00
PIECE_GAP = 0.50
ROW_GAP = 0.60
WELL_GAP = 1.20

# gate bar above the active area, bottom bar below it, relative to the active edges
GATE_POLY = (0.10, 0.60)
GATE_METAL = (0.25, 0.55)
GATE_Y = 0.40
BOTTOM_METAL = (-0.55, -0.25)
BOTTOM_Y = -0.40
BAR_HEIGHT = 0.30
BAR_INSET = 0.18

# mirror pairs of nets, left side first; the floorplan adds the inner nets of the tail strings
MIRROR_NETS = [("XA", "XB"), ("DN", "DP"), ("OUTN", "OUTP"), ("INP", "INN"), ("CMSP", "CMSN"),
               ("DS1", "DS2"), ("DT1", "DT2")]

# order of the tracks in a row, bottom first; other nets follow
TRACK_ORDER = ["VSS", "VDD", "VBN", "XA", "XB", "YC", "DN", "DP", "INP", "INN", "VBC", "OUTN", "OUTP",
               "VBP", "CMG", "SA", "EN", "ENB", "VCM", "CMSP", "CMSN"]

# vertical Metal5 spines of the nets that join rows, innermost first; other nets follow
SPINE_ORDER = ["YC", "DN", "OUTN", "XA", "INP", "VBC", "VBN", "CMG", "SA", "EN", "VBP"]


def mirror_net(net):
    for left, right in MIRROR_NETS:
        if net == left:
            return right
        if net == right:
            return left
    return net


def side_of_net(net):
    """-1 for a net of the left half, +1 for the right half, 0 for the axis."""
    for left, right in MIRROR_NETS:
        if net == left:
            return -1
        if net == right:
            return 1
    return 0


def side(device):
    for net in (device.source, device.drain, device.gate):
        if side_of_net(net):
            return side_of_net(net)
    return 0


def mirror_of(device, devices):
    nets = tuple(mirror_net(net) for net in device.nets())
    for other in devices:
        if other.nets() == nets and other.model == device.model:
            return other
    return None


def via_stack(cell, x, y, lowest, highest):
    if lowest == 1:
        square(cell, METAL[1], x, y, PAD)
    for level in range(lowest, highest):
        square(cell, VIA[level], x, y, VIA_SIZE)
        square(cell, METAL[level + 1], x, y, PAD)


# device pieces

class Piece:
    """Fingers drawn as one PCell, with a gate bar above and a bottom bar below."""

    kind = "nmos"
    margin = 0.3
    columns_needed = 3

    def __init__(self, finger, length, fingers, gate, bottom, stripe_nets, mirrored=False):
        self.finger = finger
        self.length = length
        self.fingers = fingers
        self.gate = gate
        self.bottom = bottom
        self.stripe_nets = stripe_nets
        self.mirrored = mirrored
        self.x = 0.0
        self.y = 0.0
        if len(stripe_nets) != fingers + 1:
            raise RuntimeError("stripe nets do not match the fingers")

    @property
    def key(self):
        return (self.kind, round(self.finger * self.fingers, 4), round(self.length, 4), self.fingers)

    def estimate(self):
        active = self.fingers * (self.length + 0.38) + 0.3
        return max(active + 2 * self.margin, self.columns_needed * COLUMN_PITCH)

    def measure(self, shapes):
        self.active_width, self.height, self.stripes = shapes[self.key]
        self.width = snap(max(self.active_width + 2 * self.margin, self.columns_needed * COLUMN_PITCH))
        self.offset = snap((self.width - self.active_width) / 2)

    def stripe_x(self, index):
        left, right = self.stripes[index]
        return snap(self.x + self.offset + (left + right) / 2)

    def draw_common(self, cell, library_cells):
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

    def stripe_via(self, cell, index, level):
        """Via1 from stripe INDEX to Metal2 at LEVEL within the active area."""
        x = self.stripe_x(index)
        square(cell, METAL[1], x, level, M1_VIA_PAD)
        square(cell, VIA[1], x, level, VIA_SIZE)
        return x

    def end_terminals(self, cell, both_ends=False):
        """Gate and bottom bars up to Metal3 at one end each, or at both ends."""
        gate_y = self.y + self.height + GATE_Y
        bottom_y = self.y + BOTTOM_Y
        left = self.x + 0.35
        right = self.x + self.width - 0.35
        if both_ends:
            terminals = [(left, gate_y, self.gate), (right, gate_y, self.gate),
                         (left + COLUMN_PITCH, bottom_y, self.bottom), (right - COLUMN_PITCH, bottom_y, self.bottom)]
        elif self.mirrored:
            terminals = [(right, gate_y, self.gate), (left, bottom_y, self.bottom)]
        else:
            terminals = [(left, gate_y, self.gate), (right, bottom_y, self.bottom)]
        for x, y, _ in terminals:
            square(cell, VIA[1], x, y, VIA_SIZE)
            square(cell, METAL[2], x, y, PAD)
            square(cell, VIA[2], x, y, VIA_SIZE)
            square(cell, METAL[3], x, y, PAD)
        return terminals


class DevicePiece(Piece):
    """Fingers of one device: source stripes to the bottom bar, drain stripes to a Metal2 bar."""

    def __init__(self, device, fingers, mirrored=False, nets=None):
        drain, gate, source = nets or device.nets()
        stripe_nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        if mirrored:
            stripe_nets.reverse()
        super().__init__(device.finger, device.l, fingers, gate, source, stripe_nets, mirrored)
        self.kind = "pmos" if device.pmos else "nmos"
        self.devices = [device]
        self.drain = drain

    def draw(self, cell, library_cells):
        self.draw_common(cell, library_cells)
        self.terminals = self.end_terminals(cell)
        if self.drain == self.bottom:
            return
        middle = snap(self.y + self.height / 2)
        rect(cell, METAL[2], self.x + 0.1, middle - BAR_HEIGHT / 2, self.x + self.width - 0.1, middle + BAR_HEIGHT / 2)
        for index, net in enumerate(self.stripe_nets):
            if net == self.drain:
                self.stripe_via(cell, index, middle)
        x = snap(self.x + self.width / 2)
        square(cell, VIA[2], x, middle, VIA_SIZE)
        square(cell, METAL[3], x, middle, PAD)
        self.terminals.append((x, middle, self.drain))


class TailPiece(Piece):
    """A row of tail units in one diffusion, every unit a string of VSS, inner and outer stripes."""

    margin = 1.1

    def __init__(self, units, finger, length, gate):
        # a unit is (outer net, inner net or None); strings read VSS, inner, outer, inner
        stripe_nets = []
        for outer, inner in units:
            stripe_nets += ["VSS", inner, outer, inner] if inner else ["VSS", outer]
        stripe_nets.append("VSS")
        self.units = units
        self.period = 4 if units[0][1] else 2
        super().__init__(finger, length, len(stripe_nets) - 1, gate, "VSS", stripe_nets)

    def draw(self, cell, library_cells):
        self.draw_common(cell, library_cells)
        self.terminals = self.end_terminals(cell, both_ends=True)
        lower = snap(self.y + BAR_INSET)
        upper = snap(self.y + self.height - BAR_INSET)
        for unit, (outer, inner) in enumerate(self.units):
            first = unit * self.period
            if inner:
                # inner stripes joined under the outer stripe, outer stripe straight up
                left = self.stripe_via(cell, first + 1, lower)
                right = self.stripe_via(cell, first + 3, lower)
                rect(cell, METAL[2], left - PAD / 2, lower - BAR_HEIGHT / 2, right + PAD / 2, lower + BAR_HEIGHT / 2)
                square(cell, VIA[2], left, lower, VIA_SIZE)
                square(cell, METAL[3], left, lower, PAD)
                self.terminals.append((left, lower, inner))
                x = self.stripe_via(cell, first + 2, upper)
            else:
                x = self.stripe_via(cell, first + 1, upper)
            square(cell, METAL[2], x, upper, PAD)
            square(cell, VIA[2], x, upper, VIA_SIZE)
            square(cell, METAL[3], x, upper, PAD)
            self.terminals.append((x, upper, outer))


# floorplan

class Row:
    def __init__(self, name, pieces, well=False):
        self.name = name
        self.pieces = pieces
        self.well = well


def split(fingers, parts):
    base = fingers // parts
    extra = fingers - base * parts
    return [base + (1 if index < extra else 0) for index in range(parts)]


def spread(counts):
    """Names in an order that spreads each name's count evenly over the sequence."""
    slots = sum(counts.values())
    ranked = []
    for name, count in counts.items():
        for index in range(count):
            ranked.append(((index + 0.5) * slots / count, name))
    ranked.sort()
    return [name for _, name in ranked]


def tail_rows(tails, row_count):
    """Tail units interdigitated over ROW_COUNT rows, every row mirrored about the axis."""
    strings = {}
    for device in tails:
        if device.drain in ("XA", "YC", "XB"):
            if device.source == "VSS":
                strings[device.drain] = (device, None)
            else:
                lower = [other for other in tails if other.drain == device.source and other.source == "VSS"]
                if len(lower) != 1 or lower[0].ng != device.ng or lower[0].w != device.w or lower[0].l != device.l:
                    raise RuntimeError(f"{device.name} is not one half of a string of two equal devices")
                strings[device.drain] = (device, lower[0])
    if sorted(strings) != ["XA", "XB", "YC"] or len(tails) != sum(1 + (lower is not None) for _, lower in strings.values()):
        raise RuntimeError("the tails are not three strings or three devices on XA, YC and XB")
    stacked = [lower is not None for _, lower in strings.values()]
    if len(set(stacked)) != 1:
        raise RuntimeError("some tails are strings and some are not")
    if len({(device.finger, device.l) for device in tails}) != 1:
        raise RuntimeError("the tail fingers differ, so they can not share one diffusion")
    units = {}
    for outer, (upper, lower) in strings.items():
        if upper.ng % 2:
            raise RuntimeError(f"{upper.name} has an odd number of fingers")
        units[outer] = upper.ng // 2
    inner = {outer: (upper.source if lower is not None else None) for outer, (upper, lower) in strings.items()}
    if inner["XA"] and (inner["XA"], inner["XB"]) not in MIRROR_NETS:
        MIRROR_NETS.append((inner["XA"], inner["XB"]))
    if units["XA"] != units["XB"]:
        raise RuntimeError("the outer tails differ")
    if min(units.values()) < row_count:
        raise RuntimeError(f"too few units for {row_count} rows")

    # rows take equal shares, the larger ones at the bottom
    shares = {outer: split(count, row_count) for outer, count in units.items()}
    rows = []
    for row in range(row_count):
        per_row = {outer: share[row] for outer, share in shares.items()}
        home, away = ("XA", "XB") if row % 2 == 0 else ("XB", "XA")
        left = {home: (per_row["XA"] + 1) // 2, away: per_row["XA"] // 2, "YC": per_row["YC"] // 2}
        half = spread({name: count for name, count in left.items() if count})
        order = half + (["YC"] if per_row["YC"] % 2 else []) + [mirror_net(name) for name in reversed(half)]
        finger = strings["YC"][0].finger
        length = strings["YC"][0].l
        piece = TailPiece([(outer, inner[outer]) for outer in order], finger, length, "VBN")
        dummy = DevicePiece(strings["YC"][0], 2, nets=("VSS", "VSS", "VSS"))
        dummy_right = DevicePiece(strings["YC"][0], 2, True, nets=("VSS", "VSS", "VSS"))
        rows.append(Row(f"tails{row}", [dummy, piece, dummy_right]))
    return rows


def mirrored_row(row_devices, devices, order=lambda device: device.name):
    """Left devices in ORDER from the edge in, devices on the axis, then the mirror images."""
    left = sorted((device for device in row_devices if side(device) < 0), key=order)
    centre = sorted((device for device in row_devices if side(device) == 0), key=lambda device: device.name)
    right = [mirror_of(device, devices) for device in reversed(left)]
    if None in right or {device.name for device in right} != {device.name for device in row_devices if side(device) > 0}:
        raise RuntimeError(f"the devices {[device.name for device in row_devices]} are not mirror images")
    pieces = [DevicePiece(device, device.ng) for device in left + centre]
    return pieces + [DevicePiece(device, device.ng, True) for device in right]


def floorplan(devices, tail_row_count):
    placed = set()

    def take(*chosen):
        for device in chosen:
            if device is None:
                raise RuntimeError("a device has no mirror image")
            if device.name in placed:
                raise RuntimeError(f"{device.name} placed twice")
            placed.add(device.name)

    nmos = [device for device in devices if not device.pmos]
    pmos = [device for device in devices if device.pmos]

    # input triplet by tail net
    inputs = [device for device in nmos if device.gate in ("INP", "INN")]
    tail_nets = {device.source for device in inputs}
    pair_a = [device for device in inputs if device.source == "XA"]
    pair_c = [device for device in inputs if device.source == "YC"]
    if len(pair_a) != 2 or len(pair_c) != 2 or len(inputs) != 6 or tail_nets != {"XA", "YC", "XB"}:
        raise RuntimeError("the input triplet is not three pairs on XA, YC and XB")

    # tails: VBN gates below the pair sources, through series devices
    tails = []
    reach = set(tail_nets)
    grown = True
    while grown:
        grown = False
        for device in nmos:
            if device.gate == "VBN" and device.drain in reach and device not in tails:
                tails.append(device)
                if device.source != "VSS":
                    reach.add(device.source)
                grown = True
    take(*tails)
    rows_of_tails = tail_rows(tails, tail_row_count)

    # unbalanced pairs in common centroid, mirrored about the axis
    big = max(pair_a, key=lambda device: device.w)
    small = min(pair_a, key=lambda device: device.w)
    if big is small:
        raise RuntimeError("pair A is not unbalanced")
    halves = split(big.ng, 2)
    left_pair = [DevicePiece(big, halves[0]), DevicePiece(small, small.ng), DevicePiece(big, halves[1])]
    right_pair = [DevicePiece(mirror_of(piece.devices[0], devices), piece.fingers, True)
                  for piece in reversed(left_pair)]
    take(big, small, mirror_of(big, devices), mirror_of(small, devices))

    # centre pair as a cross-coupled quad over two rows
    centre_left = next(device for device in pair_c if side(device) < 0)
    centre_right = mirror_of(centre_left, devices)
    take(centre_left, centre_right)
    quad_upper = []
    if centre_left.ng >= 2:
        first, second = split(centre_left.ng, 2)
        quad_lower = [DevicePiece(centre_left, first), DevicePiece(centre_right, first, True)]
        quad_upper = [DevicePiece(centre_right, second), DevicePiece(centre_left, second, True)]
    else:
        quad_lower = [DevicePiece(centre_left, centre_left.ng), DevicePiece(centre_right, centre_right.ng, True)]
    pair_row = left_pair + quad_lower + right_pair

    # lead capacitors beside the upper half of the quad
    leads = [device for device in nmos if device.drain == device.source and device.drain in tail_nets]
    take(*leads)
    lead_pieces = mirrored_row(leads, devices)
    lead_row = lead_pieces[:len(leads) // 2] + quad_upper + lead_pieces[len(leads) // 2:]

    # cascodes
    cascodes = [device for device in nmos if device.gate == "VBC" and device.source in ("DN", "DP")]
    take(*cascodes)
    cascode_row = mirrored_row(cascodes, devices)

    # CMFB pairs outside, the cross-coupled pair and its tail stack inside
    rest = [device for device in nmos if device.name not in placed]
    take(*rest)
    def inward(device):
        cross = device.gate in ("OUTP", "OUTN") and device.drain in ("OUTP", "OUTN")
        return (cross, device.gate != "VBN", device.gate != "EN", device.name)

    misc_row = mirrored_row(rest, devices, inward)

    # loads as a cross-coupled pair of rows
    loads = [device for device in pmos if device.gate == "VBP"]
    load_left = next(device for device in loads if side(device) < 0)
    load_right = mirror_of(load_left, devices)
    take(load_left, load_right)
    first, second = split(load_left.ng, 2)
    load_lower = [DevicePiece(load_left, first), DevicePiece(load_right, first, True)]
    load_upper = [DevicePiece(load_right, second), DevicePiece(load_left, second, True)]

    # CMFB loads, DDA loads and the pull-up
    prest = [device for device in pmos if device.name not in placed]
    take(*prest)
    pmos_row = mirrored_row(prest, devices)

    missing = [device.name for device in devices if device.name not in placed]
    if missing:
        raise RuntimeError(f"devices with no place in the floorplan: {missing}")

    return ([Row("ptap", [])] + rows_of_tails + [
        Row("pairs", pair_row),
        Row("leads", lead_row),
        Row("ptap", []),
        Row("cascodes", cascode_row),
        Row("misc", misc_row),
        Row("ptap", []),
        Row("ntap", [], well=True),
        Row("loads_lower", load_lower, well=True),
        Row("loads_upper", load_upper, well=True),
        Row("pmos", pmos_row, well=True),
        Row("ntap", [], well=True),
    ])


# assembly

def row_width(row, estimate=False):
    widths = [piece.estimate() if estimate else piece.width for piece in row.pieces]
    return sum(widths) + PIECE_GAP * max(len(widths) - 1, 0)


def row_nets(row):
    """Nets of a row in track order, each left net and its mirror at mirrored places."""
    nets = {net for piece in row.pieces for net in [piece.gate, piece.bottom] + piece.stripe_nets}
    if row.name == "misc":
        nets.add("ENB")

    def rank(net):
        return (TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER), net)

    left = sorted((net for net in nets if side_of_net(net) < 0 and mirror_net(net) in nets), key=rank)
    paired = set(left) | {mirror_net(net) for net in left}
    single = sorted((net for net in nets if net not in paired), key=rank)
    return single[0::2] + left + [mirror_net(net) for net in reversed(left)] + single[1::2]


def choose_floorplan(devices):
    """The fewest tail rows that keep the tails within 15% of the widest other row."""
    for count in range(1, 13):
        try:
            rows = floorplan(devices, count)
        except RuntimeError as error:
            if "too few units" in str(error):
                break
            raise
        tail_width = max(row_width(row, True) for row in rows if row.name.startswith("tails"))
        other_width = max(row_width(row, True) for row in rows if not row.name.startswith("tails"))
        if tail_width <= 1.15 * other_width:
            print(f"tails in {count} rows, {tail_width:.1f} um against {other_width:.1f} um", flush=True)
            return rows
    raise RuntimeError("no split of the tails fits the width of the cell")


def assign_spines(rows, half_width):
    """Metal5 spine positions of every net that has tracks in more than one row."""
    count = {}
    for row in rows:
        for net in row_nets(row):
            count[net] = count.get(net, 0) + 1
    shared = [net for net, rows_with in count.items() if rows_with > 1 and net not in ("VSS", "VDD")]
    order = [net for net in SPINE_ORDER if net in shared]
    for net in sorted(shared):
        if net not in order and mirror_net(net) not in order:
            order.append(net)
    spines = {}
    slot = 0
    for net in order:
        if net in spines:
            continue
        x = snap(0.5 + slot * SPINE_PITCH)
        slot += 1
        spines.setdefault(net, []).append(-x)
        spines.setdefault(mirror_net(net), []).append(x)
    spines["VSS"] = [-(half_width + 1.0), half_width + 1.0]
    spines["VDD"] = [-(half_width + 2.0), half_width + 2.0]
    return spines


def build(netlist, out):
    ports, devices = cell_netlist.read_file(netlist, "gm_cell")
    print(f"read {len(devices)} devices of gm_cell from {netlist}", flush=True)
    for device in devices:
        if device.bulk != ("VDD" if device.pmos else "VSS"):
            raise RuntimeError(f"{device.name} has its bulk on {device.bulk}")
    rows = choose_floorplan(devices)
    half_width = snap(max(row_width(row, True) for row in rows) / 2 + 0.5)
    spines = assign_spines(rows, half_width)
    vss_x = spines["VSS"][1]
    vdd_x = spines["VDD"][1]

    # every distinct device and tie strip from the kit's PCells
    keys = {piece.key for row in rows for piece in row.pieces}
    ptap_key = ("ptap1", snap(2 * vss_x + 1.2), 0.5, 0)
    ntap_key = ("ntap1", snap(2 * vdd_x + 1.2), 1.0, 0)
    library = gdstk.Library("gm_cell", unit=1e-6, precision=1e-9)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        shapes, names = make_pcells(keys | {ptap_key, ntap_key}, path, "gm_cell")
        imported = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    for cell in imported.values():
        library.add(cell)
    library_cells = {key: imported[name] for key, name in names.items()}
    for row in rows:
        for piece in row.pieces:
            piece.measure(shapes)
    top = library.new_cell("gm_cell")

    # rows from the bottom up
    y = 0.0
    tracks = []
    drops = []
    well_boxes = []
    previous_well = False
    for row in rows:
        if row.well and not previous_well:
            y += WELL_GAP
        previous_well = row.well

        # tie strip joined to the supply spines
        if not row.pieces:
            key = ntap_key if row.well else ptap_key
            length, height, _ = shapes[key]
            x0 = snap(-length / 2)
            top.add(gdstk.Reference(library_cells[key], (x0, y)))
            net = "VDD" if row.well else "VSS"
            centre = snap(y + height / 2)
            rect(top, METAL[1], x0 + 0.16, centre - 0.15, x0 + length - 0.16, centre + 0.15)
            for x in spines[net]:
                via_stack(top, x, centre, 1, 5)
            if row.well:
                well_boxes.append((y, y + height))
            y = snap(y + height + ROW_GAP)
            continue

        # pieces side by side about the axis
        nets = row_nets(row)
        tallest = max(piece.height for piece in row.pieces)
        band = max(tallest + 1.4, len(nets) * TRACK_PITCH + 0.4)
        base = snap(y + (band - tallest) / 2)
        x = snap(-row_width(row) / 2)
        for piece in row.pieces:
            piece.x = x
            piece.y = snap(base + (tallest - piece.height) / 2)
            piece.draw(top, library_cells)
            x = snap(x + piece.width + PIECE_GAP)
        if row.well:
            left = min(piece.x + piece.offset for piece in row.pieces) - 0.18
            right = max(piece.x + piece.offset + piece.active_width for piece in row.pieces) + 0.18
            rect(top, PSD, left, base - 0.3, right, base + tallest + 0.3)
            well_boxes.append((base - 0.31, base + tallest + 0.31))

        # one Metal4 track a net, a Metal3 drop from every terminal
        track_y = {net: snap(y + 0.6 + index * TRACK_PITCH) for index, net in enumerate(nets)}
        reach = {net: list(spines.get(net, [])) for net in nets}
        for piece in row.pieces:
            for x, level, net in piece.terminals:
                drops.append((x, level, track_y[net]))
                reach[net].append(x)
        reach["ENB"] = [-1.0, 1.0]
        for net in nets:
            tracks.append((net, track_y[net], min(reach[net]) - PAD / 2, max(reach[net]) + PAD / 2))
        y = snap(y + band + ROW_GAP)
    height = y

    for x, start, end in drops:
        rect(top, METAL[3], x - DROP_WIDTH / 2, min(start, end), x + DROP_WIDTH / 2, max(start, end))
        square(top, METAL[3], x, end, PAD)
        square(top, VIA[3], x, end, VIA_SIZE)
    for net, level, x0, x1 in tracks:
        rect(top, METAL[4], x0, level - TRACK_WIDTH / 2, x1, level + TRACK_WIDTH / 2)

    # Metal5 spines join the tracks of a net in every row
    for net, xs in spines.items():
        levels = [level for name, level, x0, x1 in tracks if name == net]
        if net in ("VSS", "VDD"):
            levels += [0.0, height]
        for x in xs:
            rect(top, METAL[5], x - SPINE_WIDTH / 2, min(levels) - PAD / 2, x + SPINE_WIDTH / 2, max(levels) + PAD / 2)
            for name, level, x0, x1 in tracks:
                if name == net:
                    if not x0 < x < x1:
                        raise RuntimeError(f"track of {net} misses its spine")
                    square(top, VIA[4], x, level, VIA_SIZE)

    # one well over the PMOS rows and their ties
    low = min(box[0] for box in well_boxes) - 0.3
    high = max(box[1] for box in well_boxes) + 0.3
    rect(top, NWELL, -(vdd_x + 0.9), low, vdd_x + 0.9, high)

    # port labels on the lowest Metal4 track of each port
    for port in ports:
        found = [item for item in tracks if item[0] == port]
        if not found:
            raise RuntimeError(f"port {port} has no metal")
        net, level, x0, x1 = min(found, key=lambda item: item[1])
        label_port(top, port, x0 + PAD / 2, level, PAD)

    write_layout(library, top, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / "gm_cell.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "gm_cell.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


if __name__ == "__main__":
    main()
