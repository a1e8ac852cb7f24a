# ============================================================================
# test_coil_cli.py   synthesis runs, committed model, failures
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "spice" / "coil.spice"

NUMBER = re.compile(r"^[-+]?[0-9.]+(e[-+]?[0-9]+)?$")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "coil", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figure(text, name):
    match = re.search(rf"^  {name}\s+([0-9.]+)", text, re.MULTILINE)
    return float(match.group(1))


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    out = tmp_path_factory.mktemp("coil") / "coil.spice"
    result = run("L=2.0n", "Q=10", "F=2.4G", "--out", str(out))
    return result, out


def test_target_is_met(synthesis):
    result, _ = synthesis
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "L") == pytest.approx(2.0, rel=0.04)
    assert figure(result.stdout, "Q") == pytest.approx(10.0, rel=0.04)
    assert "SRF" in result.stdout and "seconds" in result.stdout
    generations = int(re.search(r"search\s+(\d+) generations", result.stdout).group(1))
    assert 1 <= generations <= 100


def test_written_model_holds_only_r_l_c(synthesis):
    _, out = synthesis
    lines = out.read_text().splitlines()
    assert lines[0] == lines[2] == "* " + "=" * 76
    assert lines[1].startswith("* coil.spice")
    assert any(line.startswith("* Command") and "-m coil L=2.0n Q=10 F=2.4G" in line
               for line in lines)
    body = lines[lines.index(".subckt coil p n VSS") + 1:lines.index(".ends coil")]
    assert sorted(line[0] for line in body) == sorted("RLCCRCCRC")
    assert any("tc1=" in line for line in body if line.startswith("Rs"))


def test_committed_model_matches_the_generator(tmp_path):
    out = tmp_path / "coil.spice"
    assert run("L=1.87n", "Q=10", "F=2.4G", "--out", str(out)).returncode == 0

    def tokens(path):
        return path.read_text().replace("=", " ").split()

    fresh, committed = tokens(out), tokens(COMMITTED)
    assert len(fresh) == len(committed)
    for new, old in zip(fresh, committed):
        if NUMBER.match(new) and NUMBER.match(old):
            assert float(new) == pytest.approx(float(old), rel=1e-4)
        else:
            assert new == old


def test_infeasible_target_fails(tmp_path):
    out = tmp_path / "coil.spice"
    result = run("L=2.0n", "Q=40", "F=2.4G", "--out", str(out))
    assert result.returncode == 1
    assert "no geometry meets" in result.stderr
    assert "after 100 generations" in result.stderr
    assert not out.exists()


def test_missing_stack_fails_naming_the_path(tmp_path):
    missing = tmp_path / "gone.toml"
    result = run("L=2.0n", "Q=10", "F=2.4G", "--stack", str(missing))
    assert result.returncode == 2
    assert f"metal stack file not found: {missing}" in result.stderr


def test_garbled_stack_fails():
    result = run("L=2.0n", "Q=10", "F=2.4G", "--stack",
                 str(ROOT / "tests" / "cases" / "coil_stack_negative.toml"))
    assert result.returncode == 2
    assert "iltm2_um must be positive" in result.stderr


@pytest.mark.parametrize("arguments", [
    ("L=2.0n", "Q=10"),
    ("L=2.0x", "Q=10", "F=2.4G"),
    ("L=2.0n", "Q=-3", "F=2.4G"),
])
def test_bad_target_fails(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "error" in result.stderr
