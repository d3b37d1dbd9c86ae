"""Tests of the gm/ID table reader and figures."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gmid_table  # noqa: E402

HEADER = "v(v-sweep) ids gm gds cgg cgsol cgdol vth vdss\n"


def write(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_figures_known_point():
    row = {"ids": 1e-4, "gm": 1e-3, "gds": 2e-5, "cgg": 1e-15, "cgsol": 0.5e-15, "cgdol": 0.5e-15}
    result = gmid_table.figures(row, width_um=2.0)
    assert result["gm_id"] == pytest.approx(10.0)
    assert result["gm_gds"] == pytest.approx(50.0)
    assert result["id_ua_per_um"] == pytest.approx(50.0)
    assert result["ft_ghz"] == pytest.approx(1e-3 / (2 * math.pi * 2e-15) / 1e9)


def test_figures_pmos_sign():
    row = {"ids": -1e-4, "gm": 1e-3, "gds": 2e-5, "cgg": -1e-15, "cgsol": 0.5e-15, "cgdol": 0.5e-15}
    result = gmid_table.figures(row)
    assert result["gm_id"] == pytest.approx(10.0)
    assert result["ft_ghz"] > 0


def test_figures_zero_current_fails():
    row = {"ids": 0.0, "gm": 1e-3, "gds": 2e-5, "cgg": 1e-15, "cgsol": 0, "cgdol": 0}
    with pytest.raises(ValueError):
        gmid_table.figures(row)


def test_read_sweep(tmp_path):
    path = write(tmp_path, HEADER + "0.5 1e-5 2e-4 1e-6 1e-15 1e-16 1e-16 0.3 0.1\n"
                                    "0.6 4e-5 6e-4 3e-6 1e-15 1e-16 1e-16 0.3 0.15\n")
    rows = gmid_table.read_sweep(path)
    assert [row["vgs"] for row in rows] == [0.5, 0.6]
    assert rows[1]["ids"] == pytest.approx(4e-5)
    assert rows[0]["vdss"] == pytest.approx(0.1)


def test_read_sweep_garbled_fails(tmp_path):
    path = write(tmp_path, HEADER + "0.5 1e-5 2e-4\n")
    with pytest.raises(ValueError):
        gmid_table.read_sweep(path)


def test_read_sweep_wrong_header_fails(tmp_path):
    path = write(tmp_path, "v(v-sweep) ids gm\n0.5 1e-5 2e-4\n")
    with pytest.raises(ValueError):
        gmid_table.read_sweep(path)


def test_read_sweep_empty_fails(tmp_path):
    path = write(tmp_path, HEADER)
    with pytest.raises(ValueError):
        gmid_table.read_sweep(path)


def test_read_sweep_missing_fails(tmp_path):
    with pytest.raises(OSError):
        gmid_table.read_sweep(tmp_path / "absent.txt")
