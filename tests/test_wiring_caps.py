"""Tests of the wiring capacitance comparison of mirrored nets."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wiring_caps  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A VSS 2.0e-15
Cw1 B VSS 1.5f
Cw2 A B 0.5e-15
Cw3 B VDD 0.25f
.ends
"""


def test_capacitors_are_read():
    print("reading the capacitors of a netlist")
    found = wiring_caps.read_capacitors(NETLIST)
    assert len(found) == 4
    assert found[1] == ("b", "vss", pytest.approx(1.5e-15))


def test_totals_and_comparison():
    print("comparing two mirrored nets")
    found = wiring_caps.read_capacitors(NETLIST)
    totals = wiring_caps.net_totals(found)
    assert totals["vss"] == pytest.approx(3.5e-15)
    first, second, between = wiring_caps.compare(found, "A", "b")
    assert first == pytest.approx(2.5)
    assert second == pytest.approx(2.25)
    assert between == pytest.approx(0.5)


def test_missing_net_fails():
    print("checking that a net without capacitance is an error")
    with pytest.raises(ValueError):
        wiring_caps.compare(wiring_caps.read_capacitors(NETLIST), "A", "C")
