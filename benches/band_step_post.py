# ============================================================================
# band_step_post.py   settling time of the band_step bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

STEP_S = 20.05e-9
REFERENCE_S = 15e-9
TOLERANCE = 1e-3

# band 0 to 7, then 7 to 0
RUNS = ("up", "down")


def settle(table):
    if "vdiff" not in table:
        raise waves.WaveError("no column vdiff")
    return waves.settling_time(table["time"], table["vdiff"], STEP_S,
                               REFERENCE_S, TOLERANCE)


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for name in RUNS:
        table = waves.load_table(os.path.join(folder, f"band_step_{name}.txt"))
        time, final = settle(table)
        waves.figure(f"{name}_settle_ns", time * 1e9)
        waves.figure(f"{name}_final_ghz", final / 1e9)
        worst = max(worst, time)
    waves.figure("settle_ns", worst * 1e9)


if __name__ == "__main__":
    waves.main(run)
