"""Tests of the logic bench's checker, its level plan and the reset test's log reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_check import CheckError, check_searches, clear_edges, read_waves, reset_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
TCLK = 31.25e-9

# The short trace holds a search for code 37 with the clock stopped for three periods after DONE,
# a search broken off by a 20 ns EN pulse in step 2, and the search for code 21 that the pulse's end starts.
SHORT = CASES / "logic_search_short.txt"
EXPECTED = [37, None, 21]
DONE_DUE = 1.531e-6


@pytest.fixture(scope="module")
def short():
    return read_waves(SHORT)


def fine(waves, step=20e-12):
    """The trace on a uniform grid, so that a signal can be moved in time."""
    time = np.arange(waves["time"][0], waves["time"][-1], step)
    return {name: np.interp(time, waves["time"], values) for name, values in waves.items()} | {"time": time}


def moved(waves, name, shift, start=0.0, stop=np.inf):
    """waves with one signal delayed by shift between start and stop."""
    result = dict(waves)
    time = waves["time"]
    later = np.interp(time - shift, time, waves[name])
    inside = (time >= start) & (time <= stop)
    result[name] = np.where(inside, later, waves[name])
    return result


def test_short_trace_passes(short):
    assert check_searches(short, EXPECTED, VDD) == []


@pytest.mark.parametrize("code", [36, 38, 5])
def test_wrong_code_is_one_failure(short, code):
    failures = check_searches(short, [code, None, 21], VDD)
    assert len(failures) == 1 and f"{code} expected" in failures[0]


def test_done_one_period_early_fails(short):
    waves = moved(fine(short), "done", -TCLK, stop=2.0e-6)
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("DONE rises early" in message for message in failures)


def test_done_one_period_late_fails(short):
    waves = moved(fine(short), "done", TCLK, stop=1.6e-6)
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("DONE rises late" in message for message in failures)


def test_done_on_the_falling_edge_fails(short):
    waves = moved(fine(short), "done", TCLK / 2, stop=1.6e-6)
    assert any("DONE rises late" in message for message in check_searches(waves, EXPECTED, VDD))


def test_missing_done_fails(short):
    waves = dict(short)
    waves["done"] = np.where(waves["time"] < 2.0e-6, 0.0, waves["done"])
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("no DONE" in message for message in failures)


def test_done_in_a_broken_off_search_fails(short):
    waves = fine(short)
    pulse = (waves["time"] > 2.65e-6) & (waves["time"] < 2.66e-6)
    waves["done"] = np.where(pulse, VDD, waves["done"])
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("broken-off" in message for message in failures)


def test_change_while_the_clock_is_stopped_fails(short):
    waves = fine(short)
    # the clock is held low from about 1.547 us to 1.641 us
    glitch = (waves["time"] > 1.58e-6) & (waves["time"] < 1.59e-6)
    waves["code0"] = np.where(glitch, VDD - waves["code0"], waves["code0"])
    failures = check_searches(waves, EXPECTED, VDD)
    assert len(failures) == 2
    assert all("after any clock edge" in message for message in failures)


def test_code_change_after_done_fails(short):
    waves = fine(short)
    # the glitch follows a clock edge by 0.5 ns, after DONE of the first search
    edge = 1.6563e-6 + 0.5e-9
    glitch = (waves["time"] > edge) & (waves["time"] < edge + 1e-9)
    waves["code2"] = np.where(glitch, VDD - waves["code2"], waves["code2"])
    failures = check_searches(waves, EXPECTED, VDD)
    assert failures and all("after DONE" in message for message in failures)


def test_slow_clear_fails(short):
    waves = moved(fine(short), "done", 10e-9, start=1.72e-6, stop=1.75e-6)
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("done is not cleared" in message for message in failures)


def test_unknown_output_fails(short):
    waves = fine(short)
    middle = (waves["time"] > 3.0e-6) & (waves["time"] < 3.005e-6)
    waves["rep_ofs"] = np.where(middle, VDD / 2, waves["rep_ofs"])
    failures = check_searches(waves, EXPECTED, VDD)
    assert any("rep_ofs is unknown" in message for message in failures)


@pytest.mark.parametrize("expected", [[37, 21], [37, None, 21, 5], [37, 21, 21], [None, None, 21]])
def test_plan_that_does_not_match_the_trace_fails(short, expected):
    with pytest.raises(CheckError):
        check_searches(short, expected, VDD)


def test_garbled_trace_fails():
    with pytest.raises(CheckError):
        read_waves(CASES / "logic_search_garbled.txt")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(CheckError):
        read_waves(tmp_path / "logic_search.txt")


def test_trace_without_a_signal_fails(tmp_path):
    lines = SHORT.read_text().splitlines()
    columns = [line.split() for line in lines]
    path = tmp_path / "logic_search.txt"
    path.write_text("".join(" ".join(row[:-1]) + "\n" for row in columns))
    with pytest.raises(CheckError):
        read_waves(path)


@pytest.mark.parametrize("first, second", [("rst_n", "en"), ("en", "rst_n")])
def test_clear_follows_either_input_in_either_order(first, second):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]) * 1e-9
    waves = {"time": time,
             first: np.array([1, 1, 0, 0, 0, 0, 1, 1, 1]) * VDD,
             second: np.array([1, 1, 1, 1, 0, 0, 0, 0, 1]) * VDD}
    falls, rises, cleared = clear_edges(waves, VDD / 2)
    assert not cleared
    assert falls == pytest.approx([1.5e-9])
    assert rises == pytest.approx([7.5e-9])


def test_levels_put_the_threshold_midway():
    vint = 0.1 + 0.004 * np.arange(64) - 1e-5 * np.arange(64) ** 2
    level = logic_bench.levels(vint, 0.04)
    gain = vint / 0.04
    assert gain[20] * level[20] < logic_bench.THRESHOLD < gain[21] * level[20]
    assert (gain[20] + gain[21]) / 2 * level[20] == pytest.approx(logic_bench.THRESHOLD)
    assert gain[63] * level[63] == pytest.approx(logic_bench.THRESHOLD - (gain[63] - gain[62]) / 2 * level[63])


@pytest.mark.parametrize("vint", [np.linspace(0.1, 0.4, 63), np.linspace(0.4, 0.1, 64),
                                  np.append(np.linspace(0.1, 0.4, 63), 0.4), np.full(64, np.nan)])
def test_levels_of_a_bad_characterisation_fail(vint):
    with pytest.raises(CheckError):
        logic_bench.levels(vint, 0.04)


def test_missing_characterisation_line_fails():
    figures = {f"vint_{code}": 0.1 + 0.004 * code for code in range(63)} | {"vin_ref": 0.04}
    with pytest.raises(CheckError):
        logic_bench.replica_levels(figures)


def test_plan_covers_every_code_and_the_breaks():
    plan = logic_bench.build_plan(np.linspace(0.1, 0.03, 64))
    codes = [code for code, _ in plan.expected if code is not None]
    assert set(codes) == set(range(64))
    # three full searches broken off (an EN pulse, RST_N and EN falling), and five load wakes (two EN
    # pulses and three RST_N pulses)
    broken = [edges for code, edges in plan.expected if code is None]
    two_steps = 2 + logic_bench.LOAD_WAIT + 2 * logic_bench.STEP_EDGES
    assert sorted(broken) == [two_steps] * 5 + [48] * 3
    # every code loaded one below, at and one above, but for -1 and 64, three loads far from the code,
    # the two wakes that the EN pulses start, the one ended by RST_N after DONE and the one after it
    loaded = [edges for code, edges in plan.expected if code is not None and edges != 48]
    assert len(loaded) == 64 * 3 - 2 + 3 + 4
    # EN is low for exactly 20 ns in each of the three pulses
    falls = [at for (at, before), (_, after) in zip(plan.en, plan.en[1:]) if before > after]
    rises = [at for (at, before), (_, after) in zip(plan.en, plan.en[1:]) if before < after]
    widths = np.array(rises[1:len(falls) + 1]) - np.array(falls[:len(rises) - 1])
    assert np.count_nonzero(np.isclose(widths, 20e-9, rtol=0, atol=1e-15)) == 3


@pytest.mark.parametrize("code, loaded, result, steps", [
    (20, 21, 20, 1), (20, 20, 20, 2), (20, 19, 20, 2), (20, 25, 24, 1), (20, 10, 11, 2),
    (0, 0, 0, 2), (-1, 0, 0, 1), (63, 63, 63, 1), (62, 63, 62, 1)])
def test_tracking_of_a_loaded_code(code, loaded, result, steps):
    print(f"checking a wake from code {loaded} where the replica calls for {code}")
    assert logic_bench.tracked(code, loaded) == (result, steps)


def test_wait_parameters_are_read_from_the_rtl():
    text = "module m #(\n  parameter int SEARCH_WAIT = 16,\n  parameter int LOAD_WAIT   = 10\n) ();"
    assert logic_bench.wait_edges("SEARCH_WAIT", text) == 16
    assert logic_bench.wait_edges("LOAD_WAIT", text) == 10
    with pytest.raises(CheckError):
        logic_bench.wait_edges("LOAD_WAIT", "module m ();")


def test_reset_log_pass():
    figures = reset_figures((CASES / "logic_reset_pass.log").read_text())
    assert figures == {"reset_checks": 83280, "reset_unknown": 0}


def test_reset_log_counts_unknown_bits():
    assert reset_figures((CASES / "logic_reset_unknown.log").read_text())["reset_unknown"] == 2453


@pytest.mark.parametrize("log", [(CASES / "logic_reset_garbled.log").read_text(), "",
                                 "reset_checks = 10\n", "reset_unknown = 0\n",
                                 "reset_checks = 0\nreset_unknown = 0\n",
                                 "reset_checks = 5\nreset_unknown = 0\nreset_unknown = 0\n"])
def test_bad_reset_log_fails(log):
    with pytest.raises(CheckError):
        reset_figures(log)
