"""Tests of the model bench's fit and figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

# a cell like the extracted one at typ: Gm of 0.63 mS at code 32, compressing at +-300 mV
KNOWN = {1: (1.3e-4, 6.1e-4, -1.1e-4), 3: (-2.8e-3, 5.0e-3, -1.8e-3),
         5: (7.9e-3, -8.9e-2, 4.2e-2), 7: (8.2e-2, 2.9e-1, -1.7e-1)}
VOLTS = np.linspace(-0.3, 0.3, 61)


def known_sweeps(codes=model_bench.CODES):
    return {code: (VOLTS, model_bench.polynomial_model(KNOWN, code, VOLTS)) for code in codes}


def test_fit_recovers_known_coefficients():
    print("fitting sweeps made from known coefficients")
    coefficients, errors = model_bench.fit_polynomial(known_sweeps())
    for order, values in KNOWN.items():
        assert np.allclose(coefficients[order], values, rtol=1e-5, atol=1e-9)
    assert max(errors.values()) < 1e-5


def test_fit_error_is_in_percent_of_each_runs_full_scale():
    print("doubling the current of code 8 alone")
    sweeps = known_sweeps()
    v, current = sweeps[8]
    sweeps[8] = (v, 2 * current)
    _, errors = model_bench.fit_polynomial(sweeps)
    # the law cannot follow one run at twice its current
    assert max(errors.values()) > 20
    # a run at half the current of its neighbours shows up the same way
    sweeps = known_sweeps()
    v, current = sweeps[40]
    sweeps[40] = (v, current / 2)
    _, errors = model_bench.fit_polynomial(sweeps)
    assert max(errors.values()) > 10


def test_fit_needs_enough_runs():
    with pytest.raises(MeasureError):
        model_bench.fit_polynomial(known_sweeps([16, 32, 48]))


def test_fit_rejects_a_run_without_current():
    sweeps = known_sweeps()
    sweeps[40] = (VOLTS, np.zeros_like(VOLTS))
    with pytest.raises(MeasureError):
        model_bench.fit_polynomial(sweeps)


def test_output_fit_uses_its_own_orders():
    coefficients = {1: (-1e-6, -3e-6, 0.0), 3: (-4e-5, -2e-5, 0.0), 5: (0.0, -1e-4, 0.0)}
    sweeps = {code: (VOLTS, model_bench.polynomial_model(coefficients, code, VOLTS)) for code in model_bench.CODES}
    fitted, errors = model_bench.fit_polynomial(sweeps, model_bench.OUTPUT_ORDERS, direction=-1)
    assert set(fitted) == {1, 3, 5}
    assert np.allclose(fitted[3], coefficients[3], rtol=1e-6, atol=1e-12)
    assert max(errors.values()) < 1e-6


def fitted_slopes(coefficients, v):
    return np.array([[sum(sum(c * model_bench.tail_scale(code)**power for power, c in enumerate(values))
                          * order * v**(order - 1) for order, values in coefficients.items())
                      for code in model_bench.SLOPE_CODES]])


def test_fit_keeps_the_slope_from_turning_back():
    print("fitting an output characteristic whose fifth-order term turns it back above code 59")
    coefficients = {1: (1e-5, 0.0, 0.0), 3: (2e-4, 0.0, 0.0), 5: (0.0, 0.0, -6.1e-4)}
    v = np.linspace(0, 0.3, 31)
    assert fitted_slopes(coefficients, v).min() < -1e-6
    sweeps = {code: (VOLTS, -model_bench.polynomial_model(coefficients, code, VOLTS))
              for code in model_bench.CODES}
    fitted, errors = model_bench.fit_polynomial(sweeps, model_bench.OUTPUT_ORDERS, direction=-1)
    assert fitted_slopes(fitted, v).max() < 1e-12
    # the fit gives up some of its error for that, but still follows the runs
    assert 1e-3 < max(errors.values()) < 1


def test_fit_direction_sets_the_sign_of_the_slope():
    print("fitting a rising transfer as a falling one")
    _, errors = model_bench.fit_polynomial(known_sweeps(), direction=-1)
    assert max(errors.values()) > 50
    with pytest.raises(MeasureError):
        model_bench.fit_polynomial(known_sweeps(), direction=0)


def test_tail_scale_is_one_at_code_32():
    assert model_bench.tail_scale(32) == pytest.approx(1.0)
    assert model_bench.tail_scale(0) == pytest.approx(15 / 47)


def test_laws_known_answer():
    values = {code: 2e-6 + 3e-6 * model_bench.tail_scale(code) for code in model_bench.CODES}
    a, b = model_bench.fit_law(values)
    assert a == pytest.approx(2e-6, rel=1e-6)
    assert b == pytest.approx(3e-6, rel=1e-6)
    values = {code: 1e-10 - 8e-11 * model_bench.tail_scale(code) + 2e-11 * model_bench.tail_scale(code) ** 2
              for code in model_bench.CODES}
    assert model_bench.fit_law(values, 2) == pytest.approx((1e-10, -8e-11, 2e-11), rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.fit_law({32: 1.0, 40: 1.1})


def test_cutoff_error_in_both_orders():
    print("model above and below the transistors")
    assert model_bench.cutoff_error_pct(41e6, 40e6) == pytest.approx(2.5)
    assert model_bench.cutoff_error_pct(39e6, 40e6) == pytest.approx(2.5)
    # against the transistors' cutoff, not the model's
    assert model_bench.cutoff_error_pct(40e6, 20e6) == pytest.approx(100)
    with pytest.raises(MeasureError):
        model_bench.cutoff_error_pct(40e6, 0)


def test_read_sweep(tmp_path):
    good = tmp_path / "transfer_32"
    np.savetxt(good, np.column_stack([VOLTS, 1e-3 * VOLTS]))
    v, current = model_bench.read_sweep(good)
    assert current[-1] == pytest.approx(3e-4)

    short = tmp_path / "transfer_short"
    np.savetxt(short, np.column_stack([VOLTS[10:-10], VOLTS[10:-10]]))
    with pytest.raises(MeasureError):
        model_bench.read_sweep(short)

    garbled = tmp_path / "transfer_garbled"
    garbled.write_text("-0.3 1e-5\n0.0 nan-ish\n0.3 -1e-5\n")
    with pytest.raises(MeasureError):
        model_bench.read_sweep(garbled)

    with pytest.raises(MeasureError):
        model_bench.read_sweep(tmp_path / "missing")


def test_model_code_needs_done_and_code():
    print("the model's calibration deck prints no reference diode")
    assert model_bench.calibrated_code({"code": 20.0, "done_level": 1.2}, 1.2) == 20
    with pytest.raises(MeasureError):
        model_bench.calibrated_code({"code": 20.0}, 1.2)
    with pytest.raises(MeasureError):
        model_bench.calibrated_code({"code": 20.0, "done_level": 0.0}, 1.2)


def test_model_lines_turn_the_output_slope_into_a_conductance():
    output = {1: (-1e-6, -2e-6, 0.0), 3: (0.0, 0.0, 0.0), 5: (0.0, 0.0, 0.0)}
    figures = {"switch_ron": 820.0, "cswitch": 1.2e-14, "cswitch_on": 8.1e-14, "cpreset": 1.9e-13,
               "ladder_vcm": 0.7}
    laws = {"gcm": (1e-4, 2e-4), "cout": (1.4e-13, 1e-14), "ta": (4.7e-10, 0.0, 0.0), "tb2": (-5e-20, 0.0, 0.0),
            "tp": (4.2e-10, 0.0, 1e-11), "cin": (2.6e-13, 2e-14, 0.0), "kin": (3e-23, 0.0, 0.0),
            "tk": (3.9e-10, 0.0, 0.0)}
    text = model_bench.model_lines(KNOWN, output, laws, figures, -1e-5, 1.2)
    assert "+ go1_1=2e-06" in text
    assert "+ g1_1=0.00061" in text
    assert "vos=-1e-05" in text
    assert "switch_ron=820" in text
    assert "switch_on_cap=8.1e-14" in text
    assert "preset_cap=1.9e-13" in text
    assert "+ vbit=0.6" in text
    assert f"+ pole_min={model_bench.POLE_FLOOR:.6g}" in text
    assert "+ tp_2=1e-11" in text
    assert "+ cin_0=2.6e-13" in text


def level_results(gains):
    """Results of every tone and level, with the given gains of the 4 MHz tone."""
    results = {}
    for tone in model_bench.LEVEL_TONES_MHZ:
        for level, gain in zip(model_bench.LEVELS_MVPP, gains if tone == 4 else [-3.0] * 5):
            results[(tone, level)] = (gain, -60.0 + level / 10)
    return results


def test_level_rows_shift_and_jump():
    print("a smooth compression, then a step up and a step down of 1 dB")
    rows, jumps = model_bench.level_rows("typ", level_results([-0.2, -0.25, -0.3, -0.35, -0.4]))
    assert jumps == []
    last = [row for row in rows if row["tone_mhz"] == 4][-1]
    assert last["peaking_shift_db"] == pytest.approx(-0.2)

    _, jumps = model_bench.level_rows("typ", level_results([-0.2, -0.25, 0.75, 0.7, 0.65]))
    assert jumps == ["typ 4 MHz 200 mVpp"]
    _, jumps = model_bench.level_rows("typ", level_results([-0.2, -0.25, -1.25, -1.3, -1.35]))
    assert jumps == ["typ 4 MHz 200 mVpp"]


def test_level_rows_need_every_level():
    results = level_results([-0.2] * 5)
    del results[(36, 250)]
    with pytest.raises(MeasureError):
        model_bench.level_rows("typ", results)


def test_level_figures_known_tone(tmp_path):
    print("an output of half the input with a 1% third harmonic")
    tone = 4e6
    t = np.arange(0, 2.5e-6, 1 / (tone * 256))
    vin = 0.1 * np.sin(2 * np.pi * tone * t)
    vout = 0.05 * np.sin(2 * np.pi * tone * t) + 0.0005 * np.sin(2 * np.pi * 3 * tone * t)
    path = tmp_path / "level_4+200"
    np.savetxt(path, np.column_stack([t, vin, t, vout]))
    gain, thd = model_bench.level_figures(path, tone)
    assert gain == pytest.approx(-6.0206, abs=0.01)
    assert thd == pytest.approx(-40.0, abs=0.1)

    short = tmp_path / "level_short"
    keep = t < 1.0e-6
    np.savetxt(short, np.column_stack([t[keep], vin[keep], t[keep], vout[keep]]))
    with pytest.raises(MeasureError):
        model_bench.level_figures(short, tone)


def test_gather_levels(tmp_path):
    for corner in ("typ", "slow_hot"):
        folder = tmp_path / "spec" / "level_sweep" / corner
        folder.mkdir(parents=True)
        rows, _ = model_bench.level_rows(corner, level_results([-0.2] * 5))
        model_bench.write_rows(folder / "level_sweep.csv", rows, model_bench.LEVEL_COLUMNS)
    out = tmp_path / "joined.csv"
    assert model_bench.gather_rows(tmp_path, "level_sweep", model_bench.LEVEL_COLUMNS, out) == (2, 20)
    assert out.read_text().splitlines()[0] == ",".join(model_bench.LEVEL_COLUMNS)

    (tmp_path / "spec" / "level_sweep" / "typ" / "level_sweep.csv").write_text("corner,gain\ntyp,1\n")
    with pytest.raises(MeasureError):
        model_bench.gather_rows(tmp_path, "level_sweep", model_bench.LEVEL_COLUMNS, out)
    with pytest.raises(MeasureError):
        model_bench.gather_rows(tmp_path / "nothing", "level_sweep", model_bench.LEVEL_COLUMNS, out)


FREQUENCIES = np.logspace(6, np.log10(2e8), 24)


def test_transadmittance_fit_known_answer():
    print("a doublet of 470 ps over 420 ps with a rising magnitude")
    s = 2j * np.pi * FREQUENCIES
    y21 = 6.3e-4 * (1 + 4.7e-10 * s - 5.5e-20 * s**2) / (1 + 4.2e-10 * s)
    ta, tb2, tp, error = model_bench.fit_transadmittance(FREQUENCIES, y21)
    assert ta == pytest.approx(4.7e-10, rel=0.01)
    assert tp == pytest.approx(4.2e-10, rel=0.01)
    assert tb2 == pytest.approx(-5.5e-20, rel=0.02)
    assert error < 1e-3
    with pytest.raises(MeasureError):
        model_bench.fit_transadmittance(FREQUENCIES, -y21)


def test_transadmittance_pole_beyond_band():
    print("a transadmittance with no pole in the band, as at fast_hot and code 59")
    s = 2j * np.pi * FREQUENCIES
    y21 = 8.5e-4 * (1 - 3e-11 * s - 8e-21 * s**2)
    ta, tb2, tp, error = model_bench.fit_transadmittance(FREQUENCIES, y21)
    assert tp == pytest.approx(model_bench.POLE_FLOOR)
    assert error < 5e-3
    fitted = 8.5e-4 * (1 + ta * s + tb2 * s**2) / (1 + tp * s)
    assert np.max(np.abs(fitted / y21 - 1)) < 5e-3


def test_input_admittance_fit_known_answer():
    print("287 fF with a negative conductance rising as f squared")
    s = 2j * np.pi * FREQUENCIES
    y11 = 2.87e-13 * s + 3.4e-23 * s**2 / (1 + 3.9e-10 * s)
    cin, kin, tk, error = model_bench.fit_input_admittance(FREQUENCIES, y11)
    assert cin == pytest.approx(2.87e-13, rel=1e-3)
    assert kin == pytest.approx(3.4e-23, rel=0.01)
    assert tk == pytest.approx(3.9e-10, rel=0.01)
    assert error < 1e-3
    # a capacitance of the wrong sign is not an input admittance
    with pytest.raises(MeasureError):
        model_bench.fit_input_admittance(FREQUENCIES, -y11)


def test_input_admittance_pole_beyond_band():
    print("442 fF and a negative conductance with no pole in the band, as at fast_hot")
    s = 2j * np.pi * FREQUENCIES
    y11 = 4.42e-13 * s + 3.0e-24 * s**2
    cin, kin, tk, error = model_bench.fit_input_admittance(FREQUENCIES, y11)
    assert tk == pytest.approx(model_bench.POLE_FLOOR)
    assert cin == pytest.approx(4.42e-13, rel=1e-3)
    assert kin == pytest.approx(3.0e-24, rel=0.1)
    assert error < 0.01


def test_read_admittances(tmp_path):
    path = tmp_path / "admittance_32"
    columns = [FREQUENCIES, np.ones(24), FREQUENCIES, np.zeros(24), FREQUENCIES, np.zeros(24),
               FREQUENCIES, 1e-12 * FREQUENCIES]
    np.savetxt(path, np.column_stack(columns))
    f, y21, y11 = model_bench.read_admittances(path)
    assert y21[0] == 1
    assert y11[-1].imag == pytest.approx(2e-4)
    np.savetxt(path, np.column_stack(columns[:4]))
    with pytest.raises(MeasureError):
        model_bench.read_admittances(path)


def capacitors(path):
    """The cap_cmim instances of a netlist file: name to (nodes, w, l)."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[3] == "cap_cmim":
            sizes = dict(word.split("=", 1) for word in words[4:])
            found[words[0].upper()] = (tuple(word.upper() for word in words[1:3]), sizes["w"], sizes["l"])
    return found


def test_model_replica_has_the_replicas_capacitors():
    root = Path(__file__).resolve().parents[1]
    drawn = capacitors(root / "cells" / "replica.sp")
    model = capacitors(root / "model" / "replica.sp")
    assert set(drawn) == {"XCR", "XCMP", "XCMN", "XCDP", "XCDN"}
    assert model == drawn


PARAMS = """* model parameters
.model gm_fit gm_cell_model
+ units0=15
+ g1_0=0.0001
+ g1_1=0.0004
+ g1_2=0
+ go1_0=1e-06
+ go1_1=4e-06
+ go1_2=0
+ go3_0=2e-05
.model cmp_fit comparator_model vos=0
"""


def test_scale_output_multiplies_only_the_output_conductance():
    print("doubling the output conductance leaves the transfer alone")
    params = model_bench.params_of(model_bench.scale_output(PARAMS, 2))
    assert params["go1_1"] == pytest.approx(8e-6)
    assert params["go3_0"] == pytest.approx(4e-5)
    assert params["g1_1"] == pytest.approx(4e-4)
    assert ".model cmp_fit comparator_model vos=0" in model_bench.scale_output(PARAMS, 2)


def test_cell_gain_known_answer():
    print("0.5 mS over 5 uS at code 32 is 40 dB, and 6 dB less at twice the conductance")
    params = model_bench.params_of(PARAMS)
    assert model_bench.cell_gain_db(params, 32) == pytest.approx(40.0)
    assert model_bench.cell_gain_db(model_bench.params_of(model_bench.scale_output(PARAMS, 2)), 32) == \
        pytest.approx(40.0 - 20 * np.log10(2))
    with pytest.raises(MeasureError):
        model_bench.cell_gain_db(model_bench.params_of(model_bench.scale_output(PARAMS, -1)), 32)
    with pytest.raises(MeasureError):
        model_bench.params_of("+ g1_0=fast\n")


def test_gain_row_scales_the_cutoff_by_the_missing_ramp():
    print("a ramp 2% short of the threshold's ramp from the preset lifts the cutoff by 2%")
    figures = {"vrep_mv": 243.3, "vthr_mv": 250.0, "vin_mv": 85.0}
    row = model_bench.gain_row("typ", 20, 1, 36.0, figures, 40e6)
    assert row["fcal_mhz"] == pytest.approx(40.0 * 335.0 / 328.3, rel=1e-5)
    assert row["fcal_mhz"] == pytest.approx(40.8164, rel=1e-4)
    assert row["f3db_mhz"] == pytest.approx(40.0)
    # the threshold and the swing swapped give the opposite error
    swapped = model_bench.gain_row("typ", 20, 1, 36.0, {"vrep_mv": 250.0, "vthr_mv": 243.3, "vin_mv": 85.0}, 40e6)
    assert swapped["fcal_mhz"] < 40.0 < row["fcal_mhz"]
    for missing in ("vrep_mv", "vthr_mv", "vin_mv"):
        with pytest.raises(MeasureError):
            model_bench.gain_row("typ", 20, 1, 36.0, {k: v for k, v in figures.items() if k != missing}, 40e6)
    with pytest.raises(MeasureError):
        model_bench.gain_row("typ", 20, 1, 36.0, {"vrep_mv": -245.0, "vthr_mv": 249.9, "vin_mv": 85.0}, 40e6)


def test_signed_error_keeps_its_sign():
    print("a model 2% high reads +2%, and the same figures swapped read about -1.96%")
    assert model_bench.signed_error_pct(40.8, 40.0) == pytest.approx(2.0)
    assert model_bench.signed_error_pct(40.0, 40.8) == pytest.approx(-1.9608, abs=1e-4)
    with pytest.raises(MeasureError):
        model_bench.signed_error_pct(40.0, 0.0)
    with pytest.raises(MeasureError):
        model_bench.signed_error_pct(-40.0, 40.0)


def test_row_limit_reads_the_locked_fit_limit(tmp_path):
    print("the model_fit row's limit is 1%, and a missing or garbled file fails")
    assert model_bench.row_limit("model_fit") == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        model_bench.row_limit("no_such_row")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = 'model_fit'\n")
    with pytest.raises(MeasureError):
        model_bench.row_limit("model_fit", garbled)
    with pytest.raises(MeasureError):
        model_bench.row_limit("model_fit", tmp_path / "missing.toml")


OUTPUT_VOLTS = np.linspace(-0.3, 0.3, 25)


def test_cross_term_known_answer():
    print("taking a known cross term of 84 mV and the output swing apart from the two output sweeps")
    v_in = 0.084
    known = {"x12": -5.8e-5, "x14": -1.0e-4, "x21": -1.3e-4, "x23": 4.0e-4}
    cross = sum(known[f"x{m}{n}"] * v_in**m * OUTPUT_VOLTS**n for m, n in model_bench.CROSS_POWERS)
    output = -1e-5 * OUTPUT_VOLTS - 2e-4 * OUTPUT_VOLTS**3
    # the sweep at V_in carries the transfer's current at zero output as well
    vod, current = model_bench.cross_current((OUTPUT_VOLTS, output), (OUTPUT_VOLTS, 44.6e-6 + output + cross))
    assert np.allclose(current, cross, atol=1e-12)
    fitted = model_bench.fit_cross(v_in, vod, current)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    # -0.7 uA at 300 mV, as the extracted cell at fast_hot and code 13
    assert cross[-1] == pytest.approx(-0.71e-6, rel=0.05)


def test_cross_term_needs_matching_sweeps():
    output = (OUTPUT_VOLTS, -1e-5 * OUTPUT_VOLTS)
    with pytest.raises(MeasureError):
        model_bench.cross_current(output, (OUTPUT_VOLTS[:-1], -1e-5 * OUTPUT_VOLTS[:-1]))
    shifted = OUTPUT_VOLTS + 0.01
    with pytest.raises(MeasureError):
        model_bench.cross_current((shifted, -1e-5 * shifted), (shifted, -1e-5 * shifted))
    with pytest.raises(MeasureError):
        model_bench.fit_cross(0, OUTPUT_VOLTS, np.zeros_like(OUTPUT_VOLTS))


def test_tangent_beyond_the_knee():
    print("continuing v^3 beyond a knee of 0.2 V")
    assert model_bench.odd_tangent(0.1, 3, 0.2) == pytest.approx(1e-3)
    assert model_bench.odd_tangent(0.3, 3, 0.2) == pytest.approx(0.008 + 3 * 0.04 * 0.1)
    assert model_bench.odd_tangent(-0.3, 3, 0.2) == pytest.approx(-(0.008 + 3 * 0.04 * 0.1))
    # an even power runs on upwards on both sides
    assert model_bench.odd_tangent(-0.3, 2, 0.2) == pytest.approx(0.04 + 2 * 0.2 * 0.1)


def test_transfer_fit_picks_a_knee_for_a_flat_top():
    print("fitting a transfer that saturates inside the sweep, like slow_cold")
    sweeps = {code: (VOLTS, 1e-4 * model_bench.tail_scale(code) * np.tanh(VOLTS / 0.08)) for code in model_bench.CODES}
    _, knee_all, errors_knee = model_bench.fit_transfer(sweeps)
    _, errors_plain = model_bench.fit_polynomial(sweeps)
    assert knee_all < 0.3
    assert max(errors_knee.values()) < 0.8 * max(errors_plain.values())


def test_points_near_zero_hold_their_own_current():
    print("holding a compressing transfer within 0.01% of its own current inside +-100 mV")
    sweeps = {code: (VOLTS, 1e-4 * model_bench.tail_scale(code) * np.tanh(VOLTS / 0.2)) for code in model_bench.CODES}

    def worst_near(coefficients):
        inside = (np.abs(VOLTS) <= 0.1 + 1e-9) & (VOLTS != 0)
        return max(np.max(np.abs(model_bench.polynomial_model(coefficients, code, VOLTS[inside])
                                 / current[inside] - 1)) for code, (_, current) in sweeps.items())

    free, free_errors = model_bench.fit_polynomial(sweeps)
    held, held_errors = model_bench.fit_polynomial(sweeps, near=(0.1, 1e-4))
    assert worst_near(free) > 2e-3
    assert worst_near(held) < 1e-4 + 1e-8
    # the large-signal error pays for it
    assert max(held_errors.values()) > 5 * max(free_errors.values())
    with pytest.raises(MeasureError):
        model_bench.fit_polynomial(sweeps, near=(0.1, 0.0))
