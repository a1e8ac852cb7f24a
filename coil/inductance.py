# ============================================================================
# inductance.py   Greenhouse sum and current-sheet check
# ============================================================================
"""Series inductance of a segmented spiral.

The sum follows Modeling of Integrated Inductors for RF Circuit Design,
section 3.2: Greenhouse self terms for every segment plus signed mutual terms
for every ordered pair. Parallel pairs use Grover's closed form with the
geometric mean distance of two equal flat strips; inclined pairs (45 and 135
degrees in an octagon, and the underpass) use a numerical Neumann integral
between centre filaments. Perpendicular pairs couple not at all.
"""

import functools
import math

import numpy as np

MU0 = 4e-7 * math.pi

# Current-sheet coefficients c1 to c4 for an octagon, Modeling of Integrated
# Inductors for RF Circuit Design, Table 3.2.
OCTAGON_SHEET = (1.07, 2.29, 0.00, 0.19)

# Gauss points along each filament of an inclined pair
NEUMANN_POINTS = 16

PARALLEL = 1.0 - 1e-9
PERPENDICULAR = 1e-9
COLLINEAR = 1e-12


# ----------------------------------------------------------------------------
# Self and parallel terms
# ----------------------------------------------------------------------------

def greenhouse_self(length, width, thickness):
    """Self inductance of a straight rectangular bar (Greenhouse), H."""
    length = np.asarray(length, dtype=float)
    girth = width + thickness
    return MU0 / (2 * math.pi) * length * (
        np.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def gmd(distance, width):
    """Geometric mean distance of two equal side-by-side strips."""
    ratio = np.asarray(width, dtype=float) / np.asarray(distance, dtype=float)
    series = sum(ratio ** (2 * k) / divisor
                 for k, divisor in enumerate((12, 60, 168, 360, 660), start=1))
    return distance * np.exp(-series)


def _grover_term(offset, distance):
    # Collinear filaments (zero distance) take the limit, in which the log
    # of the distance cancels between the four terms.
    offset = np.asarray(offset, dtype=float)
    distance = np.asarray(distance, dtype=float)
    size = np.abs(offset)
    with np.errstate(divide="ignore", invalid="ignore"):
        regular = offset * np.arcsinh(offset / distance) - np.hypot(offset, distance)
        collinear = np.where(size > 0, size * np.log(2 * size), 0.0) - size
    return np.where(distance > 0, regular, collinear)


def parallel_mutual(a_start, a_end, b_start, b_end, distance):
    """Mutual inductance of two parallel filaments, H, signed by direction.

    Positions are along the common axis: filament a spans a_start..a_end and
    b spans b_start..b_end, at a distance apart. This is Grover's closed form
    for filaments with an axial offset, in the four-term form that Greenhouse
    uses.
    """
    a_low, a_high = np.minimum(a_start, a_end), np.maximum(a_start, a_end)
    b_low, b_high = np.minimum(b_start, b_end), np.maximum(b_start, b_end)
    sign = np.sign(a_end - a_start) * np.sign(b_end - b_start)
    total = (_grover_term(b_high - a_low, distance)
             - _grover_term(b_high - a_high, distance)
             - _grover_term(b_low - a_low, distance)
             + _grover_term(b_low - a_high, distance))
    return MU0 / (4 * math.pi) * sign * total


# ----------------------------------------------------------------------------
# Inclined terms
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _graded_rule(points):
    """Gauss-Legendre on [0, 1], graded towards both ends.

    The cosine map puts the nodes close to the ends, so that the 1/r of two
    filaments that share a corner stays finite under the rule.
    """
    nodes, weights = np.polynomial.legendre.leggauss(points)
    x = (nodes + 1) / 2
    t = (1 - np.cos(math.pi * x)) / 2
    return t, weights / 2 * math.pi / 2 * np.sin(math.pi * x)


def neumann_mutual(a_start, a_end, b_start, b_end, points=NEUMANN_POINTS):
    """Neumann integral between straight filaments, H, for arrays of pairs."""
    a_start, a_end = np.atleast_2d(a_start), np.atleast_2d(a_end)
    b_start, b_end = np.atleast_2d(b_start), np.atleast_2d(b_end)
    t, weight = _graded_rule(points)
    a_vector = a_end - a_start
    b_vector = b_end - b_start
    a_points = a_start[:, None, :] + t[None, :, None] * a_vector[:, None, :]
    b_points = b_start[:, None, :] + t[None, :, None] * b_vector[:, None, :]
    gap = a_points[:, :, None, :] - b_points[:, None, :, :]
    inverse = 1.0 / np.sqrt(np.einsum("pijk,pijk->pij", gap, gap))
    integral = np.einsum("i,pij,j->p", weight, inverse, weight)
    dot = np.einsum("pk,pk->p", a_vector, b_vector)
    return MU0 / (4 * math.pi) * dot * integral


# ----------------------------------------------------------------------------
# Greenhouse sum
# ----------------------------------------------------------------------------

def mutual_matrix(segments):
    """Signed mutual inductance of every pair, H, zero on the diagonal."""
    count = len(segments)
    vector = segments.vector
    length = segments.length
    unit = vector / length[:, None]
    first, second = np.triu_indices(count, 1)
    cosine = np.einsum("pk,pk->p", unit[first], unit[second])
    result = np.zeros(len(first))

    # parallel pairs in closed form
    parallel = np.abs(cosine) > PARALLEL
    if parallel.any():
        i, j = first[parallel], second[parallel]
        axis = unit[i]
        origin = segments.start[i]
        b_start = np.einsum("pk,pk->p", segments.start[j] - origin, axis)
        b_end = np.einsum("pk,pk->p", segments.end[j] - origin, axis)
        across = segments.start[j] - origin - b_start[:, None] * axis
        distance = np.linalg.norm(across, axis=1)
        distance = np.where(distance < COLLINEAR, 0.0, distance)
        side_by_side = (segments.layer[i] == segments.layer[j]) & (distance > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            strips = gmd(distance, segments.width[i])
        distance = np.where(side_by_side, strips, distance)
        result[parallel] = parallel_mutual(
            np.zeros(len(i)), length[i], b_start, b_end, distance)

    # inclined pairs by integration
    inclined = (np.abs(cosine) <= PARALLEL) & (np.abs(cosine) > PERPENDICULAR)
    if inclined.any():
        i, j = first[inclined], second[inclined]
        result[inclined] = neumann_mutual(
            segments.start[i], segments.end[i], segments.start[j], segments.end[j])

    matrix = np.zeros((count, count))
    matrix[first, second] = result
    matrix[second, first] = result
    return matrix


def self_terms(segments, thickness):
    """Greenhouse self inductance of each segment; thickness maps layer to m."""
    depth = np.array([thickness[layer] for layer in segments.layer])
    return greenhouse_self(segments.length, segments.width, depth)


def greenhouse_sum(segments, thickness):
    """Total series inductance, H."""
    return self_terms(segments, thickness).sum() + mutual_matrix(segments).sum()


# ----------------------------------------------------------------------------
# Closed-form checks
# ----------------------------------------------------------------------------

def current_sheet(outer, inner, turns, coefficients=OCTAGON_SHEET):
    """Current-sheet expression (Mohan), H, for edge diameters in metres."""
    c1, c2, c3, c4 = coefficients
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (
        math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
