#!/usr/bin/env python3
"""Logic bench: cal_sar searches around the model replica, and the Icarus reset test."""

import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_bench import figures_of, render, run_deck  # noqa: E402
from logic_check import CheckError, check_searches, read_waves, reset_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REPLICA = ROOT / "benches" / "logic_replica.sp"
SEARCH = ROOT / "benches" / "logic_search.sp"
RESET_TB = ROOT / "logic" / "tb" / "cal_sar_reset_tb.sv"
MODELS = ["gm_cell.osdi", "comparator.osdi"]

TCLK = 31.25e-9
SOURCE_EDGE = 100e-12
THRESHOLD = 0.25
CODES = 64

# Search shape, in rising clock edges counted from the release of the clear: two for the
# synchroniser, cal_sar's settling wait, and five for each step
STEP_EDGES = 5
SEARCH_STEPS = 6
HOLD_EDGES = 3
EN_PULSE = 20e-9
TIME_OUT = 600
CAL_SAR = ROOT / "logic" / "cal_sar.sv"

# settling waits of the sequence, in clock periods; cal_sar's parameters must hold the same
SEARCH_WAIT = 16
LOAD_WAIT = 13


def wait_edges(name, source=None):
    """A settling wait of cal_sar, in clock edges, read from its parameter in the RTL."""
    text = CAL_SAR.read_text() if source is None else source
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise CheckError(f"cal_sar has no parameter {name}")
    return int(match.group(1))


def tracked(code, loaded):
    """Code and step count of a wake from a loaded code, where the replica calls for code.

    The comparator finds too much Gm at every code above the one called for.
    """
    if loaded > code:
        return max(loaded - 1, 0), 1
    if loaded == 63:
        return 63, 1
    return (loaded if loaded + 1 > code else loaded + 1), 2


class Plan:
    """Bench sources of a run of searches, with the code that each release of the clear must find."""

    def __init__(self, search_wait=SEARCH_WAIT, load_wait=LOAD_WAIT):
        self.search_done = 2 + search_wait + SEARCH_STEPS * STEP_EDGES
        self.load_start = 2 + load_wait
        # start with EN low and a pulse of RST_N, and LOAD and CODE_IN low
        self.load = [(0.0, 0.0)]
        self.code_in = [[(0.0, 0.0)] for _ in range(6)]
        self.en = [(0.0, 0.0)]
        self.rst_n = [(0.0, 1.0)]
        self.step(self.rst_n, 5e-9, 0.0)
        self.step(self.rst_n, 20e-9, 1.0)
        self.gate = [(0.0, 1.0)]
        self.level = [(0.0, 0.0)]
        self.expected = []
        self.next_edge = 2
        self.released = None

    @staticmethod
    def free_edge(index):
        """Time of the free-running clock's rising edge index, at the middle of the source's edge."""
        return index * TCLK + SOURCE_EDGE / 2

    @staticmethod
    def step(wave, at, value):
        wave += [(at, wave[-1][1]), (at + SOURCE_EDGE, value)]

    def set_load(self, at, loaded):
        """LOAD high with CODE_IN at loaded from time at, or LOAD low for None."""
        self.step(self.load, at, 0.0 if loaded is None else 1.0)
        for bit, wave in enumerate(self.code_in):
            self.step(wave, at, 0.0 if loaded is None else float((loaded >> (5 - bit)) & 1))

    def done_edge(self, code, loaded):
        """Expected code and DONE's edge of a search for code, from a loaded code or a full search."""
        if loaded is None:
            return code, self.search_done
        result, steps = tracked(code, loaded)
        return result, self.load_start + steps * STEP_EDGES

    def begin(self, vin, loaded=None):
        """Return the first edge of the next search, raising EN midway through a low phase if needed."""
        if self.released is not None:
            first, self.released = self.released, None
            return first
        first = self.next_edge
        self.step(self.level, self.free_edge(first - 1) + 0.25 * TCLK, vin)
        self.set_load(self.free_edge(first - 1) + 0.25 * TCLK, loaded)
        self.step(self.en, self.free_edge(first - 1) + 0.75 * TCLK, 1.0)
        return first

    def search(self, code, vin, stops=(), loaded=None, flip=None):
        """A whole search, held for HOLD_EDGES after DONE, then EN low for 1.5 periods.

        stops lists (edge, periods): the clock is held low for that many periods after that edge.
        loaded is CODE_IN of a wake with LOAD high, and None a full search. flip is an edge after which
        LOAD and CODE_IN change while EN is high, which the search must ignore.
        """
        first = self.begin(vin, loaded)
        result, done_edge = self.done_edge(code, loaded)
        self.expected.append((result, done_edge))

        def edge(count):
            return first + count - 1 + sum(missing for after, missing in stops if count > after)

        if flip is not None:
            self.set_load(self.free_edge(edge(flip)) + 0.5 * TCLK, (code + 17) % 64 if loaded is None else None)

        for after, missing in stops:
            off = self.free_edge(edge(after)) + 0.75 * TCLK
            self.step(self.gate, off, 0.0)
            self.step(self.gate, off + missing * TCLK, 1.0)
        last = edge(done_edge + HOLD_EDGES)
        self.step(self.en, self.free_edge(last) + 0.25 * TCLK, 0.0)
        self.next_edge = last + 2

    def en_pulse(self, vin, count, loaded=None, code=0):
        """A search broken off by a pulse low of EN after edge count; the pulse's end starts the next."""
        at = self.free_edge(self.begin(vin, loaded) + count - 1)
        self.expected.append((None, self.done_edge(code, loaded)[1]))
        self.step(self.en, at + 0.1 * TCLK, 0.0)
        self.step(self.en, at + 0.1 * TCLK + EN_PULSE, 1.0)
        self.released = self.begin_after(at + 0.1 * TCLK + EN_PULSE)

    def rst_pulse(self, vin, count, loaded=None, code=0):
        """A search broken off by RST_N low for about 2.5 periods after edge count; its rise starts the next.

        A pulse after DONE (count past DONE's edge for code) ends a finished search, which is then
        expected to have found its code.
        """
        first = self.begin(vin, loaded)
        at = self.free_edge(first + count - 1)
        result, done_edge = self.done_edge(code, loaded)
        self.expected.append((result if count > done_edge else None, done_edge))
        self.step(self.rst_n, at + 0.3 * TCLK, 0.0)
        self.step(self.rst_n, at + 2.75 * TCLK, 1.0)
        self.released = self.begin_after(at + 2.75 * TCLK)

    def en_fall(self, vin, count, phase, loaded=None, code=0):
        """A search ended by EN falling at phase (a fraction of the period) after edge count."""
        first = self.begin(vin, loaded)
        self.expected.append((None, self.done_edge(code, loaded)[1]))
        self.step(self.en, self.free_edge(first + count - 1) + phase * TCLK, 0.0)
        self.next_edge = first + count + 1

    @staticmethod
    def begin_after(at):
        """Index of the first free edge after time at."""
        return int(np.floor((at - SOURCE_EDGE / 2) / TCLK)) + 1

    def stop_time(self):
        return self.free_edge(self.next_edge) + TCLK


def levels(vint, vin_ref):
    """Input levels that put the threshold midway between each code's integrated voltage and the next one's.

    Code 63 gets the threshold half its step above its own voltage.
    """
    gain = np.asarray(vint, dtype=float) / vin_ref
    if gain.shape != (CODES,) or not np.all(np.isfinite(gain)) or gain[0] <= 0 or np.any(np.diff(gain) <= 0):
        raise CheckError("the replica's integrated voltage does not rise with the code")
    middle = np.append((gain[:-1] + gain[1:]) / 2, gain[-1] + (gain[-1] - gain[-2]) / 2)
    return THRESHOLD / middle


def replica_levels(figures):
    """Read the characterisation deck's vint_0 to vint_63 and vin_ref, and return the level of each code."""
    names = [f"vint_{code}" for code in range(CODES)] + ["vin_ref"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"the characterisation printed no {missing[0]}")
    return levels([figures[f"vint_{code}"] for code in range(CODES)], figures["vin_ref"])


def build_plan(level, search_wait=SEARCH_WAIT, load_wait=LOAD_WAIT):
    """Every code once in a full search, in an order that changes the level at each search, then every
    code from a loaded code one below, at and one above it, then the broken-off searches."""
    plan = Plan(search_wait, load_wait)
    full = 2 + search_wait
    order = [(37 * index + 21) % CODES for index in range(CODES)]
    for index, code in enumerate(order):
        stops = ()
        if index == 5:
            stops = ((plan.search_done, 6),)
        elif index == 9:
            stops = ((8, 4),)
        plan.search(code, level[code], stops, flip=12 if index == 7 else None)

    # wakes from a loaded code, with LOAD and CODE_IN changed during one of them
    for index, code in enumerate(order):
        for offset in (-1, 0, 1):
            if 0 <= code + offset < CODES:
                plan.search(code, level[code], loaded=code + offset, flip=4 if (index, offset) == (3, 0) else None)
    plan.search(0, level[0], loaded=9)
    plan.search(63, level[63], loaded=50)

    # a level at which code 0 already integrates too much, from a loaded code 0
    plan.search(-1, level[0] ** 2 / level[1], loaded=0)

    # EN pulse in the offset phase (p2) of step 2, then the search that its end starts
    plan.en_pulse(level[21], full + 5 * 2 + 2)
    plan.search(21, level[21])

    # RST_N low in the integration (p3) of step 4
    plan.rst_pulse(level[42], full + 5 * 4 + 3)
    plan.search(42, level[42])

    # EN falling during the comparison (p4) of step 3, in the strobe
    plan.en_fall(level[13], full + 5 * 3 + 4, 0.7)
    plan.search(13, level[13])

    # EN pulses in the first and second tracking steps, each followed by the search its end starts
    loaded = 2 + load_wait
    plan.en_pulse(level[30], loaded + 3, loaded=30, code=30)
    plan.search(30, level[30], loaded=30)
    plan.en_pulse(level[30], loaded + 5 + 4, loaded=30, code=30)
    plan.search(30, level[30], loaded=30)

    # RST_N low in the wait, in each tracking step and after DONE of a wake from a loaded code
    for count in (4, loaded + 2, loaded + 5 + 1, loaded + 2 * 5 + 2):
        plan.rst_pulse(level[50], count, loaded=50, code=50)
    plan.search(50, level[50], loaded=50)
    return plan


def pwl(name, node, wave, scale=1.0, offset=0.0):
    points = [f"+ {at:.6e} {offset + scale * value:.6g}" for at, value in wave]
    return f"{name} {node} 0 pwl(\n" + "\n".join(points) + ")\n"


def stimulus(plan, vdd):
    """The bench sources of a plan as a SPICE include."""
    text = f".param tclk={TCLK:.6e} vth={THRESHOLD:g}\n.csparam tstop={plan.stop_time():.6e}\n"
    text += pwl("VEN", "en", plan.en, vdd)
    text += pwl("VRSTN", "rst_n", plan.rst_n, vdd)
    text += pwl("VGATE", "clk_gate", plan.gate)
    text += pwl("VIPS", "vip", plan.level, 0.5, 0.7)
    text += pwl("VINS", "vin", plan.level, -0.5, 0.7)
    text += pwl("VLOAD", "load", plan.load, vdd)
    for bit, wave in enumerate(plan.code_in):
        text += pwl(f"VCODEIN{5 - bit}", f"code_in{5 - bit}", wave, vdd)
    return text


def compile_logic(folder, top, sources, output):
    """Compile the logic with Icarus into folder, or fail with the compiler's message."""
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(folder / output)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{Path(output).stem}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"iverilog {top}: {(result.stdout + result.stderr).strip()}")


def run_searches(folder, header, netlist, vdd):
    """Characterise the replica, run every search in one d_cosim transient, and return the failures."""
    print("logic_bench: characterising the model replica", flush=True)
    log = run_deck(render(REPLICA.read_text(), folder, header, netlist), folder, "logic_replica.sp")
    level = replica_levels(figures_of(log))
    print(f"logic_bench: levels {level[-1] * 1e3:.2f} to {level[0] * 1e3:.2f} mV for codes 63 to 0", flush=True)

    for name, value in (("SEARCH_WAIT", SEARCH_WAIT), ("LOAD_WAIT", LOAD_WAIT)):
        if wait_edges(name) != value:
            raise CheckError(f"cal_sar's {name} is {wait_edges(name)}, the sequence's is {value}")
    plan = build_plan(level, SEARCH_WAIT, LOAD_WAIT)
    if {code for code, _ in plan.expected if code is not None} != set(range(CODES)):
        raise CheckError("the plan does not cover every code")
    (folder / "logic_stimulus.inc").write_text(stimulus(plan, vdd))
    (folder / "logic_expected.txt").write_text("".join(f"{code} {edge}\n" for code, edge in plan.expected))
    print(f"logic_bench: {len(plan.expected)} searches over {plan.stop_time() * 1e6:.1f} us", flush=True)
    run_deck(render(SEARCH.read_text(), folder, header, netlist), folder, "logic_search.sp")
    waves = folder / "logic_search.txt"
    failures = check_searches(read_waves(waves), plan.expected, vdd)

    # keep the waveforms compressed, since the text is about 60 MB
    with open(waves, "rb") as source, gzip.open(f"{waves}.gz", "wb", compresslevel=1) as target:
        shutil.copyfileobj(source, target)
    waves.unlink()
    for message in failures[:20]:
        print(f"logic_bench: {message}", flush=True)
    return len(failures)


def run_reset_test(folder):
    """Run the Icarus reset test and return its count of unknown output bits."""
    print("logic_bench: running the reset test", flush=True)
    sources = sorted((ROOT / "logic").glob("*.sv")) + [RESET_TB]
    compile_logic(folder, "cal_sar_reset_tb", sources, "cal_sar_reset_tb.vvp")
    try:
        result = subprocess.run(["vvp", "-n", "cal_sar_reset_tb.vvp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise CheckError("the reset test timed out") from None
    log = result.stdout + result.stderr
    (folder / "cal_sar_reset_tb.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"the reset test exited with {result.returncode}")
    figures = reset_figures(log)
    print(f"logic_bench: reset test made {figures['reset_checks']} checks", flush=True)
    return figures["reset_unknown"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", "/dev/null"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"logic_bench: no usable {missing}", file=sys.stderr)
        return 1
    try:
        # models from make model, linked into the run folder like the compiled logic
        for name in MODELS:
            model = ROOT / "build" / "model" / name
            if not model.exists():
                raise CheckError(f"{model} is not built (make model)")
            link = folder / name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(model)

        # the logic of this copy of the project, compiled for d_cosim
        sources = sorted((ROOT / "logic").glob("*.sv"))
        compile_logic(folder, "cal_sar_cosim", sources, "cal_sar_cosim.vvp")

        failures = run_searches(folder, header, netlist, vdd)
        unknown = run_reset_test(folder)
    except (CheckError, MeasureError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
