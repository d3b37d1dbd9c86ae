"""Every subcircuit under cells/ names each of its instances once."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_netlist  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.sp"))


def test_cells_are_found():
    print(f"reading {len(CELLS)} files under cells/")
    assert len(CELLS) >= 10


@pytest.mark.parametrize("path", CELLS, ids=[path.name for path in CELLS])
def test_no_instance_name_twice(path):
    print(f"reading the subcircuits of {path.name}")
    assert cell_netlist.duplicate_instances(path.read_text()) == {}


def test_known_bad_case_is_reported():
    print("reading tests/cases/duplicate_instance.sp, which names XSA twice in one subcircuit")
    text = (ROOT / "tests" / "cases" / "duplicate_instance.sp").read_text()
    assert cell_netlist.duplicate_instances(text) == {"twice": ["xsa"]}


def test_same_name_in_two_subcircuits_is_allowed():
    print("one name in each of two subcircuits is not a duplicate")
    deck = ".subckt a X Y\nXI X Y inv\n.ends a\n.subckt b X Y\nXI Y X inv\n.ends b\n"
    assert cell_netlist.duplicate_instances(deck) == {}


def test_continued_line_is_one_instance():
    print("a continuation line does not count as a second instance")
    deck = ".subckt a X Y\nXI X\n+ Y inv\nXJ Y X inv\n.ends a\n"
    assert cell_netlist.duplicate_instances(deck) == {}


@pytest.mark.parametrize("deck, message", [
    (".subckt a X\nXI X inv\n", "no .ends"),
    (".subckt a X\n.subckt b Y\n.ends b\n.ends a\n", "inside subcircuit"),
    ("XI X inv\n.ends a\n", "outside a subcircuit"),
])
def test_garbled_deck_fails(deck, message):
    print(f"expecting an error that says {message!r}")
    with pytest.raises(cell_netlist.NetlistError, match=message):
        cell_netlist.duplicate_instances(deck)
