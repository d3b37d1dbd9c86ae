"""Known-answer tests of the node excursions of bias_startup."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bias_node_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.32
NODES = ("kick", "nr", "ns", "nv", "vbn", "vbp")
TIME = np.linspace(0.0, 2.4e-6, 4801)


def enable():
    return np.interp(TIME, [0, 0.2e-9, 0.3e-9, 1.8e-6, 1.8001e-6, 2.4e-6], [0, 0, VDD, VDD, 0, 0])


def pulse(centre, height, width=2e-9):
    """A triangle of HEIGHT volts at CENTRE."""
    return height * np.clip(1 - np.abs(TIME - centre) / width, 0, None)


def write_run(folder, changes=None, skip=()):
    """A run folder with every node at 0.6 V and IREF at 0.4 V, plus CHANGES[(copy, node)]."""
    changes = changes or {}
    np.savetxt(folder / "bias_startup_all_en.txt", np.column_stack((TIME, enable())))
    for copy in bias_node_figures.COPIES:
        for node in ("supply",) + NODES + ("iref",):
            if (copy, node) in skip:
                continue
            level = {"supply": VDD, "iref": 0.4}.get(node, 0.6)
            values = np.full(TIME.size, level) + changes.get((copy, node), 0.0)
            np.savetxt(folder / f"bias_startup_{copy}_{node}.txt", np.column_stack((TIME, values)))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bias_node_figures.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {result.stdout!r}")


def test_nodes_are_the_internal_nets_of_the_cell():
    print("reading the internal nets of cells/cgm_bias.sp")
    assert bias_node_figures.cell_nodes() == list(NODES)


def test_kick_at_1_50_v_reads_180_mv_above_vdd(tmp_path):
    print("checking a 1.50 V peak on KICK of the dead copy")
    write_run(tmp_path, {("dead", "kick"): pulse(0.4e-9, 1.50 - 0.6, 0.1e-9) + pulse(10e-9, 0.9)})
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figure(result, "node_over_vdd_mv") == pytest.approx(180.0, abs=0.5)
    assert figure(result, "kick_peak_v") == pytest.approx(1.50, abs=1e-3)
    assert figure(result, "node_under_vss_mv") == pytest.approx(-0.6e3, abs=0.5)


def test_vbn_at_minus_70_mv_reads_70_mv_below_vss(tmp_path):
    print("checking a -70 mV dip on VBN of the copy from VSS")
    write_run(tmp_path, {("vss", "vbn"): pulse(5e-9, -0.67)})
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figure(result, "node_under_vss_mv") == pytest.approx(70.0, abs=0.5)
    assert figure(result, "vbn_min_v") == pytest.approx(-0.07, abs=1e-3)
    assert figure(result, "node_over_vdd_mv") == pytest.approx((0.6 - VDD) * 1e3, abs=0.5)


def test_excursion_follows_the_supply_of_its_copy(tmp_path):
    print("checking NS at 1.30 V against a supply that sags to 1.20 V")
    write_run(tmp_path, {("vdd", "ns"): pulse(20e-9, 0.7, 5e-9), ("vdd", "supply"): pulse(20e-9, -0.12, 5e-9)})
    result = run_script(tmp_path)
    assert figure(result, "node_over_vdd_mv") == pytest.approx(100.0, abs=0.5)


def test_power_down_edge_and_output_port_are_left_out(tmp_path):
    print("checking that EN's fall and IREF do not enter the excursions")
    write_run(tmp_path, {("dead", "nr"): pulse(1.9e-6, -0.9, 20e-9), ("dead", "iref"): pulse(5e-9, -0.9)})
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figure(result, "nr_min_v") == pytest.approx(0.6, abs=1e-6)
    assert figure(result, "iref_min_v") == pytest.approx(-0.5, abs=1e-3)
    assert figure(result, "node_under_vss_mv") == pytest.approx(-600.0, abs=0.5)


def test_missing_node_fails(tmp_path):
    print("checking that a node missing from the record fails")
    write_run(tmp_path, skip={("vdd", "ns")})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bias_startup_vdd_ns.txt" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled record fails")
    write_run(tmp_path)
    (tmp_path / "bias_startup_dead_vbp.txt").write_text("0 0.6\n1e-9 nan?\n")
    assert run_script(tmp_path).returncode != 0


def test_enable_that_never_rises_fails(tmp_path):
    print("checking that a record without EN's rise fails")
    write_run(tmp_path)
    np.savetxt(tmp_path / "bias_startup_all_en.txt", np.column_stack((TIME, np.zeros(TIME.size))))
    with pytest.raises(MeasureError):
        bias_node_figures.excursions(tmp_path, NODES)
