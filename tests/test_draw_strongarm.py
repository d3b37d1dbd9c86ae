"""Tests of the netlist reading and routing plan of the strongarm layout script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import draw_strongarm as layout  # noqa: E402

KIT = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
"""

MIRROR = layout.Mirror([("INP", "INN"), ("X1", "X2"), ("O1", "O2")])


def project_parts():
    orders = layout.read_port_orders(KIT)
    text, instances = layout.split_standard_cells((ROOT / "cells" / "strongarm.sp").read_text(), "strongarm", orders)
    ports, devices = cell_netlist.read_subcircuit(text, "strongarm")
    return ports, devices, instances


def row(terminals):
    one = layout.Row("test")
    one.terminals = terminals
    return one


def test_port_orders():
    print("reading the port orders of a kit library")
    orders = layout.read_port_orders(KIT)
    assert orders["sg13g2_nor2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert orders["sg13g2_buf_4"] == ["X", "A", "VDD", "VSS"]


def test_standard_cells_are_split_off():
    print("splitting the kit cells off cells/strongarm.sp")
    ports, devices, instances = project_parts()
    assert ports == ["INP", "INN", "CLK", "OUT", "VDD", "VSS"]
    assert len(devices) == 11
    assert sorted(one.name for one in instances) == ["XBCK", "XIR", "XIS", "XNR", "XNS"]
    nor = next(one for one in instances if one.name == "XNS")
    assert nor.pins == {"Y": "OUTB", "A": "S", "B": "OUT", "VDD": "VDD", "VSS": "VSS"}
    tail = next(device for device in devices if device.name == "XMT")
    assert (tail.w, tail.l, tail.ng) == (pytest.approx(1), pytest.approx(0.13), 1)


def test_unknown_kit_cell_fails():
    print("checking that a kit cell missing from the library is an error")
    deck = ".subckt top A Y VDD VSS\nXI Y A VDD VSS sg13g2_inv_2\n.ends\n"
    with pytest.raises(cell_netlist.NetlistError):
        layout.split_standard_cells(deck, "top", layout.read_port_orders(KIT))


def test_roles_of_the_project_cell():
    print("finding the parts of the latch")
    ports, devices, instances = project_parts()
    parts, mirror = layout.roles(devices, instances, ports)
    assert [device.name for device in parts["pair"]] == ["XM1", "XM2"]
    assert [device.name for device in parts["latch_n"]] == ["XM3", "XM4"]
    assert [device.name for device in parts["latch_p"]] == ["XM5", "XM6"]
    assert [device.name for device in parts["precharge"]] == ["XMR3", "XMR1", "XMR2", "XMR4"]
    assert parts["tail"].name == "XMT" and parts["buffer"].name == "XBCK"
    assert mirror.pairs == [("INP", "INN"), ("X1", "X2"), ("O1", "O2")]


def test_mirror():
    print("mirroring nets and segments")
    assert MIRROR.of("X1") == "X2" and MIRROR.of("O2") == "O1" and MIRROR.of("TAIL") == "TAIL"
    assert MIRROR.side("INP") == -1 and MIRROR.side("INN") == 1 and MIRROR.side("VSS") == 0
    assert layout.segment("X1", -2.0, MIRROR) == ("X1", "left")
    assert layout.segment("X1", 2.0, MIRROR) == ("X1", "right")
    assert layout.segment("TAIL", 2.0, MIRROR) == ("TAIL", "whole")
    assert layout.twin(("X1", "left"), MIRROR) == ("X2", "right")
    assert layout.twin(("O1", "join"), MIRROR) == ("O2", "join")


def test_spines_of_pairs_are_mirrored_and_apart():
    print("placing the spines of three rows")
    rows = [row([(-1.0, 0.0, "TAIL"), (1.0, 0.0, "CLKI")]),
            row([(-2.0, 0.0, "X1"), (2.0, 0.0, "X2"), (-1.0, 0.0, "TAIL")]),
            row([(2.0, 0.0, "X1"), (-2.0, 0.0, "X2"), (0.0, 0.0, "CLKI")])]
    spines = layout.assign_spines(rows, MIRROR)
    assert spines["CLKI"] == [-0.5, 0.5]
    assert spines["TAIL"] == [-1.5, 1.5]
    assert spines["X2"] == [-x for x in spines["X1"]]
    left, right = spines["X1"]
    assert left < 0 < right
    assert abs(abs(left) - right) >= 2 * layout.SPINE_PITCH
    assert layout.reached(("X1", "left"), spines) == [left]
    assert layout.reached(("X1", "join"), spines) == [left, right]


def test_spines_share_a_place_when_their_rows_do_not_overlap():
    print("sharing a spine position between rows that do not overlap")
    rows = [row([(0.0, 0.0, "TAIL")]), row([(0.0, 0.0, "TAIL")]),
            row([(0.0, 0.0, "CLKI")]), row([(0.0, 0.0, "CLKI")])]
    spines = layout.assign_spines(rows, MIRROR)
    assert spines["TAIL"] == spines["CLKI"] == [-0.5, 0.5]


def test_spans_are_mirror_images():
    print("checking that twin segments get mirror-image tracks")
    spines = {"X1": [-3.5, 5.5], "X2": [3.5, -5.5], "TAIL": [-1.5, 1.5]}
    terminals = [(-1.3, 0.0, "X1"), (2.0, 0.0, "X2"), (-0.6, 0.0, "TAIL")]
    spans = layout.segment_spans(terminals, spines, MIRROR, [("X1", "join"), ("X2", "join")])
    assert spans[("X1", "left")] == (-3.5, -1.3)
    assert spans[("X2", "right")] == (1.3, 3.5)
    assert spans[("TAIL", "whole")] == (-1.5, 1.5)
    assert spans[("X1", "join")] == (-3.5, 5.5)
    assert spans[("X2", "join")] == (-5.5, 3.5)


def test_tracks_of_twins():
    print("packing tracks")
    spans = {("X1", "left"): (-3.5, -1.3), ("X2", "right"): (1.3, 3.5),
             ("O1", "left"): (-3.0, 2.0), ("O2", "right"): (-2.0, 3.0),
             ("TAIL", "whole"): (-1.5, 1.5)}
    order = [("TAIL", "whole"), ("X1", "left"), ("X2", "right"), ("O1", "left"), ("O2", "right")]
    index, count = layout.pack_tracks(order, spans, MIRROR)
    assert index[("X1", "left")] == index[("X2", "right")]
    assert index[("O2", "right")] == index[("O1", "left")] + 1
    assert index[("TAIL", "whole")] == 0
    assert count == 4


def test_joins_are_nested():
    print("nesting the joins between two supply tracks")
    assert layout.join_tracks(["INP", "X1"], MIRROR, "VSS") == [
        ("VSS", "below"), ("INP", "join"), ("X1", "join"), ("X2", "join"), ("INN", "join"), ("VSS", "above")]


def test_track_order_follows_terminal_height():
    print("ordering segments by the height of their terminals")
    terminals = [(-1.0, 3.0, "INP"), (1.0, 3.0, "INN"), (-0.5, -1.0, "TAIL"), (-2.0, 1.0, "X1"), (2.0, 1.0, "X2")]
    assert layout.track_order(terminals, MIRROR) == [
        ("TAIL", "whole"), ("X1", "left"), ("X2", "right"), ("INP", "left"), ("INN", "right")]
