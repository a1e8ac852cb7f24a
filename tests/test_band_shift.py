# ============================================================================
# test_band_shift.py   band frequency shift, extracted against schematic
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "band_shift.py"
sys.path.insert(0, str(ROOT / "layout"))
import band_shift  # noqa: E402


def log(tmp_path, name, values, extra=""):
    lines = [f"band{band}_{end}_ghz = {value}" for (band, end), value in values.items()]
    path = tmp_path / name
    path.write_text("ngspice run\n" + "\n".join(lines) + "\n" + extra)
    return path


def full(low, high):
    return {(band, end): (low if end == "lo" else high) - 0.05 * band
            for band in range(8) for end in ("lo", "hi")}


def run(schematic, extracted):
    return subprocess.run([sys.executable, str(SCRIPT), str(schematic), str(extracted)],
                          capture_output=True, text=True)


def test_known_shift(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    values = full(2.5, 3.0)
    values[(0, "lo")] = 2.4
    values[(7, "hi")] = 2.65 * 1.02
    extracted = log(tmp_path, "extracted.log", values)
    result = run(schematic, extracted)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["band0_lo_shift_pct"]) == pytest.approx(-4.0, abs=1e-3)
    assert float(printed["band7_hi_shift_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["band3_lo_shift_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert len(printed) == 16


def test_sign_follows_the_order_of_the_logs(tmp_path):
    low = log(tmp_path, "low.log", full(2.4, 2.9))
    high = log(tmp_path, "high.log", full(2.5, 3.0))
    down = band_shift.shifts(band_shift.figures(high), band_shift.figures(low))
    up = band_shift.shifts(band_shift.figures(low), band_shift.figures(high))
    assert down["band0_lo"] == pytest.approx(-4.0)
    assert up["band0_lo"] == pytest.approx(100.0 * (2.5 / 2.4 - 1.0))


def test_missing_band_fails(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    values = full(2.5, 3.0)
    del values[(5, "hi")]
    extracted = log(tmp_path, "extracted.log", values)
    result = run(schematic, extracted)
    assert result.returncode != 0
    assert "band5_hi_ghz" in result.stderr


def test_band_missing_from_both_fails(tmp_path):
    values = full(2.5, 3.0)
    del values[(7, "lo")]
    result = run(log(tmp_path, "a.log", values), log(tmp_path, "b.log", values))
    assert result.returncode != 0


def test_garbled_log_fails(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("Error: timestep too small\nband0_lo_ghz =\n")
    assert run(schematic, garbled).returncode != 0


def test_garbled_figure_fails(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    values = full(2.5, 3.0)
    values[(2, "lo")] = "2.4x"
    result = run(schematic, log(tmp_path, "extracted.log", values))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_figure_printed_twice_fails(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    extracted = log(tmp_path, "extracted.log", full(2.5, 3.0), extra="band1_hi_ghz = 2.9\n")
    assert run(schematic, extracted).returncode != 0


def test_missing_log_fails(tmp_path):
    schematic = log(tmp_path, "schematic.log", full(2.5, 3.0))
    assert run(schematic, tmp_path / "absent.log").returncode != 0
