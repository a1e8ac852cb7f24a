#!/usr/bin/env python3
# ============================================================================
# band_shift.py   band frequencies, extracted core against schematic
# ============================================================================

import re
import sys

BANDS = 8
FIGURE = re.compile(r"^\s*(band\d+_(?:lo|hi)_ghz)\s*=\s*(\S+)\s*$")
EXPECTED = [f"band{band}_{end}_ghz" for band in range(BANDS) for end in ("lo", "hi")]


def figures(path):
    found = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {text}") from None
            if name in found:
                raise ValueError(f"{path}: {name} printed twice")
            found[name] = value
    if not found:
        raise ValueError(f"{path}: no band figures")
    return found


def shifts(schematic, extracted):
    """Shift of each band end in percent; every band end must be in both."""
    missing = [name for name in EXPECTED if name not in schematic or name not in extracted]
    if missing:
        raise ValueError(f"not in both runs: {' '.join(missing)}")
    for name in EXPECTED:
        if schematic[name] <= 0:
            raise ValueError(f"schematic {name} is not a frequency: {schematic[name]}")
    return {name[:-4]: (extracted[name] / schematic[name] - 1.0) * 100.0 for name in EXPECTED}


def main(schematic_log, extracted_log):
    try:
        result = shifts(figures(schematic_log), figures(extracted_log))
    except (OSError, ValueError) as error:
        print(f"band_shift.py: {error}", file=sys.stderr)
        return 1
    for name, shift in result.items():
        print(f"{name}_shift_pct = {shift:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: band_shift.py SCHEMATIC_LOG EXTRACTED_LOG")
    sys.exit(main(sys.argv[1], sys.argv[2]))
