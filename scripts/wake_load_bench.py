#!/usr/bin/env python3
"""Load-wake bench: calibrate, then wake with LOAD high from the code above the one found."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_bench import (COSIM, ROOT, bench_environment, calibrate, figures_of, link_built, render, run_deck,  # noqa: E402
                      six_bit)
from measure import MeasureError, read_wrdata  # noqa: E402
from wake_figures import wake_figures  # noqa: E402

DECK = ROOT / "benches" / "wake_load.sp"
WAVES = "wake_load_waveforms.txt"

# bench timing, as in benches/wake_load.sp: the tone until TONE_END, +50 mV until FLIP, -50 mV until STOP
TONE_END = 1.15e-6
FLIP = 1.27e-6
STOP = 1.39e-6

# the controller stores the calibrated code and loads the one above it
OFFSET = 1


def loaded_code(first, offset=OFFSET):
    """CODE_IN for a wake after a calibration that found first, held inside the 6-bit range."""
    return min(max(six_bit(first) + offset, 0), 63)


def code_in_params(code):
    """The .param lines of CODE_IN's six bits."""
    return "".join(f".param cin{bit}={(code >> bit) & 1}\n" for bit in range(5, -1, -1))


def load_figures(path, vdd):
    """Figures of the load wake from its waveform file: one or two tracking steps."""
    t, values = read_wrdata(path)
    if values.shape[1] != 6:
        raise MeasureError(f"{path.name} holds {values.shape[1]} vectors, six are expected")
    return wake_figures(t, *values.T, vdd, timing=(TONE_END, FLIP, STOP), strobes_allowed=(1, 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset", type=int, default=OFFSET, help="CODE_IN against the calibrated code")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = bench_environment()
        link_built(folder, COSIM)

        # calibrate with cal_sar up to DONE, as the ac bench does
        print("wake_load_bench: calibrating", flush=True)
        _, first = calibrate(folder, header, netlist, vdd)
        loaded = loaded_code(first, args.offset)
        print(f"wake_load_bench: cal_sar found code {first}, waking from code {loaded}", flush=True)

        # wake again from the loaded code
        (folder / "code_in.inc").write_text(code_in_params(loaded))
        log = run_deck(render(DECK.read_text(), folder, header, netlist), folder, "wake_load.sp")
        after = figures_of(log).get("code")
        if after is None:
            raise MeasureError("the load wake printed no code")
        figures = load_figures(folder / WAVES, vdd)
    except (MeasureError, OSError, ValueError) as error:
        print(f"wake_load_bench: {error}", file=sys.stderr)
        return 1

    print(f"code_first = {first}")
    print(f"code_loaded = {loaded}")
    print(f"code = {int(after)}")
    print(f"code_shift = {int(after) - first}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
