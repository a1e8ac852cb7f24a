# ============================================================================
# pushing_post.py   supply pushing and varactor gain of the pushing bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

STEPS = ("supply_step", "tune_step", "step1", "step2", "step3", "stop")
WINDOW_S = 12e-9
SETTLE_S = 10e-9
LEAST_CYCLES = 20

# A window whose halves differ by more than this share of the step's own
# change has not settled.
DRIFT_SHARE = 0.1


def window_frequency(time, vdiff, start, stop):
    """Mean frequency over the window, and the change between its halves."""
    middle = (start + stop) / 2
    whole = waves.mean_frequency(time, vdiff, 0.0, start, stop, LEAST_CYCLES)
    first = waves.mean_frequency(time, vdiff, 0.0, start, middle, LEAST_CYCLES // 2)
    second = waves.mean_frequency(time, vdiff, 0.0, middle, stop, LEAST_CYCLES // 2)
    return whole, second - first


def gain(time, vdiff, low_window, high_window, step, name):
    low, low_drift = window_frequency(time, vdiff, *low_window)
    high, high_drift = window_frequency(time, vdiff, *high_window)
    change = high - low
    drift = max(abs(low_drift), abs(high_drift))
    if drift > DRIFT_SHARE * abs(change):
        raise waves.WaveError(f"{name}: the frequency moves by {drift / 1e6:.3f} MHz within "
                              f"a window, against a step of {change / 1e6:.3f} MHz")
    return change / step / 1e6, low, high, drift


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    steps = waves.read_values(os.path.join(folder, "pushing_steps.txt"), STEPS)
    table = waves.load_table(os.path.join(folder, "pushing.txt"))
    if "vdiff" not in table:
        raise waves.WaveError("no column vdiff")
    time, vdiff = table["time"], table["vdiff"]
    if time[-1] < steps["stop"] * (1 - 1e-6):
        raise waves.WaveError(f"the run ends at {time[-1]:g} s, before {steps['stop']:g} s")

    # each window ends at the next step, at least a settling time after the last
    edges = (0.0, steps["step1"], steps["step2"], steps["step3"], steps["stop"])
    windows = []
    for start, stop in zip(edges, edges[1:]):
        if stop - WINDOW_S < start + SETTLE_S:
            raise waves.WaveError(f"the steps at {start:g} s and {stop:g} s leave no settled window")
        windows.append((stop - WINDOW_S, stop))

    pushing, supply_low, supply_high, supply_drift = gain(
        time, vdiff, windows[0], windows[1], steps["supply_step"], "supply step")
    tuning, tune_low, tune_high, tune_drift = gain(
        time, vdiff, windows[2], windows[3], steps["tune_step"], "vtune step")

    waves.figure("pushing_mhz_v", pushing)
    waves.figure("tuning_mhz_v", tuning)
    waves.figure("pushing_ratio", pushing / tuning)
    waves.figure("freq_ghz", (tune_low + tune_high) / 2e9)
    waves.figure("supply_low_ghz", supply_low / 1e9)
    waves.figure("supply_high_ghz", supply_high / 1e9)
    waves.figure("drift_mhz", max(supply_drift, tune_drift) / 1e6)


if __name__ == "__main__":
    waves.main(run)
