#!/usr/bin/env python3
"""Wake figures from the wake bench's waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata, run_folder, tone_phasor, tone_settle_time, window_mean  # noqa: E402

# bench timing, as in benches/wake.sp: the tone until TONE_END, +50 mV until FLIP, -50 mV until STOP
TONE_END = 1.90e-6
FLIP = 2.02e-6
STOP = 2.14e-6
TONE_HZ = 40e6
SETTLE_WINDOW = 50e-9
FINAL_PERIODS = 8
SETTLE_TOL = 0.01

# comparator strobes of a full search
SEARCH_STROBES = 6


def wake_figures(t, vout, vin, vrep, cmp_clk, done, enable, vdd, timing=(TONE_END, FLIP, STOP),
                 strobes_allowed=(SEARCH_STROBES,)):
    """Return the figures of a wake as a dict.

    timing holds the ends of the tone and of the two DC steps, and strobes_allowed the counts of
    comparator strobes that the wake may take. The last strobe gives the replica's swing.
    """
    tone_end, flip, stop = timing
    half = vdd / 2
    enable_edges = crossings(t, enable, half)
    done_edges = crossings(t, done, half)
    strobes = crossings(t, cmp_clk, half)
    if enable_edges.size == 0:
        raise MeasureError("EN never rises")
    if done_edges.size == 0:
        raise MeasureError("DONE never rises")
    if strobes.size not in strobes_allowed:
        raise MeasureError(f"{strobes.size} comparator strobes, {' or '.join(map(str, strobes_allowed))} expected")
    t_enable = enable_edges[0]
    t_done = done_edges[0]

    # DC gain from the two input polarities
    high = (flip - SETTLE_WINDOW, flip)
    low = (stop - SETTLE_WINDOW, stop)
    out_high, out_low = window_mean(t, vout, *high), window_mean(t, vout, *low)
    in_high, in_low = window_mean(t, vin, *high), window_mean(t, vin, *low)
    if in_high - in_low <= 0:
        raise MeasureError("the input step has the wrong sign")
    dc_gain = (out_high - out_low) / (in_high - in_low)
    if dc_gain <= 0:
        raise MeasureError(f"DC gain {dc_gain:.4g} is not positive")

    # gain at 40 MHz over the last whole periods of the tone
    final = (tone_end - FINAL_PERIODS / TONE_HZ, tone_end)
    tone_in = abs(tone_phasor(t, vin, TONE_HZ, *final))
    if not tone_in > 0:
        raise MeasureError("the input holds no tone")
    tone_gain = abs(tone_phasor(t, vout, TONE_HZ, *final)) / tone_in

    # settling of the output tone, period by period, after the last code step
    settled = tone_settle_time(t, vout, TONE_HZ, t_enable, *final, tol=SETTLE_TOL)
    t_ready = max(t_done - t_enable, settled)

    # replica swing at the last comparison
    replica = float(np.interp(strobes[-1], t, vrep))

    return {
        "t_ready_us": t_ready * 1e6,
        "t_done_us": (t_done - t_enable) * 1e6,
        "t_settle_us": settled * 1e6,
        "dc_gain": dc_gain,
        "fc_gain_db": 20 * math.log10(tone_gain / dc_gain),
        "replica_mv": replica * 1e3,
        "strobes": float(strobes.size),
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
