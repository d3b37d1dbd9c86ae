#!/usr/bin/env python3
"""OpenROAD flow of cal_sar on sg13g2_stdcell."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "logic" / "flow" / "config.mk"
SDC = ROOT / "logic" / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_sar"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 300

# The flow stops at finish (GDS and the RCX extraction). Its own 'make lvs' is left out because
# on this platform, as installed, it compares nothing: it writes "LVS not supported on this
# platform" into 6_lvs.lvsdb and exits 0. Its KLayout DRC is not run either.
FLOW_TARGET = "finish"

# Both corners read the one SPEF that OpenRCX writes from the platform's rules.
STA_SCRIPT = """\
set corners {CORNERS}
if { [catch {
  define_corners {*}$corners
  foreach corner $corners {
    read_liberty -corner $corner $::env(FLOW_LIB_$corner)
  }
  read_db $::env(FLOW_RESULTS)/6_final.odb
  set ::clock_tree_built 1
  source $::env(FLOW_SDC)
  foreach corner $corners {
    read_spef -corner $corner $::env(FLOW_RESULTS)/6_final.spef
  }
  report_parasitic_annotation -report_unannotated

  foreach corner $corners {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 3
  }
  foreach corner $corners {
    foreach kind {max min} {
      set slack [sta::worst_slack_scene [sta::find_scene $corner] $kind]
      puts [format "worst slack %s %s %.4f" $corner $kind [expr { $slack * 1e9 }]]
    }
  }

  check_antennas -verbose
  puts "timing report complete"
} message] } {
  puts "error: $message"
  exit 1
}
exit 0
""".replace("{CORNERS}", "{" + " ".join(CORNERS) + "}")


class FlowError(Exception):
    pass


# report readers

def count_drc_violations(text):
    """Number of entries in a detailed router's DRC report (empty when clean)."""
    entries = re.findall(r"^\s*violation type:", text, flags=re.MULTILINE)
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not entries:
        raise FlowError("the DRC report holds text but no 'violation type' entry")
    return len(entries)


def count_antenna_violations(text):
    """Nets that break the antenna rule, from the last check_antennas summary."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not found:
        raise FlowError("no check_antennas summary (ANT-0002)")
    return int(found[-1])


def worst_slacks(text):
    """Worst setup and hold slack over every corner of the STA run's log, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (\S+) (max|min) (\S+)", line.strip())
        if match is None:
            raise FlowError(f"unexpected line in the timing report: {line!r}")
        corner, kind, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack in {line!r}") from None
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"corner {corner} has no constrained {kind} path ({line.strip()})")
        slacks[(corner, kind)] = value
    for corner in CORNERS:
        for kind in ("max", "min"):
            if (corner, kind) not in slacks:
                raise FlowError(f"no worst {kind} slack at corner {corner}")
    return (min(slacks[(corner, "max")] for corner in CORNERS),
            min(slacks[(corner, "min")] for corner in CORNERS))


def unannotated_drivers(text):
    """Drivers left without parasitics, from report_parasitic_annotation -report_unannotated.

    The tree builder's dummy loads (clkload*) drive no net, so they are left out.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.fullmatch(r"Found (\d+) unannotated drivers\.", line.strip())
        if match:
            count = int(match.group(1))
            names = [name.strip() for name in lines[index + 1:index + 1 + count]]
            return [name for name in names if not re.fullmatch(r"clkload\d+/\S+", name)]
    raise FlowError("no parasitic annotation summary")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_figures(drc_report, sta_log):
    """The bench's three figures from the router's DRC report and the STA run's log."""
    drc_text = read_report(drc_report)
    sta_text = read_report(sta_log)
    if "timing report complete" not in sta_text:
        raise FlowError(f"the STA run stopped early, see {sta_log}")
    missing = unannotated_drivers(sta_text)
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(missing)}")

    # routing DRC entries of the final detailed route, plus nets that break the antenna rule
    violations = count_drc_violations(drc_text) + count_antenna_violations(sta_text)
    setup, hold = worst_slacks(sta_text)
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


# flow runs

def run_logged(command, log, env, timeout, cwd=None):
    print(f"flow_bench: {' '.join(str(part) for part in command)}", file=sys.stderr, flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                    timeout=timeout, cwd=cwd)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    print(f"flow_bench: took {time.monotonic() - start:.0f} s, log {log}", file=sys.stderr, flush=True)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")

    # keep an outer make's flags out of the flow's make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEFILES")}
    work = folder / "orfs"
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                f"NUM_CORES={CORES}", FLOW_TARGET], folder / "flow.log", env, FLOW_TIMEOUT_S)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")

    # time the routed design again with its parasitics
    script = folder / "flow_sta.tcl"
    script.write_text(STA_SCRIPT)
    env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC))
    for corner in CORNERS:
        env[f"FLOW_LIB_{corner}"] = str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner])
    sta_log = folder / "flow_sta.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], sta_log, env,
               STA_TIMEOUT_S, cwd=folder)

    return flow_figures(reports / "5_route_drc.rpt", sta_log)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("flow_bench: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_flow(folder)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
