# ============================================================================
# divide_post.py   prescaler ratio of the divide_core bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

RUNS = [(band, "mid") for band in range(8)] + [(0, "high"), (7, "low")]
START_S = 4e-9
STOP_S = 16e-9
TOLERANCE = 0.01


def ratio(table, vdd, start=START_S, stop=STOP_S):
    """Tank over div4 frequency, or None where either does not toggle."""
    try:
        tank = waves.mean_frequency(table["time"], table["vdiff"], 0.0, start, stop)
        div4 = waves.mean_frequency(table["time"], table["div4"], vdd / 2, start, stop)
    except waves.WaveError:
        return None, None
    return tank, tank / div4


def failed(division):
    return division is None or abs(division - 4.0) > 4.0 * TOLERANCE


def read_vdd(path):
    return waves.read_values(path, ("vdd",))["vdd"]


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = read_vdd(os.path.join(folder, "divide_runs.txt"))
    failures = 0
    for band, end in RUNS:
        table = waves.load_table(os.path.join(folder, f"divide_b{band}_{end}.txt"))
        for name in ("vdiff", "div4"):
            if name not in table:
                raise waves.WaveError(f"divide_b{band}_{end}.txt has no column {name}")
        tank, division = ratio(table, vdd)
        if tank is not None:
            waves.figure(f"b{band}_{end}_ghz", tank / 1e9)
            waves.figure(f"b{band}_{end}_ratio", division)
        failures += failed(division)
    waves.figure("failures", failures)


if __name__ == "__main__":
    waves.main(run)
