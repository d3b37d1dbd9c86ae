#!/usr/bin/env python3
"""Start-up figure of the startup bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, read_wrdata, run_folder, settle_time  # noqa: E402

# copies from VDD and from VSS, at code 32
PAIRS = (("hi", "lo"),)
COPIES = tuple(copy for pair in PAIRS for copy in pair)
NODES = ("cm_b1n1", "cm_b1n2", "cm_b2n1", "cm_b2n2", "cm_rep", "cm_repcell",
         "vbn", "vbp", "vbc", "vcm", "iref", "bias_vbn", "bias_vbp")
TOLERANCE = 0.01
SETTLED_TAIL = 0.25


def read_vector(folder, copy, node):
    time, values = read_wrdata(folder / f"startup_{copy}_{node}.txt")
    if values.shape[1] != 1:
        raise MeasureError(f"startup_{copy}_{node}.txt: {values.shape[1]} vectors, expected one")
    return time, values[:, 0]


def enable_time(time, enable):
    """First rising crossing of half the enable's final level, interpolated."""
    half = enable[-1] / 2
    edges = crossings(time, enable, half)
    if not enable[-1] > 0 or enable[0] >= half or edges.size == 0:
        raise MeasureError("the enable does not rise")
    return float(edges[0])


def node_settling(time, values, start):
    """Settling time from start to within TOLERANCE of the last value, which must hold
    over at least the last SETTLED_TAIL of the record."""
    final = float(values[-1])
    settle = settle_time(time, values, final, TOLERANCE, start)
    if start + settle > time[-1] - SETTLED_TAIL * (time[-1] - start):
        raise MeasureError(f"settles {settle * 1e6:.4g} us after EN, too close to the end of the record")
    return settle, final


def start_time(folder):
    """Worst settling time over every copy and node, with its copy and node."""
    settles = {}
    finals = {}
    for copy in COPIES:
        time, enable = read_vector(folder, copy, "aen")
        start = enable_time(time, enable)
        print(f"startup_figures: copy {copy} enabled at {start * 1e9:.3f} ns")
        for node in NODES:
            time, values = read_vector(folder, copy, node)
            try:
                settles[copy, node], finals[copy, node] = node_settling(time, values, start)
            except MeasureError as error:
                raise MeasureError(f"copy {copy}, {node}: {error}") from None
            print(f"startup_figures: copy {copy}, {node} settles to {finals[copy, node]:.4f} V "
                  f"in {settles[copy, node] * 1e6:.4f} us")

    # Both copies of a code must reach the same point, or one of them holds a second operating point.
    for from_vdd, from_vss in PAIRS:
        for node in NODES:
            high, low = finals[from_vdd, node], finals[from_vss, node]
            if abs(high - low) > TOLERANCE * max(abs(high), abs(low)):
                raise MeasureError(f"{node} ends at {high:.4f} V from VDD ({from_vdd}) "
                                   f"and {low:.4f} V from VSS ({from_vss})")

    worst = max(settles, key=settles.get)
    return settles[worst], worst


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv, "startup_figures")
    if folder is None:
        return 1

    # find the slowest node of either copy
    try:
        worst, (copy, node) = start_time(folder)
    except MeasureError as error:
        print(f"startup_figures: {error}", file=sys.stderr)
        return 1
    print(f"startup_figures: slowest is {node} of copy {copy}")
    print(f"t_start_us = {worst * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
