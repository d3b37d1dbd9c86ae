#!/usr/bin/env python3
"""Filter measurements from ngspice results."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


def run_folder(argv, name):
    """The run folder named by the first argument or by SIGNOFF_DIR, or None after a message."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print(f"{name}: no run folder {folder!r}", file=sys.stderr)
        return None
    return Path(folder)


def _as_arrays(*arrays, names):
    result = []
    length = None
    for array, name in zip(arrays, names):
        values = np.asarray(array, dtype=float)
        if values.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional, got shape {values.shape}")
        if values.size < 2:
            raise MeasureError(f"{name} holds {values.size} points, at least 2 are needed")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds non-finite values")
        if length is not None and values.size != length:
            raise MeasureError(f"{name} has {values.size} points against {length}")
        length = values.size
        result.append(values)
    return result


def _check_increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")


def read_wrdata(path):
    """Return (scale, values) from a wrdata file of real vectors, one (scale, value) pair a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: {width} columns, expected scale and value pairs "
                           "(complex vectors must be written as magnitude and phase)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    scale = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: scale column {column} differs from the first")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: a single row")
    return scale, data[:, 1::2]


def thd_db(t, v, f0, periods, samples_per_period=256):
    """THD in dB from harmonics 2 to 9, over the last whole periods of a transient."""
    t, v = _as_arrays(t, v, names=("t", "v"))
    _check_increasing(t, "t")
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasureError(f"f0 must be positive, got {f0}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, got {periods}")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise MeasureError(f"waveform covers {t[-1] - t[0]:.4g} s, {span:.4g} s are needed")

    # resample one whole window uniformly
    count = periods * samples_per_period
    grid = start + np.arange(count) * (span / count)
    keep = t >= start - span / count
    keep[max(np.argmax(keep) - 1, 0)] = True
    uniform = CubicSpline(t[keep], v[keep])(grid)

    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    harmonics = spectrum[[periods * order for order in range(2, 10)]]
    return 10 * math.log10(float(np.sum(harmonics**2)) / fundamental**2)


def group_delay(f, phase, degrees=False):
    """Group delay in seconds from phase against frequency in Hz."""
    f, phase = _as_arrays(f, phase, names=("f", "phase"))
    _check_increasing(f, "f")
    radians = np.unwrap(np.radians(phase) if degrees else phase)
    return -np.gradient(radians, 2 * np.pi * f)


def group_delay_dev_pct(f, phase, degrees=False, f_ref=4e6, f_stop=40e6):
    """Signed deviation of group delay from its value at f_ref, largest in magnitude up to f_stop, in percent."""
    f, phase = _as_arrays(f, phase, names=("f", "phase"))
    if f[0] > f_ref or f[-1] < f_stop:
        raise MeasureError(f"frequencies {f[0]:.4g} to {f[-1]:.4g} Hz do not cover {f_ref:.4g} to {f_stop:.4g} Hz")
    delay = group_delay(f, phase, degrees)
    reference = np.interp(f_ref, f, delay)
    if reference <= 0:
        raise MeasureError(f"group delay at {f_ref:.4g} Hz is {reference:.4g} s, not positive")
    inside = (f > f_ref) & (f < f_stop)
    band = np.concatenate(([f_ref], f[inside], [f_stop]))
    deviation = 100 * (np.interp(band, f, delay) / reference - 1)
    return float(deviation[np.argmax(np.abs(deviation))])


def f3db(f, mag_db, reference_db=None):
    """First frequency where the magnitude falls 3 dB below the reference, interpolated in log f."""
    f, mag_db = _as_arrays(f, mag_db, names=("f", "mag_db"))
    _check_increasing(f, "f")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if reference_db is None:
        reference_db = mag_db[0]
    level = reference_db - 3.0
    below = np.nonzero(mag_db < level)[0]
    if below.size == 0:
        raise MeasureError(f"magnitude never falls below {level:.4g} dB")
    index = below[0]
    if index == 0:
        raise MeasureError("magnitude starts below the -3 dB level")
    low, high = mag_db[index - 1], mag_db[index]
    fraction = (low - level) / (low - high)
    return float(10 ** (math.log10(f[index - 1]) + fraction * math.log10(f[index] / f[index - 1])))


def settle_time(t, v, final, tol=0.01, start=None):
    """Time from start after which v stays within tol (relative) of final."""
    t, v = _as_arrays(t, v, names=("t", "v"))
    _check_increasing(t, "t")
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"final must be finite and non-zero, got {final}")
    if not tol > 0:
        raise MeasureError(f"tol must be positive, got {tol}")
    if start is None:
        start = t[0]
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the waveform")
    band = tol * abs(final)
    error = np.abs(v - final)
    outside = np.nonzero((error > band) & (t >= start))[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasureError("waveform has not settled by its last point")
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def _window(t, v, start, stop):
    t, v = _as_arrays(t, v, names=("t", "v"))
    _check_increasing(t, "t")
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return grid, np.interp(grid, t, v)


def window_mean(t, v, start, stop):
    """Time average of v from start to stop."""
    grid, values = _window(t, v, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def tone_phasor(t, v, frequency, start, stop, samples_per_period=200):
    """Complex amplitude (sine part plus j times cosine part) of the tone at frequency over a window.

    The phase is taken against absolute time, so phasors of different windows compare directly.
    """
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-9:
        raise MeasureError(f"window holds {periods:.3g} periods, at least one is needed")
    grid, values = _window(t, v, start, stop)
    uniform = np.linspace(start, stop, int(round(periods * samples_per_period)) + 1)
    values = np.interp(uniform, grid, values)
    phase = 2 * np.pi * frequency * uniform
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(sine, cosine)


def tone_amplitude(t, v, frequency, start, stop, samples_per_period=200):
    """Peak amplitude of the tone at frequency, by a least-squares fit of sine, cosine and offset."""
    return abs(tone_phasor(t, v, frequency, start, stop, samples_per_period))


def tone_settle_time(t, v, frequency, start, final_start, final_stop, tol=0.01):
    """Time from start after which the tone stays within tol of its final phasor, period by period.

    The final phasor is fitted over final_start to final_stop. Each whole period from start up to
    final_start is fitted alone, and the result is the end of the last period whose phasor differs from
    the final one by more than tol of its magnitude (zero when none does).
    """
    if not tol > 0:
        raise MeasureError(f"tol must be positive, got {tol}")
    if not start < final_start < final_stop:
        raise MeasureError(f"windows out of order: start {start:.4g} s, final {final_start:.4g} to {final_stop:.4g} s")
    final = tone_phasor(t, v, frequency, final_start, final_stop)
    if abs(final) == 0:
        raise MeasureError("the final window holds no tone")
    period = 1 / frequency
    count = int(math.floor((final_start - start) * frequency + 1e-9))
    if count < 1:
        raise MeasureError("no whole period lies between start and the final window")
    settled = 0.0
    for index in range(count):
        begin = start + index * period
        if abs(tone_phasor(t, v, frequency, begin, begin + period) - final) > tol * abs(final):
            settled = (index + 1) * period
    if settled >= count * period:
        raise MeasureError("the tone has not settled before its final window")
    return settled


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level upwards (or downwards)."""
    t, v = _as_arrays(t, v, names=("t", "v"))
    _check_increasing(t, "t")
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of a transient waveform")
    thd.add_argument("file")
    thd.add_argument("--f0", type=float, required=True)
    thd.add_argument("--periods", type=int, required=True)

    delay = commands.add_parser("gd", help="group delay deviation from its 4 MHz value")
    delay.add_argument("file", help="wrdata of the phase, in radians unless --degrees")
    delay.add_argument("--degrees", action="store_true")

    cutoff = commands.add_parser("f3db", help="-3 dB frequency")
    cutoff.add_argument("file", help="wrdata of the magnitude in dB")

    settle = commands.add_parser("settle", help="settling time")
    settle.add_argument("file")
    settle.add_argument("--final", type=float, required=True)
    settle.add_argument("--tol", type=float, default=0.01)
    settle.add_argument("--start", type=float)

    for command in (thd, delay, cutoff, settle):
        command.add_argument("--column", type=int, default=0, help="vector index in the file")
        command.add_argument("--name", help="figure name to print")

    args = parser.parse_args(argv)
    try:
        scale, values = read_wrdata(args.file)
        if not 0 <= args.column < values.shape[1]:
            raise MeasureError(f"{args.file}: no vector {args.column}")
        column = values[:, args.column]
        if args.command == "thd":
            name, value = "thd_db", thd_db(scale, column, args.f0, args.periods)
        elif args.command == "gd":
            name, value = "gd_dev_pct", group_delay_dev_pct(scale, column, args.degrees)
        elif args.command == "f3db":
            name, value = "f3db_mhz", f3db(scale, column) / 1e6
        else:
            name, value = "settle_us", settle_time(scale, column, args.final, args.tol, args.start) * 1e6
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{args.name or name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
