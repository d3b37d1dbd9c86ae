#!/usr/bin/env python3
"""THD figure of the thd bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_wrdata, run_folder, thd_db  # noqa: E402

F0 = 4e6
PERIODS = 2
WINDOW_FILE = "thd_window.txt"


def window_thd(path):
    """THD in dB of a wrdata file that holds the last PERIODS periods of OUTP-OUTN."""
    time, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, expected OUTP-OUTN alone")

    # The file must start at or just before the window, so that the FFT sees the
    # settled output only.
    span = time[-1] - time[0]
    needed = PERIODS / F0
    if not needed <= span <= 1.02 * needed:
        raise MeasureError(f"{path}: covers {span:.4g} s, expected {needed:.4g} s")
    return thd_db(time, values[:, 0], F0, PERIODS)


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv, "thd_figures")
    if folder is None:
        return 1

    # read the window and take the harmonics
    path = folder / WINDOW_FILE
    print(f"thd_figures: reading {path}")
    try:
        value = window_thd(path)
    except MeasureError as error:
        print(f"thd_figures: {error}", file=sys.stderr)
        return 1
    if not np.isfinite(value):
        print("thd_figures: THD is not finite", file=sys.stderr)
        return 1
    print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
