# ============================================================================
# datasheet.py   writes the datasheet and its plots from runs
# ============================================================================

import argparse
import importlib.util
import calendar
import csv
import json
import math
import os
import re
import shutil
import sys
import textwrap
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import waves

CONFIG = "signoff/armtank.toml"
BANDS = range(8)
TUNING_POINTS = 7
TUNING_CORNERS = ("tt", "ss_hot_lowcap", "ff_cold_highcap")
WINDOW_CYCLES = (4, 64, 1024, 16384)
REFERENCE_HZ = 20e6
SCREEN_BANDS = (0, 7)
SCREEN_TUNE_POINT = 3
EXTRACTED_CELL = "vco_core"

# GDS layer numbers of the kit's routing metals
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

class Run:
    """One logged command of make datasheet, and the folder it wrote."""

    def __init__(self, label, log, folder, simulated=True):
        self.label = label
        self.log = log
        self.folder = folder
        record = read_run_log(log)
        self.command, self.commit = record["command"], record["commit"]
        self.start, self.end, self.text = record["start"], record["end"], record["text"]
        self.schematic = schematic_cells(self.text, log) if simulated else None

    @property
    def netlist(self):
        return "schematic core" if EXTRACTED_CELL in self.schematic else "extracted core"

    def minutes(self):
        return (self.end - self.start) / 60

    def caption(self):
        return f"run {self.label} (``{self.command}``, {stamp_text(self.start)})"


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def parse_stamp(text, path):
    match = re.fullmatch(r"(\d{4})-(\d\d)-(\d\d) (\d\d):(\d\d):(\d\d) UTC", text)
    if not match:
        raise DatasheetError(f"{path}: '{text}' is not a time stamp")
    return calendar.timegm(tuple(int(group) for group in match.groups()))


def stamp_text(seconds):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(seconds))


def read_run_log(path):
    """Command, commit, start, end and output of a log written by make datasheet."""
    lines = read_text(path).splitlines()
    keys = ("command", "commit", "start", "end", "exit")
    if len(lines) < len(keys):
        raise DatasheetError(f"{path}: too short for a run log")
    heads = {}
    for key, line in zip(keys, lines[:3] + lines[-2:]):
        match = re.fullmatch(rf"# {key} +(.+)", line)
        if not match:
            raise DatasheetError(f"{path}: '{line}' is not the {key} line of a run log")
        heads[key] = match.group(1).strip()
    if heads["exit"] != "0":
        raise DatasheetError(f"{path}: the run exited with {heads['exit']}")
    start = parse_stamp(heads["start"], path)
    end = parse_stamp(heads["end"], path)
    if end < start:
        raise DatasheetError(f"{path}: the run ends before it starts")
    return {"command": heads["command"], "commit": heads["commit"], "start": start, "end": end,
            "text": "\n".join(lines[3:-2])}


def schematic_cells(text, path):
    """Cells that signoff simulated from their schematics, from its footer."""
    found = re.findall(r"^Not a sign-off\. Schematic of ([^;]+);", text, re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path}: no footer naming the schematic cells")
    return set(cell.strip() for cell in found[-1].split(","))


def read_values(path):
    """signoff's values.csv: the figure of each row at each corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first line is not row,where,value,unit,netlist")
    values = {}
    for row in rows[1:]:
        if len(row) != 5:
            raise DatasheetError(f"{path}: line '{','.join(row)}' has {len(row)} fields, not 5")
        name, where, text, unit, netlist = row
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} at {where} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} at {where} is not finite")
        if where in values.setdefault(name, {}):
            raise DatasheetError(f"{path}: row {name} at {where} appears twice")
        values[name][where] = value
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_worst(path, values):
    """Worst figure, its corner and its status word for each row of signoff's
    table.md, whose rows are in the order of values.csv."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]
    if len(rows) != len(values):
        raise DatasheetError(f"{path}: {len(rows)} rows against {len(values)} in values.csv")
    worst = {}
    for name, cells in zip(values, rows):
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, not 8")
        where = cells[4]
        try:
            figure = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path}: the worst figure of {name} is '{cells[2]}'") from None
        if where not in values[name] or not math.isclose(figure, values[name][where], rel_tol=1e-4):
            raise DatasheetError(f"{path}: the row of {name} reads {cells[2]} at {where}, "
                                 f"which values.csv does not hold")
        for word in ("not met", "not measured", "met", "measured"):
            if cells[7].startswith(word):
                break
        else:
            raise DatasheetError(f"{path}: status '{cells[7]}' of {name} is not understood")
        worst[name] = {"value": values[name][where], "where": where, "status": word}
    return worst


def read_figures(path):
    """The 'name = number' lines that a deck or post script printed."""
    lines = read_text(path).splitlines()
    figures = {}
    for line in lines:
        match = re.fullmatch(r"([A-Za-z]\w*) = (\S+)", line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}: {name} printed twice with different values")
        figures[name] = value
    return figures


def run_figures(run, bench, corner, names):
    """Figures of one bench at one corner, from the logs of its deck, post
    script or command."""
    folder = os.path.join(run.folder, "spec", bench, corner)
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            figures.update(read_figures(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{folder}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run_corners(run, bench):
    folder = os.path.join(run.folder, "spec", bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder} is missing: {run.label} did not run {bench}")
    return sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))


# ----------------------------------------------------------------------------
# Configuration and recorded figures
# ----------------------------------------------------------------------------

def read_config(path):
    """Corners and rows of a configuration and the files it includes."""
    corners, specs = [], {}
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if "include" in config:
        corners, specs = read_config(config["include"])
    corners += config.get("corner", [])
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    return corners, specs


def unit_text(spec):
    unit = spec.get("unit", "")
    return unit if unit in ("", "%") else f" {unit}"


def limit_text(spec):
    unit = unit_text(spec)
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def read_recorded(path):
    """The results table of the README and the runs it names."""
    text = read_text(path)
    flat = " ".join(text.split())
    ci = re.search(r"one CI run of (\d{4}-\d\d-\d\d) \(`\.ci/run` on a clean clone of commit (\w+)", flat)
    flow = re.search(r"one run of `make counter-flow` on commit (\w+)", flat)
    if not ci or not flow:
        raise DatasheetError(f"{path}: the CI run or the counter-flow run is not named")
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 7 or cells[0] in ("Row", "---"):
            continue
        names = re.sub(r"\s*\(.*?\)", "", cells[0])
        for name in names.split(","):
            rows[name.strip()] = dict(zip(("limit", "figure", "worst", "margin", "netlist", "status"),
                                          cells[1:]))
    if not rows:
        raise DatasheetError(f"{path}: no results table")
    return {"ci": "CI run (``.ci/run`` on a clean clone)", "ci_date": ci.group(1), "ci_commit": ci.group(2),
            "flow": "``make counter-flow``", "flow_commit": flow.group(1), "rows": rows}


def recorded_row(recorded, name):
    if name not in recorded["rows"]:
        raise DatasheetError(f"the README's results table has no row {name}")
    return recorded["rows"][name]


def read_coil(path):
    text = read_text(path)
    match = re.search(r"Result\s+L ([\d.]+) nH and Q ([\d.]+) at ([\d.]+) GHz", text)
    if not match:
        raise DatasheetError(f"{path}: no result line")
    return {"l_nh": float(match.group(1)), "q": float(match.group(2)), "f_ghz": float(match.group(3))}


def read_deck_sources(path):
    """Reference current in uA, vtune source in kOhm and LO load in fF of a bench deck."""
    text = read_text(path)
    patterns = {"iref": r"^Iref\s+vdd\s+iref\s+([\d.]+)u$", "rtune": r"^Rtune\s+tune_src\s+vtune\s+([\d.]+)k$",
                "load": r"^Clop\s+outp\s+0\s+([\d.]+)f$"}
    found = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: no {name} line in the expected unit")
        found[name] = float(match.group(1))
    return found


def read_whole_timing(path):
    """test_en rise, first clk_ref edge and clk_ref period of the whole bench, in ns."""
    text = read_text(path)
    test_en = re.search(r"^Vten\s+\S+\s+0\s+pwl\(0 0 ([\d.]+)n 0 ", text, re.MULTILINE)
    reference = re.search(r"^Vref\s+\S+\s+0\s+pulse\(0 \{vdd\} ([\d.]+)n \S+ \S+ \S+ ([\d.]+)n\)",
                          text, re.MULTILINE)
    if not test_en or not reference:
        raise DatasheetError(f"{path}: no test_en or clk_ref source")
    return {"test_en_ns": float(test_en.group(1)), "first_edge_ns": float(reference.group(1)),
            "period_ns": float(reference.group(2))}


# ----------------------------------------------------------------------------
# Model table and screen limits
# ----------------------------------------------------------------------------

def read_model_table(path):
    """VDD and the per-band columns of the generated model table."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise DatasheetError(f"{path} is missing: the real-number model is not in this tree") from None
    if "Generated by model/model_fit.py" not in text:
        raise DatasheetError(f"{path}: not a table written by the model fit")
    vdd = re.search(r"localparam real VDD_V = (\S+);", text)
    columns = dict((name.lower(), int(index)) for name, index in
                   re.findall(r"localparam (?:int|logic \[\d+:0\]) (\w+)\s*= (?:\d*'d)?(\d+);", text))
    needed = ("base_ns2", "swing_ns2", "centre_v", "width_v")
    if not vdd or any(name not in columns for name in needed):
        raise DatasheetError(f"{path}: no VDD or no column index for {', '.join(needed)}")
    bands = {}
    for code, body in re.findall(r"3'd(\d): row = '\{([^}]*)\};", text):
        try:
            row = [float(word) for word in body.split(",")]
        except ValueError:
            raise DatasheetError(f"{path}: band {code} holds a value that is not a number") from None
        if len(row) <= max(columns.values()) or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}: band {code} is short or not finite")
        bands[int(code)] = {name: row[columns[name]] for name in needed}
    if sorted(bands) != list(BANDS):
        raise DatasheetError(f"{path}: bands {sorted(bands)} in place of 0 to 7")
    source = []
    for line in text.splitlines()[4:]:
        if not line.startswith("// "):
            break
        source.append(line[3:].rstrip())
    return float(vdd.group(1).rstrip(";")), bands, source


def model_frequency_hz(band, volts, vdd):
    tune = min(max(volts, 0.0), vdd)
    period_sq = band["base_ns2"] + band["swing_ns2"] * math.tanh((tune - band["centre_v"]) / band["width_v"])
    if period_sq <= 0:
        raise DatasheetError(f"the model has no real frequency at {volts:g} V")
    return 1e9 / math.sqrt(period_sq)


def read_screen_limits(path, window=4):
    """Count and ratio ranges that the screen script accepts for a window."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: the production screen is not in this tree")
    spec = importlib.util.spec_from_file_location("ate_screen", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        bounds = module.limits(window)
        limits = {name: (float(bounds[name][0]), float(bounds[name][1]))
                  for name in ("band0", "band7", "ratio")}
    except Exception as error:
        raise DatasheetError(f"{path}: no screen limits for window {window} ({error})") from None
    for name, (low, high) in limits.items():
        if not 0 < low < high:
            raise DatasheetError(f"{path}: {name} range {low:g} to {high:g} is not a range")
    return limits


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path):
    """Size and port labels of the drawn core's top cell."""
    import klayout.db as db
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run make layout-draw")
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if info.layer not in METALS:
                raise DatasheetError(f"{path}: label {shape.dtext.string} on layer {info} is not on metal")
            text = shape.dtext
            pins.append({"name": text.string, "layer": METALS[info.layer],
                         "edge": edge_of(box, text.x, text.y), "x": text.x, "y": text.y})
    if not pins:
        raise DatasheetError(f"{path}: no port labels in {top.name}")
    return {"cell": top.name, "width": box.width(), "height": box.height(), "pins": pins}


def edge_of(box, x, y, reach=10.0):
    distances = {"top": box.top - y, "bottom": y - box.bottom,
                 "left": x - box.left, "right": box.right - x}
    near = [edge for edge, distance in distances.items() if distance <= reach]
    if len(near) == 2:
        return f"{near[0]} {near[1]} corner"
    if len(near) == 1:
        return f"{near[0]} edge"
    return "inside"


def read_core_report(path):
    """Verdict and the DRC and LVS items of the core's sign-off report."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        verdict = report["verdict"]
        checks = {name: {"status": check["status"], "items": [item["text"] for item in check["items"]],
                         "notes": list(check["notes"])}
                  for name, check in report["checks"].items() if name in ("drc", "lvs")}
        area = report["figures"]["vco_core.area_um2"]
    except (KeyError, TypeError, AttributeError):
        raise DatasheetError(f"{path}: no verdict, checks or area figure") from None
    for name in ("drc", "lvs"):
        if name not in checks or not checks[name]["items"]:
            raise DatasheetError(f"{path}: the {name} check has no item")
    return {"verdict": verdict, "area_um2": area, **checks}


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def read_macro_ports(spice_path, counter_path):
    spice = read_text(spice_path)
    counter = read_text(counter_path)
    analog = re.search(r"^\.subckt armtank (.+)$", spice, re.MULTILINE | re.IGNORECASE)
    header = re.search(r"module freq_counter\s*\((.*?)\);", counter, re.DOTALL)
    if not analog or not header:
        raise DatasheetError("the armtank subcircuit or the freq_counter module is not found")
    logic = re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header.group(1))
    return set(analog.group(1).split()) | set(logic)


def check_pins(pins, ports):
    """Every port of the macro is in exactly one pin row, and nothing else is."""
    named = [port for pin in pins for port in pin["ports"]]
    if len(named) != len(set(named)):
        raise DatasheetError("a port is in two pin rows")
    if set(named) != ports:
        extra = sorted(set(named) - ports)
        missing = sorted(ports - set(named))
        raise DatasheetError(f"pin table and netlists differ: table only {extra}, netlists only {missing}")


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------

def tuning_curves(run, corner):
    """vtune, frequency in GHz and swing in mV of every band at one corner."""
    curves = {}
    names = [f"tune{point}_{kind}" for point in range(TUNING_POINTS) for kind in ("v", "ghz", "mv")]
    for band in BANDS:
        figures = run_figures(run, "tuning", swept_folder(run, "tuning", corner, "band", band),
                              names + ["points"])
        if figures["points"] != TUNING_POINTS:
            raise DatasheetError(f"{run.label}: band {band} at {corner} oscillated at "
                                 f"{figures['points']:g} of {TUNING_POINTS} points")
        volts = [figures[f"tune{point}_v"] for point in range(TUNING_POINTS)]
        if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
            raise DatasheetError(f"{run.label}: band {band} at {corner}: vtune does not rise")
        curves[band] = {"v": volts,
                        "ghz": [figures[f"tune{point}_ghz"] for point in range(TUNING_POINTS)],
                        "mv": [figures[f"tune{point}_mv"] for point in range(TUNING_POINTS)]}
    return curves


def swept_folder(run, bench, corner, name, value):
    """The run folder of one value of a sweep, which signoff names NAME_VALUE
    from a row's at = {...} and NAME_VALUE.0 from --at."""
    candidates = [f"{corner}_{name}_{value}", f"{corner}_{name}_{float(value)!r}"]
    found = [folder for folder in candidates
             if os.path.isdir(os.path.join(run.folder, "spec", bench, folder))]
    if len(found) != 1:
        raise DatasheetError(f"{run.label}: {len(found)} run folders of {bench} for {name} {value} "
                             f"at {corner}, not one")
    return found[0]


def expected_count(ghz, cycles=WINDOW_CYCLES[0]):
    """div4 cycles in a window of reference cycles, at a tank frequency."""
    return ghz * 1e9 / 4 * cycles / REFERENCE_HZ


def screen_ratio(curves):
    low, high = SCREEN_BANDS
    return curves[low]["ghz"][SCREEN_TUNE_POINT] / curves[high]["ghz"][SCREEN_TUNE_POINT]


def margin_pct(value, spec):
    if "max" in spec:
        return (spec["max"] - value) / spec["max"] * 100
    return (value - spec["min"]) / spec["min"] * 100


def number(value, digits=4):
    return f"{value:.{digits}g}"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

CORNER_COLOURS = {"tt": "#1f5fa8", "ss_hot_lowcap": "#c0392b", "ff_cold_highcap": "#27864a"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8.5, "axes.grid": True, "grid.color": "0.88",
                         "axes.spines.top": False, "axes.spines.right": False})
    return plt


def save(plt, figure, path, note):
    width = int(figure.get_figwidth() * 17)
    lines = [wrapped for line in note.split("\n") for wrapped in textwrap.wrap(line, width)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def run_note(run):
    return f"run {run.label}: {run.command}  ({stamp_text(run.start)})"


def plot_tuning(path, curves, specs, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.2, 4.6))
    figure.subplots_adjust(left=0.09, right=0.97, top=0.93, bottom=0.17)
    for corner, bands in curves.items():
        for band, curve in bands.items():
            axes.plot(curve["v"], curve["ghz"], "-o", markersize=2.5, linewidth=1.1,
                      color=CORNER_COLOURS[corner], label=corner if band == 0 else None)
        for band in (0, 7):
            axes.annotate(f"band {band}", (bands[band]["v"][-1], bands[band]["ghz"][-1]),
                          xytext=(4, 0), textcoords="offset points", fontsize=7,
                          color=CORNER_COLOURS[corner], va="center")
    for name in ("coverage_low", "coverage_high"):
        limit = specs[name].get("max", specs[name].get("min"))
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tank frequency (GHz)")
    axes.set_title("Tuning curves, bands 0 to 7 (extracted core)", fontsize=9)
    axes.set_xlim(right=axes.get_xlim()[1] + 0.12)
    axes.legend(loc="upper left", fontsize=7.5, frameon=False)
    save(plt, figure, path, run_note(run) + "\nextracted core, schematic prescaler chain; "
         "dashed lines: the specification's coverage limits")


def plot_startup(path, table, figures, amplitudes, limit_mv, run):
    plt = pyplot()
    figure, (wave, bars) = plt.subplots(1, 2, figsize=(7.2, 3.4), width_ratios=(1.7, 1))
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.3, wspace=0.32)
    enable = waves.crossings(table["time"], table["enable"], table["enable"].max() / 2, "rise")
    if len(enable) != 1:
        raise DatasheetError(f"{run.label}: enable rises {len(enable)} times in the start-up wave")
    time_ns = (table["time"] - enable[0]) * 1e9
    level = 0.9 * table["vdiff"][time_ns > time_ns[-1] - 10].max()
    shown = time_ns <= 3 * figures["time_ns"]
    wave.plot(time_ns[shown], table["vdiff"][shown], linewidth=0.5, color="#1f5fa8")
    wave.axhline(level, color="0.3", linestyle="--", linewidth=0.7)
    wave.axvline(figures["time_ns"], color="#c0392b", linewidth=0.8)
    wave.annotate(f"{figures['time_ns']:.2f} ns", (figures["time_ns"], -1.15 * level),
                  xytext=(4, 0), textcoords="offset points", color="#c0392b", fontsize=7.5,
                  va="center")
    wave.set_ylim(-1.3 * level, 1.3 * level)
    wave.set_xlabel("time from enable (ns)")
    wave.set_ylabel("outp - outn (V)")
    wave.set_title("Start-up at ss_cold, band 7, vtune 0 V", fontsize=9)
    names = list(amplitudes)
    bars.bar(range(len(names)), [amplitudes[name] for name in names], color="#1f5fa8", width=0.6)
    bars.axhline(limit_mv, color="0.3", linestyle="--", linewidth=0.8)
    bars.set_xticks(range(len(names)), names, rotation=60, ha="right", fontsize=7)
    bars.set_ylabel("peak swing (mV)")
    bars.set_title("Final swing by corner", fontsize=9)
    save(plt, figure, path, run_note(run) + "\nextracted core, schematic prescaler chain; "
         "dashed: 90% of the final swing (left), the specification's swing limit (right)")


def plot_model(path, curves, vdd, bands, source, run):
    plt = pyplot()
    figure, (tuning, error) = plt.subplots(2, 1, figsize=(7.2, 5.4), height_ratios=(2.2, 1), sharex=True)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.94, bottom=0.17, hspace=0.12)
    fine = [vdd * step / 100 for step in range(101)]
    for band, curve in curves.items():
        colour = f"C{band}"
        tuning.plot(fine, [model_frequency_hz(bands[band], volts, vdd) / 1e9 for volts in fine],
                    color=colour, linewidth=1.0)
        tuning.plot(curve["v"], curve["ghz"], "o", color=colour, markersize=3, label=f"band {band}")
        errors = [(model_frequency_hz(bands[band], volts, vdd) / 1e9 / ghz - 1) * 100
                  for volts, ghz in zip(curve["v"], curve["ghz"])]
        error.plot(curve["v"], errors, "-o", color=colour, markersize=2.5, linewidth=0.8)
    tuning.set_ylabel("tank frequency (GHz)")
    tuning.set_title("Model (lines) against the transistors at tt (points)", fontsize=9)
    tuning.legend(ncol=4, fontsize=7, frameon=False, loc="upper left")
    error.set_xlabel("vtune (V)")
    error.set_ylabel("model error (%)")
    save(plt, figure, path, run_note(run) + "; points: extracted core, schematic prescaler chain"
         f"\nlines: model table, {'; '.join(' '.join(line.split()) for line in source)}")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def table(header, rows):
    """An rst simple table; the first column of every row must hold text."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header) or not row[0]:
            raise DatasheetError(f"table row {row} does not fit the header {header}")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def figure_block(name, width, caption):
    return f".. figure:: {name}\n   :width: {width}\n\n   {caption}"


def paragraph(text):
    """Wraps one paragraph at 78 characters."""
    return textwrap.fill(" ".join(text.split()), 78, break_on_hyphens=False, break_long_words=False)


PARAMETERS = {
    "coverage_low": "Coverage, low end",
    "coverage_high": "Coverage, high end",
    "swing": "Differential peak swing",
    "startup": "Start-up time",
    "divide_core": "Prescaler failures, from the core",
    "divide_drive": "Prescaler failures, drive to 2.9 GHz",
    "function_typical": "Frequency, band 3 at VDD/2",
    "count": "Count error, window 4",
    "power": "Supply power in test mode",
    "band_step": "Band change settling",
    "phase_noise": "Phase noise at 1 MHz (estimate)",
}

RECORDED_ROWS = ("divide_core", "divide_drive")


def electrical_row(name, spec, worst, typical, run):
    """One row of the electrical table from a run's worst figures."""
    if name not in worst:
        raise DatasheetError(f"run {run.label} has no value for row {name}")
    unit = unit_text(spec)
    limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
    typical_text = f"{number(typical)}{unit}" if typical is not None else "not run at tt"
    return [PARAMETERS[name], limit, typical_text, f"{number(worst[name]['value'])}{unit}",
            worst[name]["where"], run.netlist, run.label, worst[name]["status"]]


def recorded_electrical_row(name, spec, recorded):
    row = recorded_row(recorded, name)
    return [PARAMETERS[name], limit_text(spec), "not run", row["figure"], row["worst"] or "every corner",
            row["netlist"], "C1", row["status"]]


PINS = [
    {"pin": "VDD, VSS", "ports": ("VDD", "VSS"), "direction": "supply",
     "function": "supply and ground"},
    {"pin": "iref", "ports": ("iref",), "direction": "analog in",
     "function": "reference current, sourced into the macro's NMOS diode"},
    {"pin": "en", "ports": ("en",), "direction": "in",
     "function": "enables the core, the prescaler chain and their bias"},
    {"pin": "band[2:0]", "ports": ("b0", "b1", "b2"), "direction": "in",
     "function": "bank code (b0 to b2 in the netlist); band 0 is the highest frequency"},
    {"pin": "vtune", "ports": ("vtune",), "direction": "analog in",
     "function": "varactor control from the PLL loop filter"},
    {"pin": "outp, outn", "ports": ("outp", "outn"), "direction": "analog out",
     "function": "tank nodes, to the LO buffers of the SoC"},
    {"pin": "div4", "ports": ("div4", "clk_div"), "direction": "out",
     "function": "CMOS clock at the tank frequency over four, also the counter's clock"},
    {"pin": "clk_ref", "ports": ("clk_ref",), "direction": "in",
     "function": "tester reference clock"},
    {"pin": "rst_n", "ports": ("rst_n",), "direction": "in",
     "function": "counter reset, asserted asynchronously and released synchronously"},
    {"pin": "test_en", "ports": ("test_en",), "direction": "in",
     "function": "starts a measurement when it rises, aborts it when it falls"},
    {"pin": "window[1:0]", "ports": ("window",), "direction": "in",
     "function": "window length in clk_ref cycles (section 5)"},
    {"pin": "count[19:0]", "ports": ("count",), "direction": "out",
     "function": "div4 cycles counted in the last window"},
    {"pin": "done", "ports": ("done",), "direction": "out",
     "function": "count is valid"},
]


class Sources:
    """Everything the datasheet reads, gathered before any text is written."""

    def __init__(self, runs_folder, gds, model_table, screen_script):
        self.corners, self.specs = read_config(CONFIG)
        self.corner_order = [corner["name"] for corner in self.corners]
        self.recorded = read_recorded(os.path.join(ROOT, "README.md"))
        self.coil = read_coil(os.path.join(ROOT, "spice/coil.spice"))
        self.deck = read_deck_sources(os.path.join(ROOT, "benches/coverage.sp"))
        self.ports = read_macro_ports(os.path.join(ROOT, "spice/armtank.spice"),
                                      os.path.join(ROOT, "rtl/freq_counter.sv"))
        check_pins(PINS, self.ports)
        self.whole_timing = read_whole_timing(os.path.join(ROOT, "benches/whole.sp"))
        if not math.isclose(1e9 / self.whole_timing["period_ns"], REFERENCE_HZ):
            raise DatasheetError(f"the whole bench's clk_ref is not {REFERENCE_HZ / 1e6:g} MHz")
        names = ["tuning", "startup", "model", "layout"]
        self.figure_number = {name: index for index, name in enumerate(names, 1)}

        def run(label, name, simulated=True):
            folder = os.path.join(runs_folder, name)
            made = Run(label, folder + ".log", folder, simulated)
            if simulated and EXTRACTED_CELL in made.schematic:
                raise DatasheetError(f"run {label} simulated {EXTRACTED_CELL} from its schematic")
            return made

        self.rows = run("R1", "rows")
        self.typical = run("R2", "typical")
        self.extra = run("R3", "extra")
        self.core = run("R4", "core", simulated=False)
        self.model = run("R5", "model")
        self.runs = [self.rows, self.typical, self.extra, self.core, self.model]

        self.values = read_values(os.path.join(self.rows.folder, "spec", "values.csv"))
        self.worst = read_worst(os.path.join(self.rows.folder, "spec", "table.md"), self.values)
        self.typical_values = read_values(os.path.join(self.typical.folder, "spec", "values.csv"))
        self.layout = read_layout(gds)
        self.core_report = read_core_report(os.path.join(self.core.folder, "report.json"))
        self.tuning = {corner: tuning_curves(self.extra, corner) for corner in TUNING_CORNERS}
        self.model_table = model_table
        self.model_vdd, self.model_bands, self.model_source = read_model_table(model_table)
        model_values = read_values(os.path.join(self.model.folder, "spec", "values.csv"))
        self.model_worst = read_worst(os.path.join(self.model.folder, "spec", "table.md"), model_values)
        self.model_errors = run_figures(self.model, "model", "tt", [f"band{band}_error_pct" for band in BANDS])
        fitted_vdd, fitted, _ = read_model_table(
            os.path.join(self.model.folder, "spec", "model", "tt", "armtank_vco_table.svh"))
        self.model_drift = max(
            abs(model_frequency_hz(fitted[band], fitted_vdd * step / 20, fitted_vdd)
                / model_frequency_hz(self.model_bands[band], fitted_vdd * step / 20, self.model_vdd) - 1) * 100
            for band in BANDS for step in range(21))
        self.screen_limits = read_screen_limits(screen_script)

    def ordered(self, names):
        unknown = [name for name in names if name not in self.corner_order]
        if unknown:
            raise DatasheetError(f"corners {unknown} are not in {CONFIG}")
        return sorted(names, key=self.corner_order.index)

    def per_corner(self, run, bench, names):
        return {corner: run_figures(run, bench, corner, names)
                for corner in self.ordered(run_corners(run, bench))}

    def typical_figure(self, name):
        """A row's figure at tt, from the row run or else the typical run."""
        for run, values in ((self.rows, self.values), (self.typical, self.typical_values)):
            if "tt" in values.get(name, {}):
                return values[name]["tt"], run
        return None, None


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def coverage_sentence(src):
    low, high = src.specs["coverage_low"]["max"], src.specs["coverage_high"]["min"]
    if all(src.worst[name]["status"] == "met" for name in ("coverage_low", "coverage_high")):
        return f"It covers {low:.2f} to {high:.2f} GHz without calibration at every corner."
    return f"The coverage of {low:.2f} to {high:.2f} GHz is not met at every corner (section 4)."


def section_description(src):
    coil = src.coil
    text = [heading("1 Description", "="), "", paragraph(f"""
        Armtank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for radio SoCs. A
        complementary cross-coupled pair drives a tank made of an octagonal TopMetal2
        spiral outside the drawn core ({coil['l_nh']:g} nH, Q {coil['q']:g} at
        {coil['f_ghz']:g} GHz), a 3-bit binary MIM bank and an accumulation-mode MOS
        varactor pair. A PMOS mirror sets the tail current from a reference current.
        A two-stage CML divide-by-four prescaler and a CML-to-CMOS stage give div4,
        and a test-mode counter counts div4 over a window of reference-clock cycles,
        so a tester with a 20 MHz clock reads the frequency as a number.
        {coverage_sentence(src)}"""), "", paragraph("""
        Every figure is an ngspice simulation on the PDK's models, with the varactor
        diode update of the kit overlay (README, section 3). The VCO core is simulated
        on its extraction, with Magic's wiring capacitance and the PDK's varactors put
        back, the prescaler chain on its schematic with estimated wire loads, the coil
        as its pi model, and the counter in d_cosim (Verilator). signoff labels these
        figures "on the schematic" because the prescaler chain is not drawn. The footer
        of every simulation run below lists the cells simulated from their schematics,
        and vco_core is not among them."""), "", paragraph(f"""
        The runs below were made by make datasheet on the commit given beside each.
        Figures that were not simulated again come from the two recorded runs C1 and
        C2, named in the README, section 1."""), ""]
    rows = [[run.label, f"``{run.command}``", run.commit, stamp_text(run.start), f"{run.minutes():.1f}"]
            for run in src.runs]
    rows.append(["C1", src.recorded["ci"], src.recorded["ci_commit"], src.recorded["ci_date"], "recorded"])
    rows.append(["C2", src.recorded["flow"], src.recorded["flow_commit"], "", "recorded"])
    text += [table(["Run", "Command", "Commit", "Start", "Minutes"], rows), ""]
    return "\n".join(text)


def section_pins(src):
    rows = [[pin["pin"], pin["direction"], pin["function"]] for pin in PINS]
    return "\n".join([heading("2 Pins", "="), "", paragraph("""
        The pins of the macro are listed below. count, done, clk_ref, rst_n, test_en
        and window belong to the test-mode counter, and div4 is both a pin and the
        counter's clock."""), "", table(["Pin", "Direction", "Function"], rows), ""])


def section_conditions(src):
    vdds = [corner["vdd"] for corner in src.corners]
    temps = [corner["temp"] for corner in src.corners]
    typical = next(corner for corner in src.corners if corner["name"] == "tt")
    deck = src.deck
    rows = [
        ["Supply voltage VDD", f"{min(vdds):.2f}", f"{typical['vdd']:.2f}", f"{max(vdds):.2f}", "V"],
        ["Temperature", f"{min(temps):g}", f"{typical['temp']:g}", f"{max(temps):g}", "C"],
        ["Reference current iref", "", f"{deck['iref']:g}", "", "uA"],
        ["vtune", "0", "", "VDD", "V"],
        ["vtune source resistance", "", f"{deck['rtune']:g}", "", "kOhm"],
        ["clk_ref frequency", "", f"{1e3 / src.whole_timing['period_ns']:g}", "", "MHz"],
        ["LO load, outp and outn each", "", f"{deck['load']:g}", "", "fF"],
    ]
    corner_rows = []
    for corner in src.corners:
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V",
                            f"{corner['temp']:g} C", corner.get("res", "typ"),
                            corner.get("cap", "typ")])
    return "\n".join([heading("3 Operating conditions", "="), "", paragraph("""
        The macro is specified for the conditions below, which the testbenches
        apply. Analog inputs are driven through a source impedance and logic inputs
        with edges of 75 ps to 100 ps."""), "", table(["Parameter", "Min", "Typ", "Max", "Unit"], rows), "",
        paragraph("""
        div4 drives the counter's clock input, which every testbench models as the
        clock-root buffer (sg13g2_buf_8 from the PDK's standard-cell netlist), the
        clock pins of 27 flops and the clk_div wire, about 100 fF in all. The counter
        has five flops on div4, so the load is pessimistic."""), "",
        paragraph("""
        The figures are given at the corners below. The first four are the
        specification's. ss_hot_lowcap, ss_cold_lowcap and ff_cold_highcap set the MIM
        capacitors against the varactor's oxide, and ss_cold_fastpass sets fast
        passives against slow transistors, where the bank's timed pull-up is
        shortest."""), "",
        table(["Corner", "MOS", "VDD", "Temperature", "Resistors", "Capacitors"], corner_rows), ""])


def section_electrical(src):
    specs = src.specs
    rows = []
    typical_runs = set()
    for name in ("coverage_low", "coverage_high", "swing", "startup", "divide_core", "divide_drive",
                 "function_typical", "count", "power", "band_step", "phase_noise"):
        if name in RECORDED_ROWS:
            rows.append(recorded_electrical_row(name, specs[name], src.recorded))
            continue
        typical, run = src.typical_figure(name)
        row = electrical_row(name, specs[name], src.worst, typical, src.rows)
        if run is not None and run is not src.rows:
            row[6] = f"R1, {run.label}"
            typical_runs.add(name)
        rows.append(row)
    text = [heading("4 Electrical characteristics", "="), "", paragraph(f"""
        The specification's rows are given below with the figure at tt and the worst
        figure over the row's corners. Swing and start-up are rows at one corner
        each, so their figures at tt come from run R2. The prescaler rows were not
        simulated again and are those of run C1, in which the prescaler chain was on
        its schematic and the core on its extraction. The model's row is given in
        section 6 and the counter's rows in section 5."""), "",
        table(["Parameter", "Limit", "Typical", "Worst", "Worst at", "Netlist", "Run", "Status"], rows), ""]
    text += [coverage_text(src), swing_text(src), power_text(src), noise_text(src), band_step_text(src)]
    return "\n".join(text)


def coverage_text(src):
    specs = src.specs
    coverage = src.per_corner(src.rows, "coverage", ["low_ghz", "high_ghz"])
    rows = [[corner, f"{figures['low_ghz']:.4f} GHz", f"{margin_pct(figures['low_ghz'], specs['coverage_low']):.1f}%",
             f"{figures['high_ghz']:.4f} GHz", f"{margin_pct(figures['high_ghz'], specs['coverage_high']):.1f}%"]
            for corner, figures in coverage.items()]
    curves = src.tuning["tt"]
    band_rows = []
    for band, curve in curves.items():
        gain = (curve["ghz"][-1] - curve["ghz"][0]) / (curve["v"][-1] - curve["v"][0]) * 1e3
        band_rows.append([str(band), f"{curve['ghz'][0]:.4f}", f"{curve['ghz'][SCREEN_TUNE_POINT]:.4f}",
                          f"{curve['ghz'][-1]:.4f}", f"{gain:.0f}"])
    return "\n".join([heading("4.1 Frequency coverage", "-"), "", paragraph("""
        The coverage run measures every band at both ends of vtune and takes the
        contiguous span through 2.44 GHz. The span at each corner is given below, with
        its margins against the specification's limits (run R1)."""), "",
        table(["Corner", "Low end", "Margin", "High end", "Margin"], rows), "", paragraph(f"""
        Figure {src.figure_number['tuning']} gives the tuning curve of every band at tt
        and at the two corners of
        the lowest and highest frequencies, each from seven vtune points of run R3.
        The table below gives the curves at tt. The gain is the mean over 0 V to
        VDD."""), "",
        table(["Band", "vtune 0 V (GHz)", "VDD/2 (GHz)", "VDD (GHz)", "Gain (MHz/V)"], band_rows), "",
        figure_block("datasheet_tuning.png", "100%", paragraph(f"""
            Figure {src.figure_number['tuning']}. Tank frequency against vtune, bands 0 to 7, at tt, ss_hot_lowcap
            and ff_cold_highcap, from {src.extra.caption()}, on the extracted core.""")
            .replace("\n", "\n   ")), ""])


def swing_text(src):
    names = ["band0_lo_mv", "band0_hi_mv", "band7_lo_mv", "band7_hi_mv", "amplitude_mv"]
    swing = {"ss_hot": run_figures(src.rows, "swing", "ss_hot", names),
             "tt": run_figures(src.typical, "swing", "tt", names)}
    rows = [[f"{corner} ({run})", *(f"{figures[name]:.1f}" for name in names)]
            for (corner, figures), run in zip(swing.items(), ("R1", "R2"))]
    startup = src.per_corner(src.extra, "startup_wave", ["time_ns", "tail_ns", "amplitude_mv"])
    start_rows = [[corner, f"{figures['time_ns']:.2f} ns", f"{figures['tail_ns']:.2f} ns",
                   f"{figures['amplitude_mv']:.1f} mV"] for corner, figures in startup.items()]
    return "\n".join([heading("4.2 Swing and start-up", "-"), "", paragraph("""
        The swing row takes the least differential peak swing of bands 0 and 7 at
        both vtune ends, 24 ns to 30 ns after a 10 mV kick. The four swings are given
        below in mV."""), "",
        table(["Corner", "Band 0, 0 V", "Band 0, VDD", "Band 7, 0 V", "Band 7, VDD", "Least"], rows), "",
        paragraph(f"""
        Start-up is timed from the enable edge to 90% of the final swing, with a 1 mV
        differential kick at the edge, in band 7 at vtune 0 V, where the tank has its
        largest capacitance and lowest resistance. The table gives it at every corner
        from run R3, with the time at which the tail current reaches 90% of its final
        value and the swing 60 ns to 70 ns after enable. Figure
        {src.figure_number['startup']} shows the start-up at ss_cold."""), "",
        table(["Corner", "Start-up", "Tail at 90%", "Final swing"], start_rows), "",
        figure_block("datasheet_startup.png", "100%", paragraph(f"""
            Figure {src.figure_number['startup']}. Differential tank voltage from enable at ss_cold (left) and the
            final swing at each corner (right), from {src.extra.caption()}, on the
            extracted core.""").replace("\n", "\n   ")), ""])


def power_text(src):
    figures = run_figures(src.rows, "power", "tt", ["div4_mhz", "analog_mw", "counter_mw", "total_mw"])
    rows = [["Analog macro in test mode", f"{figures['analog_mw']:.3f} mW"],
            ["Counter, counting", f"{figures['counter_mw']:.3f} mW"],
            ["Total", f"{figures['total_mw']:.3f} mW"]]
    return "\n".join([heading("4.3 Power", "-"), "", paragraph(f"""
        The power run makes two transistor runs at tt and 1.2 V, in band 3 at
        vtune = VDD/2 (run R1). The macro in test mode, with div4 into its load, runs
        first and gives the div4 frequency ({figures['div4_mhz']:.4g} MHz). The
        counter, mapped onto sg13g2_stdcell and simulated on the PDK's standard-cell
        netlist, is then clocked at that frequency through a copy of the CML-to-CMOS
        stage in its counting state. The parts are given below."""), "",
        table(["Part", "Power"], rows), ""])


def noise_text(src):
    figures = run_figures(src.rows, "noise", "tt",
                          ["f0_hz", "amplitude_v", "coil_q", "noise_factor", "pn_1mhz_dbc"])
    rows = [["Oscillation frequency", f"{figures['f0_hz'] / 1e9:.4f} GHz"],
            ["Differential peak swing", f"{figures['amplitude_v'] * 1e3:.1f} mV"],
            ["Coil Q at that frequency", f"{figures['coil_q']:.2f}"],
            ["Noise factor of the tank", f"{figures['noise_factor']:.2f}"],
            ["Phase noise at 1 MHz, estimate", f"{figures['pn_1mhz_dbc']:.1f} dBc/Hz"]]
    return "\n".join([heading("4.4 Phase noise", "-"), "", paragraph("""
        ngspice has no periodic noise analysis, so the phase noise is an estimate. A
        .noise run at the operating point of band 3 at VDD/2 gives the tank noise of
        every device against the noise of the coil's own loss, and Leeson's form
        takes that factor with the coil Q and the swing of a transient run. Flicker
        upconversion is not included. The figures at tt are given below (run R1)."""), "",
        table(["Figure", "Value"], rows), ""])


def band_step_text(src):
    steps = src.per_corner(src.rows, "band_step", ["up_settle_ns", "down_settle_ns"])
    rows = [[corner, f"{figures['up_settle_ns']:.2f} ns", f"{figures['down_settle_ns']:.2f} ns"]
            for corner, figures in steps.items()]
    return "\n".join([heading("4.5 Band change", "-"), "", paragraph("""
        A tester may set the band code and test_en together, and the counter's gate
        opens 50 ns to 100 ns later, so a band change must settle within the
        project's own limit of 20 ns. The band_step run steps every band bit together
        while the tank oscillates at vtune = VDD/2 and times the change until the
        frequency, averaged over four cycles, stays within 0.1% of its final value
        (run R1)."""), "", table(["Corner", "Band 0 to 7", "Band 7 to 0"], rows), ""])


def section_test_mode(src):
    low = src.specs["coverage_low"]["max"]
    high = src.specs["coverage_high"]["min"]
    window_rows = []
    for code, cycles in enumerate(WINDOW_CYCLES):
        gated = cycles / REFERENCE_HZ
        window_rows.append([str(code), str(cycles), f"{gated * 1e6:g} us",
                            f"{expected_count(low, cycles):.0f} to {expected_count(high, cycles):.0f}"])
    whole = src.per_corner(src.rows, "whole", ["count", "done_ns", "freq_ghz", "expected_count",
                                               "count_error", "div4_edge_ns"])
    done = sorted(set(f"{figures['done_ns']:.2f}" for figures in whole.values()))
    timing = src.whole_timing
    edges = math.ceil((timing["test_en_ns"] - timing["first_edge_ns"]) / timing["period_ns"])
    edge_k = timing["first_edge_ns"] + edges * timing["period_ns"]
    edge_done = edge_k + (WINDOW_CYCLES[0] + 2) * timing["period_ns"]
    count_rows = [[corner, f"{figures['freq_ghz']:.4f}", f"{figures['count']:.0f}",
                   f"{figures['expected_count']:.2f}", f"{figures['count_error']:.2f}",
                   f"{figures['div4_edge_ns']:.3f} ns"] for corner, figures in whole.items()]
    curves = src.tuning["tt"]
    band_rows = [[str(band), *(f"{expected_count(curve['ghz'][point]):.1f}"
                               for point in (0, SCREEN_TUNE_POINT, TUNING_POINTS - 1))]
                 for band, curve in curves.items()]
    text = [heading("5 Test mode", "="), "", paragraph("""
        In test mode the counter counts div4 cycles over a window of clk_ref cycles,
        and the tester reads count once done is high. window[1:0] selects the window
        as given below, with the counts that the ends of the specification's range
        give."""), "",
        table(["window", "clk_ref cycles", "Gate at 20 MHz", "Count, 2.28 to 2.60 GHz"], window_rows), "",
        heading("5.1 Sequence", "-"), "", paragraph("""
        rst_n is asserted asynchronously and released through two flops of the clk_ref
        domain. The div4 flops are held by the counter's clear, which rst_n sets at
        once. Edge k below is the first rising clk_ref edge that samples test_en
        high after it was low. The gate opens at the next edge and closes N edges
        later, and count and done are registered one edge after that. The gate opens
        and closes through the same two-flop synchroniser on div4, so the count is
        within one of the div4 frequency times the gated time by design."""), "",
        table(["Event", "clk_ref edge"], [["test_en first sampled high", "k"],
                                          ["gate opens", "k + 1"],
                                          ["gate closes", "k + N + 1"],
                                          ["count registered, done rises", "k + N + 2"]]), "",
        paragraph(f"""
        done stays high until test_en falls, and count holds until the next
        measurement ends. test_en low returns the control to idle in any state and
        clears done, so a tester that drops and raises test_en
        always gets a whole fresh window. While the control is idle the fast counter
        is held cleared asynchronously, so a count never survives into the next
        measurement when div4 has stopped (en low). In the whole-circuit run at window 4,
        test_en rises at {timing['test_en_ns']:g} ns, edge k is at {edge_k:g} ns and
        edge k + 6 at {edge_done:g} ns, and done rose at {' and '.join(done)} ns."""), "",
        heading("5.2 Counts", "-"), "", paragraph("""
        At window 4 the gate is open for 200 ns, so a tester expects the tank
        frequency times 50 ns, within one count. The table gives that count for every
        band at tt, from the tuning curves of run R3."""), "",
        table(["Band", "vtune 0 V", "VDD/2", "VDD"], band_rows), "", paragraph("""
        The whole-circuit run simulates the macro with the counter in d_cosim, in band
        3 at vtune = VDD/2 with window 4, and reads count at done (run R1). The
        expected count is the div4 frequency over the gated 200 ns times 200 ns, and
        the specification's limit on the count error is 2. The div4 edge is the
        slowest 20% to 80% edge into the counter's clock input."""), "",
        table(["Corner", "Tank (GHz)", "Count", "Expected", "Error", "div4 edge"], count_rows), "",
        screen_text(src), counter_rows_text(src)]
    return "\n".join(text)


def screen_text(src):
    curves = src.tuning["tt"]
    low, high = SCREEN_BANDS
    ratio = screen_ratio(curves)
    text = [heading("5.3 Production screen", "-"), "", paragraph(f"""
        With the tank dead and en high the prescaler runs free (stage 1 at 1.13 to
        1.36 GHz), so div4 still reads 113 to 136 counts in a window of four, inside
        the 114 to 130 of a good part. The production screen (make ate SCREEN=1)
        therefore reads bands {low} and {high} at vtune = VDD/2 with window 4 and
        checks the ratio of the two counts against the tuning table. A free-running
        prescaler fails it, because its rate does not follow the band code. At tt the
        ratio is {ratio:.4f} ({curves[low]['ghz'][SCREEN_TUNE_POINT]:.4f} GHz over
        {curves[high]['ghz'][SCREEN_TUNE_POINT]:.4f} GHz, run R3).""")]
    limits = src.screen_limits
    text += ["", paragraph(f"""
            With window 4 a part passes when band {low} reads {limits['band0'][0]:.1f} to
            {limits['band0'][1]:.1f} counts, band {high} reads {limits['band7'][0]:.1f} to
            {limits['band7'][1]:.1f} counts, and the ratio of the two, allowing one count of
            error in each reading, can lie within {limits['ratio'][0]:.4f} to
            {limits['ratio'][1]:.4f}. These are the least and greatest of the screen
            script's tuning table over the configuration's corners, widened for mismatch
            (ate/ate_screen.py). A dead tank simulated with the coil opened read 126
            and 125 counts at bands 0 and 7 (ratio 1.008), and the screen rejects it
            (design notes, section 4.6).""")]
    return "\n".join(text + [""])


def counter_rows_text(src):
    rows = []
    for name in ("logic_setup", "logic_hold", "logic_route", "logic_bench", "logic_reset"):
        spec = src.specs[name]
        row = recorded_row(src.recorded, name)
        source = "C2" if row["netlist"] == "routed counter" else "C1"
        if row["figure"]:
            rows.append([name, limit_text(spec), row["figure"], row["worst"] or "every corner", source,
                         row["status"]])
        else:
            rows.append([name, limit_text(spec), "none", "", "", row["status"]])
    return "\n".join([heading("5.4 Counter rows", "-"), "", paragraph("""
        The counter's own rows were not run again for this datasheet. The timing and
        route rows come from run C2, in which the counter was routed by the PDK's
        stock OpenROAD flow and timed at the slow and fast Liberty corners with a 5%
        derate."""), "", table(["Row", "Limit", "Figure", "Worst at", "Run", "Status"], rows), ""])


def section_model(src):
    text = [heading("6 The model", "=")]
    vdd, bands = src.model_vdd, src.model_bands
    rows = [[str(code), f"{band['base_ns2']:.6f}", f"{band['swing_ns2']:.6f}", f"{band['centre_v']:.4f}",
             f"{band['width_v']:.4f}", f"{src.model_errors[f'band{code}_error_pct']:.3f}%"]
            for code, band in bands.items()]
    spec = src.specs["model"]
    if "model" not in src.model_worst:
        raise DatasheetError(f"run {src.model.label} has no value for row model")
    value = src.model_worst["model"]
    worst = max(abs(model_frequency_hz(bands[band], volts, vdd) / 1e9 / ghz - 1) * 100
                for band, curve in src.tuning["tt"].items() for volts, ghz in zip(curve["v"], curve["ghz"]))
    if not src.model_source:
        raise DatasheetError(f"{src.model_table}: no line names the run that fitted it")
    return "\n".join(text + ["", paragraph("""
        The real-number model (model/armtank_vco.sv) stands in for the macro in logic
        runs too long for the transistors. It takes en, band and vtune, gives the tank
        waves and div4, and carries its phase over every change of its inputs, so a
        band or vtune change takes effect at once without a phase step. div4 toggles
        every two tank cycles. The tank period of each band follows the varactor
        capacitance under the swing, as below, with vtune held to 0 V to VDD."""), "",
        "::", "", "    T^2 = base + swing * tanh((vtune - centre) / width)", "    f   = 1 / T", "",
        paragraph(f"""
        model/model_fit.py fits the four parameters of each band to transistor runs
        at tt, and model/armtank_vco_table.svh holds them. Its header names the run
        that fitted them:"""), "", "::", "", *(f"    {line}" for line in src.model_source), "",
        paragraph(f"""
        The table below gives the parameters, with T in ns, and the error of each band
        against the transistors at the varactor voltages not used in fitting (run
        {src.model.label})."""), "",
        table(["Band", "base (ns2)", "swing (ns2)", "centre (V)", "width (V)", "Error"], rows), "",
        paragraph(f"""
        The model row takes the worst of these errors, {number(value['value'])}%
        against the specification's limit of {limit_text(spec)} ({value['status']}).
        Run {src.model.label} fits its own table from its transistor runs, and its
        frequencies lie within {src.model_drift:.3f}% of those of the committed
        table.
        Against the seven vtune points of the tuning run R3 at tt, which times a
        shorter window than the model run, the model lies within {worst:.2f}% (Figure
        {src.figure_number['model']})."""), "",
        figure_block("datasheet_model.png", "100%", paragraph(f"""
            Figure {src.figure_number['model']}. Model frequency from the table (lines)
            against the extracted core at tt (points), and the model's error at each
            point. The points are from {src.extra.caption()}.""").replace("\n", "\n   ")), ""])


def section_layout(src):
    layout, report = src.layout, src.core_report
    pins = sorted(layout["pins"], key=lambda pin: (pin["edge"], pin["name"]))
    rows = [[pin["name"], pin["layer"], pin["edge"], f"{pin['x']:.1f}", f"{pin['y']:.1f}"] for pin in pins]
    return "\n".join([heading("7 Layout", "="), "", paragraph(f"""
        The VCO core is drawn in Magic from the PDK's device generators and placed and
        wired by hand, with the PDK's KLayout varactor cells. It measures
        {layout['width']:g} um by {layout['height']:g} um ({report['area_um2']:,.0f} um2,
        run {src.core.label}). Its vertical axis is x = 0, along which the tank pads,
        the varactor row, the pairs, the tail mirror and the bank are stacked from the
        top edge down. The coil is not part of the core and is joined to the pads outp
        and outn. The prescaler chain and the counter are not drawn. Figure
        {src.figure_number['layout']} shows the core."""), "",
        figure_block("datasheet_layout.png", "70%", paragraph(f"""
            Figure {src.figure_number['layout']}. The drawn core (build/layout/vco_core.gds,
            plotted by layout/plot_layout.py in make layout-gds), the layout signed off
            in {src.core.caption()}.""").replace("\n", "\n   ")), "",
        paragraph("""
        The ports are labelled on metal in the top cell, as given below, with their
        places in um."""), "", table(["Port", "Layer", "Place", "x", "y"], rows), "",
        paragraph(f"""
        The core's sign-off (run {src.core.label}) ended SIGNOFF {report['verdict']}.
        The PDK's KLayout DRC deck found {report['drc']['items'][0]} (DRC
        {report['drc']['status']}), and netgen LVS against the schematic found that
        {report['lvs']['items'][0]} (LVS {report['lvs']['status']}). signoff notes
        the following about these two checks:"""), "",
        *(f"- {note}" for note in report["drc"]["notes"] + report["lvs"]["notes"]), ""])


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def write_datasheet(runs, out, gds, layout_png, model_table, screen_script):
    src = Sources(runs, gds, model_table, screen_script)
    plot_tuning(os.path.join(out, "datasheet_tuning.png"), src.tuning, src.specs, src.extra)

    table_path = os.path.join(src.extra.folder, "spec", "startup_wave", "ss_cold", "startup_wave.txt")
    wave = waves.load_table(table_path)
    for name in ("vdiff", "enable"):
        if name not in wave:
            raise DatasheetError(f"{table_path}: no column {name}")
    startup = src.per_corner(src.extra, "startup_wave", ["time_ns", "amplitude_mv"])
    plot_startup(os.path.join(out, "datasheet_startup.png"), wave, startup["ss_cold"],
                 {corner: figures["amplitude_mv"] for corner, figures in startup.items()},
                 src.specs["swing"]["min"], src.extra)

    plot_model(os.path.join(out, "datasheet_model.png"), src.tuning["tt"], src.model_vdd,
               src.model_bands, src.model_source, src.extra)
    if not os.path.exists(layout_png):
        raise DatasheetError(f"{layout_png} is missing; run make layout-draw")
    shutil.copyfile(layout_png, os.path.join(out, "datasheet_layout.png"))

    title = "Armtank 2.4 GHz LC VCO, datasheet"
    banner = "=" * 76
    text = "\n".join([
        f".. {banner}",
        ".. datasheet.rst   Armtank datasheet",
        f".. {banner}",
        ".. Generated by doc/datasheet from the runs of make datasheet; do not edit.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        section_description(src), section_pins(src), section_conditions(src),
        section_electrical(src), section_test_mode(src), section_model(src), section_layout(src)])
    with open(os.path.join(out, "datasheet.rst"), "w") as handle:
        handle.write(text.rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet and its plots from the runs of make datasheet")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the run logs and outputs")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--gds", default="build/layout/vco_core.gds")
    parser.add_argument("--layout-png", default="build/layout/vco_core_layout.png")
    parser.add_argument("--model-table", default="model/armtank_vco_table.svh")
    parser.add_argument("--screen-script", default="ate/ate_screen.py")
    args = parser.parse_args(argv)
    try:
        write_datasheet(args.runs, args.out, args.gds, args.layout_png, args.model_table,
                        args.screen_script)
    except (DatasheetError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {os.path.join(args.out, 'datasheet.rst')}")
    return 0

