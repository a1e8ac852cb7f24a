# ============================================================================
# test_coil_inductance.py   Greenhouse sum against closed forms
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import dblquad

# the package sits at the project root, beside tests/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coil import inductance  # noqa: E402
from coil.geometry import TOP2, Segments, Spiral, segments  # noqa: E402

MU0 = 4e-7 * math.pi

# Modified Wheeler coefficients K1 and K2 for an octagon, Modeling of
# Integrated Inductors for RF Circuit Design, Table 3.1.
WHEELER_OCTAGON = (2.25, 3.55)

# Current-sheet coefficients c1 to c4 for an octagon, same work, Table 3.2.
SHEET_OCTAGON = (1.07, 2.29, 0.00, 0.19)

KNOWN = Spiral(outer=200e-6, turns=3, width=10e-6, spacing=5e-6)
THIN = {TOP2: 1e-6}


def spiral_alone(spiral):
    segs = segments(spiral)
    keep = segs.layer == TOP2
    return Segments(segs.start[keep], segs.end[keep], segs.width[keep], segs.layer[keep])


def wheeler(spiral):
    k1, k2 = WHEELER_OCTAGON
    average = (spiral.outer + spiral.inner) / 2
    fill = (spiral.outer - spiral.inner) / (spiral.outer + spiral.inner)
    return k1 * MU0 * spiral.turns ** 2 * average / (1 + k2 * fill)


def known_geometry_error():
    total = inductance.greenhouse_sum(spiral_alone(KNOWN), THIN)
    sheet = inductance.current_sheet(KNOWN.outer, KNOWN.inner, KNOWN.turns)
    return total / sheet - 1


# ----------------------------------------------------------------------------
# Known geometry
# ----------------------------------------------------------------------------

def test_coefficients_are_the_published_ones():
    assert inductance.OCTAGON_SHEET == SHEET_OCTAGON


def test_greenhouse_sum_matches_current_sheet():
    assert abs(known_geometry_error()) < 0.025


def test_greenhouse_sum_matches_modified_wheeler():
    total = inductance.greenhouse_sum(spiral_alone(KNOWN), THIN)
    assert total == pytest.approx(wheeler(KNOWN), rel=0.025)


def test_thick_top_metal_stays_within_five_percent():
    # 3 um of TopMetal2 lowers every self term, which the sheet ignores
    total = inductance.greenhouse_sum(spiral_alone(KNOWN), {TOP2: 3e-6})
    sheet = inductance.current_sheet(KNOWN.outer, KNOWN.inner, KNOWN.turns)
    assert -0.05 < total / sheet - 1 < 0


def test_self_term_matches_round_wire():
    # straight round wire, with 0.2235 (w + t) as the rectangle's mean distance
    length, width, thickness = 300e-6, 10e-6, 3e-6
    radius = 0.2235 * (width + thickness) * math.exp(0.25)
    wire = MU0 * length / (2 * math.pi) * (math.log(2 * length / radius) - 0.75)
    assert inductance.greenhouse_self(length, width, thickness) == pytest.approx(wire, rel=0.01)


# ----------------------------------------------------------------------------
# Mutual terms
# ----------------------------------------------------------------------------

def neumann_by_quadrature(a_start, a_end, b_start, b_end):
    a_start, a_end, b_start, b_end = map(np.asarray, (a_start, a_end, b_start, b_end))
    a_vector, b_vector = a_end - a_start, b_end - b_start

    def integrand(u, t):
        return 1 / np.linalg.norm(a_start + t * a_vector - b_start - u * b_vector)

    value, _ = dblquad(integrand, 0, 1, 0, 1, epsabs=0, epsrel=1e-9)
    return MU0 / (4 * math.pi) * (a_vector @ b_vector) * value


@pytest.mark.parametrize("b_start, b_end", [
    ((20e-6, 15e-6, 0), (90e-6, 15e-6, 0)),
    ((90e-6, 15e-6, 0), (20e-6, 15e-6, 0)),
    ((-30e-6, 5e-6, 0), (40e-6, 5e-6, 0)),
])
def test_parallel_closed_form_against_quadrature(b_start, b_end):
    a_start, a_end = (0, 0, 0), (80e-6, 0, 0)
    exact = neumann_by_quadrature(a_start, a_end, b_start, b_end)
    closed = inductance.parallel_mutual(0.0, 80e-6, b_start[0], b_end[0], b_start[1])
    assert closed == pytest.approx(exact, rel=1e-6)
    assert np.sign(closed) == np.sign((b_end[0] - b_start[0]))


def test_collinear_limit_against_quadrature():
    exact = neumann_by_quadrature((0, 0, 0), (50e-6, 0, 0), (70e-6, 0, 0), (130e-6, 0, 0))
    closed = inductance.parallel_mutual(0.0, 50e-6, 70e-6, 130e-6, 0.0)
    assert closed == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("angle", [45, 135])
def test_inclined_filaments_sharing_a_corner(angle):
    # Grover: filaments l and m leaving one point at an angle, R joining their far ends
    l, m = 80e-6, 50e-6
    epsilon = math.radians(angle)
    far = math.sqrt(l * l + m * m - 2 * l * m * math.cos(epsilon))
    grover = MU0 / (2 * math.pi) * math.cos(epsilon) * (
        l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))
    numeric = inductance.neumann_mutual(
        [0, 0, 0], [l, 0, 0], [0, 0, 0], [m * math.cos(epsilon), m * math.sin(epsilon), 0])
    assert numeric[0] == pytest.approx(grover, rel=1e-3)


def test_inclined_filaments_apart_against_quadrature():
    a = ((0, 0, 0), (60e-6, 0, 0))
    b = ((70e-6, 10e-6, 5e-6), (100e-6, 40e-6, 5e-6))
    exact = neumann_by_quadrature(*a, *b)
    assert inductance.neumann_mutual(*a, *b)[0] == pytest.approx(exact, rel=1e-4)


# ----------------------------------------------------------------------------
# Signs
# ----------------------------------------------------------------------------

def test_reversed_segment_lowers_the_sum_by_four_times_its_mutuals():
    segs = spiral_alone(KNOWN)
    before = inductance.greenhouse_sum(segs, THIN)
    mutuals = inductance.mutual_matrix(segs)[0].sum()
    after = inductance.greenhouse_sum(segs.flipped(0), THIN)
    assert mutuals > 0
    assert after < before
    assert after == pytest.approx(before - 4 * mutuals, rel=1e-9)


def test_patched_parallel_sign_fails_the_known_geometry(monkeypatch):
    original = inductance.parallel_mutual
    monkeypatch.setattr(inductance, "parallel_mutual", lambda *args: -original(*args))
    assert abs(known_geometry_error()) > 0.2


def test_patched_inclined_sign_fails_the_known_geometry(monkeypatch):
    original = inductance.neumann_mutual
    monkeypatch.setattr(inductance, "neumann_mutual",
                        lambda *args, **keywords: -original(*args, **keywords))
    assert abs(known_geometry_error()) > 0.2
