#!/usr/bin/env python3
# ============================================================================
# ate_screen.py   production screen of band 0 and band 7 counts
# ============================================================================

import argparse
import sys

REF_HZ = 20e6
WINDOWS = (4, 64, 1024, 16384)

# Tank frequency at vtune = VDD/2 in GHz (band 0, band 7), extracted core
# with the prescaler chain: divide_core at the eight corners of commit
# d3271e7, the bank on its bias line. The bank with plate ties reads about
# 0.1% lower in both bands, with the same ratio.
TUNING = {
    "tt":               (2.6973, 2.1745),
    "ss_hot":           (2.7804, 2.1604),
    "ss_cold":          (2.7086, 2.1423),
    "ff_cold":          (2.5878, 2.1602),
    "ss_hot_lowcap":    (2.7837, 2.2573),
    "ss_cold_lowcap":   (2.7115, 2.2298),
    "ff_cold_highcap":  (2.5854, 2.0802),
    "ss_cold_fastpass": (2.7122, 2.2301),
}

# Allowance beyond the corners for mismatch and supply noise on the tester
RATIO_MARGIN = 0.01
COUNT_MARGIN = 0.03


class ScreenError(Exception):
    pass


def count_of(ghz, window):
    return ghz * 1e9 / 4 * window / REF_HZ


def limits(window):
    """Count ranges of band 0 and band 7 and the range of their ratio."""
    band0 = [count_of(pair[0], window) for pair in TUNING.values()]
    band7 = [count_of(pair[1], window) for pair in TUNING.values()]
    ratios = [pair[0] / pair[1] for pair in TUNING.values()]
    return {
        "band0": (min(band0) * (1 - COUNT_MARGIN) - 1, max(band0) * (1 + COUNT_MARGIN) + 1),
        "band7": (min(band7) * (1 - COUNT_MARGIN) - 1, max(band7) * (1 + COUNT_MARGIN) + 1),
        "ratio": (min(ratios) * (1 - RATIO_MARGIN), max(ratios) * (1 + RATIO_MARGIN)),
    }


def screen(band0, band7, window):
    """Reasons to reject the part; an empty list passes it."""
    if window not in WINDOWS:
        raise ScreenError(f"window {window} is not one of {', '.join(map(str, WINDOWS))}")
    if band0 <= 1 or band7 <= 1:
        raise ScreenError(f"counts {band0} and {band7} must both exceed 1")

    bounds = limits(window)
    reasons = []
    for name, count in (("band0", band0), ("band7", band7)):
        low, high = bounds[name]
        if not low <= count <= high:
            reasons.append(f"{name} count {count} outside {low:.1f} to {high:.1f}")

    # A count is one off at most, so the ratio of the true frequencies lies
    # between these two.
    low, high = bounds["ratio"]
    least = (band0 - 1) / (band7 + 1)
    most = (band0 + 1) / (band7 - 1)
    if most < low or least > high:
        reasons.append(f"ratio {band0 / band7:.4f} outside {low:.4f} to {high:.4f}")
    return reasons


def parse(argv):
    parser = argparse.ArgumentParser(description="Screen a part by its band 0 and band 7 counts at vtune = VDD/2.")
    parser.add_argument("--band0", type=int, required=True, help="count read at band 0")
    parser.add_argument("--band7", type=int, required=True, help="count read at band 7")
    parser.add_argument("--window", type=int, required=True, help="window in reference cycles (4, 64, 1024 or 16384)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        reasons = screen(arguments.band0, arguments.band7, arguments.window)
    except ScreenError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"band0 {arguments.band0}  band7 {arguments.band7}  window {arguments.window}  "
          f"ratio {arguments.band0 / arguments.band7:.4f}")
    for reason in reasons:
        print(f"reject: {reason}")
    print("screen: fail" if reasons else "screen: pass")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
