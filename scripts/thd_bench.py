#!/usr/bin/env python3
"""THD bench: calibrate, then wake from the code above the one found and take THD of a 4 MHz tone."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_bench import COSIM, ROOT, bench_environment, calibrate, figures_of, link_built, render, run_deck  # noqa: E402
from measure import MeasureError  # noqa: E402
from thd_figures import WINDOW_FILE, window_thd  # noqa: E402
from wake_load_bench import code_in_params, loaded_code  # noqa: E402

DECK = ROOT / "benches" / "thd.sp"


def main():
    try:
        folder, header, netlist, vdd = bench_environment()
        link_built(folder, COSIM)

        # calibrate with cal_sar up to DONE, as the ac bench does
        print("thd_bench: calibrating", flush=True)
        _, first = calibrate(folder, header, netlist, vdd)
        loaded = loaded_code(first)
        print(f"thd_bench: cal_sar found code {first}, waking from code {loaded}", flush=True)

        # wake from the loaded code with the tone applied, then read the last periods
        (folder / "code_in.inc").write_text(code_in_params(loaded))
        log = run_deck(render(DECK.read_text(), folder, header, netlist), folder, "thd.sp")
        code = figures_of(log).get("code")
        if code != first:
            raise MeasureError(f"the wake came back to code {code}, not to the calibrated {first}")
        value = window_thd(folder / WINDOW_FILE)
        if not np.isfinite(value):
            raise MeasureError("THD is not finite")
    except (MeasureError, OSError, ValueError) as error:
        print(f"thd_bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {first}")
    print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
