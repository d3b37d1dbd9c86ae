#!/usr/bin/env python3
"""Calibrated ac bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, f3db, group_delay_dev_pct, read_wrdata  # noqa: E402
from shared_run import run_shared  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CALIBRATE = ROOT / "benches" / "ac_calibrate.sp"
RESPONSE = ROOT / "benches" / "ac_response.sp"
COSIM = ROOT / "build" / "cal_sar_cosim.vvp"

# The two decks draw the same sample only if they read the same reference diode voltage.
SAME_SAMPLE_MV = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/benches/(\S+\.inc)\s*$", re.MULTILINE)
ERROR = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*mismatched XSPICE|.*simulation interrupted)",
                   re.IGNORECASE | re.MULTILINE)


def render(text, folder, header, netlist):
    """Return a deck with its paths filled in, writing the bench includes it names into folder."""
    for name in INCLUDE.findall(text):
        source = (ROOT / "benches" / name).read_text()
        (folder / name).write_text(render(source, folder, header, netlist))
    text = INCLUDE.sub(lambda match: f".include {match.group(1)}", text)
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    # ngspice lowers the case of d_cosim's path, so the compiled logic is linked into the folder
    text = text.replace("$ROOT/build/cal_sar_cosim.vvp", "cal_sar_cosim.vvp")
    text = text.replace("$ROOT", str(ROOT))
    if "$ROOT" in text or "$SIGNOFF" in text:
        raise MeasureError("a deck still holds an unfilled path")
    return text


def response_figures(path):
    """Return (cutoff in Hz, signed group-delay deviation in percent) of one AC sweep file."""
    f, values = read_wrdata(path)
    if values.shape[1] != 2:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, magnitude and phase are expected")
    gain_db, phase = values[:, 0], values[:, 1]
    return f3db(f, gain_db), group_delay_dev_pct(f, phase)


def figures_of(log):
    """Return the 'name = number' lines of an ngspice log as a dict; a repeated name keeps its last value."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure line: {line.strip()}") from None
    return figures


def six_bit(code):
    """A code as an int, or fail if it is not a 6-bit code."""
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"code {code} is not a 6-bit code")
    return int(code)


def calibrated_code(figures, vdd):
    """Return the code that cal_sar found, or fail if the search did not finish."""
    if "code" not in figures or "done_level" not in figures:
        raise MeasureError("the calibration deck printed no code or DONE level")
    if figures["done_level"] < vdd / 2:
        raise MeasureError("DONE is low at the end of the calibration")
    return six_bit(figures["code"])


MID_CODE = 32


def code_params(code, calibrated):
    """Return the .param lines that set the six code bits, and whether the code is the calibrated one."""
    lines = "".join(f".param bit{bit}={(code >> bit) & 1}\n" for bit in range(5, -1, -1))
    return lines + f".param calibrated={int(calibrated)}\n"


def check_same_sample(calibration, response):
    """Fail unless both decks read the same reference diode voltage."""
    if "iref_ac_mv" not in response:
        raise MeasureError("the response deck printed no reference")
    difference = response["iref_ac_mv"] - calibration["iref_cal_mv"]
    if abs(difference) > SAME_SAMPLE_MV:
        raise MeasureError(f"the decks drew different samples: reference {calibration['iref_cal_mv']:.4f} mV "
                           f"against {response['iref_ac_mv']:.4f} mV")


def run_deck(text, folder, name):
    """Run one deck in folder with ngspice and return its log."""
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}")
    error = ERROR.search(log)
    if error:
        raise MeasureError(f"{name}: {error.group(0).strip()}")
    return log


def bench_environment():
    """Return (run folder, header, netlist, supply) from signoff's environment, or fail."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as missing:
        raise MeasureError(f"no usable {missing}") from None


def link_built(folder, source):
    """Link a built file into the run folder, or fail if it is not built."""
    if not source.exists():
        raise MeasureError(f"{source} is not built")
    target = folder / source.name
    if not target.exists():
        target.symlink_to(source)


def calibrate(folder, header, netlist, vdd):
    """Calibrate the transistors with cal_sar up to DONE; return the deck's figures and the code.

    The ac and model benches calibrate the same netlist at the same corner, so whichever comes second
    reads the first one's run.
    """
    text = render(CALIBRATE.read_text(), folder, header, netlist)
    log, ran = run_shared(text, folder, "calibrate.sp", header, netlist, run_deck, inputs=[COSIM.name])
    if not ran:
        print("calibration: read from another bench's identical run in this sign-off", flush=True)
    calibration = figures_of(log)
    if "iref_cal_mv" not in calibration:
        raise MeasureError("the calibration deck printed no reference")
    return calibration, calibrated_code(calibration, vdd)


def respond(folder, header, netlist, code, calibration, calibrated=True, name="response.sp"):
    """Run the response deck at a code on the calibration's sample; return its figures."""
    (folder / "code.inc").write_text(code_params(code, calibrated))
    response = figures_of(run_deck(render(RESPONSE.read_text(), folder, header, netlist), folder, name))
    check_same_sample(calibration, response)
    return response


def main():
    try:
        folder, header, netlist, vdd = bench_environment()
        link_built(folder, COSIM)

        # calibrate with cal_sar up to DONE
        print("ac_bench: calibrating", flush=True)
        calibration, code = calibrate(folder, header, netlist, vdd)
        print(f"ac_bench: cal_sar found code {code}", flush=True)

        # AC and noise at that code, then AC at the mid code
        response = respond(folder, header, netlist, code, calibration)
        if "vn_in_nv" not in response:
            raise MeasureError("the response deck printed no noise")
        respond(folder, header, netlist, MID_CODE, calibration, calibrated=False, name="response_mid.sp")
        cutoff, deviation = response_figures(folder / "ac_calibrated.txt")
        cutoff_mid, _ = response_figures(folder / "ac_mid_code.txt")
    except (MeasureError, OSError) as error:
        print(f"ac_bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"iref_cal_mv = {calibration['iref_cal_mv']:.6g}")
    print(f"iref_ac_mv = {response['iref_ac_mv']:.6g}")
    print(f"f3db_mhz = {cutoff / 1e6:.6g}")
    print(f"f3db_uncal_mhz = {cutoff_mid / 1e6:.6g}")
    # the row bounds the size of the deviation, either sign
    print(f"gd_dev_pct = {abs(deviation):.6g}")
    print(f"gd_dev_signed_pct = {deviation:.6g}")
    print(f"vn_in_nv = {response['vn_in_nv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
