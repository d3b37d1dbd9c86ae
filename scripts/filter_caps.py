#!/usr/bin/env python3
"""Capacitor sizes of the filter nodes and the replica from the cell's parasitics."""

import argparse
import math
import sys

# cap_cmim area density, F/m2 (kit value 1.5 fF/um2)
CMIM_DENSITY = 1.5e-3

# differential node capacitance at Gm = 0.5 mS, parasitics included
NODES = {
    "biquad 1 node 1": 2.66e-12,
    "biquad 1 node 2": 0.73e-12,
    "biquad 2 node 1": 1.54e-12,
    "biquad 2 node 2": 1.00e-12,
}

# cell inputs on each node: node 1 feeds GM2, node 2 feeds GM1, GMR and the next stage
INPUTS = {"node 1": 1, "node 2": 3}
OUTPUTS = 2

# share of the node capacitance placed to VSS, per side
GROUND_SHARE = 0.3

# integrating capacitance of the replica, parasitics included
REPLICA_TOTAL = 2.6e-12
REPLICA_GROUND = 0.5e-12


def cmim_side_um(capacitance):
    """Side of a square cap_cmim in um for a capacitance in F."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance:.3g} F is not positive")
    return math.sqrt(capacitance / CMIM_DENSITY) * 1e6


def node_caps(total, inputs, input_cap, output_cap, wire_cap, trim=1.0):
    """Floating and to-VSS (per side) cap_cmim values of one node, in F."""
    total = total * trim
    parasitic = inputs * input_cap + OUTPUTS * output_cap + wire_cap
    ground = GROUND_SHARE * total
    floating = total - ground / 2 - parasitic
    if floating <= 0:
        raise ValueError(f"parasitics of {parasitic:.3g} F leave no room in {total:.3g} F")
    return floating, ground


def replica_cap(output_cap, switch_cap):
    """C_R as drawn, so that the replica integrates on REPLICA_TOTAL in all."""
    drawn = REPLICA_TOTAL - REPLICA_GROUND / 2 - output_cap - switch_cap
    if drawn <= 0:
        raise ValueError("replica parasitics exceed C_R")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-cap", type=float, required=True, help="cell differential input capacitance, F")
    parser.add_argument("--output-cap", type=float, required=True, help="cell differential output capacitance, F")
    parser.add_argument("--wire-cap", type=float, default=10e-15, help="differential wire load of a node, F")
    parser.add_argument("--switch-cap", type=float, default=40e-15, help="differential switch load on C_R, F")
    parser.add_argument("--trim", type=float, default=1.0, help="scale of every node's total capacitance")
    args = parser.parse_args(argv)

    for name, total in NODES.items():
        inputs = INPUTS[name.split(" ", 2)[2]]
        floating, ground = node_caps(total, inputs, args.input_cap, args.output_cap, args.wire_cap, args.trim)
        print(f"{name}: floating {floating * 1e12:.3f} pF, to VSS {ground * 1e12:.3f} pF a side "
              f"(squares of {cmim_side_um(floating):.2f} um and {cmim_side_um(ground):.2f} um)")
    drawn = replica_cap(args.output_cap, args.switch_cap)
    print(f"replica C_R: {drawn * 1e12:.3f} pF (square of {cmim_side_um(drawn):.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
