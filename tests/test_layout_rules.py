# ============================================================================
# test_layout_rules.py   tests of the LU.b and wide-space measurement
# ============================================================================

import os
import sys

import pytest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import layout_rules

KIT = os.environ.get("PDK_ROOT") or os.environ.get("KIT_ROOT", "/opt/pdk")
LAYER_MAP = os.path.join(KIT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# SG13G2 layer numbers
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLK = (46, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, upper) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return str(path)


def run(tmp_path, shapes, capsys, layer_map=LAYER_MAP):
    gds = write_gds(tmp_path / "case.gds", shapes)
    code = layout_rules.main([gds, "top", "--layer-map", layer_map])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("=", 1))
        figures[name] = value
    return code, figures


def tie(left, bottom, right, upper):
    return [(ACTIV, (left, bottom, right, upper)), (PSD, (left, bottom, right, upper))]


def nplus(left, bottom, right, upper):
    return [(ACTIV, (left, bottom, right, upper))]


def lines(layer, width, space, run_length, x=0.0):
    """Two lines of the given width side by side, space apart."""
    return [(layer, (x, 0, x + width, run_length)),
            (layer, (x + width + space, 0, x + 2 * width + space, run_length))]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_far_end_of_nplus_counts(tmp_path, capsys):
    # Nearest edge 20 um, far end 25 um from the tie
    shapes = tie(0, 0, 1, 1) + nplus(21, 0, 26, 1)
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.005)
    assert figures["lu_b_violations"] == "1"
    assert code == 1


def test_tie_within_reach_passes(tmp_path, capsys):
    # The pSD Activ inside NWell is no substrate tie, and the N+ inside NWell
    # 40 um away is no N+ in PWell.
    shapes = (tie(0, 0, 1, 1) + nplus(16, 0, 17, 1) + nplus(-41, 0, -40, 1)
              + tie(19, 0, 20, 1) + [(NWELL, (18, -1, 21, 2)), (NWELL, (-42, -1, -39, 2))])
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(16.0, abs=0.005)
    assert figures["lu_b_violations"] == "0"
    assert code == 0


@pytest.mark.parametrize("near, far", [(5, 15), (15, 5)])
def test_worst_tie_distance_in_either_order(tmp_path, capsys, near, far):
    shapes = tie(0, 0, 1, 1) + nplus(1 + near, 0, 2 + near, 1) + nplus(-1 - far, 0, -far, 1)
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(16.0, abs=0.005)
    assert code == 0


def test_diagonal_distance_is_euclidean(tmp_path, capsys):
    # Far corner of the N+ at (15, 20) from the tie corner at (0, 0)
    shapes = tie(-1, -1, 0, 0) + nplus(14, 19, 15, 20)
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.01)
    assert figures["lu_b_violations"] == "1"
    assert code == 1


def test_undoped_and_blocked_activ_is_no_nplus(tmp_path, capsys):
    shapes = (tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + nplus(40, 0, 41, 1) + nplus(0, 40, 1, 41)
              + [(NSD_BLOCK, (39, -1, 42, 2)), (PWELL_BLK, (-1, 39, 2, 42))])
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(2.0, abs=0.005)
    assert code == 0


def test_ties_alone_have_no_nplus(tmp_path, capsys):
    code, figures = run(tmp_path, tie(0, 0, 1, 1) + tie(30, 0, 31, 1), capsys)
    assert figures["lu_b_worst_um"] == "none, no N+ Activ outside NWell"
    assert figures["lu_b_violations"] == "0"
    assert code == 0


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    code, figures = run(tmp_path, nplus(0, 0, 1, 1), capsys)
    assert figures["lu_b_worst_um"].startswith("none")
    assert figures["lu_b_violations"] == "1"
    assert code == 1


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def test_wide_metal2_too_close(tmp_path, capsys):
    code, figures = run(tmp_path, lines(METAL2, 0.5, 0.20, 2.0), capsys)
    assert float(figures["metal2_wide_space_min_um"]) == pytest.approx(0.20, abs=0.001)
    assert figures["metal2_wide_violations"] == "1"
    assert code == 1


def test_wide_metal2_clean(tmp_path, capsys):
    # The 0.20 um space over a 0.8 um run is below the rule's run.
    shapes = lines(METAL2, 0.5, 0.30, 2.0) + [(METAL2, (1.5, 0, 2.0, 0.8))]
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["metal2_wide_space_min_um"]) == pytest.approx(0.30, abs=0.001)
    assert figures["metal2_wide_violations"] == "0"
    assert figures["metal1_wide_space_min_um"].startswith("none, no line")
    assert code == 0


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_smallest_space_in_either_order(tmp_path, capsys, first, second):
    shapes = lines(METAL3, 0.5, first, 2.0) + lines(METAL3, 0.5, second, 2.0, x=5.0)
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["metal3_wide_space_min_um"]) == pytest.approx(0.30, abs=0.001)
    assert code == 0


def test_width_threshold_differs_on_metal1(tmp_path, capsys):
    # 0.35 um is wide on Metal1 and not on Metal2.
    shapes = lines(METAL1, 0.35, 0.20, 2.0) + lines(METAL2, 0.35, 0.20, 2.0)
    code, figures = run(tmp_path, shapes, capsys)
    assert float(figures["metal1_wide_space_min_um"]) == pytest.approx(0.20, abs=0.001)
    assert figures["metal1_wide_violations"] == "1"
    assert figures["metal2_wide_space_min_um"] == "none, no line wider than 0.39 um"
    assert figures["metal2_wide_violations"] == "0"
    assert code == 1


def test_very_wide_metal2(tmp_path, capsys):
    code, figures = run(tmp_path, lines(METAL2, 12.0, 0.50, 12.0), capsys)
    assert float(figures["metal2_very_wide_space_min_um"]) == pytest.approx(0.50, abs=0.001)
    assert figures["metal2_very_wide_violations"] == "1"
    assert figures["metal2_wide_violations"] == "0"
    assert code == 1


@pytest.mark.parametrize("name, layer, width, space, run_length", [
    ("metal1",    METAL1,    0.35, 0.21,  2.0),
    ("metal2",    METAL2,    0.45, 0.23,  2.0),
    ("metal3",    METAL3,    0.45, 0.23,  2.0),
    ("metal4",    METAL4,    0.45, 0.23,  2.0),
    ("metal5",    METAL5,    0.45, 0.23,  2.0),
    ("topmetal2", TOPMETAL2, 6.0,  4.0,  60.0),
])
def test_each_layer_reads_its_own_metal(tmp_path, capsys, name, layer, width, space, run_length):
    code, figures = run(tmp_path, lines(layer, width, space, run_length), capsys)
    assert float(figures[f"{name}_wide_space_min_um"]) == pytest.approx(space, abs=0.001)
    assert figures[f"{name}_wide_violations"] == "1"
    others = [key for key in figures if key.endswith("_wide_space_min_um") and key != f"{name}_wide_space_min_um"]
    assert all(figures[key].startswith("none") for key in others)
    assert code == 1


def test_topmetal2_short_run_is_not_checked(tmp_path, capsys):
    code, figures = run(tmp_path, lines(TOPMETAL2, 6.0, 4.0, 40.0), capsys)
    assert figures["topmetal2_wide_space_min_um"] == "none within 50 um"
    assert figures["topmetal2_wide_violations"] == "0"
    assert code == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "none.gds"), "top", "--layer-map", LAYER_MAP]) == 2


def test_garbled_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", lines(METAL2, 0.5, 0.2, 2.0))
    with open(gds, "rb") as handle:
        data = handle.read()
    with open(gds, "wb") as handle:
        handle.write(data[: len(data) // 2])
    assert layout_rules.main([gds, "top", "--layer-map", LAYER_MAP]) == 2

    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    assert layout_rules.main([str(text), "top", "--layer-map", LAYER_MAP]) == 2


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", lines(METAL2, 0.5, 0.3, 2.0))
    assert layout_rules.main([gds, "vco_core", "--layer-map", LAYER_MAP]) == 2


def test_layer_without_mapping_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", lines(METAL2, 0.5, 0.3, 2.0))
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties>\n"
                       "<properties><name>Activ.drawing</name><source>1/0@1</source></properties>\n"
                       "<properties><name>Metal2.drawing</name><source>10/0@1</source></properties>\n"
                       "</layer-properties>\n")
    assert layout_rules.main([gds, "top", "--layer-map", str(partial)]) == 2
