# ============================================================================
# test_power.py   tests of the power bench's figures
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power


def test_power_from_a_drawn_current():
    assert power.power_mw(-4.0625e-3, 1.2) == pytest.approx(4.875)


def test_current_into_the_supply_fails():
    with pytest.raises(power.BenchError):
        power.power_mw(4.0625e-3, 1.2)


def test_value_reads_one_printed_figure():
    text = "noise\nanalog_supply_a -0.00406374\ndiv4_hz 6.11e+08\n"
    assert power.value(text, "analog_supply_a") == pytest.approx(-4.06374e-3)
    assert power.value(text, "div4_hz") == pytest.approx(611e6)


def test_missing_figure_fails():
    with pytest.raises(power.BenchError, match="0 times"):
        power.value("analog_supply_a -0.004\n", "div4_hz")


def test_empty_figure_of_a_failed_measure_fails():
    with pytest.raises(power.BenchError):
        power.value("div4_hz \n", "div4_hz")


def test_garbled_figure_fails():
    with pytest.raises(power.BenchError, match="not a number"):
        power.value("div4_hz 6.1.1e8\n", "div4_hz")


def test_counting_window_is_sixteen_div4_cycles():
    assert power.stop_ns(600e6) == pytest.approx(power.COUNTER_START_NS + 16 / 0.6)
