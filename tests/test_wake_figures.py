"""Known-answer tests of the waveform helpers and the wake post script."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import wake_figures  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


# waveform helpers

def test_window_mean_of_a_ramp():
    t = uneven_time(1.0, 500)
    assert measure.window_mean(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8, rel=1e-9)


def test_window_outside_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(t, t, 0.5, 1.5)


def test_tone_amplitude_ignores_offset_and_phase():
    t = uneven_time(1e-6, 20000)
    v = 0.7 + 0.03 * np.sin(2 * np.pi * 40e6 * t + 1.1) + 0.01 * np.sin(2 * np.pi * 120e6 * t)
    assert measure.tone_amplitude(t, v, 40e6, 0.5e-6, 0.6e-6) == pytest.approx(0.03, rel=1e-3)


def test_tone_amplitude_needs_a_period():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 40e6 * t), 40e6, 0.5e-6, 0.51e-6)


def test_crossings_pick_the_edge_asked_for():
    t = np.linspace(0, 4, 4001)
    v = np.where((t % 2) < 1, 0.0, 1.2)
    rising = measure.crossings(t, v, 0.6)
    falling = measure.crossings(t, v, 0.6, rising=False)
    assert rising == pytest.approx([0.9995, 2.9995], abs=1e-4)
    assert falling == pytest.approx([1.9995, 3.9995], abs=1e-4)


# wake figures

def wake_waveforms(gain_40=0.7079, ready=1.6e-6, done=1.55e-6, replica=0.25, vdd=1.2):
    t = uneven_time(wake_figures.STOP, 60000)
    enable = np.where(t > 50e-9, vdd, 0.0)
    done_wave = np.where(t > done, vdd, 0.0)
    tone = 0.05 * np.sin(2 * np.pi * 40e6 * t)
    vin = np.where(t < wake_figures.TONE_END, tone, np.where(t < wake_figures.FLIP, 0.05, -0.05))
    # output: DC gain 0.98, and a tone whose amplitude error decays into the 1% band at `ready`
    error = np.minimum(0.1 * np.exp(-(t - ready) / 20e-9) * 0.01 / 0.1, 0.1)
    vout = np.where(t < wake_figures.TONE_END, 0.98 * gain_40 * tone * (1 + error), 0.98 * vin)
    # six strobes, replica at the last one
    strobes = 50e-9 + 0.6e-6 + np.arange(6) * 156.25e-9
    cmp_clk = np.zeros_like(t)
    for edge in strobes:
        cmp_clk = np.where((t > edge) & (t < edge + 15e-9), vdd, cmp_clk)
    vrep = np.where(t > strobes[5] - 40e-9, replica, 0.0)
    return t, vout, vin, vrep, cmp_clk, done_wave, enable


def test_wake_figures_known_answer():
    figures = wake_figures.wake_figures(*wake_waveforms(), 1.2)
    assert figures["fc_gain_db"] == pytest.approx(20 * math.log10(0.7079), abs=0.02)
    assert figures["dc_gain"] == pytest.approx(0.98, rel=1e-3)
    assert figures["t_ready_us"] == pytest.approx(1.6 - 0.05, abs=0.01)
    assert figures["replica_mv"] == pytest.approx(250, rel=1e-3)


def test_wake_ready_takes_the_later_of_done_and_settling():
    early_done = wake_figures.wake_figures(*wake_waveforms(ready=1.6e-6, done=1.3e-6), 1.2)
    late_done = wake_figures.wake_figures(*wake_waveforms(ready=1.3e-6, done=1.6e-6), 1.2)
    assert early_done["t_ready_us"] == pytest.approx(1.55, abs=0.01)
    assert late_done["t_ready_us"] == pytest.approx(1.55, abs=0.01)


def test_wake_gain_sign_and_factor():
    figures = wake_figures.wake_figures(*wake_waveforms(gain_40=0.5), 1.2)
    assert figures["fc_gain_db"] == pytest.approx(-6.02, abs=0.05)


def test_wake_without_done_fails():
    t, vout, vin, vrep, cmp_clk, done, enable = wake_waveforms()
    with pytest.raises(MeasureError):
        wake_figures.wake_figures(t, vout, vin, vrep, cmp_clk, np.zeros_like(done), enable, 1.2)


def run_script(script, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script)], env=environment,
                          capture_output=True, text=True)


def test_wake_script_on_a_written_file(tmp_path):
    t, *vectors = wake_waveforms()
    columns = [t]
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(tmp_path / "wake_waveforms.txt", np.column_stack(columns[1:]))
    result = run_script("wake_figures.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "fc_gain_db = -3.0" in result.stdout


def test_wake_script_missing_and_garbled_fail(tmp_path):
    assert run_script("wake_figures.py", tmp_path).returncode != 0
    (tmp_path / "wake_waveforms.txt").write_text("0 1 0 x\n1 2 1 3\n")
    assert run_script("wake_figures.py", tmp_path).returncode != 0

