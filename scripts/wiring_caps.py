"""Wiring capacitance of mirrored nets"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402


def read_capacitors(text):
    """Capacitors of an extracted netlist as (net, net, farads), net names in lower case."""
    found = []
    for line in cell_netlist.logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        found.append((words[1].lower(), words[2].lower(), cell_netlist.parse_value(words[3])))
    return found


def net_totals(capacitors):
    """Total capacitance on each net, to every other net."""
    totals = {}
    for first, second, value in capacitors:
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    return totals


def compare(capacitors, left, right):
    """(total on LEFT, total on RIGHT, LEFT to RIGHT) in fF."""
    totals = net_totals(capacitors)
    left, right = left.lower(), right.lower()
    for net in (left, right):
        if net not in totals:
            raise ValueError(f"no wiring capacitance on {net}")
    between = sum(value for first, second, value in capacitors if {first, second} == {left, right})
    return totals[left] * 1e15, totals[right] * 1e15, between * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("pairs", nargs="+", help="mirrored nets as LEFT:RIGHT")
    args = parser.parse_args()
    capacitors = read_capacitors(args.netlist.read_text())
    if not capacitors:
        sys.exit(f"{args.netlist} holds no capacitor")
    print(f"{len(capacitors)} wiring capacitors in {args.netlist}")
    for pair in args.pairs:
        left, right = pair.split(":")
        first, second, between = compare(capacitors, left, right)
        print(f"{left} {first:.3f} fF, {right} {second:.3f} fF, difference {first - second:+.3f} fF, "
              f"{left} to {right} {between:.3f} fF")


if __name__ == "__main__":
    main()
