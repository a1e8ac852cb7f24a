# ============================================================================
# model.py   real-number model fitted to the macro and compared
# ============================================================================

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_fit
import waves
from deck import DeckError, simulate

BANDS = range(8)
FIT_FRACTIONS = (0.0, 0.5, 1.0)
CHECK_FRACTIONS = (0.25, 0.75)
SAVE_S = 3.8e-9
SETTLE_S = 4e-9
STOP_S = 7e-9
DRIFT = 1e-3
JOBS = 3

VARACTOR_HZ = 1e6
VARACTOR_OFFSET = 2.0
VARACTOR_SWEEP = (-2.0, 1.5, 71)
WIDTH_POINTS = 49

MODEL = os.path.join(ROOT, "model/armtank_vco.sv")
MODEL_TB = os.path.join(ROOT, "benches/model_tb.sv")
MODEL_SECONDS = 300


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------------

def tunes(vdd):
    return sorted(fraction * vdd for fraction in FIT_FRACTIONS + CHECK_FRACTIONS)


def table_name(band, point):
    return f"band{band}_tune{point}.txt"


def band_deck(header, netlist, band, voltages):
    bits = [(band >> bit) & 1 for bit in range(3)]
    runs = "".join(f"""
alter vtune dc = {volts:.6g}
tran 2p {STOP_S * 1e9:g}n {SAVE_S * 1e9:g}n 2p
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata {table_name(band, point)} vdiff vcm
destroy all
""" for point, volts in enumerate(voltages))
    includes = "".join(f".include {path}\n" for path in (
        header, netlist,
        os.path.join(ROOT, "spice/vco_core.spice"),
        os.path.join(ROOT, "spice/prescaler.spice"),
        os.path.join(ROOT, "spice/armtank.spice"),
        os.path.join(ROOT, "benches/div4_load.spice")))
    return f"""model: band {band} at {len(voltages)} varactor voltages
{includes}
Vdd     vdd     0       {{vdd}}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg
Ven     en_src  0       {{vdd}}
Ren     en_src  en      100
Vtune   tune_src 0      0
Rtune   tune_src vtune  1k
Vb0     b0_src  0       {'{vdd}' if bits[0] else 0}
Vb1     b1_src  0       {'{vdd}' if bits[1] else 0}
Vb2     b2_src  0       {'{vdd}' if bits[2] else 0}
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd 0 armtank
Clop    outp    0       20f
Clon    outn    0       20f
Xload   div4 vdd 0 div4_load

* A 15 mA differential kick of 0.1 ns starts each run near its final swing,
* so the frequency from 4 ns on lies within 0.03% of a run settled for 18 ns.
Ikick   outn    outp    pulse(0 15m 0.1n 10p 10p 0.1n 1)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
{runs}
.endc
.end
"""


def varactor_deck(header):
    low, high, points = VARACTOR_SWEEP
    step = (high - low) / (points - 1)
    return f"""model: varactor pair capacitance against gate-to-well voltage
.include {header}
.include {os.path.join(ROOT, 'spice/varactor_pair.spice')}

* The gates sit at {VARACTOR_OFFSET:g} V, so the well stays above the substrate over the
* sweep. The reading at {VARACTOR_HZ / 1e6:g} MHz is quasi-static, because at the tank frequency
* this common-mode drive would also read the well resistance, which the tank's
* differential mode does not see.
Vgate   gate    0       dc {VARACTOR_OFFSET:g} ac 1
Vwell   well    0       dc {VARACTOR_OFFSET:g}
Xvar    gate gate well 0  varactor_pair

.control
set num_threads=1
let point = 0
while point < {points}
  let across = {low:g} + point * {step:g}
  alter vwell dc = {VARACTOR_OFFSET:g} - across
  ac lin 1 {VARACTOR_HZ:g} {VARACTOR_HZ:g}
  let farad = -imag(i(vgate)) / (2 * pi * {VARACTOR_HZ:g})
  echo "varactor $&across $&farad"
  destroy all
  let point = point + 1
end
.endc
.end
"""


# ----------------------------------------------------------------------------
# Transistor runs and their measurement
# ----------------------------------------------------------------------------

def tank_figures(table, start=SETTLE_S, stop=STOP_S, drift=DRIFT):
    """Frequency, differential peak amplitude and common mode of one run."""
    for name in ("vdiff", "vcm"):
        if name not in table:
            raise waves.WaveError(f"no column {name}")
    time, vdiff = table["time"], table["vdiff"]
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise waves.WaveError(f"the run covers {time[0]:g} to {time[-1]:g} s, "
                              f"not {start:g} to {stop:g} s")
    middle = (start + stop) / 2
    early = waves.mean_frequency(time, vdiff, 0.0, start, middle, least_cycles=2)
    late = waves.mean_frequency(time, vdiff, 0.0, middle, stop, least_cycles=2)
    if abs(late / early - 1) > drift:
        raise waves.WaveError(f"the frequency moves from {early:.6g} to {late:.6g} Hz "
                              f"in the window")
    window = (time >= start) & (time <= stop)
    amplitude = (vdiff[window].max() - vdiff[window].min()) / 2
    return (waves.mean_frequency(time, vdiff, 0.0, start, stop),
            amplitude, float(table["vcm"][window].mean()))


def varactor_sweep(text):
    """Gate-to-well voltage and capacitance from the varactor run's output."""
    rows = re.findall(r"^varactor (\S+) (\S+)$", text, re.MULTILINE)
    low, high, points = VARACTOR_SWEEP
    if len(rows) != points:
        raise BenchError(f"the varactor run printed {len(rows)} points, not {points}")
    try:
        sweep = [(float(volts), float(farad)) for volts, farad in rows]
    except ValueError:
        raise BenchError("a varactor point is not numeric") from None
    sweep.sort()
    return [volts for volts, _ in sweep], [farad for _, farad in sweep]


def transistor_runs(header, netlist, vdd, folder, jobs=JOBS):
    voltages = tunes(vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        varactor = pool.submit(simulate, "varactor", varactor_deck(header), folder)
        runs = [pool.submit(simulate, f"band{band}", band_deck(header, netlist, band, voltages), folder)
                for band in BANDS]
        for run in runs:
            run.result()
        sweep = varactor_sweep(varactor.result())
    results = {}
    for band in BANDS:
        for point, volts in enumerate(voltages):
            table = waves.load_table(os.path.join(folder, table_name(band, point)))
            try:
                results[band, volts] = tank_figures(table)
            except waves.WaveError as error:
                raise BenchError(f"band {band} at {volts:.4g} V: {error}") from None
    return results, sweep


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(results, sweep, vdd):
    fit_volts = [fraction * vdd for fraction in FIT_FRACTIONS]
    middle = vdd / 2
    grid = [vdd * index / (WIDTH_POINTS - 1) for index in range(WIDTH_POINTS)]
    bands = []
    for band in BANDS:
        # the varactor under the swing of the band's run at VDD/2
        _, amplitude, common_mode = results[band, middle]
        average = model_fit.swing_average(*sweep, common_mode, amplitude, grid)
        width = model_fit.tanh_width(grid, average)
        base, swing, centre = model_fit.fit_band(
            fit_volts, [results[band, volts][0] for volts in fit_volts], width)
        bands.append(model_fit.Band(base, swing, centre, width, amplitude, common_mode))
    return bands


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def model_frequencies(text, points):
    """div4 periods of each printed point, as tank frequencies."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()
        try:
            band, volts, edges, elapsed_ps = int(words[1]), float(words[2]), int(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable model line '{line}'") from None
        if len(words) != 5 or edges < 1 or not elapsed_ps > 0:
            raise BenchError(f"unreadable model line '{line}'")
        key = min(points, key=lambda point: abs(point[0] - band) + abs(point[1] - volts))
        if key[0] != band or abs(key[1] - volts) > 1e-6 or key in found:
            raise BenchError(f"the model printed a point that was not asked for: '{line}'")
        found[key] = 4 * edges / (elapsed_ps * 1e-12)
    missing = sorted(set(points) - set(found))
    if missing:
        raise BenchError(f"the model gave no frequency at {missing}")
    return found


def run_model(points, folder):
    shutil.copy(MODEL, folder)
    with open(os.path.join(folder, "model_points.svh"), "w") as handle:
        for band, volts in points:
            handle.write(f"        measure(3'd{band}, {volts:.6f});\n")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", folder, "-o", "model_tb.vvp", MODEL_TB, "armtank_vco.sv"],
        cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=folder, capture_output=True,
                                text=True, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_SECONDS} s") from None
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see model.log")
    return model_frequencies(result.stdout, points)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        results, sweep = transistor_runs(header, netlist, vdd, folder)
        bands = fit(results, sweep, vdd)
        model_fit.write_fits(os.path.join(folder, "model_fits.csv"), vdd, bands)
        model_fit.write_table(os.path.join(folder, "armtank_vco_table.svh"), vdd, bands,
                              [f"Fitted by benches/model.py at corner {corner} in {folder}"])

        checks = [(band, fraction * vdd) for band in BANDS for fraction in CHECK_FRACTIONS]
        model = run_model(checks, folder)
        transistors = {point: results[point][0] for point in checks}
        worst, _ = model_fit.worst_error_pct(transistors, model)
        order = model_fit.order_errors({band: results[band, vdd / 2][0] for band in BANDS})
        band_errors = [model_fit.worst_error_pct(
            {point: transistors[point] for point in checks if point[0] == band},
            {point: model[point] for point in checks if point[0] == band})[0] for band in BANDS]
    except (BenchError, DeckError, waves.WaveError, model_fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    for band in BANDS:
        print(f"band{band}_ghz = {results[band, vdd / 2][0] / 1e9:.6g}")
    for band in BANDS:
        print(f"band{band}_error_pct = {band_errors[band]:.4g}")
    for band in BANDS:
        print(f"band{band}_width_v = {bands[band].width_v:.4g}")
    print(f"error_pct = {worst:.4g}")
    print(f"order_errors = {order}")


if __name__ == "__main__":
    main()
