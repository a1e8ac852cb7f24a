# ============================================================================
# test_coil_stack.py   metal stack file, good and garbled
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the package sits at the project root, beside tests/
sys.path.insert(0, str(ROOT))

from coil import stack  # noqa: E402


def test_kit_figures():
    figures = stack.load()
    assert figures.top2.thickness == pytest.approx(3.0e-6)
    assert figures.top2.sheet == pytest.approx(0.011)
    assert figures.top2.resistivity == pytest.approx(3.3e-8)
    assert figures.top1.sheet == pytest.approx(0.018)
    assert figures.substrate_resistivity == pytest.approx(0.5)

    # TopMetal2 bottom: every layer of section 2.16 below it, TopMetal1 included
    assert figures.height_top2 == pytest.approx(11.23e-6)
    assert figures.height_top1 == pytest.approx(6.43e-6)
    assert figures.height_top2 - figures.height_top1 == pytest.approx(4.8e-6)


def test_missing_file_names_its_path(tmp_path):
    missing = tmp_path / "no_stack.toml"
    with pytest.raises(stack.StackError, match="not found: .*no_stack.toml"):
        stack.load(missing)


@pytest.mark.parametrize("case, message", [
    ("coil_stack_syntax.toml", "not valid TOML"),
    ("coil_stack_missing_key.toml", r"\[topmetal2\] sheet_mohm missing"),
    ("coil_stack_text_value.toml", r"\[topmetal2\] thickness_um must be a number"),
    ("coil_stack_negative.toml", r"\[layers\] iltm2_um must be positive"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(stack.StackError, match=message):
        stack.load(CASES / case)


def test_missing_section_fails(tmp_path):
    path = tmp_path / "stack.toml"
    text = (stack.DEFAULT_PATH.read_text()).replace("[substrate]", "[bulk]")
    path.write_text(text)
    with pytest.raises(stack.StackError, match=r"section \[substrate\] missing"):
        stack.load(path)
