#!/usr/bin/env python3
# ============================================================================
# divide_drive.py   div4 frequency and edges from the drive bench
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

# input frequency in GHz of each table that the deck writes
FREQUENCIES = {
    "1p50": 1.50,
    "1p85": 1.85,
    "2p20": 2.20,
    "2p55": 2.55,
    "2p90": 2.90,
}

PERIODS = 8          # least div4 periods averaged
TOLERANCE = 0.002    # relative error of the div4 frequency


def measure(table, vdd, fin_hz):
    """div4 frequency and slowest 20% to 80% edge, each None where absent,
    and whether the output is a clock at fin_hz over four."""
    time, value = table["time"], table["div4"]
    start, stop = time[0], time[-1]
    try:
        frequency = waves.mean_frequency(time, value, vdd / 2, start, stop, PERIODS)
    except waves.WaveError:
        frequency = None
    # an output that never reaches 20% and 80% of the supply is no clock
    try:
        edge = waves.slowest_edge(time, value, 0.2 * vdd, 0.8 * vdd, start, stop)
    except waves.WaveError:
        edge = None

    target = fin_hz / 4
    ok = (frequency is not None and edge is not None
          and abs(frequency - target) <= TOLERANCE * target)
    return frequency, edge, ok


def read_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise waves.WaveError("SIGNOFF_VDD is not set to a number") from None


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = read_vdd()
    results = []
    for tag, fin_ghz in FREQUENCIES.items():
        table = waves.load_table(os.path.join(folder, f"div4_{tag}.txt"))
        if "div4" not in table:
            raise waves.WaveError(f"div4_{tag}.txt has no column div4")
        results.append((tag, *measure(table, vdd, fin_ghz * 1e9)))

    for tag, frequency, edge, _ in results:
        if frequency is not None:
            waves.figure(f"f{tag}_div4_mhz", frequency / 1e6)
        if edge is not None:
            waves.figure(f"f{tag}_edge_ns", edge * 1e9)

    edges = [edge for _, _, edge, _ in results]
    waves.figure("failures", sum(not ok for *_, ok in results))
    if None not in edges:
        waves.figure("edge_ns", max(edges) * 1e9)


if __name__ == "__main__":
    waves.main(run)
