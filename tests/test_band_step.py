# ============================================================================
# test_band_step.py   tests of the band change settling measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "band_step_post.py"

STEP = 10e-9
EDGE = 100e-12
START = 9e-9
STOP = 60.5e-9
SAMPLE = 2e-12
GROUP = 4 / 2.2e9


def write_record(path, before, after, tails=(), rising=True, stop=STOP):
    """Sine whose frequency jumps from before to after at the middle of the bit
    edge, and then approaches after through tails of (fraction, tau)."""
    time = np.arange(START, stop, SAMPLE)
    since = np.clip(time - STEP - EDGE / 2, 0.0, None)
    frequency = np.full_like(time, float(after))
    for fraction, tau in tails:
        frequency *= 1.0 + fraction * np.exp(-since / tau)
    frequency = np.where(since > 0, frequency, before)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))

    ramp = np.clip((time - STEP) / EDGE, 0.0, 1.0)
    bit = 1.2 * (ramp if rising else 1.0 - ramp)
    np.savetxt(path, np.column_stack((time, 0.6 * np.sin(phase), bit)),
               header="time vdiff bit", comments="")


def write_run(folder, up=(), down=()):
    write_record(folder / "band_step_up.txt", 2.6e9, 2.1e9, up, rising=True)
    write_record(folder / "band_step_down.txt", 2.1e9, 2.6e9, down, rising=False)


def run_script(folder):
    return post_script.run_post(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_slow_tail_reads_over_20_ns(tmp_path):
    # 0.2% with 100 ns is still 0.12% off at the end of the run, and enters
    # 0.1% at 100 ns * ln 2 after the step.
    write_run(tmp_path, up=[(0.01, 2e-9)], down=[(0.01, 2e-9), (0.002, 100e-9)])
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["down_settle_ns"] == pytest.approx(100 * np.log(2), rel=0.03)
    assert printed["settle_ns"] > 20
    assert printed["down_final_ghz"] == pytest.approx(2.6, rel=2e-5)
    assert printed["up_settle_ns"] < 20


def test_slow_tail_alone_reads_over_20_ns(tmp_path):
    write_run(tmp_path, down=[(0.002, 100e-9)])
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["settle_ns"] > 20


def test_fast_settling_reads_under_20_ns(tmp_path):
    write_run(tmp_path, up=[(-0.01, 2e-9)], down=[(0.01, 2e-9)])
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    ideal = 2e-9 * np.log(10) * 1e9
    for name in ("up", "down"):
        assert ideal <= printed[f"{name}_settle_ns"] <= ideal + GROUP * 1e9
    assert printed["settle_ns"] < 20
    assert printed["up_final_ghz"] == pytest.approx(2.1, rel=1e-5)


def test_small_slow_tail_is_inside_the_tolerance(tmp_path):
    # 0.05% never leaves the tolerance, whatever its time constant.
    write_run(tmp_path, down=[(0.01, 2e-9), (0.0005, 100e-9)])
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["down_settle_ns"] < 8


@pytest.mark.parametrize("up, down", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_slower_direction_is_the_figure(tmp_path, up, down):
    write_run(tmp_path, up=[(-0.01, up / np.log(10))], down=[(0.01, down / np.log(10))])
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert 6 <= printed["settle_ns"] <= 6 + GROUP * 1e9
    assert printed["up_settle_ns"] == pytest.approx(up * 1e9, abs=GROUP * 1e9)


def test_clean_jump_settles_within_one_group(tmp_path):
    write_run(tmp_path)
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["settle_ns"] <= GROUP * 1e9


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def assert_fails(folder):
    code, printed, _ = run_script(folder)
    assert code != 0
    assert "settle_ns" not in printed


def test_missing_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "band_step_down.txt").unlink()
    assert_fails(tmp_path)


def test_run_shorter_than_50_ns_after_the_step_fails(tmp_path):
    write_run(tmp_path)
    write_record(tmp_path / "band_step_up.txt", 2.6e9, 2.1e9, stop=55e-9)
    assert_fails(tmp_path)


def test_record_without_the_bit_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "band_step_up.txt"
    rows = np.loadtxt(path, skiprows=1)
    np.savetxt(path, rows[:, :2], header="time vdiff", comments="")
    assert_fails(tmp_path)


def test_dead_tank_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "band_step_down.txt"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 1] = 0.0
    np.savetxt(path, rows, header="time vdiff bit", comments="")
    assert_fails(tmp_path)
