# ============================================================================
# test_divide_drive.py   tests of the drive bench measurement
# ============================================================================
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "divide_drive.py"
CASES = ROOT / "tests" / "cases" / "divide_drive"
VDD = 1.2

spec = importlib.util.spec_from_file_location("divide_drive", SCRIPT)
divide_drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divide_drive)


# ----------------------------------------------------------------------------
# waveforms and runs
# ----------------------------------------------------------------------------
def clock(frequency, rise, fall, cycles=10, start=24e-9, low=0.0, high=VDD):
    """Corner points of a trapezoid clock with linear edges of full length
    rise and fall; its 20% to 80% times are 0.6 of those."""
    period = 1 / frequency
    points = [(start, low)]
    for n in range(cycles):
        t = start + n * period + 0.1 * period
        points += [(t, low), (t + rise, high),
                   (t + period / 2, high), (t + period / 2 + fall, low)]
    points.append((start + cycles * period, low))
    return points


def write(folder, tag, points):
    with open(folder / f"div4_{tag}.txt", "w") as handle:
        handle.write(" time  div4\n")
        for t, v in points:
            handle.write(f" {t:.9e}  {v:.6e}\n")


def write_all(folder, rise=0.2e-9, fall=0.1e-9, **changed):
    for tag, fin_ghz in divide_drive.FREQUENCIES.items():
        write(folder, tag, changed.get(tag) or clock(fin_ghz * 1e9 / 4, rise, fall))


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divide_drive.run()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_known_clock(tmp_path, capsys, monkeypatch):
    write_all(tmp_path, rise=0.2e-9, fall=0.1e-9)
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["f1p50_div4_mhz"] == pytest.approx(375.0, abs=0.01)
    assert printed["f2p90_div4_mhz"] == pytest.approx(725.0, abs=0.01)
    assert printed["f2p20_edge_ns"] == pytest.approx(0.12, abs=1e-4)
    assert printed["failures"] == 0
    assert printed["edge_ns"] == pytest.approx(0.12, abs=1e-4)


def test_fall_slower_than_rise(tmp_path, capsys, monkeypatch):
    write_all(tmp_path, rise=0.1e-9, fall=0.3e-9)
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["f1p85_edge_ns"] == pytest.approx(0.18, abs=1e-4)
    assert printed["edge_ns"] == pytest.approx(0.18, abs=1e-4)


@pytest.mark.parametrize("slow_tag", ["1p50", "2p90"])
def test_slowest_edge_in_either_order(tmp_path, capsys, monkeypatch, slow_tag):
    fin_ghz = divide_drive.FREQUENCIES[slow_tag]
    slow = clock(fin_ghz * 1e9 / 4, 0.5e-9, 0.1e-9)
    write_all(tmp_path, rise=0.1e-9, fall=0.1e-9, **{slow_tag: slow})
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["edge_ns"] == pytest.approx(0.30, abs=1e-4)
    assert printed["failures"] == 0


# ----------------------------------------------------------------------------
# misdivision and dead outputs
# ----------------------------------------------------------------------------
def test_divide_by_two_is_a_failure(tmp_path, capsys, monkeypatch):
    write_all(tmp_path, **{"2p20": clock(2.2e9 / 2, 0.1e-9, 0.1e-9, cycles=20)})
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["f2p20_div4_mhz"] == pytest.approx(1100.0, abs=0.1)
    assert printed["failures"] == 1


def test_tolerance(tmp_path, capsys, monkeypatch):
    write_all(tmp_path, **{
        "1p50": clock(1.5e9 / 4 * 1.005, 0.1e-9, 0.1e-9),
        "1p85": clock(1.85e9 / 4 * 1.0005, 0.1e-9, 0.1e-9),
    })
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["failures"] == 1


def test_stuck_output(tmp_path, capsys, monkeypatch):
    write_all(tmp_path, **{"2p55": [(24e-9, VDD), (40e-9, VDD)]})
    printed = figures(tmp_path, capsys, monkeypatch)
    assert "f2p55_div4_mhz" not in printed
    assert "edge_ns" not in printed
    assert printed["failures"] == 1


def test_partial_swing_is_a_failure(tmp_path, capsys, monkeypatch):
    weak = clock(2.9e9 / 4, 0.1e-9, 0.1e-9, low=0.4, high=0.8)
    write_all(tmp_path, **{"2p90": weak})
    printed = figures(tmp_path, capsys, monkeypatch)
    assert printed["f2p90_div4_mhz"] == pytest.approx(725.0, abs=0.01)
    assert printed["failures"] == 1


# ----------------------------------------------------------------------------
# broken input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "div4_1p85.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["garbled.txt", "single_point.txt",
                                  "wrong_column.txt", "not_a_number.txt"])
def test_garbled_file_fails(tmp_path, case):
    write_all(tmp_path)
    shutil.copy(CASES / case, tmp_path / "div4_2p20.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_supply_fails(tmp_path):
    write_all(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_known_clock(tmp_path):
    write_all(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout
