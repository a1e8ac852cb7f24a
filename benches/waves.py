# ============================================================================
# waves.py   crossing, frequency and edge measurements on ngspice tables
# ============================================================================

import math
import sys

import numpy as np


class WaveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables written by wrdata (wr_singlescale, wr_vecnames)
# ----------------------------------------------------------------------------

def load_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: no data rows")

    names = lines[0]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is '{names[0]}', not time")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_values(path, keys):
    """A file of 'name value' lines that holds exactly the given names."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) != 2:
                    raise WaveError(f"{path}: unreadable line '{line.strip()}'")
                values[words[0]] = float(words[1])
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    except ValueError:
        raise WaveError(f"{path}: a value is not numeric") from None
    for key in keys:
        if key not in values:
            raise WaveError(f"{path}: no {key}")
    extra = sorted(set(values) - set(keys))
    if extra:
        raise WaveError(f"{path}: unexpected {', '.join(extra)}")
    return values


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(time, value, level, start, stop, least_cycles=3):
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < least_cycles + 1:
        raise WaveError(f"{len(rises)} rising crossings of {level:g} between "
                        f"{start:g} and {stop:g} s, fewer than {least_cycles + 1}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def slowest_edge(time, value, low, high, start, stop):
    """Longest low-to-high or high-to-low transition time in the window."""
    worst = 0.0
    found = 0
    for edge, first, second in (("rise", low, high), ("fall", high, low)):
        begin = crossings(time, value, first, edge)
        end = crossings(time, value, second, edge)
        for t_begin in begin[(begin >= start) & (begin <= stop)]:
            later = end[end > t_begin]
            if len(later) == 0:
                continue
            worst = max(worst, later[0] - t_begin)
            found += 1
    if found < 2:
        raise WaveError(f"fewer than two whole edges between {start:g} and {stop:g} s")
    return worst


def figure(name, number):
    if not math.isfinite(number):
        raise WaveError(f"{name} is not a finite number")
    print(f"{name} = {number:.6g}")


def main(run):
    try:
        run()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
