"""Tests of the netlist reading and floorplan of the ref_buffer layout script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import draw_ref_buffer as layout  # noqa: E402
from kit_layout import METAL, VIA  # noqa: E402


def project_text():
    return (ROOT / "cells" / "ref_buffer.sp").read_text()


def project_plan(text=None):
    _, devices, passives = layout.read_text(text or project_text())
    return layout.plan(devices, passives)


def names(elements):
    return [element.name for element in elements]


def test_netlist_is_read_with_its_passives():
    print("reading cells/ref_buffer.sp")
    ports, devices, passives = layout.read_text(project_text())
    assert ports == ["VREF", "FB", "VOUT", "EN", "ENB", "VDD", "VSS"]
    assert names(devices) == ["XM1", "XM2", "XM3", "XM4", "XMT", "XMP", "XMPD", "XMS"]
    assert names(passives) == ["XRS1", "XRS2", "XRT", "XCC"]
    assert passives[3].nodes == ["G", "VOUT"]
    assert (passives[0].w, passives[0].l) == (pytest.approx(0.5), pytest.approx(17.0))


def test_plan_finds_every_part():
    print("finding the pair, resistors, mirror, pass device and capacitor")
    parts = project_plan()
    assert names(parts["pair"]) == ["XM1", "XM2"]
    assert names(parts["degeneration"]) == ["XRS1", "XRS2"]
    assert (parts["tail"].name, parts["switch"].name) == ("XRT", "XMT")
    assert names(parts["mirror"]) == ["XM3", "XM4"]
    assert (parts["pass"].name, parts["miller"].name) == ("XMP", "XCC")
    assert names(parts["other"]) == ["XMPD", "XMS"]


def test_a_pair_of_two_sizes_fails():
    print("checking that a pair of two widths is an error")
    text = project_text().replace("XM2 G VREF S2 VSS sg13_lv_nmos w=4u", "XM2 G VREF S2 VSS sg13_lv_nmos w=8u")
    with pytest.raises(RuntimeError, match="differ in size"):
        project_plan(text)


def test_degeneration_without_a_common_tail_fails():
    print("checking that degeneration resistors on two tails are an error")
    text = project_text().replace("XRS2 S2 TAIL VSS", "XRS2 S2 NT VSS")
    with pytest.raises(RuntimeError, match="do not share a tail"):
        project_plan(text)


def test_a_bent_or_floating_resistor_fails():
    print("checking that a bent resistor and one on another bulk are errors")
    with pytest.raises(RuntimeError, match="XRT"):
        layout.read_text(project_text().replace("l=42u b=0", "l=42u b=1"))
    with pytest.raises(RuntimeError, match="XRS1"):
        layout.read_text(project_text().replace("XRS1 S1 TAIL VSS", "XRS1 S1 TAIL VDD"))


def test_a_capacitor_off_the_pass_device_fails():
    print("checking that a Miller capacitor to another node is an error")
    text = project_text().replace("XCC G VOUT cap_cmim", "XCC G VSS cap_cmim")
    with pytest.raises(RuntimeError, match="capacitors from G to VOUT"):
        project_plan(text)


def test_a_missing_subcircuit_fails():
    print("checking that a netlist without ref_buffer is an error")
    with pytest.raises(cell_netlist.NetlistError):
        layout.read_text(project_text().replace(".subckt ref_buffer", ".subckt other_cell"))


def test_resistors_are_common_centroid_between_dummies():
    print("ordering the resistor units")
    parts = project_plan()
    slots = layout.resistor_slots(parts["degeneration"], parts["tail"])
    labels = [slot[0].name if slot[0] else "dummy" for slot in slots]
    assert labels == ["dummy", "XRS1", "XRS2", "XRS2", "XRS1", "dummy", "XRT", "XRT"]
    places = {name: [index for index, label in enumerate(labels) if label == name] for name in ("XRS1", "XRS2")}
    assert sum(places["XRS1"]) == sum(places["XRS2"])
    bank = layout.CentroidBank(slots)
    assert bank.length_of == pytest.approx([8.5, 8.5, 8.5, 8.5, 8.5, 8.5, 21.0, 21.0])
    assert bank.keys == {("rppd", 0.5, 8.5, 0), ("rppd", 0.5, 21.0, 0)}


def layer_count(cell, layer):
    return sum(1 for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def test_units_apart_are_joined_on_metal2():
    print("joining units side by side on Metal1 and units apart on Metal2")
    parts = project_plan()
    bank = layout.CentroidBank(layout.resistor_slots(parts["degeneration"], parts["tail"]))
    heads = {index: (index * 1.0, index * 1.0 + 0.5, 0.0, 8.0) for index in range(8)}
    beside = layout.gdstk.Cell("beside")
    bank.join(beside, heads, 2, 3, 0.0)
    assert (layer_count(beside, METAL[1]), layer_count(beside, METAL[2])) == (1, 0)
    apart = layout.gdstk.Cell("apart")
    bank.join(apart, heads, 1, 4, 0.0)
    assert (layer_count(apart, METAL[1]), layer_count(apart, VIA[1]), layer_count(apart, METAL[2])) == (0, 2, 3)
    (left, _), (right, _) = max((polygon.bounding_box() for polygon in apart.polygons
                                 if (polygon.layer, polygon.datatype) == METAL[2]),
                                key=lambda box: box[1][0] - box[0][0])
    assert (left, right) == (pytest.approx(1.25), pytest.approx(4.25))


def test_pair_is_halved_into_a_quad():
    print("halving the pair for the quad")
    parts = project_plan()
    half = layout.halved(parts["pair"][0])
    assert (half.w, half.ng, half.finger) == (pytest.approx(4.0), 2, pytest.approx(2.0))
    assert half.nets() == parts["pair"][0].nets()


def test_mirror_row_shares_its_centroid():
    print("building the mirror row")
    parts = project_plan()
    row = layout.mirror_row(*parts["mirror"])
    drains = [piece.drain for piece in row.pieces]
    assert drains == ["VDD", "D1", "G", "G", "D1", "D1", "G", "G", "D1", "VDD"]
    assert row.well
    places = {net: [index for index, drain in enumerate(drains) if drain == net] for net in ("D1", "G")}
    assert sum(places["D1"]) == sum(places["G"]) and len(places["D1"]) == 4


def test_floorplan_rows_and_the_unused_port():
    print("planning the rows")
    parts = project_plan()
    rows = layout.floorplan(parts)
    drawn = [row.name for row in rows if not row.tie]
    assert drawn == ["resistors", "switch_0", "pair_a", "pair_b", "mirror", "pass_0", "caps"]
    pass_row = next(row for row in rows if row.name == "pass_0")
    assert [piece.device.name for piece in pass_row.pieces] == ["XMP", "XMPD", "XMS"]
    assert pass_row.pieces[0].fingers == 16
    assert layout.used_nets(rows) == {"VREF", "FB", "VOUT", "EN", "VDD", "VSS", "D1", "G", "S1", "S2", "TAIL", "NT"}
