# ============================================================================
# test_ate_screen.py   production screen of band 0 and band 7 counts
# ============================================================================

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "ate"))
import ate_screen

SCRIPT = os.path.join(ROOT, "ate", "ate_screen.py")

# Counts of the dead-tank whole-circuit runs at tt, window of four
DEAD_BAND0 = 126
DEAD_BAND7 = 125


def typical(window):
    band0, band7 = ate_screen.TUNING["tt"]
    return round(ate_screen.count_of(band0, window)), round(ate_screen.count_of(band7, window))


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("window", ate_screen.WINDOWS)
def test_typical_part_passes(window):
    band0, band7 = typical(window)
    assert ate_screen.screen(band0, band7, window) == []


# A count is the floor or the ceiling of its frequency times the window.
@pytest.mark.parametrize("corner", sorted(ate_screen.TUNING))
def test_every_corner_passes(corner):
    band0, band7 = (ate_screen.count_of(ghz, 4) for ghz in ate_screen.TUNING[corner])
    for count0 in (math.floor(band0), math.ceil(band0)):
        for count7 in (math.floor(band7), math.ceil(band7)):
            assert ate_screen.screen(count0, count7, 4) == []


def test_typical_counts_at_window_four():
    assert typical(4) == (135, 109)


def test_dead_tank_fails():
    reasons = ate_screen.screen(DEAD_BAND0, DEAD_BAND7, 4)
    assert any(reason.startswith("ratio") for reason in reasons)


def test_swapped_bands_fail():
    band0, band7 = typical(4)
    reasons = ate_screen.screen(band7, band0, 4)
    assert any(reason.startswith("ratio") for reason in reasons)


def test_half_rate_fails():
    band0, band7 = typical(64)
    assert ate_screen.screen(band0 // 2, band7 // 2, 64) != []


def test_window_mismatch_fails():
    band0, band7 = typical(4)
    assert ate_screen.screen(band0, band7, 64) != []


def test_command_line_pass_and_fail():
    band0, band7 = typical(4)
    good = run("--band0", str(band0), "--band7", str(band7), "--window", "4")
    assert good.returncode == 0
    assert good.stdout.splitlines()[-1] == "screen: pass"

    dead = run("--band0", str(DEAD_BAND0), "--band7", str(DEAD_BAND7), "--window", "4")
    assert dead.returncode == 1
    assert dead.stdout.splitlines()[-1] == "screen: fail"


@pytest.mark.parametrize("arguments", [
    ["--band0", "131", "--window", "4"],
    ["--band0", "131", "--band7", "1x1", "--window", "4"],
    ["--band0", "131", "--band7", "111", "--window", "5"],
    ["--band0", "0", "--band7", "111", "--window", "4"],
    ["--band0", "-131", "--band7", "111", "--window", "4"],
    [],
])
def test_missing_or_garbled_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "screen: pass" not in result.stdout
