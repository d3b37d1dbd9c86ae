#!/usr/bin/env python3
"""gm/ID and fT tables of sg13_lv_nmos and sg13_lv_pmos."""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "scripts" / "gmid_sweep.sp"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["psp103.osdi", "psp103_nqs.osdi"]
LENGTHS = ["0.13u", "0.2u", "0.3u", "0.5u", "1u", "2u"]
DRAIN = ["0.15", "0.3", "0.5"]
COLUMNS = ["device", "process", "temp", "l_um", "vds", "vgs", "id_ua_per_um", "gm_id",
           "gm_gds", "ft_ghz", "vth", "vdsat"]
FIELDS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss"]


def read_sweep(path):
    """Read one wrdata file (vgs first, then FIELDS) into a list of dicts."""
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 1 + len(FIELDS):
            raise ValueError(f"{path}: expected {1 + len(FIELDS)} columns, got {len(header)}")
        for line in handle:
            values = [float(v) for v in line.split()]
            if len(values) != len(header):
                raise ValueError(f"{path}: garbled row {line!r}")
            rows.append(dict(zip(["vgs"] + FIELDS, values)))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def figures(row, width_um=1.0):
    """gm/ID, intrinsic gain and fT (gate capacitance with overlaps) of one bias point."""
    current = abs(row["ids"])
    if current <= 0:
        raise ValueError("zero drain current")
    gate = abs(row["cgg"]) + abs(row["cgsol"]) + abs(row["cgdol"])
    return {
        "id_ua_per_um": current / width_um * 1e6,
        "gm_id": row["gm"] / current,
        "gm_gds": row["gm"] / row["gds"] if row["gds"] > 0 else math.inf,
        "ft_ghz": row["gm"] / (2 * math.pi * gate) / 1e9,
    }


def run(process, temp, work):
    """Simulate the sweep deck at one corner in work and return the table rows."""
    work.mkdir(parents=True, exist_ok=True)
    kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    (work / ".spiceinit").write_text(
        "set ng_nomodcheck\n" + "".join(f"osdi {kit}/{name}\n" for name in OSDI))
    (work / "corner.sp").write_text(f".lib {os.path.expandvars(MODELS)} mos_{process}\n.temp {temp}\n")
    (work / "gmid_sweep.sp").write_text(DECK.read_text())
    print(f"gmid: simulating mos_{process} at {temp} C in {work}", flush=True)
    result = subprocess.run(["ngspice", "-b", "gmid_sweep.sp"], cwd=work,
                            capture_output=True, text=True)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout:
        raise RuntimeError(f"ngspice failed, see {work / 'ngspice.log'}")
    table = []
    for device in ("nmos", "pmos"):
        for length in LENGTHS:
            for vds in DRAIN:
                for row in read_sweep(work / f"{device}_{length}_{vds}.txt"):
                    if abs(row["ids"]) < 1e-12:
                        continue
                    entry = {"device": f"sg13_lv_{device}", "process": process, "temp": temp,
                             "l_um": float(length.rstrip("u")), "vds": float(vds),
                             "vgs": abs(row["vgs"]), "vth": abs(row["vth"]),
                             "vdsat": abs(row["vdss"])}
                    entry.update(figures(row))
                    table.append(entry)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    table = run(args.process, args.temp, out / f"{args.process}_{args.temp:g}")
    path = out / f"gmid_{args.process}_{args.temp:g}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in table:
            writer.writerow({key: (f"{entry[key]:.5g}" if isinstance(entry[key], float) else entry[key])
                             for key in COLUMNS})
    print(f"gmid: wrote {len(table)} rows to {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
