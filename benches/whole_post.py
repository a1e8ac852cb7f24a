# ============================================================================
# whole_post.py   frequency and count error of the whole bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

GATE_OPEN_S = 60e-9
GATE_CLOSE_S = 260e-9


def read_count(path):
    return waves.read_values(path, ("count", "done_ns", "vdd"))


def judge(table, result, gate_open=GATE_OPEN_S, gate_close=GATE_CLOSE_S):
    half = result["vdd"] / 2
    tank = waves.mean_frequency(table["time"], table["vdiff"], 0.0, gate_open, gate_close)
    div4 = waves.mean_frequency(table["time"], table["div4"], half, gate_open, gate_close)
    edge = waves.slowest_edge(table["time"], table["div4"], 0.2 * result["vdd"],
                              0.8 * result["vdd"], gate_open, gate_close)
    expected = div4 * (gate_close - gate_open)
    return {
        "freq_ghz": tank / 1e9,
        "div4_mhz": div4 / 1e6,
        "divide_ratio": tank / div4,
        "div4_edge_ns": edge * 1e9,
        "expected_count": expected,
        "count_error": abs(result["count"] - expected),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = waves.load_table(os.path.join(folder, "whole_wave.txt"))
    for name in ("vdiff", "div4"):
        if name not in table:
            raise waves.WaveError(f"whole_wave.txt has no column {name}")
    result = read_count(os.path.join(folder, "whole_count.txt"))
    for name, number in judge(table, result).items():
        waves.figure(name, number)


if __name__ == "__main__":
    waves.main(run)
