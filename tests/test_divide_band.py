# ============================================================================
# test_divide_band.py   tests of the one-band divide measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "divide_band_post.py"
VDD = 1.2


def write_run(folder, tank_hz, ratio, vdd=VDD):
    time = np.linspace(20e-9, 36e-9, 100_000)
    vdiff = 0.4 * np.sin(2 * np.pi * tank_hz * time)
    div4 = np.where(np.sin(2 * np.pi * tank_hz / ratio * time) > 0, vdd, 0.0)
    with open(folder / "divide_band.txt", "w") as handle:
        handle.write(" time  vdiff  div4\n")
        for row in zip(time, vdiff, div4):
            handle.write(" " + "  ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "divide_runs.txt").write_text(f"vdd {vdd}\n")


def run_script(folder):
    return post_script.run_figures_only(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_divide_by_four(tmp_path):
    write_run(tmp_path, 2.6e9, 4)
    code, printed = run_script(tmp_path)
    assert code == 0
    assert printed["tank_ghz"] == pytest.approx(2.6, rel=1e-3)
    assert printed["ratio"] == pytest.approx(4.0, rel=1e-3)
    assert printed["failures"] == 0


@pytest.mark.parametrize("wrong", [2, 3])
def test_wrong_ratio_counts(tmp_path, wrong):
    write_run(tmp_path, 2.2e9, wrong)
    code, printed = run_script(tmp_path)
    assert code == 0
    assert printed["ratio"] == pytest.approx(wrong, rel=1e-2)
    assert printed["failures"] == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    (tmp_path / "divide_runs.txt").write_text(f"vdd {VDD}\n")
    code, printed = run_script(tmp_path)
    assert code != 0
    assert "failures" not in printed


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, 2.6e9, 4)
    path = tmp_path / "divide_band.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    code, printed = run_script(tmp_path)
    assert code != 0
    assert "failures" not in printed
