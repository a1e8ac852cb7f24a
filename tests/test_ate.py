# ============================================================================
# test_ate.py   tests of the production-test wrapper
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "ate"))
import ate


@pytest.mark.parametrize("text,code", [("0", 0), ("5", 5), ("7", 7)])
def test_band_codes_accepted(text, code):
    assert ate.band_code(text) == code


@pytest.mark.parametrize("text", ["8", "-1", "55", "", "five", None])
def test_band_outside_the_bank_fails(text):
    with pytest.raises(ate.AteError):
        ate.band_code(text)


@pytest.mark.parametrize("arguments", [["BAND=8"], [], ["BAND=x"], ["SCREEN=2"]])
def test_make_ate_refuses_before_running(arguments):
    result = subprocess.run(["make", "-C", ROOT, "ate", *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stdout
    assert "signoff" not in result.stdout + result.stderr


def test_figures_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("div4_mhz = 608.82\nexpected_count = 121.764\n")
    values = ate.read_pairs(str(path))
    assert ate.figure(values, "div4_mhz", str(path)) == pytest.approx(608.82)


def test_count_file_format_read(tmp_path):
    path = tmp_path / "whole_count.txt"
    path.write_text("count 121\ndone_ns 406.057\n")
    assert ate.figure(ate.read_pairs(str(path)), "count", str(path)) == 121


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("div4_mhz = 608.82\n")
    with pytest.raises(ate.AteError, match="expected_count"):
        ate.figure(ate.read_pairs(str(path)), "expected_count", str(path))


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("count_error = lots\n")
    with pytest.raises(ate.AteError, match="not a number"):
        ate.figure(ate.read_pairs(str(path)), "count_error", str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ate.AteError, match="missing"):
        ate.read_pairs(str(tmp_path / "post.log"))
