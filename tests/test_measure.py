"""Known-answer tests of scripts/measure.py."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 4e6


def tone(harmonics, periods=4.3, points=4000, seed=1):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= periods / F0 / t[-1]
    v = 0.1 * np.sin(2 * np.pi * F0 * t + 0.3)
    for order, amplitude in harmonics.items():
        v += amplitude * np.sin(2 * np.pi * order * F0 * t + 0.1 * order)
    return t, v + 0.7


def delay_ramp(slope, f_top=40e6):
    # group delay rising linearly by slope from 4 MHz to f_top
    f = np.linspace(1e6, 60e6, 2000)
    tau0 = 8e-9
    tau = tau0 * (1 + slope * (f - F0) / (f_top - F0))
    phase = -2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (tau[1:] + tau[:-1]) * np.diff(f))))
    return f, phase


def write(path, columns):
    np.savetxt(path, np.column_stack(columns))
    return path


# THD

def test_thd_third_harmonic_minus_40_db():
    print("checking a -40 dB third harmonic")
    t, v = tone({3: 0.001})
    assert measure.thd_db(t, v, F0, 4) == pytest.approx(-40.0, abs=0.05)


def test_thd_doubled_harmonic_reads_6_db_higher():
    t, v = tone({3: 0.002})
    assert measure.thd_db(t, v, F0, 4) == pytest.approx(-33.98, abs=0.05)


def test_thd_sums_harmonics_up_to_ninth():
    t, v = tone({2: 0.001, 9: 0.001, 11: 0.01}, points=20000)
    assert measure.thd_db(t, v, F0, 4) == pytest.approx(-36.99, abs=0.05)


def test_thd_rejects_short_waveform():
    t, v = tone({3: 0.001}, periods=3.5)
    with pytest.raises(MeasureError):
        measure.thd_db(t, v, F0, 4)


def test_thd_rejects_non_finite():
    t, v = tone({3: 0.001})
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.thd_db(t, v, F0, 4)


# group delay

@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_group_delay_ramp_keeps_its_sign(slope):
    print(f"checking a group delay ramp of {slope:+.0%}")
    f, phase = delay_ramp(slope)
    assert measure.group_delay_dev_pct(f, phase) == pytest.approx(100 * slope, abs=0.02)


def test_group_delay_in_degrees():
    f, phase = delay_ramp(0.03)
    assert measure.group_delay_dev_pct(f, np.degrees(phase), degrees=True) == pytest.approx(3.0, abs=0.02)


def test_group_delay_wrapped_phase():
    f, phase = delay_ramp(0.03)
    wrapped = np.angle(np.exp(1j * phase))
    assert measure.group_delay_dev_pct(f, wrapped) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("bump, dip, expected", [(3.0, -5.0, -5.0), (5.0, -3.0, 5.0)])
def test_group_delay_picks_largest_magnitude(bump, dip, expected):
    f = np.linspace(1e6, 60e6, 3000)
    tau0 = 8e-9
    shape = (bump / 100 * np.exp(-(((f - 15e6) / 2e6) ** 2))
             + dip / 100 * np.exp(-(((f - 30e6) / 2e6) ** 2)))
    tau = tau0 * (1 + shape)
    phase = -2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (tau[1:] + tau[:-1]) * np.diff(f))))
    assert measure.group_delay_dev_pct(f, phase) == pytest.approx(expected, abs=0.05)


def test_group_delay_needs_the_whole_band():
    f, phase = delay_ramp(0.05)
    keep = f < 30e6
    with pytest.raises(MeasureError):
        measure.group_delay_dev_pct(f[keep], phase[keep])


# cutoff

@pytest.mark.parametrize("gain_db", [0.0, 6.0, -12.0])
def test_f3db_first_order(gain_db):
    print(f"checking a 40 MHz pole at {gain_db} dB gain")
    f = np.logspace(5, 9, 81)
    mag = gain_db - 10 * np.log10(1 + (f / 40e6) ** 2)
    assert measure.f3db(f, mag) == pytest.approx(40e6 * math.sqrt(10**0.3 - 1), rel=2e-3)


def test_f3db_second_pole_lowers_cutoff():
    f = np.logspace(5, 9, 401)
    mag = -10 * np.log10(1 + (f / 40e6) ** 2) - 10 * np.log10(1 + (f / 40e6) ** 2)
    assert measure.f3db(f, mag) == pytest.approx(40e6 * math.sqrt(10**0.15 - 1), rel=2e-3)


def test_f3db_never_falls():
    f = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError):
        measure.f3db(f, np.zeros_like(f))


# settling

def test_settle_exponential():
    print("checking a 10 ns exponential against 1%")
    t = np.linspace(0, 200e-9, 20001)
    v = 1.2 * (1 - np.exp(-t / 10e-9))
    assert measure.settle_time(t, v, 1.2) == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_settle_interpolates_between_points():
    t = np.linspace(0, 200e-9, 201)
    v = 1 - np.exp(-t / 10.1e-9)
    assert measure.settle_time(t, v, 1.0) == pytest.approx(10.1e-9 * math.log(100), abs=0.05e-9)


def test_settle_counts_from_start():
    t = np.linspace(0, 300e-9, 30001)
    v = np.where(t < 50e-9, 0.0, 0.5 * (1 - np.exp(-(t - 50e-9) / 10e-9)))
    assert measure.settle_time(t, v, 0.5, start=50e-9) == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_settle_takes_the_last_excursion():
    t = np.linspace(0, 200e-9, 20001)
    v = np.ones_like(t)
    v[(t > 20e-9) & (t < 30e-9)] = 1.05
    v[(t > 60e-9) & (t < 70e-9)] = 0.95
    assert measure.settle_time(t, v, 1.0) == pytest.approx(70e-9, abs=0.02e-9)


def test_settle_unsettled_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, 1 - np.exp(-t / 10e-9), 1.0)


# wrdata files and the command line

def test_read_wrdata_pairs(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write(tmp_path / "ok.txt", [t, 2 * t, t, 3 * t])
    scale, values = measure.read_wrdata(path)
    assert np.allclose(scale, t)
    assert np.allclose(values[:, 1], 3 * t)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 1\n1e-9 abc\n",
    "0 1 0\n1e-9 2 1e-9\n",
    "0 1 0 2\n1e-9 2 2e-9 3\n",
    "0 1\n1e-9 nan\n",
    "0 1\n1e-9\n",
    "0 1\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_cli_thd(tmp_path):
    t, v = tone({3: 0.001})
    result = run_cli("thd", write(tmp_path / "tran.txt", [t, v]), "--f0", F0, "--periods", 4)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "thd_db"
    assert float(value) == pytest.approx(-40.0, abs=0.05)


def test_cli_f3db_second_vector(tmp_path):
    f = np.logspace(5, 9, 81)
    mag = -10 * np.log10(1 + (f / 40e6) ** 2)
    result = run_cli("f3db", write(tmp_path / "ac.txt", [f, mag - 20, f, mag]), "--column", 1)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(40 * math.sqrt(10**0.3 - 1), rel=2e-3)


@pytest.mark.parametrize("content", [None, "", "garbage here\n"])
def test_cli_fails_loudly(tmp_path, content):
    path = tmp_path / "input.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli("settle", path, "--final", 1.0)
    assert result.returncode != 0
    assert "measure:" in result.stderr
    assert "=" not in result.stdout


def test_tone_settle_time_known_answer():
    print("a 40 MHz tone 5% high until 0.5 us, then at its final amplitude")
    t = np.linspace(0, 1e-6, 40001)
    tone = 0.05 * np.sin(2 * np.pi * 40e6 * t)
    v = np.where(t < 0.5e-6, 1.05 * tone, tone)
    settled = measure.tone_settle_time(t, v, 40e6, 0.1e-6, 0.8e-6, 1e-6)
    assert settled == pytest.approx(0.4e-6, abs=1e-12)


def test_tone_settle_time_sees_a_phase_step():
    print("equal amplitudes in opposite phase are not settled")
    t = np.linspace(0, 1e-6, 40001)
    tone = 0.05 * np.sin(2 * np.pi * 40e6 * t)
    v = np.where(t < 0.3e-6, -tone, tone)
    assert measure.tone_settle_time(t, v, 40e6, 0.0, 0.8e-6, 1e-6) == pytest.approx(0.3e-6, abs=1e-12)
    # a tone that is already final from the start settles at once
    assert measure.tone_settle_time(t, tone, 40e6, 0.0, 0.8e-6, 1e-6) == 0.0


def test_tone_settle_time_fails_when_unsettled_or_out_of_order():
    t = np.linspace(0, 1e-6, 40001)
    tone = 0.05 * np.sin(2 * np.pi * 40e6 * t)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(t, np.where(t < 0.79e-6, 2 * tone, tone), 40e6, 0.0, 0.8e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(t, tone, 40e6, 0.9e-6, 0.8e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(t, np.zeros_like(t), 40e6, 0.0, 0.8e-6, 1e-6)
