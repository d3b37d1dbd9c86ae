#!/usr/bin/env python3
"""Wake figures from the wake bench's waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata, run_folder, settle_time, tone_amplitude, window_mean  # noqa: E402

# bench timing, as in benches/wake.sp
FLIP = 1.80e-6
TONE = 1.92e-6
STOP = 2.12e-6
TONE_HZ = 40e6
SETTLE_WINDOW = 50e-9
TONE_PERIODS = 4


def wake_figures(t, vout, vin, vrep, cmp_clk, done, enable, vdd):
    """Return the wake bench's figures as a dict."""
    half = vdd / 2
    enable_edges = crossings(t, enable, half)
    done_edges = crossings(t, done, half)
    strobes = crossings(t, cmp_clk, half)
    if enable_edges.size == 0:
        raise MeasureError("EN never rises")
    if done_edges.size == 0:
        raise MeasureError("DONE never rises")
    if strobes.size < 6:
        raise MeasureError(f"{strobes.size} comparator strobes, six are needed")
    t_enable = enable_edges[0]
    t_done = done_edges[0]

    # DC gain from the two input polarities
    high = (FLIP - SETTLE_WINDOW, FLIP)
    low = (TONE - SETTLE_WINDOW, TONE)
    out_high, out_low = window_mean(t, vout, *high), window_mean(t, vout, *low)
    in_high, in_low = window_mean(t, vin, *high), window_mean(t, vin, *low)
    if in_high - in_low <= 0:
        raise MeasureError("the input step has the wrong sign")
    dc_gain = (out_high - out_low) / (in_high - in_low)
    if dc_gain <= 0:
        raise MeasureError(f"DC gain {dc_gain:.4g} is not positive")

    # settling of the output before the input flips
    before = t <= FLIP
    settled = settle_time(t[before], vout[before], out_high, tol=0.01, start=t_enable)
    t_ready = max(t_done - t_enable, settled)

    # gain at 40 MHz over the last whole periods
    start = STOP - TONE_PERIODS / TONE_HZ
    tone_gain = tone_amplitude(t, vout, TONE_HZ, start, STOP) / tone_amplitude(t, vin, TONE_HZ, start, STOP)

    # replica swing at the last comparison
    replica = float(np.interp(strobes[5], t, vrep))

    return {
        "t_ready_us": t_ready * 1e6,
        "t_done_us": (t_done - t_enable) * 1e6,
        "t_settle_us": settled * 1e6,
        "dc_gain": dc_gain,
        "fc_gain_db": 20 * math.log10(tone_gain / dc_gain),
        "replica_mv": replica * 1e3,
    }


def main():
    folder = run_folder(sys.argv[1:], "wake_figures")
    if folder is None:
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        t, values = read_wrdata(folder / "wake_waveforms.txt")
        if values.shape[1] != 6:
            raise MeasureError(f"wake_waveforms.txt holds {values.shape[1]} vectors, six are expected")
        figures = wake_figures(t, *values.T, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wake_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
