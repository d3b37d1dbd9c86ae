"""Tests of the run that the ac and model benches share."""

import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import shared_run  # noqa: E402


def bench_folder(out, bench, netlist_lines, include_text="* logic\n"):
    # lay out a run folder as signoff does: <out>/spec/<bench>/<where>
    folder = out / "spec" / bench / "typ"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("* typ\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n" + netlist_lines)
    (folder / "logic.inc").write_text(include_text)
    deck = f"* calibrate\n.include {header}\n.include {netlist}\n.include logic.inc\n.end\n"
    return folder, header, netlist, deck


class Runner:
    def __init__(self, delay=0.0, fail=False):
        self.calls = []
        self.delay = delay
        self.fail = fail

    def __call__(self, text, folder, name):
        self.calls.append(Path(folder))
        time.sleep(self.delay)
        if self.fail:
            raise RuntimeError("ngspice failed")
        log = f"code = {len(self.calls)}\n"
        (Path(folder) / f"{Path(name).stem}.log").write_text(log)
        return log


def ask(runner, folder, header, netlist, deck):
    return shared_run.run_shared(deck, folder, "calibrate.sp", header, netlist, runner)


def test_second_bench_reads_the_first_run(tmp_path):
    print("checking that the same deck on the same cells runs once for two benches")
    runner = Runner()
    first = bench_folder(tmp_path, "ac", "R1 a 0 1k\n")
    second = bench_folder(tmp_path, "model", "R1 a 0 1k\n")
    log_a, ran_a = ask(runner, *first)
    log_b, ran_b = ask(runner, *second)
    assert (ran_a, ran_b) == (True, False)
    assert len(runner.calls) == 1
    assert "code = 1" in log_a and "code = 1" in log_b
    assert "code = 1" in (second[0] / "calibrate.log").read_text()
    assert (second[0] / "calibrate.sp").read_text() == second[3]


@pytest.mark.parametrize("changed", ["netlist", "include"])
def test_a_different_input_runs_again(tmp_path, changed):
    print(f"checking that a different {changed} is not shared")
    runner = Runner()
    first = bench_folder(tmp_path, "ac", "R1 a 0 1k\n")
    if changed == "netlist":
        second = bench_folder(tmp_path, "model", "R1 a 0 2k\n")
    else:
        second = bench_folder(tmp_path, "model", "R1 a 0 1k\n", include_text="* other logic\n")
    ask(runner, *first)
    _, ran = ask(runner, *second)
    assert ran
    assert len(runner.calls) == 2


def test_another_invocation_is_not_shared(tmp_path):
    print("checking that two signoff output trees share nothing")
    runner = Runner()
    ask(runner, *bench_folder(tmp_path / "one", "ac", "R1 a 0 1k\n"))
    _, ran = ask(runner, *bench_folder(tmp_path / "two", "model", "R1 a 0 1k\n"))
    assert ran
    assert len(runner.calls) == 2


def test_a_failed_run_is_not_stored(tmp_path):
    print("checking that a failed run leaves nothing for the next bench")
    first = bench_folder(tmp_path, "ac", "R1 a 0 1k\n")
    second = bench_folder(tmp_path, "model", "R1 a 0 1k\n")
    with pytest.raises(RuntimeError):
        ask(Runner(fail=True), *first)
    runner = Runner()
    _, ran = ask(runner, *second)
    assert ran
    assert runner.calls == [second[0]]


def test_a_bench_that_asks_during_the_run_waits_for_it(tmp_path):
    print("checking that a second bench waits for the first one's run instead of running it again")
    runner = Runner(delay=0.5)
    first = bench_folder(tmp_path, "ac", "R1 a 0 1k\n")
    second = bench_folder(tmp_path, "model", "R1 a 0 1k\n")
    results = {}
    thread = threading.Thread(target=lambda: results.update(first=ask(runner, *first)))
    thread.start()
    time.sleep(0.1)
    results["second"] = ask(runner, *second)
    thread.join()
    assert len(runner.calls) == 1
    assert results["first"][1] and not results["second"][1]
    assert "code = 1" in results["second"][0]


def test_a_missing_netlist_fails(tmp_path):
    print("checking that a missing netlist fails")
    folder, header, netlist, deck = bench_folder(tmp_path, "ac", "R1 a 0 1k\n")
    netlist.unlink()
    with pytest.raises(OSError):
        ask(Runner(), folder, header, netlist, deck)
