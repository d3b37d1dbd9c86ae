#!/usr/bin/env python3
"""One ngspice run shared by benches that simulate the same deck on the same netlist."""

import fcntl
import hashlib
import os
import re
from pathlib import Path

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# ngspice reads its start-up lines from the run folder or from HOME
STARTUP = ".spiceinit"


def netlist_text(path):
    """A netlist's text without its whole-line comments, which name the bench that wrote it."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def startup_files(folder):
    candidates = [Path(folder) / STARTUP]
    if os.environ.get("HOME"):
        candidates.append(Path(os.environ["HOME"]) / STARTUP)
    return [path for path in candidates if path.is_file()]


def run_key(text, folder, header, netlist, inputs=()):
    """Hash of everything that decides a run: the deck with its folder, header and netlist paths taken
    out, the header and netlist, every other file that the deck includes, the folder's further inputs
    and ngspice's start-up lines."""
    deck = text
    for path, label in [(header, "$HEADER"), (netlist, "$NETLIST"), (folder, "$FOLDER")]:
        deck = deck.replace(str(Path(path).resolve()), label).replace(str(path), label)
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    digest = hashlib.sha256()
    for label, content in [("deck", deck), ("header", netlist_text(header)), ("netlist", netlist_text(netlist))]:
        digest.update(f"{label}\n{content}\n".encode())
    for name in INCLUDE.findall(text):
        path = Path(name) if Path(name).is_absolute() else folder / name
        if path.resolve() in (header, netlist):
            continue
        digest.update(f"include {path.name}\n".encode())
        digest.update(path.read_bytes())
    for name in sorted(inputs):
        digest.update(f"input {name}\n".encode())
        digest.update((folder / name).read_bytes())
    for path in startup_files(folder):
        digest.update(f"startup {path.name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def shared_folder(folder):
    """Where the runs of one signoff invocation are shared: beside its benches' folders.

    A run folder is <out>/spec/<bench>/<where>, and signoff empties <out> at every invocation, so
    nothing is shared between invocations or with a planted fault's own tree.
    """
    return Path(folder).resolve().parents[1] / "shared_runs"


def run_shared(text, folder, name, header, netlist, runner, inputs=()):
    """Return the log of `runner(text, folder, name)`, run once for every bench that asks with the same key.

    The first bench to ask holds a lock while it runs, and a bench that asks meanwhile waits for it
    and then reads the stored log. A run that fails stores nothing, so the next bench runs it again
    and fails on its own. The log is written into folder as runner writes it, with a first line that
    names the folder of the run.
    """
    store = shared_folder(folder)
    store.mkdir(parents=True, exist_ok=True)
    key = run_key(text, folder, header, netlist, inputs)
    log_path = store / f"{key}.log"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if log_path.is_file():
            log = log_path.read_text()
            (Path(folder) / name).write_text(text)
            (Path(folder) / f"{Path(name).stem}.log").write_text(log)
            return log, False
        log = runner(text, folder, name)
        partial = store / f"{key}.partial"
        partial.write_text(f"* shared run of {Path(folder).resolve()}\n{log}")
        partial.replace(log_path)
        return log, True
