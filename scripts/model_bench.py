#!/usr/bin/env python3
"""Model bench: characterise, fit, calibrate the model and compare it with the transistors."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import tomllib

import numpy as np
from scipy.optimize import linprog

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_bench import (COSIM, ROOT, bench_environment, calibrate, calibrated_code, code_params,  # noqa: E402
                      figures_of, link_built, render, respond, response_figures, run_deck)
from measure import MeasureError, read_wrdata, thd_db, tone_amplitude  # noqa: E402

CELL_DECK = ROOT / "benches" / "model_cell.sp"
COMPARATOR_DECK = ROOT / "benches" / "comparator.sp"
MODEL_CALIBRATE = ROOT / "benches" / "model_calibrate.sp"
MODEL_RESPONSE = ROOT / "benches" / "model_response.sp"
MODEL_LEVEL = ROOT / "benches" / "model_level.sp"
MODEL_GAIN = ROOT / "benches" / "model_gain.sp"
OSDI = [ROOT / "build" / "model" / "gm_cell.osdi", ROOT / "build" / "model" / "comparator.osdi"]

# codes of the cell deck, from the lowest to the highest that the calibrated_code row allows, on
# both sides of every step of bit 3
CODES = [4, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 59]
# tail_dac's fixed units, added to the code
UNITS0 = 15
REFERENCE_CODE = 32
TRANSFER_ORDERS = (1, 3, 5, 7)
OUTPUT_ORDERS = (1, 3, 5)
# each coefficient is a quadratic in the tail current
LAW_DEGREE = 2
SWEEP_SPAN = 0.3
# codes and points of the sweep where a fitted slope must keep its sign
SLOPE_CODES = range(64)
SLOPE_POINTS = 31
# span and relative tolerance of the transfer's points near zero, which cover the replica's V_in
TRANSFER_NEAR = (0.1, 0.01)
# knees of the transfer to choose from, inside the sweep
TRANSFER_KNEES = tuple(np.round(np.arange(0.2, SWEEP_SPAN + 1e-6, 0.01), 3))
# cross terms of input and output swing, x{m}{n} of vd^m vod^n, odd in the two together
CROSS_POWERS = ((1, 2), (1, 4), (2, 1), (2, 3))
# figures of the cell deck at each code, and the degree of each one's law in the tail current
LAWS = {"gcm": 1, "cout": 1, "ta": 2, "tb2": 2, "tp": 2, "cin": 2, "kin": 2, "tk": 2,
        **{f"x{m}{n}": 2 for m, n in CROSS_POWERS}}
# shortest time constant of a fitted pole, ten times above the 200 MHz top of the sweep; a pole beyond
# it lies outside the band and can fit at any time, negative ones too (fast_hot)
POLE_FLOOR = 1 / (2 * math.pi * 2e9)

# level sweep: tones in MHz and levels in mVpp of benches/model_level.sp, the periods it keeps after
# its 500 ns of settling, and the gain step between adjacent levels that counts as a jump
LEVEL_TONES_MHZ = (4, 36)
LEVELS_MVPP = (100, 150, 200, 250, 300)
LEVEL_PERIODS = 8
LEVEL_SETTLE = 500e-9
JUMP_GAIN_DB = 0.5
LEVEL_COLUMNS = ["corner", "tone_mhz", "vpp_mv", "gain_db", "thd_db", "peaking_shift_db"]

# gain sweep: factors on the model cell's output conductance, which divide its DC gain
GAIN_SCALES = (0.25, 0.5, 1, 2, 4, 8)
GAIN_COLUMNS = ["corner", "code", "scale", "gain_db", "vrep_mv", "vthr_mv", "vin_mv", "f3db_mhz", "fcal_mhz",
                "failure"]


def tail_scale(code, units0=UNITS0):
    """Tail current at a code against that at code 32."""
    return (units0 + np.asarray(code, dtype=float)) / (units0 + REFERENCE_CODE)


def read_sweep(path):
    """Return (voltage, differential output current) of one sweep, covering +-300 mV."""
    v, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, the output current alone is expected")
    current = values[:, 0]
    if v[0] > -SWEEP_SPAN + 1e-6 or v[-1] < SWEEP_SPAN - 1e-6:
        raise MeasureError(f"{path}: the sweep covers {v[0]:.3g} to {v[-1]:.3g} V, not +-{SWEEP_SPAN} V")
    if not np.all(np.isfinite(current)):
        raise MeasureError(f"{path}: the current is not finite")
    return v, current


def odd_tangent(v, order, knee):
    """v to the power order inside +-knee, continued along its tangent beyond."""
    v = np.asarray(v, dtype=float)
    inside = np.clip(v, -knee, knee)
    return inside**order + order * inside**(order - 1) * (v - inside)


def _law_columns(code, v, orders, knee):
    scale = tail_scale(code)
    return np.stack([scale**power * odd_tangent(v, order, knee) for order in orders for power in range(LAW_DEGREE + 1)],
                    axis=1)


def _slope_columns(code, v, orders):
    scale = tail_scale(code)
    return np.stack([scale**power * order * v**(order - 1) for order in orders for power in range(LAW_DEGREE + 1)],
                    axis=1)


def fit_polynomial(sweeps, orders=TRANSFER_ORDERS, direction=1, knee=SWEEP_SPAN, near=None):
    """Fit odd coefficients, each a quadratic in the tail current, to sweeps {code: (v, i)}.

    Return (coefficients[order] = (c0, c1, c2), errors[code] in percent of that run's full scale).
    The polynomial holds inside +-knee and runs on along its tangent beyond, as in the model.
    The fit is minimax: it makes the largest error over every run, each in its own full scale (the
    largest current of its sweep), as small as it can be, since the limit bounds that largest error.
    The slope is held to the sign of direction up to the knee at every code from 0 to 63, so the
    polynomial never turns back. With near = (span, tolerance), every point inside +-span is held
    within that fraction of its own current, so the small-signal slope and the replica's level stay
    true while the large-signal error takes the rest.
    """
    if direction not in (1, -1):
        raise MeasureError(f"direction {direction}, not 1 or -1")
    if not 0 < knee <= SWEEP_SPAN:
        raise MeasureError(f"knee {knee} V, not inside the sweep's +-{SWEEP_SPAN} V")
    if len(sweeps) < LAW_DEGREE + 2:
        raise MeasureError(f"{len(sweeps)} runs, at least {LAW_DEGREE + 2} are needed")
    rows, targets, near_rows, near_limits = [], [], [], []
    for code, (v, current) in sorted(sweeps.items()):
        full_scale = np.max(np.abs(current))
        if not full_scale > 0:
            raise MeasureError(f"code {code}: no output current")
        rows.append(_law_columns(code, v, orders, knee) / full_scale)
        targets.append(current / full_scale)
        if near:
            inside = (np.abs(v) <= near[0] + 1e-9) & (v != 0)
            near_rows.append(_law_columns(code, v[inside], orders, knee) / full_scale)
            near_limits.append((current[inside] / full_scale, near[1] * np.abs(current[inside]) / full_scale))
    matrix, target = np.vstack(rows), np.concatenate(targets)

    # minimise the bound t on |matrix x - target|, with the columns scaled to one for the solver
    column_scale = np.max(np.abs(matrix), axis=0)
    scaled = matrix / column_scale
    ones = np.ones((len(target), 1))
    bounds = np.vstack([np.hstack([scaled, -ones]), np.hstack([-scaled, -ones])])

    # keep the slope's sign at every code up to the knee
    grid = np.linspace(0, knee, SLOPE_POINTS)
    slopes = -direction * np.vstack([_slope_columns(code, grid, orders) for code in SLOPE_CODES]) / column_scale
    slopes /= np.max(np.abs(slopes), axis=1, keepdims=True)
    bounds = np.vstack([bounds, np.hstack([slopes, np.zeros((len(slopes), 1))])])
    limits = np.concatenate([target, -target, np.zeros(len(slopes))])

    # hold the points near zero to their own current
    if near:
        near_matrix = np.vstack(near_rows) / column_scale
        near_target = np.concatenate([target for target, _ in near_limits])
        near_width = np.concatenate([width for _, width in near_limits])
        zeros = np.zeros((len(near_matrix), 1))
        bounds = np.vstack([bounds, np.hstack([near_matrix, zeros]), np.hstack([-near_matrix, zeros])])
        limits = np.concatenate([limits, near_target + near_width, near_width - near_target])

    cost = np.zeros(scaled.shape[1] + 1)
    cost[-1] = 1
    result = linprog(cost, A_ub=bounds, b_ub=limits,
                     bounds=[(None, None)] * scaled.shape[1] + [(0, None)], method="highs")
    if result.status != 0:
        raise MeasureError(f"the minimax fit did not finish: {result.message}")
    solution = result.x[:-1] / column_scale

    width = LAW_DEGREE + 1
    coefficients = {order: tuple(solution[width * k:width * (k + 1)]) for k, order in enumerate(orders)}
    errors = {code: float(100 * np.max(np.abs(polynomial_model(coefficients, code, v, knee) - current))
                          / np.max(np.abs(current)))
              for code, (v, current) in sweeps.items()}
    return coefficients, errors


def fit_transfer(sweeps):
    """Fit the transfer at every knee of TRANSFER_KNEES; return (coefficients, knee, errors) of the best.

    Where the pairs steer their whole current inside the sweep (slow_cold), the transfer flattens
    faster than a seventh-order polynomial can, and a knee below the sweep's end follows it closer.
    Every point up to the replica's V_in is held within TRANSFER_NEAR of its own current, since the
    minimax fit alone lifts g1 by up to 3% above the cell's slope, which the filter follows.
    """
    fits = []
    for knee in TRANSFER_KNEES:
        try:
            fits.append((fit_polynomial(sweeps, TRANSFER_ORDERS, 1, knee, TRANSFER_NEAR), knee))
        except MeasureError:
            continue
    if not fits:
        raise MeasureError(f"no knee holds the transfer within {100 * TRANSFER_NEAR[1]:.3g}% inside "
                           f"+-{1e3 * TRANSFER_NEAR[0]:.0f} mV")
    (coefficients, errors), knee = min(fits, key=lambda fit: max(fit[0][1].values()))
    return coefficients, knee, errors


def polynomial_model(coefficients, code, v, knee=SWEEP_SPAN):
    """The odd polynomial of v with its coefficients at this code's tail current, along its tangent beyond the knee."""
    scale = tail_scale(code)
    return sum(sum(c * scale**power for power, c in enumerate(coefficients[order])) * odd_tangent(v, order, knee)
               for order in coefficients)


def cross_current(output, cross):
    """Return (vod, current) of the cross term: the output sweep at V_in less the one at 0 and less the
    current at zero output, each sweep (vod, i) on the same points."""
    (vod, current0), (vod_in, current_in) = output, cross
    if len(vod) != len(vod_in) or not np.allclose(vod, vod_in, atol=1e-9):
        raise MeasureError("the output sweeps at 0 and at V_in are not on the same points")
    zero = np.argmin(np.abs(vod))
    if abs(vod[zero]) > 1e-9:
        raise MeasureError("the output sweep has no point at 0 V")
    return vod, current_in - current_in[zero] - current0


def fit_cross(v_in, vod, current):
    """Fit current = sum x{m}{n} v_in^m vod^n over CROSS_POWERS by least squares; return {name: value}."""
    if not v_in > 0:
        raise MeasureError(f"V_in {v_in} V, not positive")
    columns = np.stack([v_in**m * np.asarray(vod, dtype=float)**n for m, n in CROSS_POWERS], axis=1)
    scale = np.max(np.abs(columns), axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, current, rcond=None)
    return {f"x{m}{n}": float(value) for (m, n), value in zip(CROSS_POWERS, solution / scale)}


def read_admittances(path):
    """Return (frequency, y21, y11) of one admittance sweep, each complex."""
    f, values = read_wrdata(path)
    if values.shape[1] != 4:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, the real and imaginary parts of y21 and y11 are expected")
    if f[0] > 2e6 or f[-1] < 100e6:
        raise MeasureError(f"{path}: the sweep covers {f[0]:.3g} to {f[-1]:.3g} Hz, not 2 to 100 MHz")
    return f, values[:, 0] + 1j * values[:, 1], values[:, 2] + 1j * values[:, 3]


def complex_lstsq(columns, target):
    """Least-squares real coefficients of complex columns against a complex target, real and imaginary parts alike."""
    solution, *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def fit_transadmittance(f, y21):
    """Fit y21 = Gm (1 + ta s + tb2 s^2) / (1 + tp s), with Gm taken at the lowest frequency.

    Return (ta, tb2, tp, largest error against Gm).
    """
    s = 2j * np.pi * np.asarray(f)
    gm = y21[0].real
    if not gm > 0:
        raise MeasureError(f"the transadmittance at {f[0]:.3g} Hz is {y21[0]:.4g}, not positive")
    ratio = y21 / gm
    # ratio (1 + tp s) = 1 + ta s + tb2 s^2, linear in ta, tb2 and tp
    columns = np.stack([s, s**2, -ratio * s], axis=1)
    ta, tb2, tp = complex_lstsq(columns, ratio - 1)

    # hold a pole beyond the band at the floor and fit the zeros again
    if not tp > POLE_FLOOR:
        tp = POLE_FLOOR
        ta, tb2 = complex_lstsq(np.stack([s, s**2], axis=1), ratio * (1 + tp * s) - 1)
    error = np.max(np.abs((1 + ta * s + tb2 * s**2) / (1 + tp * s) - ratio))
    return float(ta), float(tb2), float(tp), float(error)


def fit_input_admittance(f, y11):
    """Fit y11 = cin s + kin s^2 / (1 + tk s); return (cin, kin, tk, largest error against |y11|)."""
    s = 2j * np.pi * np.asarray(f)
    # y11 (1 + tk s) = cin s + (cin tk + kin) s^2, linear in cin, cin tk + kin and tk
    columns = np.stack([s, s**2, -y11 * s], axis=1)
    cin, second, tk = complex_lstsq(columns, y11)
    # hold a pole beyond the band at the floor and fit the rest again
    if not tk > POLE_FLOOR:
        tk = POLE_FLOOR
        cin, second = complex_lstsq(np.stack([s, s**2], axis=1), y11 * (1 + tk * s))
    kin = second - cin * tk
    if not cin > 0:
        raise MeasureError(f"the input admittance fits at cin {cin:.4g} F, not positive")
    model = cin * s + kin * s**2 / (1 + tk * s)
    return float(cin), float(kin), float(tk), float(np.max(np.abs(model - y11) / np.abs(y11)))


def fit_law(values, degree=1):
    """Fit value = a0 + a1 s (+ a2 s^2) to {code: value} by least squares; return (a0, a1, ...)."""
    if len(values) < degree + 2:
        raise MeasureError(f"a law of degree {degree} needs {degree + 2} codes, got {len(values)}")
    codes = sorted(values)
    return tuple(float(c) for c in np.polyfit(tail_scale(codes), [values[code] for code in codes], degree)[::-1])


def model_lines(transfer, output, laws, cell_figures, offset_v, vdd, knee=SWEEP_SPAN):
    """Return model_params.inc: the .model cards, the switches and VCM."""
    cell = [f"units0={UNITS0}"]
    for order in TRANSFER_ORDERS:
        cell += [f"g{order}_{power}={value:.8g}" for power, value in enumerate(transfer[order])]
    # the output's coefficients are conductances, the negative of the fitted current's
    for order in OUTPUT_ORDERS:
        cell += [f"go{order}_{power}={-value:.8g}" for power, value in enumerate(output[order])]
    for name in laws:
        cell += [f"{name}_{power}={value:.8g}" for power, value in enumerate(laws[name])]
    cell.append(f"pole_min={POLE_FLOOR:.6g}")
    cell.append(f"in_span={knee:.6g}")
    cell.append(f"out_span={SWEEP_SPAN:.6g}")
    cell.append(f"vbit={vdd / 2:.6g}")
    lines = ["* model parameters fitted by scripts/model_bench.py from this corner's block runs",
             ".model gm_fit gm_cell_model"]
    lines += [f"+ {word}" for word in cell]
    lines.append(f".model cmp_fit comparator_model vos={offset_v:.6g}")
    lines.append(f".param switch_ron={cell_figures['switch_ron']:.6g} switch_cap={cell_figures['cswitch']:.6g} "
                 f"switch_on_cap={cell_figures['cswitch_on']:.6g} preset_cap={cell_figures['cpreset']:.6g} "
                 f"ladder_vcm={cell_figures['ladder_vcm']:.8g}")
    return "\n".join(lines) + "\n"


def cutoff_error_pct(model_hz, transistor_hz):
    """Size of the model's cutoff error against the transistors', in percent."""
    return abs(signed_error_pct(model_hz, transistor_hz))


LIMITS = ROOT / "signoff" / "majolica.limits.toml"


def row_limit(name, path=LIMITS):
    """The max of one [[spec]] row of a limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == name:
            if "max" not in row:
                raise MeasureError(f"{path}: row {name} has no max")
            return float(row["max"])
    raise MeasureError(f"{path}: no row {name}")


def signed_error_pct(model, transistor):
    """The model's error against the transistors' figure, in percent, with its sign."""
    if not transistor > 0 or not model > 0:
        raise MeasureError(f"figures must be positive, got {model} and {transistor}")
    return 100 * (model - transistor) / transistor


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"the deck printed no {name}")
    return figures[name]


def comparator_deck(header, netlist):
    """The comparator bench's deck with this run's header and netlist."""
    title, _, body = COMPARATOR_DECK.read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def characterise(folder, header, netlist):
    """Run the cell deck and fit it.

    Return the fitted transfer and its knee, the output characteristic and small-signal laws, the cell bench's
    switch and ladder figures, the transfer's fit errors by code and the output characteristic's
    worst fit error.
    """
    print("model_bench: characterising the cell", flush=True)
    cell = figures_of(run_deck(render(CELL_DECK.read_text(), folder, header, netlist), folder, "cell.sp"))
    transfer, knee, errors = fit_transfer({code: read_sweep(folder / f"transfer_{code}") for code in CODES})
    print(f"model_bench: transfer polynomial up to {1e3 * knee:.0f} mV, tangent beyond", flush=True)
    outputs = {code: read_sweep(folder / f"output_{code}") for code in CODES}
    output, output_errors = fit_polynomial(outputs, OUTPUT_ORDERS, direction=-1)
    small_signal = {code: {"gcm": figure(cell, f"gcm_{code}"), "cout": figure(cell, f"cout_{code}")}
                    for code in CODES}

    # cross term of input and output swing at the reference's V_in
    v_in = figure(cell, "ladder_vin")
    crosses = {code: cross_current(outputs[code], read_sweep(folder / f"cross_{code}")) for code in CODES}
    for code, (vod, current) in crosses.items():
        small_signal[code].update(fit_cross(v_in, vod, current))
    largest = max(CODES, key=lambda code: np.max(np.abs(crosses[code][1])))
    print(f"model_bench: cross term of input and output swing up to {1e6 * np.max(np.abs(crosses[largest][1])):.3g} uA "
          f"(code {largest}) at {1e3 * v_in:.3g} mV", flush=True)
    admittance_errors = {}
    for code in CODES:
        f, y21, y11 = read_admittances(folder / f"admittance_{code}")
        ta, tb2, tp, error21 = fit_transadmittance(f, y21)
        cin, kin, tk, error11 = fit_input_admittance(f, y11)
        small_signal[code].update(ta=ta, tb2=tb2, tp=tp, cin=cin, kin=kin, tk=tk)
        admittance_errors[code] = max(error21, error11)
    worst = max(admittance_errors, key=admittance_errors.get)
    print(f"model_bench: admittances fitted within {100 * admittance_errors[worst]:.3g}% (code {worst})", flush=True)
    laws = {name: fit_law({code: small_signal[code][name] for code in CODES}, degree)
            for name, degree in LAWS.items()}
    cell_figures = {name: figure(cell, name) for name in ("switch_ron", "cswitch", "cswitch_on", "cpreset",
                                                          "ladder_vcm")}
    return transfer, knee, output, laws, cell_figures, errors, max(output_errors.values())


def comparator_offset(folder, header, netlist):
    """Run the comparator bench's deck and return its offset in V."""
    print("model_bench: measuring the comparator's offset", flush=True)
    comparator = figures_of(run_deck(comparator_deck(header, netlist), folder, "comparator.sp"))
    return figure(comparator, "offset_mv") / 1e3


def level_figures(path, tone_hz):
    """Return (gain in dB, THD in dB) of one level run: the output against the input over the kept periods."""
    t, values = read_wrdata(path)
    if values.shape[1] != 2:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, input and output are expected")
    start = t[-1] - LEVEL_PERIODS / tone_hz
    if start < LEVEL_SETTLE * 0.99:
        raise MeasureError(f"{path}: ends at {t[-1]:.4g} s, too early for {LEVEL_PERIODS} periods after settling")
    amplitude_in = tone_amplitude(t, values[:, 0], tone_hz, start, t[-1])
    amplitude_out = tone_amplitude(t, values[:, 1], tone_hz, start, t[-1])
    if not amplitude_in > 0 or not amplitude_out > 0:
        raise MeasureError(f"{path}: no tone")
    return 20 * math.log10(amplitude_out / amplitude_in), thd_db(t, values[:, 1], tone_hz, LEVEL_PERIODS)


def level_rows(corner, results):
    """Rows of level_sweep.csv from {(tone_mhz, vpp_mv): (gain_db, thd_db)}, and the jumps found.

    The peaking shift is the gain against that of the same tone at the lowest level. A jump is a gain step
    of more than JUMP_GAIN_DB between adjacent levels.
    """
    rows, jumps = [], []
    for tone in LEVEL_TONES_MHZ:
        previous_gain = None
        for level in LEVELS_MVPP:
            if (tone, level) not in results:
                raise MeasureError(f"no result at {tone} MHz and {level} mVpp")
            gain, thd = results[(tone, level)]
            reference = results[(tone, LEVELS_MVPP[0])][0]
            rows.append({"corner": corner, "tone_mhz": tone, "vpp_mv": level, "gain_db": round(gain, 4),
                         "thd_db": round(thd, 2), "peaking_shift_db": round(gain - reference, 4)})
            if previous_gain is not None and abs(gain - previous_gain) > JUMP_GAIN_DB:
                jumps.append(f"{corner} {tone} MHz {level} mVpp")
            previous_gain = gain
    return rows, jumps


def write_rows(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def gather_rows(run_root, bench, columns, out):
    """Join the BENCH.csv of every corner's run folder of one bench under run_root into out."""
    paths = sorted(Path(run_root).glob(f"spec/{bench}/*/{bench}.csv"))
    if not paths:
        raise MeasureError(f"{run_root}: no {bench}.csv in any run folder")
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != columns:
                raise MeasureError(f"{path}: columns {reader.fieldnames}")
            rows += list(reader)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    write_rows(out, rows, columns)
    return len(paths), len(rows)


def level_sweep(folder, header, netlist, corner):
    """Run the model filter at every tone and level, write level_sweep.csv and print the figures."""
    print("model_bench: sweeping the input level of the model", flush=True)
    run_deck(render(MODEL_LEVEL.read_text(), folder, header, netlist), folder, "model_level.sp")
    results = {(tone, level): level_figures(folder / f"level_{tone}+{level}", tone * 1e6)
               for tone in LEVEL_TONES_MHZ for level in LEVELS_MVPP}
    rows, jumps = level_rows(corner, results)
    write_rows(folder / "level_sweep.csv", rows, LEVEL_COLUMNS)
    for row in rows:
        stem = f"{row['tone_mhz']}mhz_{row['vpp_mv']}mvpp"
        print(f"gain_{stem}_db = {row['gain_db']}")
        print(f"thd_{stem}_db = {row['thd_db']}")
    for tone in LEVEL_TONES_MHZ:
        shift = [row["peaking_shift_db"] for row in rows if row["tone_mhz"] == tone][-1]
        print(f"shift_{tone}mhz_db = {shift}")
    print(f"jumps = {len(jumps)}")
    for jump in jumps:
        print(f"model_bench: jump at {jump}")


def params_of(text):
    """Return the '+ name=value' words of model_params.inc as a dict of floats."""
    params = {}
    for line in text.splitlines():
        if not line.startswith("+ "):
            continue
        name, _, value = line[2:].partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable model parameter line: {line}") from None
    return params


def scale_output(text, factor):
    """Return model_params.inc with every output conductance coefficient multiplied by factor."""
    lines = []
    for line in text.splitlines():
        name, _, value = line[2:].partition("=")
        if line.startswith("+ go"):
            line = f"+ {name}={float(value) * factor:.8g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_gain_db(params, code):
    """DC gain of the model cell at a code, g1 over go1 of their laws in the tail current."""
    scale = float(tail_scale(code))
    g1 = sum(params[f"g1_{power}"] * scale**power for power in range(LAW_DEGREE + 1))
    go1 = sum(params[f"go1_{power}"] * scale**power for power in range(LAW_DEGREE + 1))
    if not g1 > 0 or not go1 > 0:
        raise MeasureError(f"the model cell at code {code} has g1 {g1:.4g} S and go1 {go1:.4g} S, not a gain")
    return 20 * math.log10(g1 / go1)


def gain_row(corner, code, factor, gain_db, figures, f3db_hz):
    """One row of gain_sweep.csv: the cutoff that the calibration would reach, from one code's figures.

    cal_sar scales Gm until the replica's ramp from its preset -V_in meets the threshold, and the cutoff
    follows Gm, so the cutoff at the code is scaled by the ramp that the threshold needs over the ramp
    reached.
    """
    vrep, vthr, vin = figure(figures, "vrep_mv"), figure(figures, "vthr_mv"), figure(figures, "vin_mv")
    if not vrep > 0 or not vthr > 0 or not vin > 0 or not f3db_hz > 0:
        raise MeasureError(f"swing {vrep} mV, threshold {vthr} mV, input {vin} mV and cutoff {f3db_hz} Hz "
                           "must be positive")
    return {"corner": corner, "code": code, "scale": factor, "gain_db": round(gain_db, 3),
            "vrep_mv": round(vrep, 4), "vthr_mv": round(vthr, 4), "vin_mv": round(vin, 4),
            "f3db_mhz": round(f3db_hz / 1e6, 5),
            "fcal_mhz": round(f3db_hz / 1e6 * (vthr + vin) / (vrep + vin), 5), "failure": ""}


def gain_sweep(folder, header, netlist, corner, code, params):
    """Divide the model cell's gain in steps at the model's code, write gain_sweep.csv and print the figures.

    A step whose decks fail is kept in the file with its failure, and the bench then exits non-zero.
    """
    print("model_bench: sweeping the gain of the model cell", flush=True)
    rows = []
    for factor in GAIN_SCALES:
        scaled = scale_output(params, factor)
        (folder / "model_params.inc").write_text(scaled)
        gain_db = cell_gain_db(params_of(scaled), code)
        try:
            figures = figures_of(run_deck(render(MODEL_GAIN.read_text(), folder, header, netlist), folder,
                                          "model_gain.sp"))
            run_deck(render(MODEL_RESPONSE.read_text(), folder, header, netlist), folder, "model_response.sp")
            f3db_hz, _ = response_figures(folder / "model_response.txt")
            rows.append(gain_row(corner, code, factor, gain_db, figures, f3db_hz))
        except MeasureError as error:
            rows.append({"corner": corner, "code": code, "scale": factor, "gain_db": round(gain_db, 3),
                         "failure": str(error)})
            print(f"model_bench: cell gain {gain_db:.1f} dB failed: {error}", flush=True)
            continue
        print(f"model_bench: cell gain {gain_db:.1f} dB, swing {rows[-1]['vrep_mv']} mV, cutoff "
              f"{rows[-1]['f3db_mhz']} MHz, calibrated {rows[-1]['fcal_mhz']} MHz", flush=True)
    (folder / "model_params.inc").write_text(params)
    write_rows(folder / "gain_sweep.csv", rows, GAIN_COLUMNS)
    spread = [row["fcal_mhz"] for row in rows if not row["failure"]]
    failures = len(rows) - len(spread)
    if spread:
        print(f"fcal_spread_pct = {100 * (max(spread) - min(spread)) / min(spread):.4g}")
    print(f"failed_steps = {failures}")
    if failures:
        raise MeasureError(f"{failures} of {len(rows)} gain steps failed; see gain_sweep.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level-sweep", action="store_true",
                        help="fit and calibrate the model, then sweep its input level, without the transistors")
    parser.add_argument("--gain-sweep", action="store_true",
                        help="fit and calibrate the model, then divide its cell's gain in steps, without the transistors")
    parser.add_argument("--same-code", action="store_true",
                        help="fit the model, calibrate the transistors, then sweep the model's input level at "
                             "their code")
    parser.add_argument("--gather", nargs=3, metavar=("BENCH", "RUN_ROOT", "CSV"),
                        help="join the CSVs of a sweep bench (level_sweep or gain_sweep) of a signoff sim folder")
    args = parser.parse_args(argv)
    if args.gather:
        bench, run_root, out = args.gather
        columns = {"level_sweep": LEVEL_COLUMNS, "gain_sweep": GAIN_COLUMNS}
        try:
            if bench not in columns:
                raise MeasureError(f"no sweep bench {bench}")
            corners, rows = gather_rows(run_root, bench, columns[bench], out)
        except (MeasureError, OSError) as error:
            print(f"model_bench: {error}", file=sys.stderr)
            return 1
        print(f"model_bench: {rows} rows of {corners} corners into {out}")
        return 0

    try:
        folder, header, netlist, vdd = bench_environment()
        for source in [COSIM] + OSDI:
            link_built(folder, source)

        # block runs and fit
        transfer, knee, output, laws, cell_figures, errors, output_error = characterise(folder, header, netlist)
        worst = max(errors, key=errors.get)
        print(f"model_bench: fit error {errors[worst]:.3f}% at code {worst}", flush=True)

        # stop a model that misses its fit limit before the calibrations, since its agreement would mean
        # nothing; the agreement rows then fail as not measured
        fit_limit = row_limit("model_fit")
        if errors[worst] > fit_limit and not (args.level_sweep or args.gain_sweep or args.same_code):
            print(f"model_bench: the fit misses the model_fit row's {fit_limit}%, so the model is neither "
                  "calibrated nor compared", flush=True)
            print(f"fit_error_pct = {errors[worst]:.6g}")
            print(f"fit_worst_code = {worst}")
            print(f"output_fit_error_pct = {output_error:.6g}")
            return 0

        # the comparator's offset completes the model
        offset_v = comparator_offset(folder, header, netlist)
        params = model_lines(transfer, output, laws, cell_figures, offset_v, vdd, knee)
        (folder / "model_params.inc").write_text(params)

        # model: calibrate through cal_sar, then AC at its code
        print("model_bench: calibrating the model", flush=True)
        model_cal = figures_of(run_deck(render(MODEL_CALIBRATE.read_text(), folder, header, netlist),
                                        folder, "model_calibrate.sp"))
        model_code = calibrated_code(model_cal, vdd)
        (folder / "code.inc").write_text(code_params(model_code, calibrated=True))
        run_deck(render(MODEL_RESPONSE.read_text(), folder, header, netlist), folder, "model_response.sp")
        model_cutoff, model_deviation = response_figures(folder / "model_response.txt")
        print(f"model_bench: model code {model_code}, cutoff {model_cutoff / 1e6:.4g} MHz", flush=True)
        if args.level_sweep:
            print(f"model_code = {model_code}")
            print(f"model_f3db_mhz = {model_cutoff / 1e6:.6g}")
            level_sweep(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"))
            return 0
        if args.same_code:
            print("model_bench: calibrating the transistors", flush=True)
            _, code = calibrate(folder, header, netlist, vdd)
            (folder / "code.inc").write_text(code_params(code, calibrated=True))
            print(f"model_code = {model_code}")
            print(f"code = {code}")
            level_sweep(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"))
            return 0
        if args.gain_sweep:
            print(f"model_code = {model_code}")
            gain_sweep(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"), model_code, params)
            return 0

        # transistors: calibrate through cal_sar up to DONE, then AC at their code
        print("model_bench: calibrating the transistors", flush=True)
        calibration, code = calibrate(folder, header, netlist, vdd)
        respond(folder, header, netlist, code, calibration)
        cutoff, deviation = response_figures(folder / "ac_calibrated.txt")

        # parts of the agreement: both filters at the transistors' code, and both replicas at the code
        # of the transistors' last reference period, read at its end
        print("model_bench: comparing the filters and the replicas at the same codes", flush=True)
        (folder / "code.inc").write_text(code_params(code, calibrated=True))
        run_deck(render(MODEL_RESPONSE.read_text(), folder, header, netlist), folder, "model_response.sp")
        filter_error = signed_error_pct(response_figures(folder / "model_response.txt")[0], cutoff)
        replica_code = int(figure(calibration, "rep_code"))
        (folder / "code.inc").write_text(code_params(replica_code, calibrated=False))
        replica = figures_of(run_deck(render(MODEL_GAIN.read_text(), folder, header, netlist), folder,
                                      "model_gain.sp"))
        replica_error = signed_error_pct(figure(replica, "vint_mv"), figure(calibration, "rep_swing_mv"))
        held_error = signed_error_pct(figure(replica, "vrep_mv"), figure(calibration, "rep_held_mv"))
    except (MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"fit_error_pct = {errors[worst]:.6g}")
    print(f"fit_worst_code = {worst}")
    print(f"output_fit_error_pct = {output_error:.6g}")
    print(f"comparator_offset_mv = {offset_v * 1e3:.6g}")
    print(f"model_code = {model_code}")
    print(f"code = {code}")
    print(f"model_f3db_mhz = {model_cutoff / 1e6:.6g}")
    print(f"f3db_mhz = {cutoff / 1e6:.6g}")
    print(f"model_gd_dev_pct = {abs(model_deviation):.6g}")
    print(f"gd_dev_pct = {abs(deviation):.6g}")
    print(f"fc_error_pct = {cutoff_error_pct(model_cutoff, cutoff):.6g}")
    print(f"replica_code = {replica_code}")
    print(f"filter_error_signed_pct = {filter_error:.6g}")
    print(f"replica_error_signed_pct = {replica_error:.6g}")
    print(f"replica_held_error_signed_pct = {held_error:.6g}")
    print(f"filter_error_pct = {abs(filter_error):.6g}")
    print(f"replica_error_pct = {abs(replica_error):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
