#!/usr/bin/env python3
"""THD bench at a code held from bench sources, with a 4 MHz tone."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_bench import ROOT, bench_environment, render, run_deck, six_bit  # noqa: E402
from measure import MeasureError  # noqa: E402
from thd_figures import WINDOW_FILE, window_thd  # noqa: E402

DECK = ROOT / "benches" / "thd_code.sp"


def code_param(code):
    """The deck's code parameter, for a 6-bit code."""
    return f".param code={six_bit(code)}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="code to hold")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, _ = bench_environment()
        code = args.code
        (folder / "code.inc").write_text(code_param(code))

        # hold the code with the tone applied, then read the last periods
        run_deck(render(DECK.read_text(), folder, header, netlist), folder, "thd_code.sp")
        value = window_thd(folder / WINDOW_FILE)
        if not np.isfinite(value):
            raise MeasureError("THD is not finite")
    except (MeasureError, OSError, ValueError) as error:
        print(f"thd_bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
