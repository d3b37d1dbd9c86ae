"""Tests of the netlist reading and floorplan of the cgm_bias layout script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import draw_cgm_bias as layout  # noqa: E402


def project_text():
    return (ROOT / "cells" / "cgm_bias.sp").read_text()


def project_plan(text=None):
    _, devices, passives = layout.read_text(text or project_text())
    return layout.plan(devices, passives)


def test_netlist_is_read_with_its_resistor():
    print("reading cells/cgm_bias.sp")
    ports, devices, passives = layout.read_text(project_text())
    assert ports == ["IREF", "EN", "ENB", "VDD", "VSS"]
    assert len(devices) == 16
    (resistor,) = passives
    assert (resistor.name, resistor.ends, resistor.bends) == ("XR1", ("NR", "VSS"), 1)
    assert (resistor.w, resistor.l) == (pytest.approx(1.0), pytest.approx(23.0))


def test_plan_finds_the_pair_and_its_resistor():
    print("finding the 1:4 pair")
    parts = project_plan()
    assert (parts["unit"].name, parts["scaled"].name, parts["resistor"].name) == ("XM1", "XM2", "XR1")
    assert [device.name for device in parts["other"]] == ["XM3", "XM4", "XM5", "XMP1", "XMN1", "XMP2", "XMN2", "XMN3", "XMN4",
                                                          "XMN5", "XMN6", "XMN7", "XMN8", "XMN9"]


def test_a_pair_of_another_ratio_fails():
    print("checking that a 1:3 pair is an error")
    text = project_text().replace("XM2 VBP VBN NR VSS sg13_lv_nmos w=16u l=4u ng=4",
                                  "XM2 VBP VBN NR VSS sg13_lv_nmos w=12u l=4u ng=3")
    with pytest.raises(RuntimeError, match="not 4:1"):
        project_plan(text)


def test_a_resistor_off_vss_fails():
    print("checking that a resistor on another bulk is an error")
    text = project_text().replace("XR1 NR VSS VSS rppd", "XR1 NR VSS VDD rppd")
    with pytest.raises(RuntimeError, match="XR1"):
        layout.read_text(text)


def test_pair_row_is_centred_with_dummies():
    print("building the pair row")
    parts = project_plan()
    row = layout.pair_row(parts["unit"], parts["scaled"], parts["resistor"])
    transistors = row.pieces[:-1]
    assert [piece.drain for piece in transistors] == ["VSS", "VBP", "VBP", "VBN", "VBP", "VBP", "VSS"]
    assert [piece.bottom for piece in transistors] == ["VSS", "NR", "NR", "VSS", "NR", "NR", "VSS"]
    places = [index for index, piece in enumerate(transistors) if piece.drain == "VBP"]
    assert sum(places) / len(places) == transistors.index(next(p for p in transistors if p.drain == "VBN"))
    assert isinstance(row.pieces[-1], layout.BentResistor)


def test_straight_resistor_fails():
    print("checking that a straight resistor, whose ends lie apart, is an error")
    straight = cell_netlist.Passive("XR1", ["NR", "VSS", "VSS"], "rppd", 1.0, 23.0, 0)
    with pytest.raises(RuntimeError, match="bends"):
        layout.BentResistor(straight)


def test_resistor_terminals_are_its_heads():
    print("drawing the resistor's terminals")
    parts = project_plan()
    resistor = layout.BentResistor(parts["resistor"])
    resistor.measure({resistor.key: (2.18, 24.0, [])})
    assert resistor.width == pytest.approx(2.58) and resistor.height == pytest.approx(24.81)
    cell = layout.gdstk.Cell("probe")
    resistor.draw(cell, {resistor.key: layout.gdstk.Cell("body")})
    (x0, y0, net0), (x1, y1, net1) = resistor.terminals
    assert (net0, net1) == ("NR", "VSS")
    assert y0 == y1 == pytest.approx(layout.RESISTOR_BELOW + layout.HEAD_Y)
    assert x1 - x0 == pytest.approx(2.18 - 1.0)
