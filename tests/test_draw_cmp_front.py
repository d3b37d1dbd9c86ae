"""Tests of the netlist reading and floorplan of the cmp_front layout script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import draw_cmp_front as layout  # noqa: E402
from draw_strongarm import Mirror, Row  # noqa: E402

KIT = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_2 Y A VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_dlygate4sd1_1 X A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
"""

MIRROR = Mirror([("GP", "GN"), ("TOPP", "TOPN"), ("A1N", "A1P")])


def project_text():
    return (ROOT / "cells" / "cmp_front.sp").read_text()


def project_plan(text=None):
    ports, devices, passives, instances = layout.read_text(text or project_text(), layout.latch.read_port_orders(KIT))
    return layout.plan(ports, devices, passives, instances)


def row(terminals):
    one = Row("test")
    one.terminals = terminals
    return one


def test_netlist_is_read_with_passives_and_kit_cells():
    print("reading cells/cmp_front.sp")
    ports, devices, passives, instances = layout.read_text(project_text(), layout.latch.read_port_orders(KIT))
    assert ports == ["REP_OUTP", "REP_OUTN", "VTP", "VTN", "VCM", "SMP", "SMPB", "INP", "INN", "VDD", "VSS"]
    assert len(devices) == 26
    assert sorted(passive.model for passive in passives) == ["cap_cmim"] * 2 + ["rppd"] * 6
    assert [one.name for one in instances][:3] == ["XID1", "XBD", "XID"]
    nor = next(one for one in instances if one.name == "XNX")
    assert nor.pins == {"Y": "XFERP", "A": "SMPD3B", "B": "SMPB", "VDD": "VDD", "VSS": "VSS"}
    load = next(passive for passive in passives if passive.name == "XRLP")
    assert (load.w, load.l, load.ends) == (pytest.approx(2), pytest.approx(210), ("VDD", "A1P"))


def test_plan_of_the_project_cell():
    print("finding the parts of the preamplifier and its switches")
    parts, mirror = project_plan()
    assert [cap.name for cap in parts["caps"]] == ["XCP", "XCN"]
    assert [device.name for device in parts["pair1"]] == ["XMP1", "XMP2"]
    assert [device.name for device in parts["pair2"]] == ["XMQ2", "XMQ1"]
    assert [device.name for device in parts["tails"]] == ["XMT", "XMT2"]
    assert [resistor.name for resistor in parts["loads1"]] == ["XRLN", "XRLP"]
    assert [resistor.name for resistor in parts["loads2"]] == ["XRMP", "XRMN"]
    assert [device.name for device in parts["nsw"][0]] == ["XNBP", "XNTP", "XENP", "XNRP", "XDNP"]
    assert [device.name for device in parts["psw"][1]] == ["XPBN", "XPTN", "XEPN", "XPRN", "XDPN"]
    assert parts["enable"] == "PEN"
    assert mirror.of("GP") == "GN" and mirror.of("A1N") == "A1P" and mirror.of("INP") == "INN"
    assert mirror.side("TOPP") == -1 and mirror.side("REP_OUTN") == 1 and mirror.side("VCM") == 0


def test_a_missing_dummy_fails():
    print("checking that a switch without its dummy is an error")
    text = "\n".join(line for line in project_text().splitlines() if not line.startswith("XDNN"))
    with pytest.raises(RuntimeError, match="dummies of XNRN"):
        project_plan(text)


def test_an_element_without_a_place_fails():
    print("checking that an extra device is an error")
    text = project_text().replace(".ends cmp_front", "XEXTRA VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends cmp_front")
    with pytest.raises(RuntimeError, match="XEXTRA"):
        project_plan(text)


def test_unknown_kit_cell_fails():
    print("checking that a kit cell missing from the library is an error")
    text = project_text().replace("sg13g2_inv_1\n", "sg13g2_inv_8\n", 1)
    with pytest.raises(cell_netlist.NetlistError):
        layout.read_text(text, layout.latch.read_port_orders(KIT))


def test_units_of_the_loads():
    print("dividing each rppd into units")
    _, _, passives, _ = layout.read_text(project_text(), layout.latch.read_port_orders(KIT))
    units = {passive.name: layout.units_of(passive) for passive in passives if passive.model == "rppd"}
    assert units == {"XRT": 2, "XRLP": 6, "XRLN": 6, "XRT2": 2, "XRMP": 2, "XRMN": 2}
    odd = cell_netlist.Passive("XR", ["A", "B", "VSS"], "rppd", 2.0, 105.0, 0)
    with pytest.raises(RuntimeError):
        layout.units_of(odd)


def test_matched_bank_is_its_own_mirror_image():
    print("placing a matched pair of loads")
    parts, _ = project_plan()
    bank = layout.matched_bank(*parts["loads1"])
    names = [slot[0].name if slot[0] else "dummy" for slot in bank.slots]
    assert names == ["dummy"] + ["XRLN"] * 6 + ["XRLP"] * 6 + ["dummy"]
    steps = [slot[1] for slot in bank.slots[1:-1]]
    assert steps == [0, 1, 2, 3, 4, 5, 5, 4, 3, 2, 1, 0]
    bank.measure({})
    assert bank.width == pytest.approx(14 * 2.0 + 13 * layout.UNIT_GAP + 0.8)
    assert bank.height == pytest.approx(35.0 + 2 * layout.BODY_MARGIN)


def test_quads_put_each_device_on_both_sides():
    print("building the quads of the first pair")
    parts, _ = project_plan()
    rows = layout.quad_rows("pair1", *parts["pair1"], ("VSS", "VSS", "VSS"))
    assert [one.name for one in rows] == ["pair1_a", "pair1_b"]
    for one in rows:
        gates = [piece.gate for piece in one.pieces]
        assert gates == ["VSS", gates[1], gates[2], gates[2], gates[1], "VSS"]
        assert [piece.fingers for piece in one.pieces] == [1, 2, 2, 2, 2, 1]
        assert [piece.mirrored for piece in one.pieces] == [False, False, False, True, True, True]
    assert rows[0].pieces[1].gate == "GP" and rows[1].pieces[1].gate == "GN"


def test_spines_of_pairs_on_their_own_sides_and_across():
    print("placing spines for a pair on its own sides and one that crosses the axis")
    rows = [row([(-3.0, 0.0, "TOPP"), (3.0, 0.0, "TOPN"), (-1.0, 0.0, "SRC")]),
            row([(-3.0, 0.0, "TOPP"), (3.0, 0.0, "TOPN"), (-2.0, 0.0, "GP"), (2.0, 0.0, "GP"),
                 (-1.0, 0.0, "GN"), (1.0, 0.0, "GN"), (1.0, 0.0, "SRC")]),
            row([(-2.0, 0.0, "GP"), (2.0, 0.0, "GN")])]
    spines = layout.assign_spines(rows, MIRROR)
    assert len(spines["TOPP"]) == 1 and spines["TOPP"][0] < 0
    assert spines["TOPN"] == [-spines["TOPP"][0]]
    assert spines["SRC"] == [-0.5, 0.5]
    left, right = spines["GP"]
    assert left < 0 < right and spines["GN"] == [-left, -right]
    assert abs(abs(left) - right) >= 2 * layout.SPINE_PITCH


def test_least_slot_keeps_a_spine_outside():
    print("keeping a pair's spines out beyond a given slot")
    rows = [row([(-3.0, 0.0, "TOPP"), (3.0, 0.0, "TOPN")]), row([(-3.0, 0.0, "TOPP"), (3.0, 0.0, "TOPN")])]
    assert layout.assign_spines(rows, MIRROR)["TOPP"] == [-0.5]
    assert layout.assign_spines(rows, MIRROR, {"TOPP": 5})["TOPP"] == [-5.5]


def test_spans_of_an_unmirrored_row_keep_their_extent():
    print("spanning tracks with and without the mirror image")
    spines = {"SMPD": [-1.5, 1.5]}
    terminals = [(-6.0, 0.0, "SMPD"), (-4.0, 0.0, "SMPI")]
    mirrored = layout.segment_spans(terminals, spines, MIRROR)
    plain = layout.segment_spans(terminals, spines, MIRROR, mirrored=False)
    assert mirrored[("SMPD", "whole")] == (-6.0, 6.0)
    assert plain[("SMPD", "whole")] == (-6.0, 1.5)
    assert plain[("SMPI", "whole")] == (-4.0, -4.0)
