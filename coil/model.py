# ============================================================================
# model.py   lumped pi model, its Q and self-resonance
# ============================================================================
"""Lumped pi model of the spiral.

The topology is the common pi model for silicon substrates (Modeling of
Integrated Inductors for RF Circuit Design, section 2.2.2): a series branch
of Ls and Rs bridged by Cp, and on each side Cox to the substrate node, which
reaches VSS through Rsub parallel to Csub. The element values follow the
segmented model of section 3.1 of the same work, summed over the segments.

Q and L are those of the model seen from p with n grounded:
Q = Im(Z)/Re(Z) and L = Im(Z)/omega. The self-resonance frequency is the
first frequency at which Im(Z) falls through zero.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import inductance
from .geometry import TOP1, TOP2, segments

EPS0 = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.9

# The Process Specification gives no wafer thickness. The substrate branch
# takes this depth for the return current. At 2.4 GHz the branch adds only a
# few percent of the loss, so 30 um or 300 um instead moves Q by under 3%.
SUBSTRATE_DEPTH = 100e-6

NOMINAL_TEMPERATURE = 27.0

SRF_LIMIT = 1e12


@dataclass(frozen=True)
class PiModel:
    ls: float         # H
    rs: float         # ohm at the design frequency and 27 C
    tc1: float        # 1/K on rs
    cp: float         # F, p to n
    cox: float        # F, each side
    rsub: float       # ohm, each side
    csub: float       # F, each side

    def series_resistance(self, temperature=NOMINAL_TEMPERATURE):
        return self.rs * (1 + self.tc1 * (temperature - NOMINAL_TEMPERATURE))

    def _branches(self, frequency, temperature):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        series = 1 / (self.series_resistance(temperature) + 1j * omega * self.ls)
        series = series + 1j * omega * self.cp
        substrate = 1 / (1 / self.rsub + 1j * omega * self.csub)
        shunt = 1 / (1j * omega * self.cox) + substrate
        return series, shunt

    def impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Impedance at p with n grounded."""
        series, shunt = self._branches(frequency, temperature)
        return 1 / (series + 1 / shunt)

    def differential_impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Impedance from p to n with VSS floating, as the tank sees it."""
        series, shunt = self._branches(frequency, temperature)
        return 1 / (series + 1 / (2 * shunt))

    def quality(self, frequency, temperature=NOMINAL_TEMPERATURE):
        z = self.impedance(frequency, temperature)
        return z.imag / z.real

    def differential_quality(self, frequency, temperature=NOMINAL_TEMPERATURE):
        z = self.differential_impedance(frequency, temperature)
        return z.imag / z.real

    def inductance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        z = self.impedance(frequency, temperature)
        return z.imag / (2 * np.pi * frequency)

    def self_resonance(self, start=1e8, stop=SRF_LIMIT):
        """First zero of Im(Z) from below, Hz, or None under stop."""
        return first_fall(lambda f: self.impedance(f).imag, start, stop)


def first_fall(function, start, stop, points=400):
    """Lowest frequency at which function falls through zero, by bisection."""
    grid = np.geomspace(start, stop, points)
    values = np.array([function(f) for f in grid])
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(falls) == 0:
        return None
    index = falls[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-6 * grid[index])


# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

def skin_resistance(resistivity, length, width, thickness, frequency):
    """Series resistance with skin effect (eq. 3.1 of the segmented model)."""
    depth = np.sqrt(resistivity / (np.pi * frequency * inductance.MU0))
    return resistivity * length / (width * depth * (1 - np.exp(-thickness / depth)))


def path_fraction(lengths):
    """Path position of each segment's middle, as a fraction of the whole."""
    ends = np.cumsum(lengths)
    return (ends - lengths / 2) / ends[-1]


def winding_capacitance(segs, stack, pitch):
    """Side-wall capacitance between neighbouring turns, p to n, F.

    Each parallel neighbour pair stores the energy of its overlap at the
    voltage between the two, with the voltage taken proportional to path
    length (the distributed capacitance assumption of section 3.1).
    """
    unit = segs.vector / segs.length[:, None]
    fraction = path_fraction(segs.length)
    spiral = np.nonzero(segs.layer == TOP2)[0]
    first, second = np.triu_indices(len(spiral), 1)
    i, j = spiral[first], spiral[second]

    # same direction, one pitch apart
    aligned = np.einsum("pk,pk->p", unit[i], unit[j]) > inductance.PARALLEL
    i, j = i[aligned], j[aligned]
    offset = segs.start[j] - segs.start[i]
    along = np.einsum("pk,pk->p", offset, unit[i])
    across = np.linalg.norm(offset - along[:, None] * unit[i], axis=1)
    neighbour = np.abs(across - pitch) < 0.25 * pitch
    i, j, along = i[neighbour], j[neighbour], along[neighbour]

    overlap = np.clip(np.minimum(segs.length[i], along + segs.length[j])
                      - np.maximum(0.0, along), 0.0, None)
    per_length = EPS0 * stack.permittivity * stack.top2.thickness / (pitch - segs.width[0])
    return per_length * (overlap * (fraction[j] - fraction[i]) ** 2).sum()


def pi_model(spiral, stack, frequency):
    segs = segments(spiral, stack.height_top2 + stack.top2.thickness / 2,
                    stack.height_top1 + stack.top1.thickness / 2)
    length = segs.length
    top2 = segs.layer == TOP2
    metal = {TOP2: stack.top2, TOP1: stack.top1}
    thickness = {TOP2: stack.top2.thickness, TOP1: stack.top1.thickness}

    # series branch
    ls = inductance.greenhouse_sum(segs, thickness)
    parts = np.array([
        skin_resistance(metal[layer].resistivity, l, w, metal[layer].thickness, frequency)
        for layer, l, w in zip(segs.layer, length, segs.width)])
    tcs = np.array([metal[layer].tc1 for layer in segs.layer])
    rs = parts.sum()
    tc1 = (parts * tcs).sum() / rs

    # underpass overlap and side walls
    permittivity = EPS0 * stack.permittivity
    overlap = spiral.crossings * spiral.width ** 2 * permittivity / stack.gap_top1_top2
    cp = overlap + winding_capacitance(segs, stack, spiral.pitch)

    # oxide and substrate, half on each side
    height = np.where(top2, stack.height_top2, stack.height_top1)
    area = length * segs.width
    cox = 0.5 * (area * permittivity / height).sum()
    csub = 0.5 * area.sum() * EPS0 * SILICON_PERMITTIVITY / SUBSTRATE_DEPTH
    rsub = 2 * SUBSTRATE_DEPTH * stack.substrate_resistivity / area.sum()

    return PiModel(ls=ls, rs=rs, tc1=tc1, cp=cp, cox=cox, rsub=rsub, csub=csub)
