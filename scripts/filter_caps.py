#!/usr/bin/env python3
"""Capacitor sizes of the filter nodes and the replica from the cell's parasitics."""

import argparse
import math
import sys

# cap_cmim area density, F/m2 (kit value 1.5 fF/um2)
CMIM_DENSITY = 1.5e-3

# cell transconductance at the calibrated code
GM = 0.5e-3

# sections of the fourth-order Bessel lowpass, f0 in Hz and Q
SECTIONS = {
    "biquad 1": (57.20e6, 0.5219),
    "biquad 2": (64.13e6, 0.8055),
}

# cell inputs on each node: node 1 feeds GM2, node 2 feeds GM1, GMR and the next stage
INPUTS = {"node 1": 1, "node 2": 3}
OUTPUTS = 2

# share of the node capacitance placed to VSS, per side
GROUND_SHARE = 0.3

# least capacitance to VSS a side
# Node 1 of biquad 2 kept only 48.7 degrees of common-mode margin at fast_cold with 0.5 pF, where
# node 1 of biquad 1 kept 55 degrees with 0.87 pF (doc/notes/cm_node_loads.md).
MIN_GROUND = {"node 1": 0.9e-12, "node 2": 0.0}

# integrating capacitance of the replica, parasitics included
# The preset makes the ramp span V_thr + V_in, 4 V_in against 3 before, so C_R was scaled by about
# 3/4 and set from the ac bench's codes at the five corners (doc/notes/droop_against_loss.md).
REPLICA_TOTAL = 4.07e-12
REPLICA_GROUND = 0.5e-12


def cmim_side_um(capacitance):
    """Side of a square cap_cmim in um for a capacitance in F."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance:.3g} F is not positive")
    return math.sqrt(capacitance / CMIM_DENSITY) * 1e6


def section_caps(f0, q, gain):
    """C1 and C2 in F of one biquad whose four cells have a DC gain `gain` at each node.

    With an output conductance Gm/A at both nodes the denominator is
    s^2 + s Gm ((1 + 1/A)/C2 + 1/(A C1)) + Gm^2 (1 + 1/A + 1/A^2)/(C1 C2),
    which is solved for the C1 and C2 that give f0 and Q exactly.
    """
    w0 = 2 * math.pi * f0
    loss = 1 / gain
    product = (1 + loss + loss**2) * GM**2 / w0**2
    damping = w0 / (q * GM)
    discriminant = damping**2 - 4 * (1 + loss) * loss / product
    if discriminant < 0:
        raise ValueError(f"Q {q} cannot be reached with a gain of {gain}")
    c2 = (damping - math.sqrt(discriminant)) * product / (2 * loss) if loss else (1 + loss) / damping
    return product / c2, c2


def node_caps(total, inputs, input_cap, output_cap, wire_cap, trim=1.0, min_ground=0.0):
    """Floating and to-VSS (per side) cap_cmim values of one node, in F."""
    total = total * trim
    parasitic = inputs * input_cap + OUTPUTS * output_cap + wire_cap
    ground = max(GROUND_SHARE * total, min_ground)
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
    parser.add_argument("--switch-cap", type=float, default=120e-15,
                        help="differential switch load on C_R with the preset dummies, F")
    parser.add_argument("--gain", type=float, default=math.inf, help="cell DC gain at a node, V/V")
    parser.add_argument("--trim", type=float, default=1.0, help="scale of every node's total capacitance")
    args = parser.parse_args(argv)

    for section, (f0, q) in SECTIONS.items():
        totals = section_caps(f0, q, args.gain)
        for node, total in zip(("node 1", "node 2"), totals):
            floating, ground = node_caps(total, INPUTS[node], args.input_cap, args.output_cap, args.wire_cap,
                                         args.trim, MIN_GROUND[node])
            print(f"{section} {node}: {total * 1e12:.4f} pF in all, floating {floating * 1e12:.4f} pF, "
                  f"to VSS {ground * 1e12:.4f} pF a side "
                  f"(squares of {cmim_side_um(floating):.2f} um and {cmim_side_um(ground):.2f} um)")
    drawn = replica_cap(args.output_cap, args.switch_cap)
    print(f"replica C_R: {drawn * 1e12:.3f} pF (square of {cmim_side_um(drawn):.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
