"""Tests of the datasheet's curves."""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import datasheet_figures  # noqa: E402
from datasheet_figures import FigureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "level_sweep.csv"
CODES = {"typ": 20, "slow_hot": 46, "slow_cold": 41, "fast_cold": 7, "fast_hot": 12}


def bessel_file(path, cutoff_hz, delay_s=0.0):
    """wrdata of magnitude and phase of a fourth-order Bessel lowpass, with an added pure delay."""
    b, a = signal.bessel(4, 2 * np.pi * cutoff_hz, norm="mag", analog=True)
    frequency = np.logspace(6, 9, 121)
    _, response = signal.freqs(b, a, worN=2 * np.pi * frequency)
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.unwrap(np.angle(response)) - 2 * np.pi * frequency * delay_s
    with path.open("w") as handle:
        for f, m, p in zip(frequency, magnitude, phase):
            handle.write(f" {f:.10e} {m:.10e}  {f:.10e} {p:.10e} \n")


def write_log(folder, **figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ac_bench: calibrating\n"
                                        + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_run(tmp_path, samples=3):
    spec = tmp_path / "out" / "spec"
    for corner, code in CODES.items():
        folder = spec / "ac" / corner
        write_log(folder, code=code, f3db_mhz=39 + code / 100, f3db_uncal_mhz=40 + code / 2)
        bessel_file(folder / "ac_calibrated.txt", 40e6)
    for number in range(1, samples + 1):
        write_log(spec / "ac" / f"typ_sample_{number}", code=20, f3db_mhz=38.5 + number / 4)
    for bench, name, _ in datasheet_figures.WAKE_FILES:
        wake_file(spec / bench / "typ" / name)
    return tmp_path / "out"


def wake_file(path, vectors=6):
    """wrdata of a wake: a 40 MHz output, input, replica, strobe, DONE and EN."""
    path.parent.mkdir(parents=True, exist_ok=True)
    t = np.linspace(0, 1.4e-6, 2801)
    columns = [0.03 * np.sin(2 * np.pi * 40e6 * t), 0.05 * np.sin(2 * np.pi * 40e6 * t), 0.25 * (t > 0.4e-6),
               np.zeros_like(t), 1.2 * (t > 0.5e-6), 1.2 * (t > 5e-8)][:vectors]
    np.savetxt(path, np.column_stack([array for column in columns for array in (t, column)]))


def test_group_delay_of_a_pure_delay(tmp_path):
    path = tmp_path / "ac.txt"
    frequency = np.logspace(6, 9, 121)
    phase = -2 * np.pi * frequency * 5e-9
    path.write_text("".join(f" {f:.10e} {-1.0:.10e}  {f:.10e} {p:.10e}\n" for f, p in zip(frequency, phase)))
    frequency, magnitude, delay = datasheet_figures.read_response(path)
    assert delay == pytest.approx(5.0, rel=1e-6)
    assert magnitude == pytest.approx(-1.0)


def test_response_must_cover_the_band(tmp_path):
    path = tmp_path / "ac.txt"
    bessel_file(path, 40e6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(FigureError, match="misses the band"):
        datasheet_figures.read_response(path)


def test_calibration_points_from_the_logs(tmp_path):
    out = write_run(tmp_path)
    points = datasheet_figures.calibration_points(out / "spec")
    assert points["fast_cold"] == (7, pytest.approx(39.07), pytest.approx(43.5))
    assert list(points) == datasheet_figures.CORNERS


def test_missing_or_garbled_figure_fails(tmp_path):
    out = write_run(tmp_path)
    log = out / "spec" / "ac" / "slow_cold" / "command.log"
    log.write_text("code = 41\nf3db_mhz = 39.2\n")
    with pytest.raises(FigureError, match="f3db_uncal_mhz"):
        datasheet_figures.calibration_points(out / "spec")
    log.write_text("code = 41.5\nf3db_mhz = 39.2\nf3db_uncal_mhz = 35\n")
    with pytest.raises(FigureError, match="6-bit"):
        datasheet_figures.calibration_points(out / "spec")
    log.unlink()
    with pytest.raises(FigureError, match="no such file"):
        datasheet_figures.calibration_points(out / "spec")


def test_samples_are_in_numeric_order(tmp_path):
    out = write_run(tmp_path, samples=11)
    cutoffs = datasheet_figures.sample_cutoffs(out / "spec")
    assert list(cutoffs) == list(range(1, 12))
    assert cutoffs[10] == pytest.approx(41.0)


def test_no_samples_fail(tmp_path):
    out = write_run(tmp_path, samples=0)
    with pytest.raises(FigureError, match="no typ_sample_N"):
        datasheet_figures.sample_cutoffs(out / "spec")


def test_level_sweep_case():
    sweep = datasheet_figures.read_level_sweep(CASE)
    assert len(sweep) == 8
    assert list(sweep)[0] == ("typ", 4.0) and list(sweep)[-1] == ("fast_cold", 38.0)
    table = sweep[("slow_hot", 38.0)]
    assert list(table[:, 0]) == [100, 200, 300]
    assert table[2, 2] == pytest.approx(-37.92)


def test_level_sweep_rows_in_any_order(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    forward = datasheet_figures.read_level_sweep(CASE)
    backward = datasheet_figures.read_level_sweep(path)
    assert list(forward) == list(backward)
    for key in forward:
        assert np.array_equal(forward[key], backward[key])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("peaking_shift_db", "peaking_db"),
    lambda text: text + "typ,4,250,-0.12\n",
    lambda text: text + "typ,4,250,-0.12,high,0\n",
    lambda text: text + "warm,4,250,-0.12,-50,0\n",
    lambda text: text + "typ,4,200,-0.12,-50,0\n",
    lambda text: text + "typ,4,250,-0.12,nan,0\n",
    lambda text: text.splitlines()[0] + "\n",
])
def test_garbled_level_sweep_fails(tmp_path, change):
    path = tmp_path / "sweep.csv"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(FigureError):
        datasheet_figures.read_level_sweep(path)


def test_missing_level_sweep_names_the_way_out(tmp_path):
    with pytest.raises(FigureError, match="--skip-level-sweep"):
        datasheet_figures.read_level_sweep(tmp_path / "none.csv")


def document(tmp_path):
    path = tmp_path / "doc" / "datasheet.md"
    path.parent.mkdir(parents=True)
    path.write_text(f"# sheet\n{datasheet_figures.BEGIN}\nold\n{datasheet_figures.END}\n")
    return path


def run_main(tmp_path, *extra):
    out = write_run(tmp_path, samples=12)
    sheet = document(tmp_path)
    figures = sheet.parent / "datasheet"
    code = datasheet_figures.main([str(out), "--run", "run 9", "--figures", str(figures),
                                   "--document", str(sheet), *extra])
    return code, figures, sheet


def test_main_draws_every_curve_small(tmp_path):
    code, figures, sheet = run_main(tmp_path, "--level-sweep", str(CASE))
    assert code == 0
    names = sorted(path.name for path in figures.iterdir())
    assert names == ["calibration.png", "cutoff_mismatch.png", "level_sweep.png", "response.png", "wakes.png"]
    for path in figures.iterdir():
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size < 80_000
    text = sheet.read_text()
    assert "\nold\n" not in text and text.count("run 9") == 4 and "(datasheet/level_sweep.png)" in text
    assert "(datasheet/wakes.png)" in text
    assert "extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias and ref_buffer)" in text


def test_main_fails_without_the_level_sweep(tmp_path, capsys):
    code, figures, sheet = run_main(tmp_path, "--level-sweep", str(tmp_path / "none.csv"))
    assert code == 1 and "--skip-level-sweep" in capsys.readouterr().err
    assert not figures.exists() and "\nold\n" in sheet.read_text()


def test_main_skips_the_level_sweep_when_told(tmp_path, capsys):
    code, figures, sheet = run_main(tmp_path, "--skip-level-sweep")
    assert code == 0 and "left out" in capsys.readouterr().out
    assert not (figures / "level_sweep.png").exists()
    assert "input-level sweep is not drawn" in sheet.read_text()


def test_wake_file_reads_output_replica_and_done(tmp_path):
    path = tmp_path / "wake.txt"
    wake_file(path)
    t, vout, vrep, done = datasheet_figures.read_wake(path)
    assert vout.max() == pytest.approx(0.03, rel=1e-2)
    assert vrep[-1] == pytest.approx(0.25) and done[-1] == pytest.approx(1.2) and done[0] == 0


def test_wake_file_with_a_missing_vector_fails(tmp_path):
    path = tmp_path / "wake.txt"
    wake_file(path, vectors=5)
    with pytest.raises(FigureError):
        datasheet_figures.read_wake(path)


def test_main_fails_on_a_missing_run(tmp_path):
    sheet = document(tmp_path)
    code = datasheet_figures.main([str(tmp_path / "none"), "--run", "run 9", "--skip-level-sweep",
                                   "--figures", str(tmp_path / "figures"), "--document", str(sheet)])
    assert code == 1 and "\nold\n" in sheet.read_text()
