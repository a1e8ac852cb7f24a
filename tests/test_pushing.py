# ============================================================================
# test_pushing.py   tests of the supply pushing measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pushing_post.py"
STEPS = {"supply_step": 0.06, "tune_step": 0.02, "step1": 36e-9, "step2": 60e-9,
         "step3": 84e-9, "stop": 108e-9}
BASE_HZ = 2.4e9


def frequency(time, pushing, tuning, wobble=0.0):
    """Piecewise frequency of the bench: supply low, supply high, then vtune
    low and high at the middle supply, each step with a 1 ns ramp."""
    supply = np.interp(time, [36e-9, 37e-9, 60e-9, 61e-9], [-0.03, 0.03, 0.03, 0.0])
    tune = np.interp(time, [60e-9, 61e-9, 84e-9, 85e-9], [0.0, -0.01, -0.01, 0.01])
    ramp = wobble * (time % 24e-9) / 24e-9
    return BASE_HZ + pushing * supply + tuning * tune + ramp


def write_run(folder, pushing=-100e6, tuning=400e6, wobble=0.0, steps=STEPS):
    time = np.arange(0.0, 108e-9 + 1e-15, 2e-12)
    phase = 2 * np.pi * np.cumsum(frequency(time, pushing, tuning, wobble)) * 2e-12
    vdiff = 0.5 * np.sin(phase)
    with open(folder / "pushing.txt", "w") as handle:
        handle.write(" time  vdiff\n")
        for row in zip(time, vdiff):
            handle.write(f" {row[0]:.9e}  {row[1]:.9e}\n")
    (folder / "pushing_steps.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in steps.items()))


def run_script(folder):
    return post_script.run_figures_only(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pushing, tuning", [(-100e6, 400e6), (92e6, 250e6)])
def test_known_gains(tmp_path, pushing, tuning):
    write_run(tmp_path, pushing, tuning)
    code, printed = run_script(tmp_path)
    assert code == 0
    assert printed["pushing_mhz_v"] == pytest.approx(pushing / 1e6, rel=0.01)
    assert printed["tuning_mhz_v"] == pytest.approx(tuning / 1e6, rel=0.01)
    assert printed["pushing_ratio"] == pytest.approx(pushing / tuning, rel=0.02)
    assert printed["freq_ghz"] == pytest.approx(2.4, rel=1e-5)
    assert printed["supply_high_ghz"] - printed["supply_low_ghz"] == \
        pytest.approx(pushing * 0.06 / 1e9, rel=0.01)


def test_step_sizes_are_read(tmp_path):
    # the same waveform read as a 120 mV supply step halves the pushing
    write_run(tmp_path, steps=dict(STEPS, supply_step=0.12))
    code, printed = run_script(tmp_path)
    assert code == 0
    assert printed["pushing_mhz_v"] == pytest.approx(-50, rel=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def assert_fails(folder):
    code, printed = run_script(folder)
    assert code != 0
    assert "pushing_mhz_v" not in printed


def test_unsettled_window_fails(tmp_path):
    write_run(tmp_path, wobble=3e6)
    assert_fails(tmp_path)


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pushing.txt").unlink()
    assert_fails(tmp_path)


def test_missing_step_fails(tmp_path):
    write_run(tmp_path, steps={name: value for name, value in STEPS.items() if name != "step3"})
    assert_fails(tmp_path)


def test_steps_without_settled_window_fail(tmp_path):
    write_run(tmp_path, steps=dict(STEPS, step2=42e-9))
    assert_fails(tmp_path)


def test_short_run_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pushing.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    assert_fails(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pushing.txt"
    lines = path.read_text().splitlines()
    lines[5000] = " 1.0e-08  nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)
