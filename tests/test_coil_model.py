# ============================================================================
# test_coil_model.py   pi model, Q, self-resonance and search ranking
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# the package sits at the project root, beside tests/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coil import stack  # noqa: E402
from coil.geometry import Spiral  # noqa: E402
from coil.model import PiModel, first_fall, pi_model, skin_resistance  # noqa: E402
from coil.search import Objective, Target, Trial, decode  # noqa: E402

RHO = 3.3e-8
TARGET = Target(inductance=2e-9, quality=10.0, frequency=2.4e9)


def bare(ls=2e-9, rs=3.0, cp=1e-21, cox=1e-21):
    return PiModel(ls=ls, rs=rs, tc1=3.8e-3, cp=cp, cox=cox, rsub=1e3, csub=1e-15)


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

def test_skin_resistance_is_dc_when_thin():
    dc = RHO * 100e-6 / (10e-6 * 3e-6)
    assert skin_resistance(RHO, 100e-6, 10e-6, 3e-6, 1e3) == pytest.approx(dc, rel=1e-3)


def test_skin_resistance_at_design_frequency():
    depth = math.sqrt(RHO / (math.pi * 2.4e9 * 4e-7 * math.pi))
    assert depth == pytest.approx(1.866e-6, rel=1e-3)
    dc = RHO * 100e-6 / (10e-6 * 3e-6)
    ratio = 3e-6 / (depth * (1 - math.exp(-3e-6 / depth)))
    assert skin_resistance(RHO, 100e-6, 10e-6, 3e-6, 2.4e9) == pytest.approx(dc * ratio)
    assert 1.9 < ratio < 2.1


def test_model_cox_matches_parallel_plate():
    figures = stack.load()
    spiral = Spiral(outer=200e-6, turns=2, width=10e-6, spacing=5e-6)
    model = pi_model(spiral, figures, 2.4e9)
    assert model.ls > 0 and model.rs > 0 and model.cp > 0
    # under 20% of the area is the underpass, which sits lower
    top2_only = 0.5 * 8.854e-12 * 4.1 / 11.23e-6
    assert 1.0 < model.cox / (top2_only * 10e-6 * 1.2e-3) < 1.3


# ----------------------------------------------------------------------------
# Q, L and self-resonance
# ----------------------------------------------------------------------------

def test_quality_of_series_rl():
    model = bare()
    omega = 2 * math.pi * 2.4e9
    assert model.quality(2.4e9) == pytest.approx(omega * 2e-9 / 3.0, rel=1e-6)
    assert model.inductance(2.4e9) == pytest.approx(2e-9, rel=1e-6)


def test_quality_falls_when_hot():
    model = bare()
    hot = model.quality(2.4e9, 85.0)
    assert hot == pytest.approx(model.quality(2.4e9) / (1 + 3.8e-3 * 58), rel=1e-6)
    assert model.quality(2.4e9, -40.0) > model.quality(2.4e9) > hot


def test_self_resonance_of_lc():
    model = bare(rs=0.1, cp=20e-15)
    expected = 1 / (2 * math.pi * math.sqrt(2e-9 * 20e-15))
    assert model.self_resonance() == pytest.approx(expected, rel=1e-3)


def test_first_fall_takes_the_lowest():
    # rises at 1 and 9 GHz, falls at 5 and 13 GHz
    rise_first = lambda f: np.sin(np.pi * (f - 1e9) / 4e9)  # noqa: E731
    # falls at 3 and 11 GHz, rises at 7 GHz
    fall_first = lambda f: np.cos(np.pi * (f - 1e9) / 4e9)  # noqa: E731

    assert first_fall(rise_first, 5e8, 2e10) == pytest.approx(5e9)
    assert first_fall(fall_first, 5e8, 2e10) == pytest.approx(3e9)
    assert first_fall(lambda f: 1.0 + 0 * f, 5e8, 2e10) is None


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def trial(inductance, quality):
    cost = abs(inductance / 2e-9 - 1) + abs(quality / 10 - 1)
    return Trial(Spiral(1e-4, 2, 1e-5, 5e-6), inductance, quality, cost)


@pytest.mark.parametrize("order", [0, 1])
def test_best_is_the_cheaper_of_two(order):
    cheap, dear = trial(2.02e-9, 10.1), trial(2.06e-9, 9.8)
    objective = Objective(TARGET, None)
    for candidate in [(cheap, dear), (dear, cheap)][order]:
        objective.consider(candidate)
    assert objective.best is cheap


@pytest.mark.parametrize("order", [0, 1])
def test_trial_inside_tolerance_beats_a_cheaper_one_outside(order):
    inside = trial(2.07e-9, 10.35)      # 3.5% each, cost 0.070
    outside = trial(2.00e-9, 10.5)      # 0% and 5%, cost 0.050
    objective = Objective(TARGET, None)
    for candidate in [(inside, outside), (outside, inside)][order]:
        objective.consider(candidate)
    assert objective.best is inside


def test_wide_lines_take_the_wide_spacing():
    figures = stack.load()
    assert decode([200, 16, 8.0, 2.5], figures).spacing == pytest.approx(5e-6)
    assert decode([200, 16, 4.0, 2.5], figures).spacing == pytest.approx(2.5e-6)
    assert decode([200, 17.2, 4.0, 2.5], figures).turns == 2.125
