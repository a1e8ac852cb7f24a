# ============================================================================
# test_waves.py   tests of the waveform measurements
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves
import whole_post
import divide_post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency, stop=100e-9, points=200_000, amplitude=0.5, offset=0.0):
    time = np.linspace(0.0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def trapezoid(rise, fall, period=4e-9, high_time=2e-9, cycles=6, vdd=1.2):
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        start = 0.5e-9 + cycle * period
        corners_t += [start, start + rise, start + high_time, start + high_time + fall]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.linspace(0.0, cycles * period + 1e-9, 100_000)
    return time, np.interp(time, corners_t, corners_v)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    time, value = sine(2.44e9)
    assert waves.mean_frequency(time, value, 0.0, 10e-9, 90e-9) == pytest.approx(2.44e9, rel=1e-4)


def test_frequency_of_an_offset_square_at_mid_rail():
    time, value = trapezoid(50e-12, 50e-12, period=1.6e-9, high_time=0.8e-9, cycles=40)
    assert waves.mean_frequency(time, value, 0.6, 2e-9, 60e-9) == pytest.approx(625e6, rel=1e-3)


def test_rise_and_fall_crossings_are_not_swapped():
    time, value = trapezoid(100e-12, 100e-12, cycles=1)
    assert waves.crossings(time, value, 0.6, "rise")[0] == pytest.approx(0.55e-9, abs=1e-12)
    assert waves.crossings(time, value, 0.6, "fall")[0] == pytest.approx(2.55e-9, abs=1e-12)


def test_edge_is_twenty_to_eighty_percent():
    time, value = trapezoid(500e-12, 500e-12)
    assert waves.slowest_edge(time, value, 0.24, 0.96, 0.0, 20e-9) == pytest.approx(300e-12, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(200e-12, 400e-12), (400e-12, 200e-12)])
def test_slowest_edge_in_both_orders(rise, fall):
    time, value = trapezoid(rise, fall)
    assert waves.slowest_edge(time, value, 0.24, 0.96, 0.0, 20e-9) == pytest.approx(0.6 * 400e-12, rel=1e-3)


def test_too_few_cycles_fail():
    time, value = sine(0.1e9, stop=20e-9)
    with pytest.raises(waves.WaveError):
        waves.mean_frequency(time, value, 0.0, 0.0, 20e-9)


def test_a_flat_line_has_no_edges():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(waves.WaveError):
        waves.slowest_edge(time, np.zeros_like(time), 0.24, 0.96, 0.0, 10e-9)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  vdiff  div4\n 0 0.1 0\n 1e-12 0.2 1.2\n 2e-12 0.3 1.2\n")
    table = waves.load_table(str(path))
    assert list(table) == ["time", "vdiff", "div4"]
    assert table["div4"][1] == 1.2


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="cannot read"):
        waves.load_table(str(tmp_path / "absent.txt"))


def test_garbled_table_fails():
    with pytest.raises(waves.WaveError, match="not numeric"):
        waves.load_table(os.path.join(CASES, "garbled_wave.txt"))


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  vdiff\n 0 0.1\n 1e-12\n 2e-12 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.load_table(str(path))


# ----------------------------------------------------------------------------
# Whole-bench figures
# ----------------------------------------------------------------------------

def whole_table(tank_hz, stop=450e-9, points=400_000, vdd=1.2):
    time = np.linspace(0.0, stop, points)
    vdiff = 0.6 * np.sin(2 * np.pi * tank_hz * time)
    div4 = np.where(np.sin(2 * np.pi * tank_hz / 4 * time) > 0, vdd, 0.0)
    return {"time": time, "vdiff": vdiff, "div4": div4}


def test_count_error_is_zero_for_the_right_count():
    figures = whole_post.judge(whole_table(2.44e9), {"count": 122, "done_ns": 310, "vdd": 1.2})
    assert figures["freq_ghz"] == pytest.approx(2.44, rel=1e-3)
    assert figures["divide_ratio"] == pytest.approx(4.0, rel=1e-3)
    assert figures["count_error"] < 0.1


@pytest.mark.parametrize("count", [61, 244, 106])
def test_count_error_shows_a_wrong_count(count):
    figures = whole_post.judge(whole_table(2.44e9), {"count": count, "done_ns": 310, "vdd": 1.2})
    assert figures["count_error"] > 15


def test_count_file_without_done_fails(tmp_path):
    path = tmp_path / "whole_count.txt"
    path.write_text("count 122\nvdd 1.2\n")
    with pytest.raises(waves.WaveError, match="done_ns"):
        whole_post.read_count(str(path))


# ----------------------------------------------------------------------------
# Divide-by-four check
# ----------------------------------------------------------------------------




def divided_table(tank_hz, ratio, vdd=1.2):
    time = np.linspace(10e-9, 24e-9, 100_000)
    vdiff = 0.4 * np.sin(2 * np.pi * tank_hz * time)
    div4 = np.where(np.sin(2 * np.pi * tank_hz / ratio * time) > 0, vdd, 0.0)
    return {"time": time, "vdiff": vdiff, "div4": div4}


def test_divide_by_four_passes():
    tank, division = divide_post.ratio(divided_table(2.6e9, 4), 1.2)
    assert tank == pytest.approx(2.6e9, rel=1e-3)
    assert not divide_post.failed(division)


@pytest.mark.parametrize("wrong", [2, 3, 8])
def test_wrong_ratio_fails(wrong):
    _, division = divide_post.ratio(divided_table(2.6e9, wrong), 1.2)
    assert divide_post.failed(division)


def test_stuck_output_fails():
    table = divided_table(2.6e9, 4)
    table["div4"] = np.full_like(table["time"], 1.2)
    _, division = divide_post.ratio(table, 1.2)
    assert divide_post.failed(division)


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "divide_runs.txt"
    path.write_text("vdd one\n")
    with pytest.raises(waves.WaveError):
        divide_post.read_vdd(str(path))
