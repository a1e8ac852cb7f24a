# ============================================================================
# search.py   evolutionary search over the spiral geometry
# ============================================================================
"""Differential evolution over outer diameter, turns, width and spacing.

The method follows Design of Spiral Inductors Using Evolutionary
Optimisation (section Synthesis of Spiral Inductors): the cost is the sum of
the absolute relative errors of L and Q against the target, every candidate
is judged on the lumped model, and the search ends as soon as both errors
are inside the tolerance (4%, as in the section Results of that paper).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution

from .geometry import Spiral
from .model import pi_model

TOLERANCE = 0.04
SEED = 20240
POPULATION = 40
GENERATIONS = 100

# ----------------------------------------------------------------------------
# Search space
# ----------------------------------------------------------------------------
OUTER_UM = (60.0, 400.0)
EIGHTHS = (8, 48)              # one to six turns
WIDTH_UM_MAX = 30.0
SPACING_UM_MAX = 12.0

# Turns close to the centre add resistance for little inductance, so the
# inner edge is kept at 20% of the outer diameter or more.
HOLLOW = 0.2

PENALTY = 10.0


@dataclass(frozen=True)
class Target:
    inductance: float     # H
    quality: float
    frequency: float      # Hz


@dataclass(frozen=True)
class Trial:
    spiral: Spiral
    inductance: float
    quality: float
    cost: float


def errors(target, inductance, quality):
    return (abs(inductance / target.inductance - 1),
            abs(quality / target.quality - 1))


def meets(target, trial, tolerance=TOLERANCE):
    return max(errors(target, trial.inductance, trial.quality)) <= tolerance


def decode(vector, stack):
    """Spiral for a search vector; spacing widens where TM2.bR asks for it."""
    outer, eighths, width, spacing = (float(value) for value in vector)
    if width * 1e-6 > stack.wide_width and spacing * 1e-6 < stack.wide_space:
        spacing = stack.wide_space * 1e6
    return Spiral(outer=outer * 1e-6, turns=int(round(eighths)) / 8,
                  width=width * 1e-6, spacing=spacing * 1e-6)


class Objective:
    """Cost of a search vector; keeps the best trial it has seen.

    A trial inside the tolerance ranks above every trial outside it, and the
    lower cost ranks first within each group, because a low summed error can
    still leave one of L and Q outside the tolerance.
    """

    def __init__(self, target, stack, tolerance=TOLERANCE):
        self.target = target
        self.stack = stack
        self.tolerance = tolerance
        self.best = None
        self.evaluations = 0

    def rank(self, trial):
        return (not meets(self.target, trial, self.tolerance), trial.cost)

    def consider(self, trial):
        if self.best is None or self.rank(trial) < self.rank(self.best):
            self.best = trial

    def __call__(self, vector):
        self.evaluations += 1
        spiral = decode(vector, self.stack)
        if spiral.inner < HOLLOW * spiral.outer:
            return PENALTY + HOLLOW - spiral.inner / spiral.outer
        try:
            model = pi_model(spiral, self.stack, self.target.frequency)
        except ValueError:
            return 2 * PENALTY
        inductance = model.inductance(self.target.frequency)
        quality = model.quality(self.target.frequency)
        if not (inductance > 0 and quality > 0):
            return PENALTY
        cost = sum(errors(self.target, inductance, quality))
        self.consider(Trial(spiral, inductance, quality, cost))
        return cost


@dataclass(frozen=True)
class Outcome:
    best: Trial
    met: bool
    generations: int
    evaluations: int


def synthesize(target, stack, seed=SEED, generations=GENERATIONS, tolerance=TOLERANCE):
    objective = Objective(target, stack, tolerance)
    bounds = [OUTER_UM, EIGHTHS,
              (stack.min_width * 1e6, WIDTH_UM_MAX),
              (stack.min_space * 1e6, SPACING_UM_MAX)]
    count = [0]

    def stop(intermediate_result):
        count[0] += 1
        return objective.best is not None and meets(target, objective.best, tolerance)

    # The population is POPULATION individuals in all: popsize is per parameter.
    differential_evolution(
        objective, bounds, popsize=POPULATION // len(bounds), maxiter=generations,
        rng=np.random.default_rng(seed), callback=stop, polish=False, tol=0, atol=0,
        integrality=[False, True, False, False], init="latinhypercube")

    best = objective.best
    if best is None:
        raise RuntimeError("no candidate geometry could be evaluated")
    return Outcome(best=best, met=meets(target, best, tolerance),
                   generations=count[0], evaluations=objective.evaluations)
