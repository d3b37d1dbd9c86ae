"""Tests of the netlist reading and floorplan of the tail_dac layout script."""

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import draw_tail_dac as layout  # noqa: E402

KIT = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def project_text():
    return (ROOT / "cells" / "tail_dac.sp").read_text()


def project_plan(text=None):
    _, devices, instances = layout.read_text(text or project_text(), layout.latch.read_port_orders(KIT))
    return layout.plan(devices, instances)


def test_netlist_is_read_with_kit_cells():
    print("reading cells/tail_dac.sp")
    ports, devices, instances = layout.read_text(project_text(), layout.latch.read_port_orders(KIT))
    assert ports == ["IREF", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "VBN", "VBP", "VBC", "EN", "ENB",
                     "VDD", "VSS"]
    assert len(devices) == 45
    assert [one.name for one in instances] == [f"XI{bit}" for bit in range(6)]
    assert instances[3].pins == {"Y": "CODEB3", "A": "CODE3", "VDD": "VDD", "VSS": "VSS"}


def test_plan_finds_every_weight():
    print("finding the unit sources, cascodes and switches of each bit")
    parts = project_plan()
    names = {label: (source.name, cascode.name) for label, (source, cascode) in parts["units"].items()}
    assert names == {**{bit: (f"XS{bit}", f"XK{bit}") for bit in range(6)}, "offset": ("XO1", "XO2")}
    assert [(steer.name, dump.name) for _, steer, dump in parts["bits"]] == [(f"XA{bit}", f"XB{bit}") for bit in range(6)]
    assert (parts["gate"], parts["cascode_gate"]) == ("VPR", "VPC")
    other = {device.name for device in parts["other"]}
    assert {"XR1", "XR3", "XN1A", "XP3", "XQ1", "XZ5"} <= other
    assert len(other) == 45 - 14 - 12


def test_a_bit_of_the_wrong_weight_fails():
    print("checking that a bit with 7 units is an error")
    text = project_text().replace("XS3 S3 VPR VDD VDD sg13_lv_pmos w=10.4u l=2u ng=8",
                                  "XS3 S3 VPR VDD VDD sg13_lv_pmos w=9.1u l=2u ng=7")
    with pytest.raises(RuntimeError, match="7 units"):
        project_plan(text)


def test_a_source_of_another_unit_fails():
    print("checking that a bit built from another unit size is an error")
    text = project_text().replace("w=5.2u l=2u ng=4", "w=6u l=2u ng=4")
    with pytest.raises(RuntimeError, match="XS2"):
        project_plan(text)


def test_a_missing_switch_fails():
    print("checking that a bit without its dump switch is an error")
    text = "\n".join(line for line in project_text().splitlines() if not line.startswith("XB4"))
    with pytest.raises(RuntimeError, match="CODE4"):
        project_plan(text)


def test_array_holds_each_weight_about_the_centre():
    print("checking the unit array's weights and centroids")
    grid = layout.array_labels()
    rows, columns = len(grid), len(grid[0])
    assert (rows, columns) == (6, 13)
    counts = Counter(label for row in grid for label in row)
    assert counts == {"offset": 15, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 32}
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for label in [1, 2, 3, 4, 5, ("offset", 0)]:
        wanted = label if isinstance(label, tuple) else (label,)
        places = [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] in wanted]
        assert sum(r for r, _ in places) / len(places) == pytest.approx(centre[0])
        assert sum(c for _, c in places) / len(places) == pytest.approx(centre[1])
    for r in range(rows):
        for c in range(columns):
            if {grid[r][c], grid[rows - 1 - r][columns - 1 - c]} != {"offset", 0}:
                assert grid[r][c] == grid[rows - 1 - r][columns - 1 - c]


def test_array_that_does_not_hold_the_units_fails():
    print("checking that a 5 by 13 array is an error")
    with pytest.raises(RuntimeError):
        layout.array_labels(rows=5)


def test_array_rows_put_each_cascode_beside_its_unit():
    print("building the array rows")
    parts = project_plan()
    rows = layout.array_rows(parts, layout.array_labels())
    units = [row for row in rows if row.name.startswith("array_") and row.name != "array_dummy"]
    assert [row.name for row in rows].count("array_dummy") == 2
    assert [row.name for row in rows if row.tie] == ["ntap", "ntap"]
    for row in units:
        pieces = row.pieces
        assert len(pieces) == 2 * 13 + 2
        assert pieces[0].drain == pieces[0].gate == "VDD" and pieces[-1].drain == "VDD"
        for source, cascode in zip(pieces[1:-1:2], pieces[2:-1:2]):
            assert source.gate == "VPR" and cascode.gate == "VPC"
            assert source.drain == cascode.bottom
    drains = Counter(piece.drain for row in units for piece in row.pieces[2:-1:2])
    assert drains == {"VBN": 15, "K0": 1, "K1": 2, "K2": 4, "K3": 8, "K4": 16, "K5": 32}


def test_large_devices_split_into_pieces_that_fit():
    print("splitting the replica's wide devices")
    parts = project_plan()
    other = {device.name: device for device in parts["other"]}
    assert [piece.fingers for piece in layout.pieces_of(other["XP3"])] == [19, 18]
    assert [piece.fingers for piece in layout.pieces_of(other["XR1"])] == [7]
    assert isinstance(layout.pieces_of(other["XR5"])[0], layout.ShortPiece)
    rows = layout.packed_rows("pmos", [device for device in parts["other"] if device.pmos], True)
    fingers = Counter()
    for row in rows:
        for piece in row.pieces:
            fingers[piece.device.name] += piece.fingers
    assert fingers == {name: device.ng for name, device in other.items() if device.pmos}


def test_unknown_kit_cell_fails():
    print("checking that a kit cell missing from the library is an error")
    text = project_text().replace("sg13g2_inv_1", "sg13g2_inv_4", 1)
    with pytest.raises(cell_netlist.NetlistError):
        layout.read_text(text, layout.latch.read_port_orders(KIT))
