"""Tests of the SPICE subcircuit reader that the layout script uses."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402

DECK = """* test
.subckt pair INP INN OUTP OUTN VDD VSS
* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=72u l=0.2u ng=24
XM2 OUTP INN TAIL VSS sg13_lv_nmos
+ w=3u l=800n ng=1   $ continued line
XT1 TAIL VBN VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=1
XL1 OUTN VBP VDD VDD sg13_lv_pmos w=91u l=2u ng=35
.ends pair
.subckt other A B
XO1 A B A B sg13_lv_nmos w=1u l=1u ng=1
.ends other
"""


def test_values_and_scale():
    print("reading SPICE numbers")
    assert cell_netlist.parse_value("72u") == pytest.approx(72e-6)
    assert cell_netlist.parse_value("800n") == pytest.approx(0.8e-6)
    assert cell_netlist.parse_value("2meg") == pytest.approx(2e6)
    assert cell_netlist.parse_value("1.5e-6") == pytest.approx(1.5e-6)
    assert cell_netlist.parse_value("24") == 24


def test_devices_of_one_subcircuit():
    print("reading the test subcircuit")
    ports, devices = cell_netlist.read_subcircuit(DECK, "pair")
    assert ports == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]
    assert [device.name for device in devices] == ["XM1", "XM2", "XT1", "XL1"]
    big, small, tail, load = devices
    assert (big.drain, big.gate, big.source, big.bulk) == ("OUTN", "INP", "TAIL", "VSS")
    assert big.w == pytest.approx(72) and big.l == pytest.approx(0.2) and big.ng == 24
    assert big.finger == pytest.approx(3)
    assert small.w == pytest.approx(3) and small.l == pytest.approx(0.8) and small.ng == 1
    assert tail.w == pytest.approx(0.96) and tail.l == pytest.approx(0.5)
    assert load.pmos and not big.pmos
    assert load.finger == pytest.approx(2.6)


def test_order_of_nets_is_kept():
    print("checking that drain and source are not exchanged")
    _, devices = cell_netlist.read_subcircuit(DECK.replace("XM1 OUTN INP TAIL", "XM1 TAIL INP OUTN"), "pair")
    assert devices[0].drain == "TAIL" and devices[0].source == "OUTN"


def test_the_project_cell_reads():
    print("reading cells/gm_cell.sp")
    ports, devices = cell_netlist.read_file(ROOT / "cells" / "gm_cell.sp", "gm_cell")
    assert ports[:4] == ["INP", "INN", "OUTP", "OUTN"]
    assert "VDD" in ports and "VSS" in ports
    assert len(devices) > 10
    assert all(device.ng >= 1 and device.w > 0 and device.l > 0 for device in devices)


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".subckt pair", ".subckt lost"), "no subcircuit"),
    (DECK.replace(" ng=24", ""), "no ng"),
    (DECK.replace("w=72u", "w=72q"), "not a number"),
    (DECK.replace("XT1 TAIL VBN VSS VSS sg13_lv_nmos", "XT1 TAIL VBN VSS sg13_lv_nmos"), "not an sg13_lv"),
    (DECK.replace("XT1 TAIL", "RT1 TAIL"), "only kit"),
    (DECK.replace("ng=35", "ng=35 m=2"), "has m"),
    (DECK.replace("XL1 OUTN", "XM1 OUTN"), "duplicate"),
    (DECK.replace("ng=24", "ng=0"), "ng=0"),
])
def test_garbled_input_fails(deck, message):
    print(f"expecting an error that says {message!r}")
    with pytest.raises(cell_netlist.NetlistError, match=message):
        cell_netlist.read_subcircuit(deck, "pair")


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(OSError):
        cell_netlist.read_file(tmp_path / "none.sp", "pair")


PASSIVES = """* test
.subckt ladder TOP BOT EN VSS
XR1 TOP MID VSS rppd w=2u l=2u b=0
XR2 MID N1 VSS rppd w=2u l=1.75u ; the shorter unit
XC1 MID VSS cap_cmim w=36u l=36u $ 2 pF
XM1 N1 EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; foot switch
.ends ladder
"""


def test_passives_are_read():
    print("reading resistors and capacitors beside a MOS device")
    ports, devices, passives = cell_netlist.read_elements(PASSIVES, "ladder")
    assert ports == ["TOP", "BOT", "EN", "VSS"]
    assert [device.name for device in devices] == ["XM1"]
    assert devices[0].ng == 4 and devices[0].w == pytest.approx(8)
    first, second, cap = passives
    assert first.ends == ("TOP", "MID") and first.nodes[2] == "VSS" and first.bends == 0
    assert second.l == pytest.approx(1.75) and second.w == pytest.approx(2)
    assert cap.model == "cap_cmim" and cap.nodes == ["MID", "VSS"] and cap.w == pytest.approx(36)


def test_mos_reader_still_refuses_passives():
    print("expecting the MOS reader to refuse a resistor")
    with pytest.raises(cell_netlist.NetlistError, match="not an sg13_lv"):
        cell_netlist.read_subcircuit(PASSIVES, "ladder")


@pytest.mark.parametrize("deck, message", [
    (PASSIVES.replace("XR1 TOP MID VSS rppd", "XR1 TOP MID rppd"), "takes 3"),
    (PASSIVES.replace("XC1 MID VSS cap_cmim w=36u l=36u", "XC1 MID VSS cap_cmim w=36u"), "no l"),
    (PASSIVES.replace("b=0", "b=0 m=2"), "has m"),
    (PASSIVES.replace("b=0", "b=0.5"), "b=0.5"),
    (PASSIVES.replace("XR2 MID", "XR1 MID"), "duplicate"),
])
def test_garbled_passives_fail(deck, message):
    print(f"expecting an error that says {message!r}")
    with pytest.raises(cell_netlist.NetlistError, match=message):
        cell_netlist.read_elements(deck, "ladder")


def test_the_project_ladder_reads():
    print("reading cells/ref_ladder.sp")
    ports, devices, passives = cell_netlist.read_file_elements(ROOT / "cells" / "ref_ladder.sp", "ref_ladder")
    assert ports[:6] == ["VREF", "VCM", "VTP", "VTN", "VIP", "VIN"]
    assert len(devices) == 1
    assert sum(element.model == "rppd" for element in passives) == 44
    assert sum(element.model == "cap_cmim" for element in passives) == 5
