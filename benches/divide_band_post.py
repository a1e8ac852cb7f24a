# ============================================================================
# divide_band_post.py   prescaler ratio of the divide_band bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divide_post
import waves

# the deck starts from the enable edge and keeps 20 ns to 36 ns
START_S = 22e-9
STOP_S = 36e-9


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = divide_post.read_vdd(os.path.join(folder, "divide_runs.txt"))
    table = waves.load_table(os.path.join(folder, "divide_band.txt"))
    for name in ("vdiff", "div4"):
        if name not in table:
            raise waves.WaveError(f"divide_band.txt has no column {name}")

    tank, division = divide_post.ratio(table, vdd, START_S, STOP_S)
    if tank is not None:
        waves.figure("tank_ghz", tank / 1e9)
        waves.figure("ratio", division)
    waves.figure("failures", int(divide_post.failed(division)))


if __name__ == "__main__":
    waves.main(run)
