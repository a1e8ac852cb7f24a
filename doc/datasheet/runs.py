# ============================================================================
# runs.py   run records and the figures read from them
# ============================================================================

import calendar
import csv
import importlib.util
import json
import math
import os
import re
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# waves.py is shared with the benches
sys.path.insert(0, os.path.join(ROOT, "benches"))

CONFIG = "signoff/armtank.toml"
BANDS = range(8)
TUNING_POINTS = 7
TUNING_CORNERS = ("tt", "ss_hot_lowcap", "ff_cold")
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


STRESS_LINE = re.compile(r"(?P<device>\S+) \((?P<cell>sg13_\w+)\) (?P<pair>V[GDS][SDB]) "
                         r"(?P<event>enable|band 0 to 7|band 7 to 0) at (?P<at>[\d.]+) ns: "
                         r"(?P<volts>[\d.]+) V, (?P<state>over|within) the (?P<limit>[\d.]+) V limit")


def read_stress_worst(run, corner):
    """The first device that the stress bench's post script names, its worst."""
    path = os.path.join(run.folder, "spec", "stress", corner, "post.log")
    for line in read_text(path).splitlines():
        match = STRESS_LINE.fullmatch(line.strip())
        if match:
            return {**match.groupdict(), "volts": float(match["volts"]), "limit": float(match["limit"])}
    raise DatasheetError(f"{path}: no device line")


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
