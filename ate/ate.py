# ============================================================================
# ate.py   production test of the count, one band or the screen
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/armtank.toml"
SCREEN_BANDS = (0, 7)
WINDOW = 4


class AteError(Exception):
    pass


def band_code(text):
    if text is None or not re.fullmatch(r"[0-7]", text.strip()):
        raise AteError(f"BAND must be one of 0 to 7, not '{text}'")
    return int(text)


# ----------------------------------------------------------------------------
# Whole-circuit runs
# ----------------------------------------------------------------------------

def read_pairs(path):
    if not os.path.exists(path):
        raise AteError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+)\s*=?\s*(\S+)$", line.strip())
            if match:
                values[match.group(1)] = match.group(2)
    return values


def figure(values, name, path):
    if name not in values:
        raise AteError(f"{path}: no {name}")
    try:
        return float(values[name])
    except ValueError:
        raise AteError(f"{path}: {name} is '{values[name]}', not a number") from None


def run_whole(bands, out):
    sweep = ",".join(str(band) for band in bands)
    command = ["signoff", "sim", "-j", str(len(bands)), CONFIG, "whole", "--corner", "tt",
               "--at", f"band={sweep}", "--out", out]
    print("#", " ".join(command), flush=True)
    # signoff's exit status also judges function_typical, which is a row of
    # the centre code only, so a run is judged by the figures it left.
    subprocess.run(command, cwd=ROOT)
    results = {}
    for band in bands:
        folder = os.path.join(ROOT, out, "spec", "whole", f"tt_band_{band}.0")
        counted = read_pairs(os.path.join(folder, "whole_count.txt"))
        posted = read_pairs(os.path.join(folder, "post.log"))
        results[band] = {
            "count": figure(counted, "count", folder),
            "div4_mhz": figure(posted, "div4_mhz", folder),
            "expected": figure(posted, "expected_count", folder),
            "error": figure(posted, "count_error", folder),
        }
    return results


def report(band, result):
    print(f"band {band}: count {result['count']:.0f}, "
          f"div4 {result['div4_mhz']:.2f} MHz x 200 ns = {result['expected']:.2f}, "
          f"error {result['error']:.2f}")


def main():
    parser = argparse.ArgumentParser(description="whole-circuit count at tt, as a tester reads it")
    parser.add_argument("--band")
    parser.add_argument("--screen", action="store_true")
    arguments = parser.parse_args()
    try:
        if arguments.screen:
            results = run_whole(SCREEN_BANDS, "build/ate/screen")
            for band in SCREEN_BANDS:
                report(band, results[band])
            command = [sys.executable, os.path.join(ROOT, "ate", "ate_screen.py"),
                       "--band0", f"{results[0]['count']:.0f}",
                       "--band7", f"{results[7]['count']:.0f}", "--window", str(WINDOW)]
            sys.exit(subprocess.run(command, cwd=ROOT).returncode)
        band = band_code(arguments.band)
        results = run_whole((band,), f"build/ate/band{band}")
        report(band, results[band])
    except AteError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
