"""Known-answer tests of the bench post scripts."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import startup_figures  # noqa: E402
import thd_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 4e6
EN_RISE = 1.05e-9
STOP = 1e-6


def run_script(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / name)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {result.stdout!r}")


# THD window files

def write_window(folder, harmonics, periods=thd_figures.PERIODS, lead=0.3e-9, points=3000):
    # uneven steps that start just before the window, as the deck writes them
    rng = np.random.default_rng(2)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = 2.0e-6 - lead + t * (periods / F0 + lead) / t[-1]
    v = 0.1 * np.sin(2 * np.pi * F0 * t + 0.4)
    for order, amplitude in harmonics.items():
        v += amplitude * np.sin(2 * np.pi * order * F0 * t + 0.2 * order)
    path = folder / thd_figures.WINDOW_FILE
    np.savetxt(path, np.column_stack((t, v)))
    return path


def test_thd_reads_a_minus_40_db_third_harmonic(tmp_path):
    print("checking a -40 dB third harmonic through the script")
    write_window(tmp_path, {3: 0.001})
    result = run_script("thd_figures.py", tmp_path)
    assert result.returncode == 0
    assert figure(result, "thd_db") == pytest.approx(-40.0, abs=0.05)


def test_thd_two_harmonics_read_3_db_higher(tmp_path):
    print("checking second and fifth harmonics of -40 dB together")
    write_window(tmp_path, {2: 0.001, 5: 0.001})
    assert thd_figures.window_thd(tmp_path / thd_figures.WINDOW_FILE) == pytest.approx(
        -40.0 + 10 * math.log10(2), abs=0.05)


def test_thd_missing_file_fails(tmp_path):
    print("checking that a run folder without the window fails")
    result = run_script("thd_figures.py", tmp_path)
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_thd_garbled_file_fails(tmp_path):
    print("checking that a garbled window fails")
    path = write_window(tmp_path, {3: 0.001})
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-6 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert run_script("thd_figures.py", tmp_path).returncode != 0


def test_thd_truncated_file_fails(tmp_path):
    print("checking that a window cut short fails")
    path = write_window(tmp_path, {3: 0.001})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run_script("thd_figures.py", tmp_path).returncode != 0


@pytest.mark.parametrize("periods", [1.5, 3.0])
def test_thd_window_of_wrong_length_fails(tmp_path, periods):
    print(f"checking that a window of {periods} periods fails")
    write_window(tmp_path, {3: 0.001}, periods=periods)
    with pytest.raises(MeasureError):
        thd_figures.window_thd(tmp_path / thd_figures.WINDOW_FILE)


def test_thd_two_vectors_fail(tmp_path):
    print("checking that a file with two vectors fails")
    path = write_window(tmp_path, {3: 0.001})
    data = np.loadtxt(path)
    np.savetxt(path, np.column_stack((data, data)))
    with pytest.raises(MeasureError):
        thd_figures.window_thd(path)


def test_thd_without_run_folder_fails():
    print("checking that a missing SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "thd_figures.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# start-up files

def settling(start_value, final, tau, delay=0.0, en_rise=EN_RISE):
    # one exponential from the rail, starting delay after EN
    t = np.linspace(0.0, STOP, 4001)
    moving = np.clip(t - en_rise - delay, 0.0, None)
    return t, final + (start_value - final) * np.exp(-moving / tau)


def expected_settle(start_value, final, tau, delay=0.0):
    return delay + tau * math.log(abs(start_value - final) / (0.01 * abs(final)))


def write_startup(folder, taus=None, finals=None, en_rise=EN_RISE, skip=None):
    taus = taus or {}
    finals = finals or {}
    rails = {"hi": 1.2, "lo": 0.0}
    for copy, rail in rails.items():
        t = np.linspace(0.0, STOP, 4001)
        enable = 0.6 * (1 + np.tanh((t - en_rise) / 40e-12))
        np.savetxt(folder / f"startup_{copy}_aen.txt", np.column_stack((t, enable)))
        for node in startup_figures.NODES:
            if (copy, node) == skip:
                continue
            final = finals.get((copy, node), 0.7)
            t, v = settling(rail, final, taus.get((copy, node), 20e-9), en_rise=en_rise)
            np.savetxt(folder / f"startup_{copy}_{node}.txt", np.column_stack((t, v)))


def test_startup_reads_the_slowest_node(tmp_path):
    print("checking a 60 ns time constant on one bias line")
    write_startup(tmp_path, taus={("lo", "vbp"): 60e-9})
    result = run_script("startup_figures.py", tmp_path)
    assert result.returncode == 0
    assert figure(result, "t_start_us") == pytest.approx(expected_settle(0.0, 0.7, 60e-9) * 1e6, rel=0.01)


@pytest.mark.parametrize("slow, fast", [("hi", "lo"), ("lo", "hi")])
def test_startup_picks_the_slower_copy(tmp_path, slow, fast):
    print(f"checking that copy {slow} is picked over copy {fast}")
    write_startup(tmp_path, taus={(slow, "cm_b2n2"): 50e-9, (fast, "cm_b2n2"): 30e-9})
    worst, (copy, node) = startup_figures.start_time(tmp_path)
    assert (copy, node) == (slow, "cm_b2n2")
    start_value = 1.2 if slow.startswith("hi") else 0.0
    assert worst == pytest.approx(expected_settle(start_value, 0.7, 50e-9), rel=0.01)


@pytest.mark.parametrize("slow, fast", [("cm_rep", "vbc"), ("vbc", "cm_rep")])
def test_startup_picks_the_slower_node(tmp_path, slow, fast):
    print(f"checking that {slow} is picked over {fast}")
    write_startup(tmp_path, taus={("hi", slow): 45e-9, ("hi", fast): 35e-9})
    worst, (copy, node) = startup_figures.start_time(tmp_path)
    assert (copy, node) == ("hi", slow)
    assert worst == pytest.approx(expected_settle(1.2, 0.7, 45e-9), rel=0.01)


def test_startup_counts_from_the_enable(tmp_path):
    print("checking that a later enable gives the same settling time")
    write_startup(tmp_path, taus={("hi", "vcm"): 40e-9}, en_rise=101e-9)
    worst, _ = startup_figures.start_time(tmp_path)
    assert worst == pytest.approx(expected_settle(1.2, 0.7, 40e-9), rel=0.01)


def test_startup_missing_node_fails(tmp_path):
    print("checking that a missing node file fails")
    write_startup(tmp_path, skip=("lo", "iref"))
    result = run_script("startup_figures.py", tmp_path)
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


def test_startup_garbled_node_fails(tmp_path):
    print("checking that a garbled node file fails")
    write_startup(tmp_path)
    (tmp_path / "startup_hi_vbn.txt").write_text("0.0 0.5\n1.0e-9 x\n")
    assert run_script("startup_figures.py", tmp_path).returncode != 0


def test_startup_copies_at_different_points_fail(tmp_path):
    print("checking that copies ending 50 mV apart fail")
    write_startup(tmp_path, finals={("hi", "bias_vbn"): 0.55, ("lo", "bias_vbn"): 0.50})
    with pytest.raises(MeasureError):
        startup_figures.start_time(tmp_path)


def test_startup_unsettled_record_fails(tmp_path):
    print("checking that a node still moving near the end fails")
    write_startup(tmp_path, taus={("lo", "cm_b1n1"): 250e-9})
    assert run_script("startup_figures.py", tmp_path).returncode != 0


def test_startup_enable_that_never_rises_fails(tmp_path):
    print("checking that a flat enable fails")
    write_startup(tmp_path)
    t = np.linspace(0.0, STOP, 101)
    np.savetxt(tmp_path / "startup_hi_aen.txt", np.column_stack((t, np.zeros_like(t))))
    assert run_script("startup_figures.py", tmp_path).returncode != 0


# THD bench's code parameter

def test_thd_bench_code_parameter():
    import thd_bench
    print("checking the code parameter of the THD deck")
    assert thd_bench.code_param(37) == ".param code=37\n"
    for code in (64, -1, 3.5):
        with pytest.raises(MeasureError):
            thd_bench.code_param(code)
