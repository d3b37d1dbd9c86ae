#!/usr/bin/env python3
"""Node excursions of the bias_startup bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_netlist  # noqa: E402
from measure import MeasureError, read_wrdata, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "cgm_bias.sp"
CELL = "cgm_bias"

# copies started dead, from VSS and from VDD
COPIES = ("dead", "vss", "vdd")

# the output port, recorded but loaded by the bench's own diode
OUTPUT = "iref"

# the record ends where EN starts to fall
ENABLE_END = 0.95


def cell_nodes(netlist=NETLIST):
    """Every internal net of the cell, in lower case and sorted."""
    ports, devices, passives = cell_netlist.read_file_elements(netlist, CELL)
    nets = set()
    for device in devices:
        nets.update(net.lower() for net in (device.drain, device.gate, device.source, device.bulk))
    for passive in passives:
        nets.update(node.lower() for node in passive.nodes)
    return sorted(nets - {port.lower() for port in ports})


def read_vector(folder, copy, node):
    path = folder / f"bias_startup_{copy}_{node}.txt"
    time, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise MeasureError(f"{path.name}: {values.shape[1]} vectors, expected one")
    return time, values[:, 0]


def start_up_end(time, enable, vdd):
    """Index past the last point of the start-up, where EN first falls below ENABLE_END of VDD
    after it has risen above it."""
    if not vdd > 0:
        raise MeasureError(f"VDD is {vdd:.4g} V")
    high = np.flatnonzero(enable >= ENABLE_END * vdd)
    if high.size == 0:
        raise MeasureError("EN never rises")
    if high[0] == 0:
        raise MeasureError("EN does not start low")
    falling = np.flatnonzero(enable[high[0]:] < ENABLE_END * vdd)
    return int(high[0] + falling[0]) if falling.size else time.size


def excursions(folder, nodes):
    """Lowest and highest voltage of each node over every copy during the start-up, and the
    largest excursions of NODES above the copy's VDD and below VSS (0 V) in volts, each with
    its copy and node. The output port is recorded too, outside the excursions."""
    time, enable = read_vector(folder, "all", "en")
    end = start_up_end(time, enable, float(read_vector(folder, COPIES[0], "supply")[1][0]))
    print(f"bias_node_figures: start-up from 0 to {time[end - 1] * 1e6:.4f} us")
    extremes = {}
    over = (-np.inf, None)
    under = (-np.inf, None)
    for copy in COPIES:
        supply_time, supply = read_vector(folder, copy, "supply")
        if not np.array_equal(supply_time, time):
            raise MeasureError(f"copy {copy}: time points of the supply differ from EN's")
        supply = supply[:end]
        for node in list(nodes) + [OUTPUT]:
            node_time, values = read_vector(folder, copy, node)
            if not np.array_equal(node_time, time):
                raise MeasureError(f"copy {copy}, {node}: time points differ from EN's")
            values = values[:end]
            low, high = float(values.min()), float(values.max())
            print(f"bias_node_figures: copy {copy}, {node} from {low:.4f} to {high:.4f} V")
            if node in extremes:
                low = min(low, extremes[node][0])
                high = max(high, extremes[node][1])
            extremes[node] = (low, high)
            if node == OUTPUT:
                continue

            # excursions against the rails at the same instant
            above = float(np.max(values - supply))
            below = float(np.max(-values))
            if above > over[0]:
                over = (above, (copy, node))
            if below > under[0]:
                under = (below, (copy, node))
    return extremes, over, under


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv, "bias_node_figures")
    if folder is None:
        return 1

    # read every node that the cell drives
    try:
        nodes = cell_nodes()
        print(f"bias_node_figures: nodes {', '.join(nodes)} of {NETLIST.name}")
        extremes, over, under = excursions(folder, nodes)
    except (MeasureError, cell_netlist.NetlistError, OSError) as error:
        print(f"bias_node_figures: {error}", file=sys.stderr)
        return 1

    # print the extremes and the worst excursions
    for node in list(nodes) + [OUTPUT]:
        print(f"{node}_min_v = {extremes[node][0]:.6g}")
        print(f"{node}_peak_v = {extremes[node][1]:.6g}")
    print(f"bias_node_figures: highest above VDD is {over[1][1]} of copy {over[1][0]}, "
          f"lowest below VSS is {under[1][1]} of copy {under[1][0]}")
    print(f"node_over_vdd_mv = {over[0] * 1e3:.6g}")
    print(f"node_under_vss_mv = {under[0] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
