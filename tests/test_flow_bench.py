"""Report readers of the flow bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402


# known answers

def test_slow_corner_worse():
    figures = flow_bench.flow_figures(CASES / "route_drc_two.rpt", CASES / "sta_slow_worse.log")
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(9.6889, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1020, abs=1e-6)


def test_fast_corner_worse():
    figures = flow_bench.flow_figures(CASES / "route_drc_clean.rpt", CASES / "sta_fast_worse.log")
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.8750, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0213, abs=1e-6)


def test_dummy_clock_loads_need_no_parasitics():
    text = (CASES / "sta_slow_worse.log").read_text()
    assert flow_bench.unannotated_drivers(text) == []


# missing and garbled reports

@pytest.mark.parametrize("drc, sta", [
    ("missing.rpt", "sta_slow_worse.log"),
    ("route_drc_clean.rpt", "missing.log"),
    ("route_drc_garbled.rpt", "sta_slow_worse.log"),
    ("route_drc_clean.rpt", "sta_truncated.log"),
    ("route_drc_clean.rpt", "sta_garbled_slack.log"),
    ("route_drc_clean.rpt", "sta_unannotated.log"),
    ("route_drc_clean.rpt", "sta_no_antenna.log"),
])
def test_bad_reports_fail(drc, sta):
    with pytest.raises(FlowError):
        flow_bench.flow_figures(CASES / drc, CASES / sta)


def test_missing_corner_fails(tmp_path):
    text = (CASES / "sta_slow_worse.log").read_text()
    log = tmp_path / "sta.log"
    log.write_text("".join(line for line in text.splitlines(keepends=True)
                           if not line.startswith("worst slack fast")))
    with pytest.raises(FlowError, match="corner fast"):
        flow_bench.flow_figures(CASES / "route_drc_clean.rpt", log)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow_bench.main() == 1


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["flow_bench.py"])
    assert flow_bench.main() == 1
