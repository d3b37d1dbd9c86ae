#!/usr/bin/env python3
"""Checker of the cal_sar searches and reader of the reset test's log."""

import re

import numpy as np

OUTPUTS = ["code5", "code4", "code3", "code2", "code1", "code0",
           "done", "aen", "rep_rst", "rep_ofs", "rep_int", "cmp_smp", "cmp_clk"]
INPUTS = ["clk", "rst_n", "en"]
CODE_BITS = OUTPUTS[:6]

# output levels while RST_N or EN is low
CLEARED = {name: 0 for name in OUTPUTS}
CLEARED["rep_rst"] = 1

# rising clock edges from the release of the clear to DONE: synchroniser, wait, six steps
SEARCH_EDGES = 2 + 16 + 6 * 5


def planned(entry):
    """(code, DONE's edge) of an entry of a plan: a code or None for a full search, or such a pair.

    None as the code marks a search that the bench breaks off before DONE.
    """
    if entry is None or isinstance(entry, int):
        return entry, SEARCH_EDGES
    code, edges = entry
    return code, edges

# An output must follow its clock edge or the clear within this time. The bridges add about 0.1 ns.
SETTLE = 2e-9

# A level between these fractions of the supply for longer than UNKNOWN_TIME is an unknown output.
UNKNOWN_BAND = (0.3, 0.7)
UNKNOWN_TIME = 1e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CheckError(ValueError):
    pass


def read_waves(path):
    """Return the time and saved signals of a wrdata file with one time column and vector names."""
    try:
        with open(path) as file:
            names = file.readline().split()
            data = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from None
    if len(names) < 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: {len(names)} names against {data.shape[1]} columns")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    waves["time"] = waves.pop(names[0].lower())
    missing = [name for name in INPUTS + OUTPUTS if name not in waves]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    if len(waves["time"]) < 2 or np.any(np.diff(waves["time"]) < 0):
        raise CheckError(f"{path}: the time column does not run forward")
    if not all(np.all(np.isfinite(values)) for values in waves.values()):
        raise CheckError(f"{path}: non-finite values")
    return waves


def crossings(time, values, threshold):
    """Return the times where values rise through threshold and where they fall through it."""
    high = values > threshold
    index = np.nonzero(high[1:] != high[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = high[index + 1]
    return at[rising], at[~rising]


def level_at(time, values, at, threshold):
    return int(np.interp(at, time, values) > threshold)


def clear_edges(waves, threshold):
    """Return the falls and rises of RST_N AND EN, and whether the clear is asserted at time zero."""
    events = []
    for name in ("rst_n", "en"):
        rises, falls = crossings(waves["time"], waves[name], threshold)
        events += [(at, name, 1) for at in rises] + [(at, name, 0) for at in falls]
    state = {name: int(waves[name][0] > threshold) for name in ("rst_n", "en")}
    cleared = not (state["rst_n"] and state["en"])
    falls, rises = [], []
    for at, name, level in sorted(events):
        state[name] = level
        now = not (state["rst_n"] and state["en"])
        if now != cleared:
            (falls if now else rises).append(at)
            cleared = now
    return np.array(falls), np.array(rises), cleared


def unknown_spans(time, values, vdd):
    """Return the start times of spans longer than UNKNOWN_TIME inside the unknown band."""
    inside = (values > UNKNOWN_BAND[0] * vdd) & (values < UNKNOWN_BAND[1] * vdd)
    starts = []
    index = 0
    while index < len(inside):
        if inside[index]:
            end = index
            while end + 1 < len(inside) and inside[end + 1]:
                end += 1
            if time[end] - time[index] > UNKNOWN_TIME:
                starts.append(time[index])
            index = end + 1
        else:
            index += 1
    return starts


def check_searches(waves, expected, vdd):
    """Return one message for each failure of the searches in waves.

    expected holds, for every release of the clear in order, the code that the search must find,
    or None for a search that the bench breaks off before DONE; an entry may also be a pair of that
    and the rising clock edge of DONE, counted from the release, which is SEARCH_EDGES otherwise.
    """
    time = waves["time"]
    threshold = vdd / 2
    clock_rises, clock_falls = crossings(time, waves["clk"], threshold)
    clock_edges = np.sort(np.concatenate([clock_rises, clock_falls]))
    if len(clock_rises) == 0:
        raise CheckError("the clock never rises")
    falls, rises, cleared_at_start = clear_edges(waves, threshold)
    if not cleared_at_start:
        raise CheckError("the bench must start with RST_N or EN low")

    # The outputs are unknown until the first clock edge under the clear, so judging starts there.
    start = clock_rises[0]
    falls = np.concatenate([[start], falls[falls > start]])
    if len(rises) != len(expected):
        raise CheckError(f"{len(rises)} releases of the clear against {len(expected)} planned searches")
    if np.any(rises <= start) or np.any(falls[1:len(rises) + 1] <= rises[:len(falls) - 1]):
        raise CheckError("the clear edges are out of order")
    for release in rises:
        if np.min(np.abs(clock_rises - release)) < 1e-9:
            raise CheckError(f"the clear is released at {release * 1e9:.3f} ns, within 1 ns of a clock edge")

    failures = []
    transitions = {}
    for name in OUTPUTS:
        up, down = crossings(time, waves[name], threshold)
        transitions[name] = np.sort(np.concatenate([up, down]))
        for at in unknown_spans(time, waves[name], vdd):
            if at > start + SETTLE:
                failures.append(f"{name} is unknown at {at * 1e9:.3f} ns")

    # searches
    holds = []
    done_rises, _ = crossings(time, waves["done"], threshold)
    for index, release in enumerate(rises):
        end = falls[index + 1] if index + 1 < len(falls) else time[-1]
        edges = clock_rises[(clock_rises > release) & (clock_rises < end)]
        done_up = done_rises[(done_rises > release) & (done_rises < end)]
        code, done_edge = planned(expected[index])
        label = f"search {index} (release at {release * 1e9:.3f} ns)"
        if code is None:
            if len(edges) >= done_edge:
                raise CheckError(f"{label} is planned to break off but reaches DONE's edge")
            if len(done_up):
                failures.append(f"{label}: DONE rises at {done_up[0] * 1e9:.3f} ns in a broken-off search")
            continue
        if len(edges) < done_edge:
            raise CheckError(f"{label} is planned to finish but has only {len(edges)} clock edges")
        due = edges[done_edge - 1]
        if not len(done_up):
            failures.append(f"{label}: no DONE, due at {due * 1e9:.3f} ns")
            continue
        rise = done_up[0]
        if rise < due:
            failures.append(f"{label}: DONE rises early at {rise * 1e9:.3f} ns, due at {due * 1e9:.3f} ns")
        elif rise > due + SETTLE:
            failures.append(f"{label}: DONE rises late at {rise * 1e9:.3f} ns, due at {due * 1e9:.3f} ns")
        read = min(rise + SETTLE, end)
        found = sum(level_at(time, waves[name], read, threshold) << (5 - bit)
                    for bit, name in enumerate(CODE_BITS))
        if found != code:
            failures.append(f"{label}: code {found} at DONE, {code} expected")
        holds.append((rise + SETTLE, end))

    # clear at once and hold while cleared
    cleared_spans = []
    for index, fall in enumerate(falls):
        end = rises[index] if index < len(rises) else time[-1]
        if end - fall <= SETTLE:
            raise CheckError(f"the clear at {fall * 1e9:.3f} ns is shorter than {SETTLE * 1e9:g} ns")
        cleared_spans.append((fall + SETTLE, end))
        for name in OUTPUTS:
            if level_at(time, waves[name], fall + SETTLE, threshold) != CLEARED[name]:
                failures.append(f"{name} is not cleared {SETTLE * 1e9:g} ns after the clear at {fall * 1e9:.3f} ns")

    # every output change must follow a clock edge or the clear, and none may come while an output must hold
    causes = np.sort(np.concatenate([clock_edges, falls]))
    for name in OUTPUTS:
        for at in transitions[name]:
            if at <= start + SETTLE:
                continue
            if any(begin < at < end for begin, end in cleared_spans):
                failures.append(f"{name} changes at {at * 1e9:.3f} ns while the clear is asserted")
                continue
            recent = causes[(causes <= at) & (causes >= at - SETTLE)]
            if not len(recent):
                failures.append(f"{name} changes at {at * 1e9:.3f} ns, {SETTLE * 1e9:g} ns or more after any clock edge")
                continue
            if any(begin < at < end for begin, end in holds):
                failures.append(f"{name} changes at {at * 1e9:.3f} ns after DONE")
    return failures


def reset_figures(log):
    """Return reset_unknown and reset_checks from the reset test's log, or fail on a garbled log."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("reset_unknown", "reset_checks"):
            if match.group(1) in figures:
                raise CheckError(f"{match.group(1)} is printed twice")
            try:
                figures[match.group(1)] = int(match.group(2))
            except ValueError:
                raise CheckError(f"unreadable line: {line.strip()}") from None
    for name in ("reset_unknown", "reset_checks"):
        if name not in figures:
            raise CheckError(f"the reset test printed no {name}")
    if figures["reset_checks"] <= 0 or figures["reset_unknown"] < 0:
        raise CheckError(f"the reset test made {figures['reset_checks']} checks")
    return figures
