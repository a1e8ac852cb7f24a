# ============================================================================
# band_step_post.py   settling time of the band_step bench
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

TOLERANCE = 1e-3
AVERAGE = 4
RECORD_S = 50e-9

# The settled frequency is f_inf of f(t) = f_inf + a exp(-t/tau), fitted to
# the per-cycle frequency from FIT_START_S after the step to the end of the
# run, with tau on a fixed grid. A mean over the last cycles would take most
# of a slow tail of the plate level into the reference, and a tail that the
# fit finds counts in the settling time.
FIT_START_S = 20e-9
TAUS_S = np.geomspace(1e-9, 1e-6, 61)

# band 0 to 7, then 7 to 0
RUNS = ("up", "down")


# ----------------------------------------------------------------------------
# Step and per-cycle frequency
# ----------------------------------------------------------------------------

def step_time(time, bit):
    """Time at which the band bit crosses mid-way between its two levels."""
    low, high = float(np.min(bit)), float(np.max(bit))
    if high - low < 0.5:
        raise waves.WaveError("the band bit does not step")
    level = 0.5 * (low + high)
    edges = np.concatenate([waves.crossings(time, bit, level, "rise"),
                            waves.crossings(time, bit, level, "fall")])
    if len(edges) != 1:
        raise waves.WaveError(f"the band bit crosses mid-level {len(edges)} times, not once")
    return float(edges[0])


def cycle_frequencies(rises, step):
    """Frequency of every whole cycle after the step, stamped at its middle
    and counted from the step."""
    return 0.5 * (rises[1:] + rises[:-1]) - step, 1.0 / np.diff(rises)


def crossings_after(time, value, step):
    rises = waves.crossings(time, value, 0.0, "rise")
    rises = rises[rises >= step]
    if len(rises) < 2 * AVERAGE + 1:
        raise waves.WaveError(f"{len(rises)} rising crossings after the step, "
                              f"fewer than {2 * AVERAGE + 1}")
    return rises


# ----------------------------------------------------------------------------
# Settled frequency and settling time
# ----------------------------------------------------------------------------

def fit_tail(after, frequency):
    """f_inf, a and tau of the best fit over the tau grid."""
    inside = after >= FIT_START_S
    if np.count_nonzero(inside) < 10:
        raise waves.WaveError(f"{np.count_nonzero(inside)} cycles from "
                              f"{FIT_START_S * 1e9:g} ns after the step, fewer than 10")
    best = None
    for tau in TAUS_S:
        basis = np.column_stack([np.ones(np.count_nonzero(inside)), np.exp(-after[inside] / tau)])
        coefficients = np.linalg.lstsq(basis, frequency[inside], rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - frequency[inside]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(coefficients[1]), float(tau))
    _, final, amplitude, tau = best
    if not final > 0:
        raise waves.WaveError("the fitted settled frequency is not positive")
    return final, amplitude, tau


def settle(time, value, step):
    """Time from the step until the frequency, averaged over AVERAGE cycles,
    stays within TOLERANCE of the settled frequency, and that frequency. A
    tail that the fit carries past the last cycle counts up to where the fit
    enters the tolerance."""
    if time[-1] - step < RECORD_S:
        raise waves.WaveError(f"{(time[-1] - step) * 1e9:.1f} ns after the step, "
                              f"fewer than {RECORD_S * 1e9:g}")
    rises = crossings_after(time, value, step)
    after, frequency = cycle_frequencies(rises, step)
    final, amplitude, tau = fit_tail(after, frequency)

    # Each group of cycles is stamped at its end, so the figure is late by at
    # most one group.
    ends = rises[AVERAGE:]
    local = AVERAGE / (ends - rises[:-AVERAGE])
    outside = np.nonzero(np.abs(local / final - 1.0) > TOLERANCE)[0]
    measured = ends[outside[-1]] - step if len(outside) else 0.0

    # The fit decides only past the last cycle, since the groups measure
    # everything before it.
    settled = measured
    if abs(amplitude) > TOLERANCE * final:
        fitted = tau * np.log(abs(amplitude) / (TOLERANCE * final))
        if fitted > ends[-1] - step:
            settled = fitted
    return settled, final, amplitude * np.exp(-FIT_START_S / tau) / final, tau


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for name in RUNS:
        table = waves.load_table(os.path.join(folder, f"band_step_{name}.txt"))
        for column in ("vdiff", "bit"):
            if column not in table:
                raise waves.WaveError(f"band_step_{name}.txt: no column {column}")
        step = step_time(table["time"], table["bit"])
        time, final, tail, tau = settle(table["time"], table["vdiff"], step)
        print(f"{name}: step at {step * 1e9:.3f} ns, fitted tail {tail:+.4%} "
              f"{FIT_START_S * 1e9:g} ns after it, tau {tau * 1e9:.1f} ns")
        waves.figure(f"{name}_settle_ns", time * 1e9)
        waves.figure(f"{name}_final_ghz", final / 1e9)
        worst = max(worst, time)
    waves.figure("settle_ns", worst * 1e9)


if __name__ == "__main__":
    waves.main(run)
