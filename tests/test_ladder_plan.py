"""Tests of the floorplan arithmetic of the drawn ladder."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402
import ladder_plan  # noqa: E402

DECK = """* test
.subckt string TOP MID BOT VSS
XR1 TOP N1 VSS rppd w=2u l=2u b=0
XR2 N1 MID VSS rppd w=2u l=2u b=0
XR3 BOT MID VSS rppd w=2u l=2u b=0
XC1 MID VSS cap_cmim w=10u l=10u
.ends string
"""


def resistors():
    _, _, passives = cell_netlist.read_elements(DECK, "string")
    return [element for element in passives if element.model == "rppd"]


def test_chain_in_order():
    print("tracing the test string from TOP to MID and on to BOT")
    used = set()
    upper = ladder_plan.chain(resistors(), "TOP", "MID", {"TOP", "MID", "BOT"}, used)
    assert [(resistor.name, near, far) for resistor, near, far in upper] == [("XR1", "TOP", "N1"), ("XR2", "N1", "MID")]
    lower = ladder_plan.chain(resistors(), "MID", "BOT", {"TOP", "MID", "BOT"}, used)
    assert [(resistor.name, near, far) for resistor, near, far in lower] == [("XR3", "MID", "BOT")]
    assert used == {"XR1", "XR2", "XR3"}


def test_chain_fork_fails():
    print("expecting an error where a string forks")
    with pytest.raises(ladder_plan.PlanError, match="forks"):
        ladder_plan.chain(resistors(), "MID", "BOT", {"TOP", "MID", "BOT"})


def test_chain_through_port_fails():
    print("expecting an error where a string passes another port")
    with pytest.raises(ladder_plan.PlanError, match="passes port MID"):
        ladder_plan.chain(resistors(), "TOP", "BOT", {"TOP", "MID", "BOT"})


@pytest.mark.parametrize("counts", [
    {"A": 4, "B": 2, "C": 2, "D": 4},
    {"A": 6, "B": 2, "C": 2, "D": 6},
    {"A": 2, "B": 2},
])
def test_common_centroid(counts):
    print(f"common centroid of {counts}")
    order = ladder_plan.common_centroid(counts)
    assert order == order[::-1]
    assert {name: order.count(name) for name in counts} == counts
    centre = (len(order) - 1) / 2
    for name, place in ladder_plan.centroids(order).items():
        assert place == pytest.approx(centre)


def test_common_centroid_spreads_the_inner_segments():
    print("checking that no segment of the ladder's 4:2:2:4 sits in one block")
    order = ladder_plan.common_centroid({"A": 4, "B": 2, "C": 2, "D": 4})
    assert order == list("ADBCADDACBDA")


def test_odd_segment_fails():
    print("expecting an error for a segment with an odd count")
    with pytest.raises(ladder_plan.PlanError, match="odd"):
        ladder_plan.common_centroid({"A": 3, "B": 2})


def test_visit_starts_near_the_last():
    print("visiting a segment from its nearer end")
    assert ladder_plan.visit([9, 2, 5], None) == [2, 5, 9]
    assert ladder_plan.visit([9, 2, 5], 10) == [9, 5, 2]
    assert ladder_plan.visit([9, 2, 5], 3) == [2, 5, 9]


def test_tracks_keep_spans_apart_and_order_stubs():
    print("assigning channel tracks by left edge with stubs that share slots")
    spans = {"P": (0, 4), "Q": (2, 9), "R": (5, 8), "S": (3, 3)}
    tracks = ladder_plan.assign_tracks(spans, [("S", "P")])
    for net, track in tracks.items():
        for other, other_track in tracks.items():
            if net < other and track == other_track:
                first, last = spans[net]
                assert last < spans[other][0] or spans[other][1] < first
    assert tracks["S"] < tracks["P"]
    assert tracks == {"Q": 0, "S": 1, "R": 1, "P": 2}


def test_crossing_stubs_fail():
    print("expecting an error for two nets that must each lie above the other")
    with pytest.raises(ladder_plan.PlanError, match="cross"):
        ladder_plan.assign_tracks({"P": (0, 2), "Q": (1, 3)}, [("P", "Q"), ("Q", "P")])


def test_exits_are_distinct_and_inside():
    print("picking one exit slot for each tap")
    spans = {"VTP": (2, 4), "VTN": (3, 5), "VCM": (4, 5), "VIP": (11, 13), "VIN": (10, 12)}
    exits = ladder_plan.pick_exits(spans, {"VTP": 2, "VTN": 3})
    assert len(set(exits.values())) == len(exits)
    for net, slot in exits.items():
        assert spans[net][0] <= slot <= spans[net][1]
    assert exits["VTP"] == 2 and exits["VTN"] == 3


def test_no_free_exit_fails():
    print("expecting an error when two taps have one slot between them")
    with pytest.raises(ladder_plan.PlanError, match="no free slot"):
        ladder_plan.pick_exits({"VTP": (2, 2), "VTN": (2, 2)}, {})


def test_the_project_ladder_plans():
    print("planning cells/ref_ladder.sp")
    pytest.importorskip("gdstk")
    import draw_ref_ladder

    ports, switch, resistors, caps = draw_ref_ladder.read_block(ROOT / "cells" / "ref_ladder.sp")
    units, width = draw_ref_ladder.plan_units(resistors, ports, switch.drain)
    assert len(units) == len(resistors)
    assert len({(unit.row, unit.slot) for unit in units}) == len(units)
    matched = [unit for unit in units if unit.row == "matched"]
    assert len(matched) == 12 and width == 16
    assert {unit.slot for unit in matched} == set(range(2, 14))
    assert all(unit.bottom in draw_ref_ladder.TAPS for unit in matched if unit.bottom in ports)
    assert not any(unit.top in ports for unit in matched)
    foot = next(unit for unit in units if switch.drain in (unit.top, unit.bottom))
    assert foot.row == "upper" and foot.top == switch.drain
