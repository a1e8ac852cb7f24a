# ============================================================================
# test_core_extract.py   varactors put back into the extracted core
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_extract"
sys.path.insert(0, str(ROOT / "layout"))
import core_extract  # noqa: E402


def run(magic, tmp_path, cell="cell.spice", core="core.spice"):
    out = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "core_extract.py"), str(magic),
         "--cell", str(CASES / cell), "--core", str(CASES / core),
         "--varactor", str(CASES / "varactor.spice"), "-o", str(out)],
        capture_output=True, text=True)
    return result, out


def lines_of(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


def text(name):
    return (CASES / name).read_text()


def capacitors(netlist_lines):
    found = {}
    for line in netlist_lines:
        if line.startswith("C"):
            _, a, b, value = line.split()
            found[frozenset((a, b))] = float(value.rstrip("f"))
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_varactors_put_back_on_core_nets(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = lines_of(out)
    assert lines[0] == ".subckt vco_core outp outn vtune VDD VSS"
    varactors = [line for line in lines if "sg13_hv_svaricap" in line]
    assert varactors == [
        "Xvar_v1 outp vtune outn VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10",
        "Xvar_v2 outp vtune outn VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10",
    ]


def test_fingers_merged_without_junction_areas(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    devices = [line for line in lines_of(out) if line.startswith("X") and "svaricap" not in line]
    assert devices == ["X0 outp outn VSS VSS sg13_lv_nmos w=20u l=0.3u ng=2"]


def test_varactor_cell_capacitance_taken_off(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = capacitors(lines_of(out))
    # two varactors: the cell's G1-W 10 fF, G2-W 9 fF, G1-G2 10 fF and
    # 2 fF from G1 to its substrate pickup come off twice
    assert found == {
        frozenset(("outp", "vtune")): pytest.approx(1.25),
        frozenset(("outn", "vtune")): pytest.approx(2.0),
        frozenset(("outp", "outn")): pytest.approx(5.0),
        frozenset(("outp", "VSS")): pytest.approx(26.5),
        frozenset(("outn", "VSS")): pytest.approx(29.5),
    }


def test_summary_counts(tmp_path):
    _, summary = core_extract.build(text("magic.spice"), text("cell.spice"), text("core.spice"),
                                    text("varactor.spice"))
    assert summary["artefacts"] == 2
    assert summary["shorted"] == 1
    assert summary["removed_ff"] == pytest.approx(62.0)
    assert summary["floating_ff"] == pytest.approx(4.0)
    assert summary["wiring_ff"] == pytest.approx(64.25)


def test_scale_suffixes():
    assert core_extract.number("0.02p") == pytest.approx(20e-15)
    assert core_extract.number("9.74u") == pytest.approx(9.74e-6)
    assert core_extract.number("1.76602m") == pytest.approx(1.76602e-3)
    assert core_extract.number("2meg") == pytest.approx(2e6)


# ----------------------------------------------------------------------------
# Order and inequality
# ----------------------------------------------------------------------------

def test_artefact_before_and_after_real_device():
    real = "X5 outp outn VDD VDD sg13_lv_pmos w=10u l=0.13u"
    artefact = "X6 outp outp VSS vtune sg13_lv_pmos w=0.16u l=0.17u"
    for first, second in ((real, artefact), (artefact, real)):
        magic = (f".subckt vco_core outp outn vtune VSS VDD\n{first}\n{second}\n"
                 "C0 outp vtune 21f\nC1 outn vtune 19f\nC2 outp outn 21f\nC3 outp VSS 5f\n.ends\n")
        netlist, summary = core_extract.build(magic, text("cell.spice"), text("core.spice"),
                                              text("varactor.spice"))
        assert (summary["artefacts"], summary["varactors"]) == (1, 2)
        assert "X5 " in netlist and "X6 " not in netlist


def test_unequal_fingers_stay_apart_in_both_orders():
    narrow = "X1 outp outn VSS VSS sg13_lv_nmos w=10u l=0.3u"
    wide = "X2 VSS outn outp VSS sg13_lv_nmos w=25u l=0.3u"
    artefact = "X9 outp outp VSS vtune sg13_lv_pmos w=0.16u l=0.17u"
    for first, second in ((narrow, wide), (wide, narrow)):
        devices, _ = core_extract.merge_fingers([core_extract.split_instance(line)
                                                 for line in (first, second, artefact)])
        widths = sorted(parameters[0] for _, _, model, parameters in devices if model == "sg13_lv_nmos")
        assert widths == ["w=10u", "w=25u"]


def test_equal_fingers_merge_in_both_orders():
    forward = "X1 outp outn VSS VSS sg13_lv_nmos w=25u l=0.3u"
    reverse = "X2 VSS outn outp VSS sg13_lv_nmos w=25u l=0.3u"
    for first, second in ((forward, reverse), (reverse, forward)):
        devices, _ = core_extract.merge_fingers([core_extract.split_instance(line)
                                                 for line in (first, second)])
        assert len(devices) == 1
        assert devices[0][3] == ["w=50u", "l=0.3u", "ng=2"]


def test_cell_capacitor_orientation_does_not_matter():
    forward = ".subckt svaricap\nC0 W G1 10f\nC1 W G2 9f\nC2 G2 G1 10f\n.ends\n"
    reverse = ".subckt svaricap\nC0 G1 W 10f\nC1 G2 W 9f\nC2 G1 G2 10f\n.ends\n"
    results = []
    for cell in (forward, reverse):
        netlist, _ = core_extract.build(text("magic.spice"), cell, text("core.spice"), text("varactor.spice"))
        results.append(capacitors(netlist.splitlines()))
    assert results[0] == results[1]
    assert results[0][frozenset(("outp", "outn"))] == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_input_fails(tmp_path):
    result, out = run(CASES / "does_not_exist.spice", tmp_path)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_cell_netlist_fails(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path, cell="does_not_exist.spice")
    assert result.returncode != 0
    assert not out.exists()


def test_garbled_input_fails(tmp_path):
    result, out = run(CASES / "garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "unexpected line" in result.stderr


def test_unlabelled_cell_fails(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path, cell="cell_unlabelled.spice")
    assert result.returncode != 0
    assert "labelled" in result.stderr
    assert not out.exists()


def test_cell_larger_than_core_fails(tmp_path):
    result, out = run(CASES / "magic.spice", tmp_path, cell="cell_large.spice")
    assert result.returncode != 0
    assert "more than the core" in result.stderr


def test_layout_without_varactor_fails(tmp_path):
    result, out = run(CASES / "no_varactor.spice", tmp_path)
    assert result.returncode != 0
    assert "no varactor cell" in result.stderr


def test_core_without_varactor_instance_raises():
    core = ".subckt vco_core outp outn vtune VSS\nXpair outp outn VSS cross_pair\n.ends\n"
    with pytest.raises(core_extract.ExtractError):
        core_extract.build(text("magic.spice"), text("cell.spice"), core, text("varactor.spice"))
