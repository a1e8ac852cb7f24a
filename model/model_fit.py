# ============================================================================
# model_fit.py   tank fit and table of the real-number model
# ============================================================================

import argparse
import csv
import dataclasses
import math
import sys

import numpy as np

COLUMNS = ("base_ns2", "swing_ns2", "centre_v", "width_v", "amplitude_v", "common_mode_v")
BANDS = 8


class FitError(Exception):
    pass


@dataclasses.dataclass
class Band:
    base_ns2: float
    swing_ns2: float
    centre_v: float
    width_v: float
    amplitude_v: float
    common_mode_v: float


# ----------------------------------------------------------------------------
# Varactor under the tank swing
# ----------------------------------------------------------------------------

def swing_average(gate_volts, capacitance, common_mode, amplitude, tune_volts, points=64):
    """Capacitance that one varactor gate shows at the fundamental, where the
    gate swings by amplitude/2 about common_mode and the well sits at each of
    tune_volts. It is (2/pi) times the integral of C(v) sqrt(1 - u^2) du over
    the swing, taken by Gauss-Chebyshev quadrature."""
    gate_volts = np.asarray(gate_volts, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(gate_volts) < 2 or np.any(np.diff(gate_volts) <= 0):
        raise FitError("the varactor sweep is not in rising order of gate voltage")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise FitError("the varactor sweep holds a capacitance that is not positive")
    if amplitude <= 0:
        raise FitError(f"swing amplitude {amplitude:g} V is not positive")

    angle = np.arange(1, points + 1) * math.pi / (points + 1)
    u = np.cos(angle)
    weight = math.pi / (points + 1) * np.sin(angle) ** 2
    tune_volts = np.atleast_1d(np.asarray(tune_volts, dtype=float))
    across = common_mode + amplitude / 2 * u[None, :] - tune_volts[:, None]
    if across.min() < gate_volts[0] or across.max() > gate_volts[-1]:
        raise FitError(f"the swing reaches {across.min():.3f} V to {across.max():.3f} V across "
                       f"the varactor, outside the sweep of {gate_volts[0]:.3f} V to {gate_volts[-1]:.3f} V")
    return 2 / math.pi * (np.interp(across, gate_volts, capacitance) * weight).sum(axis=1)


def tanh_width(volts, values, passes=8, steps=41, tolerance=0.01):
    """Width w of the least-squares fit a + b tanh((v - c) / w)."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    span = volts[-1] - volts[0]
    centres = np.linspace(volts[0] - span, volts[-1] + span, steps)
    widths = np.geomspace(span / 50, span * 5, steps)
    for step in range(passes):
        c, w = np.meshgrid(centres, widths, indexing="ij")
        shape = np.tanh((volts[None, None, :] - c[..., None]) / w[..., None])
        shape_mean = shape.mean(axis=-1, keepdims=True)
        value_mean = values.mean()
        spread = ((shape - shape_mean) ** 2).sum(axis=-1)

        # A tanh that is flat over the range fits nothing, so it scores infinity.
        flat = spread < 1e-9 * len(volts)
        slope = ((shape - shape_mean) * (values - value_mean)).sum(axis=-1) / np.where(flat, 1.0, spread)
        residual = (((values - value_mean) - slope[..., None] * (shape - shape_mean)) ** 2).sum(axis=-1)
        residual[flat] = np.inf
        i, j = np.unravel_index(np.argmin(residual), residual.shape)
        if step == 0 and j in (0, steps - 1):
            raise FitError("no tanh width fits the varactor capacitance over the tuning range")
        centre_step = centres[1] - centres[0]
        width_ratio = widths[1] / widths[0]
        centres = np.linspace(centres[i] - 2 * centre_step, centres[i] + 2 * centre_step, steps)
        widths = np.geomspace(widths[j] / width_ratio ** 2, widths[j] * width_ratio ** 2, steps)
    rms = math.sqrt(residual[i, j] / len(values))
    if rms > tolerance * abs(values.mean()):
        raise FitError(f"the tanh misses the varactor capacitance by {rms / abs(values.mean()):.2%} rms")
    return float(w[i, j])


# ----------------------------------------------------------------------------
# Band fit: tank period squared against vtune
# ----------------------------------------------------------------------------

def fit_band(volts, frequencies, width, iterations=200):
    """base, swing and centre of T^2 = base + swing tanh((v - centre) / width)
    through three points, with T in ns."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != (3,) or frequencies.shape != (3,):
        raise FitError(f"a band is fitted at three points, not {len(volts)}")
    if np.any(np.diff(volts) <= 0):
        raise FitError("the fit voltages are not in rising order")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("a fit frequency is not positive")
    if not width > 0:
        raise FitError(f"varactor width {width:g} V is not positive")
    period_sq = (1e9 / frequencies) ** 2
    rises = np.diff(period_sq)
    if rises[0] * rises[1] <= 0:
        raise FitError("the tuning is not monotonic over the three fit points")
    ratio = rises[0] / rises[1]

    def shape_ratio(centre):
        shape = np.tanh((volts - centre) / width)
        return (shape[1] - shape[0]) / (shape[2] - shape[1])

    # The shape ratio falls as the centre moves up, so the centre is bisected.
    low, high = volts[0] - 8 * width, volts[2] + 8 * width
    if not shape_ratio(high) < ratio < shape_ratio(low):
        raise FitError(f"no tanh of width {width:.3g} V passes through the three fit points")
    for _ in range(iterations):
        middle = (low + high) / 2
        if shape_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    centre = (low + high) / 2
    shape = np.tanh((volts - centre) / width)
    swing = (period_sq[2] - period_sq[0]) / (shape[2] - shape[0])
    base = float(np.mean(period_sq - swing * shape))
    return base, float(swing), float(centre)


def frequency_hz(band, volts, vdd):
    tune = min(max(volts, 0.0), vdd)
    period_sq = band.base_ns2 + band.swing_ns2 * math.tanh((tune - band.centre_v) / band.width_v)
    return 1e9 / math.sqrt(period_sq)


# ----------------------------------------------------------------------------
# Comparison with the transistors
# ----------------------------------------------------------------------------

def worst_error_pct(transistors, model):
    """Largest |model / transistors - 1| in percent, and where it lies."""
    if not transistors:
        raise FitError("no transistor frequencies to compare")
    if set(transistors) != set(model):
        missing = sorted(set(transistors) ^ set(model))
        raise FitError(f"model and transistor points differ at {missing}")
    worst, where = -1.0, None
    for key in sorted(transistors):
        measured = transistors[key]
        if not (math.isfinite(measured) and measured > 0 and math.isfinite(model[key])):
            raise FitError(f"frequency at {key} is not a positive number")
        error = abs(model[key] / measured - 1) * 100
        if error > worst:
            worst, where = error, key
    return worst, where


def order_errors(frequencies):
    """Adjacent bands whose frequency does not fall as the code rises."""
    if sorted(frequencies) != list(range(BANDS)):
        raise FitError(f"band order needs bands 0 to {BANDS - 1}, not {sorted(frequencies)}")
    return sum(frequencies[code + 1] >= frequencies[code] for code in range(BANDS - 1))


# ----------------------------------------------------------------------------
# Fit file and SystemVerilog table
# ----------------------------------------------------------------------------

def write_fits(path, vdd, bands):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", *COLUMNS])
        writer.writerow(["vdd", repr(float(vdd))] + [""] * (len(COLUMNS) - 1))
        for code, band in enumerate(bands):
            writer.writerow([code] + [repr(float(getattr(band, name))) for name in COLUMNS])


def read_fits(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != ["band", *COLUMNS]:
        raise FitError(f"{path}: the first line is not the column names")
    if len(rows) != BANDS + 2 or rows[1][0] != "vdd":
        raise FitError(f"{path}: expected a vdd line and {BANDS} bands")
    try:
        vdd = float(rows[1][1])
        bands = []
        for code, row in enumerate(rows[2:]):
            if row[0] != str(code) or len(row) != len(COLUMNS) + 1:
                raise FitError(f"{path}: the line of band {code} is out of place or short")
            bands.append(Band(*(float(word) for word in row[1:])))
    except ValueError:
        raise FitError(f"{path}: a value is not numeric") from None
    for code, band in enumerate(bands):
        values = dataclasses.astuple(band)
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: band {code} holds nan or inf")
        if band.width_v <= 0 or band.amplitude_v <= 0:
            raise FitError(f"{path}: band {code} has a width or amplitude that is not positive")
        for tune in (0.0, vdd):
            if band.base_ns2 + band.swing_ns2 * math.tanh((tune - band.centre_v) / band.width_v) <= 0:
                raise FitError(f"{path}: band {code} has no real frequency at {tune:g} V")
    return vdd, bands


def table_text(vdd, bands, source):
    width = max(len(name) for name in COLUMNS)
    heading = "  ".join(f"{name:>14}" for name in COLUMNS)
    rows = [f"        3'd{code}: row = '{{" + ", ".join(f"{getattr(band, name):14.9g}" for name in COLUMNS) + "};"
            for code, band in enumerate(bands)]
    lines = [
        "// ============================================================================",
        "// armtank_vco_table.svh   fitted tank of the real-number model",
        "// ============================================================================",
        "// Generated by model/model_fit.py; do not edit.",
        *(f"// {line}" for line in source),
        "",
        f"localparam real VDD_V = {vdd!r};",
        "",
        *(f"localparam logic [2:0] {name.upper():{width}} = 3'd{index};" for index, name in enumerate(COLUMNS)),
        "",
        "function automatic real table_value(input logic [2:0] code, input logic [2:0] column);",
        "    real row [0:5];",
        "    case (code)",
        f"        //            {heading}",
        *rows,
        "    endcase",
        "    return row[column];",
        "endfunction",
    ]
    return "\n".join(lines) + "\n"


def write_table(path, vdd, bands, source):
    if len(bands) != BANDS:
        raise FitError(f"the table needs {BANDS} bands, not {len(bands)}")
    with open(path, "w") as handle:
        handle.write(table_text(vdd, bands, source))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the model table from a fit file")
    parser.add_argument("fits", help="model_fits.csv of a model bench run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", action="append", default=[],
                        help="a line naming the run, repeated for more lines")
    args = parser.parse_args(argv)
    try:
        vdd, bands = read_fits(args.fits)
        write_table(args.out, vdd, bands, args.source)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
