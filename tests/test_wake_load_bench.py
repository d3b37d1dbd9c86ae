"""Known-answer tests of the load-wake bench's code handling and figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wake_load_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


@pytest.mark.parametrize("first, offset, loaded", [(20, 1, 21), (20, 0, 20), (20, -1, 19), (63, 1, 63), (0, -1, 0)])
def test_loaded_code_steps_and_saturates(first, offset, loaded):
    print(f"checking CODE_IN after code {first} with offset {offset}")
    assert bench.loaded_code(first, offset) == loaded


@pytest.mark.parametrize("first", [64, -1, 20.5])
def test_loaded_code_of_a_bad_code_fails(first):
    with pytest.raises(MeasureError):
        bench.loaded_code(first)


def test_code_in_bits_most_significant_first():
    print("checking the CODE_IN parameters of code 37 (100101)")
    text = bench.code_in_params(37)
    bits = {line.split()[1].split("=")[0]: int(line.split("=")[1]) for line in text.splitlines()}
    assert bits == {"cin5": 1, "cin4": 0, "cin3": 0, "cin2": 1, "cin1": 0, "cin0": 1}


def load_waveforms(strobes=1, gain_40=0.7079, ready=0.6e-6, done=0.51e-6):
    rng = np.random.default_rng(5)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, 40000))))
    t *= bench.STOP / t[-1]
    enable = np.where(t > 50e-9, VDD, 0.0)
    tone = 0.05 * np.sin(2 * np.pi * 40e6 * t)
    vin = np.where(t < bench.TONE_END, tone, np.where(t < bench.FLIP, 0.05, -0.05))
    error = np.minimum(0.01 * np.exp(-(t - ready) / 20e-9), 0.1)
    vout = np.where(t < bench.TONE_END, 0.97 * gain_40 * tone * (1 + error), 0.97 * vin)
    edges = 50e-9 + 0.47e-6 - np.arange(strobes)[::-1] * 156.25e-9
    cmp_clk = np.zeros_like(t)
    for edge in edges:
        cmp_clk = np.where((t > edge) & (t < edge + 15e-9), VDD, cmp_clk)
    vrep = np.where(t > edges[-1] - 40e-9, 0.26, 0.0)
    done_wave = np.where(t > done, VDD, 0.0)
    return t, [vout, vin, vrep, cmp_clk, done_wave, enable]


def write(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("strobes", [1, 2])
def test_load_figures_known_answer(tmp_path, strobes):
    print(f"checking a load wake of {strobes} tracking steps that settles 0.55 us after EN")
    t, vectors = load_waveforms(strobes)
    write(tmp_path / bench.WAVES, t, vectors)
    figures = bench.load_figures(tmp_path / bench.WAVES, VDD)
    assert figures["t_ready_us"] == pytest.approx(0.55, abs=0.01)
    assert figures["t_done_us"] == pytest.approx(0.46, abs=0.005)
    assert figures["fc_gain_db"] == pytest.approx(20 * math.log10(0.7079), abs=0.02)
    assert figures["strobes"] == strobes


def test_load_figures_take_the_later_of_done_and_settling(tmp_path):
    t, vectors = load_waveforms(ready=0.3e-6, done=0.7e-6)
    write(tmp_path / bench.WAVES, t, vectors)
    assert bench.load_figures(tmp_path / bench.WAVES, VDD)["t_ready_us"] == pytest.approx(0.65, abs=0.005)


def test_load_figures_with_a_full_search_fail(tmp_path):
    print("checking that six strobes are not taken for a load wake")
    t, vectors = load_waveforms(strobes=6)
    write(tmp_path / bench.WAVES, t, vectors)
    with pytest.raises(MeasureError):
        bench.load_figures(tmp_path / bench.WAVES, VDD)


def test_load_figures_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.load_figures(tmp_path / bench.WAVES, VDD)
    (tmp_path / bench.WAVES).write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises((MeasureError, ValueError)):
        bench.load_figures(tmp_path / bench.WAVES, VDD)
