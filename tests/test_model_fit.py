# ============================================================================
# test_model_fit.py   tests of the model fit and its table
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_fit

VDD = 1.2
BASE, SWING, CENTRE, WIDTH = 0.17, -0.0184, 0.55, 0.63


def tank_hz(volts, base=BASE, swing=SWING, centre=CENTRE, width=WIDTH):
    return 1e9 / np.sqrt(base + swing * np.tanh((np.asarray(volts) - centre) / width))


def band(code=0):
    return model_fit.Band(BASE + 0.008 * code, SWING, CENTRE, WIDTH, 0.8 - 0.02 * code, 0.35)


# ----------------------------------------------------------------------------
# Varactor under the swing
# ----------------------------------------------------------------------------

SWEEP = np.linspace(-2.0, 1.5, 71)


def test_constant_capacitance_is_kept():
    average = model_fit.swing_average(SWEEP, np.full(71, 5e-13), 0.35, 0.8, [0.0, 0.6, 1.2])
    assert average == pytest.approx([5e-13] * 3, rel=1e-12)


def test_linear_capacitance_is_taken_at_the_centre_of_the_swing():
    # C rises with gate-to-well voltage, which is common mode minus vtune.
    capacitance = 4e-13 + 1e-13 * SWEEP
    average = model_fit.swing_average(SWEEP, capacitance, 0.35, 0.8, [0.0, 1.2])
    assert average == pytest.approx([4e-13 + 0.35e-13, 4e-13 - 0.85e-13], rel=1e-9)


def test_each_gate_swings_by_half_the_differential_amplitude():
    # A step at 0 V seen from 0.2 V below: the gate is above the step for the
    # arc u > 0.5 of a 0.4 V swing, which weighs 0.1955 of the cycle.
    volts = np.array([-2.0, -1e-6, 1e-6, 2.0])
    capacitance = np.array([1e-15, 1e-15, 1e-12, 1e-12])
    average = model_fit.swing_average(volts, capacitance, 0.0, 0.8, [0.2], points=4000)
    arc = (math.pi / 2 - (0.5 * math.sqrt(0.75) + math.asin(0.5))) / 2
    assert average[0] == pytest.approx(1e-15 + (1e-12 - 1e-15) * 2 / math.pi * arc, rel=1e-3)


def test_swing_beyond_the_sweep_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.swing_average(SWEEP, np.full(71, 5e-13), 0.35, 0.8, [4.0])


def test_sweep_out_of_order_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.swing_average(SWEEP[::-1], np.full(71, 5e-13), 0.35, 0.8, [0.6])


def test_capacitance_that_is_not_positive_fails():
    capacitance = np.full(71, 5e-13)
    capacitance[10] = -1e-15
    with pytest.raises(model_fit.FitError):
        model_fit.swing_average(SWEEP, capacitance, 0.35, 0.8, [0.6])


def test_known_tanh_width_is_recovered():
    volts = np.linspace(0, VDD, 49)
    values = 6e-13 - 2e-13 * np.tanh((volts - 0.58) / 0.62)
    assert model_fit.tanh_width(volts, values) == pytest.approx(0.62, rel=1e-3)


def test_straight_line_has_no_tanh_width():
    volts = np.linspace(0, VDD, 49)
    with pytest.raises(model_fit.FitError):
        model_fit.tanh_width(volts, 6e-13 - 1e-13 * volts)


def test_scattered_capacitance_fails():
    volts = np.linspace(0, VDD, 49)
    values = 6e-13 - 2e-13 * np.tanh((volts - 0.58) / 0.62)
    values[::2] *= 1.2
    with pytest.raises(model_fit.FitError):
        model_fit.tanh_width(volts, values)


# ----------------------------------------------------------------------------
# Band fit
# ----------------------------------------------------------------------------

def test_known_tank_is_recovered_from_three_points():
    volts = [0.0, 0.6, 1.2]
    base, swing, centre = model_fit.fit_band(volts, tank_hz(volts), WIDTH)
    assert (base, swing, centre) == pytest.approx((BASE, SWING, CENTRE), rel=1e-9)


def test_fitted_band_matches_between_its_points():
    volts = [0.0, 0.6, 1.2]
    base, swing, centre = model_fit.fit_band(volts, tank_hz(volts), WIDTH)
    fitted = model_fit.Band(base, swing, centre, WIDTH, 0.8, 0.35)
    for tune in (0.3, 0.9):
        assert model_fit.frequency_hz(fitted, tune, VDD) == pytest.approx(tank_hz(tune), rel=1e-12)


def test_frequency_rises_with_vtune_and_is_clamped():
    fitted = band()
    assert model_fit.frequency_hz(fitted, 1.2, VDD) > model_fit.frequency_hz(fitted, 0.0, VDD)
    assert model_fit.frequency_hz(fitted, -0.4, VDD) == model_fit.frequency_hz(fitted, 0.0, VDD)
    assert model_fit.frequency_hz(fitted, 1.9, VDD) == model_fit.frequency_hz(fitted, VDD, VDD)


def test_tuning_that_turns_back_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_band([0.0, 0.6, 1.2], [2.40e9, 2.45e9, 2.42e9], WIDTH)


def test_points_that_no_tanh_of_the_width_passes_fail():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_band([0.0, 0.6, 1.2], [2.40e9, 2.50e9, 2.5001e9], WIDTH)


def test_missing_fit_point_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_band([0.0, 1.2], tank_hz([0.0, 1.2]), WIDTH)


def test_failed_run_frequency_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_band([0.0, 0.6, 1.2], [2.40e9, float("nan"), 2.50e9], WIDTH)


# ----------------------------------------------------------------------------
# Comparison and band order
# ----------------------------------------------------------------------------

def test_worst_error_in_either_order():
    transistors = {(0, 0.3): 2.0e9, (1, 0.3): 2.0e9}
    worst, where = model_fit.worst_error_pct(transistors, {(0, 0.3): 2.02e9, (1, 0.3): 1.96e9})
    assert (worst, where) == (pytest.approx(2.0), (1, 0.3))
    worst, where = model_fit.worst_error_pct(transistors, {(0, 0.3): 1.96e9, (1, 0.3): 2.02e9})
    assert (worst, where) == (pytest.approx(2.0), (0, 0.3))


def test_error_is_taken_against_the_transistors():
    assert model_fit.worst_error_pct({(0, 0.3): 2.0e9}, {(0, 0.3): 3.0e9})[0] == pytest.approx(50.0)


def test_missing_model_point_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.worst_error_pct({(0, 0.3): 2.0e9, (0, 0.9): 2.1e9}, {(0, 0.3): 2.0e9})


def test_failed_transistor_frequency_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.worst_error_pct({(0, 0.3): float("nan")}, {(0, 0.3): 2.0e9})


def test_bands_in_order_have_no_order_error():
    assert model_fit.order_errors({code: 2.6e9 - 0.06e9 * code for code in range(8)}) == 0


def test_swapped_bands_are_counted():
    frequencies = {code: 2.6e9 - 0.06e9 * code for code in range(8)}
    frequencies[3], frequencies[4] = frequencies[4], frequencies[3]
    assert model_fit.order_errors(frequencies) == 1
    frequencies = {code: 2.6e9 - 0.06e9 * code for code in range(8)}
    frequencies[2], frequencies[5] = frequencies[5], frequencies[2]
    assert model_fit.order_errors(frequencies) == 2


def test_equal_bands_are_an_order_error():
    frequencies = {code: 2.6e9 - 0.06e9 * code for code in range(8)}
    frequencies[6] = frequencies[5]
    assert model_fit.order_errors(frequencies) == 1


def test_missing_band_fails_the_order():
    with pytest.raises(model_fit.FitError):
        model_fit.order_errors({code: 2.6e9 - 0.06e9 * code for code in range(7)})


# ----------------------------------------------------------------------------
# Fit file and table
# ----------------------------------------------------------------------------

def test_fit_file_round_trip(tmp_path):
    path = tmp_path / "model_fits.csv"
    bands = [band(code) for code in range(8)]
    model_fit.write_fits(path, VDD, bands)
    assert model_fit.read_fits(path) == (VDD, bands)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: [lines[0].replace("width_v", "span_v")] + lines[1:],
    lambda lines: lines[:4] + [lines[4].replace("0.63", "0.6x")] + lines[5:],
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],
    lambda lines: lines[:5] + [lines[5].replace("0.63", "nan")] + lines[6:],
])
def test_garbled_fit_file_fails(tmp_path, change):
    path = tmp_path / "model_fits.csv"
    model_fit.write_fits(path, VDD, [band(code) for code in range(8)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_fits(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_fits(tmp_path / "model_fits.csv")


def test_table_holds_every_band_and_its_source(tmp_path):
    fits = tmp_path / "model_fits.csv"
    table = tmp_path / "armtank_vco_table.svh"
    model_fit.write_fits(fits, VDD, [band(code) for code in range(8)])
    assert model_fit.main([str(fits), "--out", str(table), "--source", "run of a test"]) == 0
    text = table.read_text()
    assert text.splitlines()[3].startswith("// Generated by")
    assert "// run of a test" in text
    assert "localparam real VDD_V = 1.2;" in text
    for code in range(8):
        row = text.split(f"3'd{code}: row = '{{")[1].split("}")[0]
        assert [float(word) for word in row.split(",")] == pytest.approx(
            [getattr(band(code), name) for name in model_fit.COLUMNS], rel=1e-8)


def test_table_from_a_garbled_fit_file_fails(tmp_path):
    fits = tmp_path / "model_fits.csv"
    fits.write_text("band,base_ns2\n")
    assert model_fit.main([str(fits), "--out", str(tmp_path / "table.svh")]) == 1
    assert not (tmp_path / "table.svh").exists()
