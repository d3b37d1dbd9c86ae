#!/usr/bin/env python3
"""Cutoff and group-delay figures from the ac bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, f3db, group_delay_dev_pct, read_wrdata, run_folder  # noqa: E402


def response_figures(path):
    """Return (cutoff in Hz, signed group-delay deviation in percent) of one AC sweep file."""
    f, values = read_wrdata(path)
    if values.shape[1] != 2:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, magnitude and phase are expected")
    gain_db, phase = values[:, 0], values[:, 1]
    return f3db(f, gain_db), group_delay_dev_pct(f, phase)


def main():
    folder = run_folder(sys.argv[1:], "ac_figures")
    if folder is None:
        return 1
    try:
        cutoff, deviation = response_figures(folder / "ac_calibrated.txt")
        cutoff_mid, _ = response_figures(folder / "ac_mid_code.txt")
    except MeasureError as error:
        print(f"ac_figures: {error}", file=sys.stderr)
        return 1
    print(f"f3db_mhz = {cutoff / 1e6:.6g}")
    print(f"f3db_uncal_mhz = {cutoff_mid / 1e6:.6g}")
    # the row bounds the size of the deviation, either sign
    print(f"gd_dev_pct = {abs(deviation):.6g}")
    print(f"gd_dev_signed_pct = {deviation:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
