"""Tests of the calibrated ac bench's own steps."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ac_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CALIBRATION_LOG = """
iref_settled        =  4.319000e-01
iref_cal_mv = 431.9
done_level = 1.2
code = 22
"""


def test_figures_of_reads_name_value_lines():
    figures = ac_bench.figures_of(CALIBRATION_LOG)
    assert figures["code"] == 22
    assert figures["iref_cal_mv"] == pytest.approx(431.9)
    assert figures["iref_settled"] == pytest.approx(0.4319)


def test_figures_of_keeps_the_last_value():
    assert ac_bench.figures_of("code = 3\ncode = 40\n")["code"] == 40


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        ac_bench.figures_of("code = twenty\n")


def test_calibrated_code_known_answer():
    figures = {"code": 22.0, "done_level": 1.2, "iref_cal_mv": 253.0}
    assert ac_bench.calibrated_code(figures, 1.2) == 22


@pytest.mark.parametrize("figures", [
    {"done_level": 1.2, "iref_cal_mv": 253.0},
    {"code": 22.0, "iref_cal_mv": 253.0},
    {"code": 22.0, "done_level": 0.1, "iref_cal_mv": 253.0},
    {"code": 22.5, "done_level": 1.2, "iref_cal_mv": 253.0},
    {"code": 64.0, "done_level": 1.2, "iref_cal_mv": 253.0},
    {"code": -1.0, "done_level": 1.2, "iref_cal_mv": 253.0},
])
def test_unfinished_or_impossible_code_fails(figures):
    with pytest.raises(MeasureError):
        ac_bench.calibrated_code(figures, 1.2)


def test_code_params_bit_order():
    lines = ac_bench.code_params(37, calibrated=True).splitlines()
    assert lines == [".param bit5=1", ".param bit4=0", ".param bit3=0",
                     ".param bit2=1", ".param bit1=0", ".param bit0=1", ".param calibrated=1"]


def test_code_params_of_one_is_not_thirty_two():
    assert ".param bit0=1" in ac_bench.code_params(1, calibrated=True)
    assert ".param bit5=0" in ac_bench.code_params(1, calibrated=True)


def test_code_params_of_the_mid_code():
    lines = ac_bench.code_params(ac_bench.MID_CODE, calibrated=False).splitlines()
    assert lines[0] == ".param bit5=1" and lines[-1] == ".param calibrated=0"


def test_render_fills_paths_and_links_includes(tmp_path):
    deck = ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $ROOT/benches/cal_sar_cosim.inc\n"
    text = ac_bench.render(deck, tmp_path, "/h/header.spice", "/h/cells.spice")
    assert ".include /h/header.spice" in text
    assert ".include cal_sar_cosim.inc" in text
    include = (tmp_path / "cal_sar_cosim.inc").read_text()
    assert 'sim_args=["cal_sar_cosim.vvp"]' in include
    assert "$ROOT" not in include


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "Error: unknown subckt: xcore\n"
        stderr = ""

    monkeypatch.setattr(ac_bench.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(MeasureError):
        ac_bench.run_deck("title\n.end\n", tmp_path, "broken.sp")


def test_run_deck_fails_on_exit_status(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "code = 22\n"
        stderr = ""

    monkeypatch.setattr(ac_bench.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(MeasureError):
        ac_bench.run_deck("title\n.end\n", tmp_path, "broken.sp")


def second_order_file(path, f0_hz, q=0.7071):
    f = np.logspace(6, 9, 481)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0_hz
    response = w0**2 / (s**2 + s * w0 / q + w0**2)
    np.savetxt(path, np.column_stack((f, 20 * np.log10(np.abs(response)), f, np.unwrap(np.angle(response)))))


@pytest.mark.parametrize("f0_hz", [40e6, 20e6])
def test_response_known_cutoff(tmp_path, f0_hz):
    second_order_file(tmp_path / "sweep.txt", f0_hz)
    cutoff, _ = ac_bench.response_figures(tmp_path / "sweep.txt")
    assert cutoff == pytest.approx(f0_hz, rel=2e-3)


def test_response_delay_deviation_sign(tmp_path):
    # a 40 MHz Butterworth section's delay peaks near its corner, above the 4 MHz value
    second_order_file(tmp_path / "sweep.txt", 40e6)
    _, deviation = ac_bench.response_figures(tmp_path / "sweep.txt")
    assert deviation > 1


def test_response_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        ac_bench.response_figures(tmp_path / "absent.txt")


def test_response_with_one_vector_fails(tmp_path):
    f = np.logspace(6, 9, 50)
    np.savetxt(tmp_path / "sweep.txt", np.column_stack((f, -f / 1e8)))
    with pytest.raises(MeasureError):
        ac_bench.response_figures(tmp_path / "sweep.txt")


@pytest.mark.parametrize("calibrated, measured", [(431.9, 432.4), (432.4, 431.9)])
def test_different_samples_fail_in_either_order(calibrated, measured):
    with pytest.raises(MeasureError):
        ac_bench.check_same_sample({"iref_cal_mv": calibrated}, {"iref_ac_mv": measured, "vn_in_nv": 20.0})


def test_same_sample_passes():
    ac_bench.check_same_sample({"iref_cal_mv": 431.90}, {"iref_ac_mv": 431.92, "vn_in_nv": 20.0})


def test_response_without_reference_fails():
    with pytest.raises(MeasureError):
        ac_bench.check_same_sample({"iref_cal_mv": 431.9}, {"vn_in_nv": 20.0})
