"""Layout of ref_ladder"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
import ladder_plan  # noqa: E402
from kit_layout import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL, PIN, PSD, SALBLOCK, TOP_METAL, TOP_VIA, VIA,  # noqa: E402
                        rect, snap, square)

ROOT = Path(__file__).resolve().parents[1]

# drawing rules in um
VIA_SIZE = 0.19
VIA_PITCH = 0.45
PAD = 0.40
M1_VIA_PAD = 0.29
CONT_SIZE = 0.16
CONT_PITCH = 0.36
TOP_VIA_SIZE = 0.42

# resistor array
TAPS = ["VTP", "VIP", "VCM", "VIN", "VTN"]
SEGMENTS = ["A", "B", "C", "D"]
DUMMIES = 2
SLOT_PITCH = 2.5
LUG = 0.6
TRACK_WIDTH = 1.6
TRACK_PITCH = 2.2
CHANNEL_GAP = 0.5
ROW_GAP = 2.6
TIE_WIDTH = 0.5
TIE_GAP = 2.0
RISER_GAP = 0.8
RISER_WIDTH = 0.8
DROP_WIDTH = 1.0

# capacitors and the bus between their rows
CAP_GAP = 2.0
PLATE_MARGIN = 0.6
BUS_WIDTH = 1.0
BUS_PITCH = 2.0
BUS_MARGIN = 2.0
STRAP_WIDTH = 3.0
STRAP_INSET = 4.0
LOWER_STRAP_INSET = 12.0
VSS_STRAP = 3.0

# bus tracks from the upper caps down to the lower caps
BUS_ORDER = ["VTP", "VTN", "VIP", "VIN", "VCM"]


def via_array(cell, level, x, y, columns, rows):
    """Via LEVEL in COLUMNS by ROWS about (x, y); the metals around it are drawn by the caller."""
    for column in range(columns):
        for row in range(rows):
            square(cell, VIA[level], x + (column - (columns - 1) / 2) * VIA_PITCH,
                   y + (row - (rows - 1) / 2) * VIA_PITCH, VIA_SIZE)


def via_stack(cell, x, y, lowest, highest):
    if lowest == 1:
        square(cell, METAL[1], x, y, PAD)
    for level in range(lowest, highest):
        square(cell, VIA[level], x, y, VIA_SIZE)
        square(cell, METAL[level + 1], x, y, PAD)


def label(cell, level, net, x, y):
    square(cell, METAL[level], x, y, PAD)
    square(cell, PIN[level], x, y, PAD)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=PIN[level][0], texttype=PIN[level][1]))


# PCells

def make_pcells(keys, path):
    """Draw every distinct device with IHP's PCells and write them to PATH."""
    import klayout.db as db

    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001

    def boxes(cell, layer):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return sorted((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                      for box in (polygon.bbox() for polygon in region.each()))

    shapes = {}
    names = {}
    for key in sorted(keys):
        kind, width, length, count = key
        params = {"w": f"{width:g}u", "l": f"{length:g}u"}
        if kind == "nmos":
            params["ng"] = count
        if kind == "rppd":
            params["b"] = count
        print(f"PCell {kind} {params}", flush=True)
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {kind} {params} was not created")
        name = f"ref_ladder_{kind}_{len(names)}"
        cell = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        cell.name = name
        names[key] = name
        found = {layer: boxes(cell, layer) for layer in (ACTIV, METAL[1], METAL[5], TOP_METAL, CONT)}
        if kind == "rppd":
            heads = found[METAL[1]]
            if len(heads) != 2 or heads[0][3] > 0 or heads[1][1] < length:
                raise RuntimeError(f"unexpected rppd geometry for {key}: {heads}")
        if kind == "cmim" and (len(found[METAL[5]]) != 1 or len(found[TOP_METAL]) != 1):
            raise RuntimeError(f"unexpected cmim geometry for {key}")
        if kind == "nmos":
            active = found[ACTIV]
            stripes = found[METAL[1]]
            if len(active) != 1 or active[0][:2] != (0, 0) or len(stripes) != count + 1:
                raise RuntimeError(f"unexpected PCell geometry for {key}: {active}, {len(stripes)} stripes")

            # the PCell leaves out contacts on some finger widths and still returns a cell
            for stripe in stripes:
                box = db.Region(db.Box(*(int(round(value * 1000)) for value in stripe)))
                if (db.Region(cell.begin_shapes_rec(layout.layer(*CONT))) & box).is_empty():
                    raise RuntimeError(f"PCell {key} has a source or drain stripe without contacts")
        shapes[key] = found

    # keep only the static copies
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in names.values()]:
        if layout.is_valid_cell_index(index) and layout.cell(index).is_pcell_variant():
            layout.delete_cell(index)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return shapes, names


def resistor_key(resistor):
    return ("rppd", resistor.w, resistor.l, resistor.bends)


# netlist

def read_block(netlist):
    ports, devices, passives = cell_netlist.read_file_elements(netlist, "ref_ladder")
    print(f"read {len(devices)} MOS devices and {len(passives)} passives of ref_ladder from {netlist}", flush=True)
    resistors = [element for element in passives if element.model == "rppd"]
    caps = [element for element in passives if element.model == "cap_cmim"]
    missing = [net for net in TAPS + ["VREF", "VSS", "EN"] if net not in ports]
    if missing:
        raise RuntimeError(f"ref_ladder has no port {missing}")
    for resistor in resistors:
        if resistor.nodes[2] != "VSS" or resistor.bends:
            raise RuntimeError(f"{resistor.name} is not a straight unit on the substrate")
    if len(devices) != 1:
        raise RuntimeError("the foot is not one switch")
    switch = devices[0]
    if switch.pmos or switch.source != "VSS" or switch.bulk != "VSS" or switch.gate != "EN":
        raise RuntimeError(f"{switch.name} is not an NMOS foot switch from VSS gated by EN")
    for cap in caps:
        if cap.nodes[1] != "VSS" or cap.nodes[0] not in TAPS:
            raise RuntimeError(f"{cap.name} does not decouple a tap to VSS")
    if sorted(cap.nodes[0] for cap in caps) != sorted(TAPS):
        raise RuntimeError("every tap needs exactly one capacitor")
    return ports, switch, resistors, {cap.nodes[0]: cap for cap in caps}


# floorplan of the resistor array

class Unit:
    def __init__(self, resistor, row, slot, bottom, top):
        self.resistor = resistor
        self.row = row
        self.slot = slot
        self.bottom = bottom
        self.top = top


def oriented(near, far, in_at_bottom):
    return (near, far) if in_at_bottom else (far, near)


def plan_units(resistors, ports, foot):
    """Every resistor in its row and slot, with the nets of its bottom and top heads."""
    used = set()
    top_string = ladder_plan.chain(resistors, "VREF", TAPS[0], ports, used)
    segments = [ladder_plan.chain(resistors, TAPS[index], TAPS[index + 1], ports, used) for index in range(len(SEGMENTS))]
    bottom_string = ladder_plan.chain(resistors, TAPS[-1], foot, ports, used)
    used = [resistor.name for string in [top_string, *segments, bottom_string] for resistor, _, _ in string]
    if sorted(used) != sorted(resistor.name for resistor in resistors):
        raise RuntimeError("some resistors are not in the string from VREF to the foot switch")
    matched = [resistor for segment in segments for resistor, _, _ in segment]
    if len({resistor_key(resistor) for resistor in matched}) != 1:
        raise RuntimeError("the tap units differ in size, so they can not be matched")

    # tap units in common centroid, each segment visited from the end nearer the last
    counts = {name: len(segment) for name, segment in zip(SEGMENTS, segments)}
    order = ladder_plan.common_centroid(counts)
    print(f"tap units {''.join(order)}, centroids {ladder_plan.centroids(order)}", flush=True)
    width = len(order) + 2 * DUMMIES
    units = []
    previous = None
    index = 0
    for name, segment in zip(SEGMENTS, segments):
        positions = ladder_plan.visit([place for place, other in enumerate(order) if other == name], previous)
        for position, (resistor, near, far) in zip(positions, segment):
            bottom, top = oriented(near, far, index % 2 == 0)
            units.append(Unit(resistor, "matched", position + DUMMIES, bottom, top))
            index += 1
        previous = positions[-1]
    for unit in units:
        if unit.top in TAPS:
            raise RuntimeError(f"tap {unit.top} faces the upper channel")

    # the top string and the start of the bottom string share the lower row; both face the channel at the taps
    rest = width - len(top_string)
    if rest < 1 or len(bottom_string) - rest != width:
        raise RuntimeError("the top and bottom strings do not fill two rows of the matched row's width")
    for slot, (resistor, near, far) in enumerate(top_string):
        units.append(Unit(resistor, "lower", slot, *oriented(near, far, (len(top_string) - 1 - slot) % 2 == 0)))
    for index, (resistor, near, far) in enumerate(bottom_string[:rest]):
        units.append(Unit(resistor, "lower", len(top_string) + index, *oriented(near, far, index % 2 == 1)))

    # the rest of the bottom string runs back along the upper row and ends at the top, next to the switch
    upper = bottom_string[rest:]
    for index, (resistor, near, far) in enumerate(upper):
        units.append(Unit(resistor, "upper", width - 1 - index, *oriented(near, far, (len(upper) - 1 - index) % 2 == 0)))
    return units, width


def channel_pins(units, lower_row):
    """(slot, side, net) of the heads that the channel above LOWER_ROW joins by tracks.

    The matched row's heads all go to tracks. Of the other rows only the heads at the taps do,
    because their neighbours are joined head to head.
    """
    upper_row = {"lower": "matched", "matched": "upper"}[lower_row]
    pins = []
    for unit in units:
        if unit.row == upper_row and (unit.row == "matched" or unit.bottom in TAPS):
            pins.append((unit.slot, "upper", unit.bottom))
        if unit.row == lower_row and (unit.row == "matched" or unit.top in TAPS):
            pins.append((unit.slot, "lower", unit.top))
    return pins


def route_channel(pins, exits_wanted=None):
    spans = {}
    for slot, _, net in pins:
        first, last = spans.get(net, (slot, slot))
        spans[net] = (min(first, slot), max(last, slot))
    sides = {}
    for slot, side, net in pins:
        sides.setdefault(slot, {})[side] = net
    above = [(found["upper"], found["lower"]) for found in sides.values() if len(found) == 2]
    tracks = ladder_plan.assign_tracks(spans, above)
    exits = {}
    if exits_wanted is not None:
        exits = ladder_plan.pick_exits({net: spans[net] for net in TAPS}, exits_wanted)
    return spans, tracks, exits


# assembly

class Array:
    """Coordinates of the resistor array; slot 0 starts at x = 0 and the lower tie strip at y = 0."""

    def __init__(self, width, lengths, bottom_tracks, top_tracks):
        self.width = width
        self.lengths = lengths
        self.lower = snap(TIE_WIDTH + ROW_GAP)
        lower_lug = self.lower + lengths["lower"] + 0.43 + LUG
        self.bottom_track = [snap(lower_lug + CHANNEL_GAP + TRACK_WIDTH / 2 + (bottom_tracks - 1 - index) * TRACK_PITCH)
                             for index in range(bottom_tracks)]
        self.matched = snap(self.bottom_track[0] + TRACK_WIDTH / 2 + CHANNEL_GAP + 0.43)
        matched_head = self.matched + lengths["matched"] + 0.43
        self.top_track = [snap(matched_head + CHANNEL_GAP + TRACK_WIDTH / 2 + (top_tracks - 1 - index) * TRACK_PITCH)
                          for index in range(top_tracks)]
        self.upper = snap(self.top_track[0] + TRACK_WIDTH / 2 + CHANNEL_GAP + 0.43 + LUG)
        self.switch = snap(self.upper + lengths["upper"] + 0.43 + LUG + 0.3 + 0.55)
        self.top_tie = snap(self.switch + 2.0 + 0.6 + 1.0)
        self.height = snap(self.top_tie + TIE_WIDTH)
        self.right = snap((width - 1) * SLOT_PITCH + 2.0)
        self.riser = snap(self.right + RISER_GAP + RISER_WIDTH / 2)
        self.left_tie = snap(-TIE_GAP - TIE_WIDTH)
        self.right_tie = snap(self.right + RISER_GAP + RISER_WIDTH + TIE_GAP - 0.3)

    def row_y(self, row):
        return {"lower": self.lower, "matched": self.matched, "upper": self.upper}[row]

    @staticmethod
    def slot_x(slot):
        return snap(slot * SLOT_PITCH)


def head_span(array, unit, side, heads):
    """y range of a head's Metal1 with its lug, outward from the body."""
    y = array.row_y(unit.row)
    low, high = heads[0][1], heads[0][3]
    if side == "top":
        low, high = heads[1][1], heads[1][3]
        return y + low, y + array.lengths[unit.row] + 0.43 + LUG
    return y + low - LUG, y + high


def build(netlist, out):
    ports, switch, resistors, caps = read_block(netlist)
    units, width = plan_units(resistors, ports, switch.drain)

    # channels
    bottom_pins = channel_pins(units, "lower")
    top_pins = channel_pins(units, "matched")
    # the outer taps leave the channel at their matched units, so the string's wire beyond is outside the ratio
    wanted = {unit.bottom: unit.slot for unit in units if unit.row == "matched" and unit.bottom in (TAPS[0], TAPS[-1])}
    bottom_spans, bottom_tracks, exits = route_channel(bottom_pins, wanted)
    top_spans, top_tracks, _ = route_channel(top_pins)
    for name, tracks in (("lower", bottom_tracks), ("upper", top_tracks)):
        print(f"{name} channel: {max(tracks.values()) + 1} tracks for {', '.join(sorted(tracks))}", flush=True)
    lengths = {}
    for unit in units:
        lengths[unit.row] = max(lengths.get(unit.row, 0), unit.resistor.l)
    array = Array(width, lengths, max(bottom_tracks.values()) + 1, max(top_tracks.values()) + 1)

    # every distinct device and tie strip from the kit's PCells
    tie_column = ("ptap1", TIE_WIDTH, snap(array.height), 0)
    tie_row = ("ptap1", snap(array.right_tie - array.left_tie - 2 * TIE_WIDTH - 1.0), TIE_WIDTH, 0)
    switch_key = ("nmos", switch.w, switch.l, switch.ng)
    keys = {resistor_key(unit.resistor) for unit in units} | {("cmim", cap.w, cap.l, 0) for cap in caps.values()}
    keys |= {tie_column, tie_row, switch_key}
    library = gdstk.Library("ref_ladder", unit=1e-6, precision=1e-9)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        shapes, names = make_pcells(keys, path)
        imported = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    for cell in imported.values():
        library.add(cell)
    cells = {key: imported[name] for key, name in names.items()}
    top = library.new_cell("ref_ladder")
    array_cell = library.new_cell("ref_ladder_array")
    heads = {key: found[METAL[1]] for key, found in shapes.items() if key[0] == "rppd"}
    draw_array(array_cell, array, units, cells, heads, (bottom_pins, bottom_spans, bottom_tracks),
               (top_pins, top_spans, top_tracks))

    # ties around the array
    tie_x = {"left": array.left_tie, "right": array.right_tie}
    for x in tie_x.values():
        array_cell.add(gdstk.Reference(cells[tie_column], (x, 0)))
        rect(array_cell, METAL[1], x + 0.1, 0.1, x + TIE_WIDTH - 0.1, array.height - 0.1)
    for y in (0.0, array.top_tie):
        x0 = snap(array.left_tie + TIE_WIDTH + 0.5)
        array_cell.add(gdstk.Reference(cells[tie_row], (x0, y)))
        rect(array_cell, METAL[1], array.left_tie + 0.1, y + 0.1, array.right_tie + TIE_WIDTH - 0.1, y + TIE_WIDTH - 0.1)
    for x in tie_x.values():
        for y in (0.25, array.height - 0.25, array.height / 2):
            via_stack(array_cell, x + TIE_WIDTH / 2, y, 1, 5)

    gate = draw_switch(array_cell, array, units, heads, switch, cells[switch_key], shapes[switch_key], tie_x["left"])

    # matched row's dummies tied to the columns on both heads
    dummy = next(unit for unit in units if unit.row == "matched")
    for side in ("bottom", "top"):
        low, high = head_span(array, dummy, side, heads[resistor_key(dummy.resistor)])
        rect(array_cell, METAL[1], tie_x["left"] + 0.1, low, array.slot_x(DUMMIES - 1) + 1.98, high)
        rect(array_cell, METAL[1], array.slot_x(width - DUMMIES) + 0.02, low, tie_x["right"] + TIE_WIDTH - 0.1, high)

    array_x = draw_caps(top, array, array_cell, caps, cells, shapes, exits, bottom_tracks)

    # ports without a tap
    for net, x, y, level in port_places(array, units, heads, gate):
        label(top, level, net, array_x + x, y)

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"wrote {out}: {box[1][0] - box[0][0]:.1f} um by {box[1][1] - box[0][1]:.1f} um", flush=True)


def draw_caps(cell, array, array_cell, caps, cells, shapes, exits, tracks):
    """Capacitors around the array, the bus from the taps to their top plates, and VSS in Metal5.

    Returns the x of the array in the top cell.
    """
    # capacitors: upper row beside the array, lower row under the bus
    upper_caps = [TAPS[0], TAPS[-1]]
    lower_caps = [TAPS[1], TAPS[2], TAPS[3]]
    size = {tap: (caps[tap].w, caps[tap].l) for tap in TAPS}
    lower_width = sum(size[tap][0] for tap in lower_caps) + CAP_GAP * (len(lower_caps) - 1)
    cap_x = {}
    x = 0.0
    for tap in lower_caps:
        cap_x[tap] = x
        x = snap(x + size[tap][0] + CAP_GAP)
    cap_x[upper_caps[0]] = 0.0
    cap_x[upper_caps[1]] = snap(lower_width - size[upper_caps[1]][0])
    gap_left = cap_x[upper_caps[0]] + size[upper_caps[0]][0]
    gap_right = cap_x[upper_caps[1]]
    array_width = array.right_tie + TIE_WIDTH - array.left_tie
    if gap_right - gap_left < array_width + 2 * CAP_GAP:
        raise RuntimeError(f"the array ({array_width:.1f} um) does not fit between the upper capacitors")
    array_x = snap((gap_left + gap_right) / 2 - (array.left_tie + array.right_tie + TIE_WIDTH) / 2)

    bus_y = {tap: snap(-PLATE_MARGIN - BUS_MARGIN - BUS_WIDTH / 2 - index * BUS_PITCH)
             for index, tap in enumerate(BUS_ORDER)}
    lower_top = snap(bus_y[BUS_ORDER[-1]] - BUS_WIDTH / 2 - BUS_MARGIN - PLATE_MARGIN)
    cap_y = {tap: 0.0 for tap in upper_caps}
    cap_y.update({tap: snap(lower_top - size[tap][1]) for tap in lower_caps})
    cell.add(gdstk.Reference(array_cell, (array_x, 0)))

    plate = {}
    for tap in TAPS:
        key = ("cmim", caps[tap].w, caps[tap].l, 0)
        cell.add(gdstk.Reference(cells[key], (cap_x[tap], cap_y[tap])))
        plate[tap] = [(cap_x[tap] + x0, cap_y[tap] + y0, cap_x[tap] + x1, cap_y[tap] + y1)
                      for x0, y0, x1, y1 in (shapes[key][METAL[5]][0], shapes[key][TOP_METAL][0])]

    # VSS in Metal5: bottom plates, straps from the upper plates to the tie columns, and straps across the bus
    rect(cell, METAL[5], plate[lower_caps[0]][0][0], lower_top, plate[lower_caps[-1]][0][2], lower_top + PLATE_MARGIN)
    for first, second in zip(lower_caps, lower_caps[1:]):
        shorter = min(size[first][1], size[second][1])
        rect(cell, METAL[5], plate[first][0][2] - 0.1, lower_top - shorter - PLATE_MARGIN, plate[second][0][0] + 0.1,
             lower_top + PLATE_MARGIN)
    for y in (0.25, array.height / 2):
        rect(cell, METAL[5], plate[upper_caps[0]][0][2] - 0.1, y - VSS_STRAP / 2, array_x + array.left_tie + TIE_WIDTH,
             y + VSS_STRAP / 2)
        rect(cell, METAL[5], array_x + array.right_tie, y - VSS_STRAP / 2, plate[upper_caps[1]][0][0] + 0.1,
             y + VSS_STRAP / 2)
    for x0 in (plate[lower_caps[0]][0][0], plate[lower_caps[-1]][0][2] - VSS_STRAP):
        rect(cell, METAL[5], x0, lower_top, x0 + VSS_STRAP, 0.0)

    # each tap from its exit down to its bus track, and up or down to its capacitor's top plate
    for tap in TAPS:
        drop_x = snap(array_x + array.slot_x(exits[tap]) + 1.0)
        track_y = array.bottom_track[tracks[tap]]
        y = bus_y[tap]
        square(cell, METAL[2], drop_x, track_y, 1.0)
        via_array(cell, 2, drop_x, track_y, 2, 2)
        rect(cell, METAL[3], drop_x - DROP_WIDTH / 2, y - BUS_WIDTH / 2, drop_x + DROP_WIDTH / 2, track_y + 0.5)
        via_array(cell, 3, drop_x, y, 2, 2)

        left, bottom, right, upper = plate[tap][1]
        if tap in upper_caps:
            stack_x = snap(right - STRAP_INSET if tap == upper_caps[0] else left + STRAP_INSET)
            rect(cell, TOP_METAL, stack_x - STRAP_WIDTH / 2, y - 0.9, stack_x + STRAP_WIDTH / 2, bottom + 2.0)
        else:
            inset = LOWER_STRAP_INSET
            stack_x = {lower_caps[0]: right - inset, lower_caps[-1]: left + inset}.get(tap, (left + right) / 2)
            stack_x = snap(stack_x)
            rect(cell, TOP_METAL, stack_x - STRAP_WIDTH / 2, upper - 2.0, stack_x + STRAP_WIDTH / 2, y + 0.9)
        square(cell, TOP_VIA, stack_x, y, TOP_VIA_SIZE)
        square(cell, METAL[5], stack_x, y, 1.0)
        via_array(cell, 4, stack_x, y, 2, 2)
        rect(cell, METAL[4], min(drop_x, stack_x) - 0.5, y - BUS_WIDTH / 2, max(drop_x, stack_x) + 0.5, y + BUS_WIDTH / 2)
        label(cell, 4, tap, (drop_x + stack_x) / 2, y)

    return array_x


def port_places(array, units, heads, gate):
    """Label places of VREF, EN, ENB, VDD and VSS, in the array's frame."""
    first = next(unit for unit in units if unit.row == "lower" and unit.slot == 0)
    if "VREF" not in (first.bottom, first.top):
        raise RuntimeError("VREF is not at the first unit of the lower row")
    low, high = head_span(array, first, "bottom" if first.bottom == "VREF" else "top", heads[resistor_key(first.resistor)])
    places = [("VREF", 1.0, (low + high) / 2, 1)]
    places.append(("EN", gate[0], gate[1], 1))
    places += [("ENB", array.slot_x(6) + 1.0, array.switch + 1.0, 2), ("VDD", array.slot_x(9) + 1.0, array.switch + 1.0, 2)]
    places.append(("VSS", array.left_tie + TIE_WIDTH / 2, array.height / 2 + 2.0, 1))
    return places


def draw_array(cell, array, units, cells, heads, bottom, top):
    by_place = {(unit.row, unit.slot): unit for unit in units}

    def length_at(row, slot):
        unit = by_place.get((row, slot))
        return unit.resistor.l if unit else array.lengths[row]

    # units, with a common pSD and EXTBlock over each row
    for row in ("lower", "matched", "upper"):
        y = array.row_y(row)
        rect(cell, PSD, -0.18, y - 0.61, array.right + 0.18, y + array.lengths[row] + 0.61)
        rect(cell, EXTBLOCK, -0.2, y - 0.61, array.right + 0.2, y + array.lengths[row] + 0.61)

        # salicide block bridged between neighbours, since the units' own blocks are only 0.1 um apart
        for slot in range(array.width - 1):
            shorter = min(length_at(row, slot), length_at(row, slot + 1))
            rect(cell, SALBLOCK, array.slot_x(slot) + 2.1, y, array.slot_x(slot + 1) - 0.1, y + shorter)
        for slot in range(array.width):
            unit = by_place.get((row, slot))
            key = resistor_key(unit.resistor) if unit else next(
                resistor_key(other.resistor) for other in units if other.row == row)
            cell.add(gdstk.Reference(cells[key], (array.slot_x(slot), y)))

    def span(unit, side):
        return head_span(array, unit, side, heads[resistor_key(unit.resistor)])

    def lug(unit, side, right=None):
        low, high = span(unit, side)
        x = array.slot_x(unit.slot)
        rect(cell, METAL[1], x + 0.02, low, right if right is not None else x + 1.98, high)
        return low, high

    # neighbours in the lower and upper rows joined head to head in Metal1, and lugs at the ports
    for unit in units:
        if unit.row == "matched":
            continue
        neighbour = by_place.get((unit.row, unit.slot + 1))
        for side in ("bottom", "top"):
            net = getattr(unit, side)
            if neighbour is not None and getattr(neighbour, side) == net:
                lug(unit, side, array.slot_x(neighbour.slot) + 1.98)
            elif net == "VREF":
                lug(unit, side)

    # channels: a Metal1 stub from every head to its net's Metal2 track
    for (pins, spans, tracks), levels, rows in ((bottom, array.bottom_track, ("matched", "lower")),
                                                (top, array.top_track, ("upper", "matched"))):
        for slot, side, net in pins:
            unit = by_place[(rows[0] if side == "upper" else rows[1], slot)]
            y = levels[tracks[net]]
            low, high = span(unit, "bottom" if side == "upper" else "top")
            x = array.slot_x(slot)
            if side == "upper":
                rect(cell, METAL[1], x + 0.02, y - TRACK_WIDTH / 2, x + 1.98, high)
            else:
                rect(cell, METAL[1], x + 0.02, low, x + 1.98, y + TRACK_WIDTH / 2)
            via_array(cell, 1, x + 1.0, y, 3, 3)
        for net, (first, last) in spans.items():
            y = levels[tracks[net]]
            rect(cell, METAL[2], array.slot_x(first) + 0.1, y - TRACK_WIDTH / 2, array.slot_x(last) + 1.9,
                 y + TRACK_WIDTH / 2)

    # the bottom string from the end of the lower row up the right side to the upper row
    last = max((unit for unit in units if unit.row == "lower"), key=lambda unit: unit.slot)
    first = max((unit for unit in units if unit.row == "upper"), key=lambda unit: unit.slot)
    shared = {last.bottom, last.top} & {first.bottom, first.top}
    if len(shared) != 1:
        raise RuntimeError("the ends of the lower and upper rows do not share one net")
    link = shared.pop()
    ends = []
    for unit in (last, first):
        low, high = lug(unit, "bottom" if unit.bottom == link else "top", array.riser + RISER_WIDTH / 2 + 0.05)
        via_array(cell, 1, array.riser, (low + high) / 2, 1, 2)
        ends.append((low + high) / 2)
    rect(cell, METAL[2], array.riser - RISER_WIDTH / 2, min(ends) - 0.5, array.riser + RISER_WIDTH / 2, max(ends) + 0.5)


def draw_switch(cell, array, units, heads, switch, pcell, shape, left_tie):
    """The foot switch above the string's last unit: drain to it, source to the tie column.

    Returns the place of the EN label on the gate bar.
    """
    foot = next(unit for unit in units if unit.row == "upper" and switch.drain in (unit.top, unit.bottom))
    if foot.top != switch.drain:
        raise RuntimeError("the end of the bottom string does not face the switch")
    x0 = snap(array.slot_x(foot.slot) + 0.3)
    y0 = array.switch
    active = shape[ACTIV][0]
    stripes = shape[METAL[1]]
    cell.add(gdstk.Reference(pcell, (x0, y0)))
    top = y0 + active[3]
    right = x0 + active[2]

    # gate bar with contacts
    rect(cell, GATPOLY, x0 - 0.1, top + 0.1, right + 0.1, top + 0.6)
    rect(cell, METAL[1], x0 - 0.1, top + 0.25, right + 0.6, top + 0.55)
    count = int((right - x0) / CONT_PITCH)
    start = snap((x0 + right) / 2 - (count - 1) * CONT_PITCH / 2)
    for index in range(count):
        square(cell, CONT, start + index * CONT_PITCH, top + 0.4, CONT_SIZE)

    # sources down to a Metal1 bar that runs to the tie column
    rect(cell, METAL[1], left_tie + 0.1, y0 - 0.55, right + 0.1, y0 - 0.25)
    for index in range(0, len(stripes), 2):
        stripe = stripes[index]
        rect(cell, METAL[1], x0 + stripe[0], y0 - 0.25, x0 + stripe[2], y0)

    # drains to a Metal2 bar, and from it down to the string's last head
    middle = snap(y0 + active[3] / 2)
    rect(cell, METAL[2], x0, middle - 0.15, right, middle + 0.15)
    for index in range(1, len(stripes), 2):
        stripe = stripes[index]
        x = snap(x0 + (stripe[0] + stripe[2]) / 2)
        square(cell, METAL[1], x, middle, M1_VIA_PAD)
        square(cell, VIA[1], x, middle, VIA_SIZE)
    low, high = head_span(array, foot, "top", heads[resistor_key(foot.resistor)])
    x = array.slot_x(foot.slot) + 1.0
    rect(cell, METAL[1], array.slot_x(foot.slot) + 0.02, low, array.slot_x(foot.slot) + 1.98, high)
    via_array(cell, 1, x, (low + high) / 2, 2, 1)
    rect(cell, METAL[2], x - 0.4, (low + high) / 2 - 0.4, x + 0.4, middle + 0.15)
    return snap(right + 0.3), snap(top + 0.4)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / "ref_ladder.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "ref_ladder.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


if __name__ == "__main__":
    main()
