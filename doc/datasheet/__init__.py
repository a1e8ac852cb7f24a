# ============================================================================
# __init__.py   writes the datasheet and its plots from runs
# ============================================================================

import argparse
import math
import os
import shutil
import sys

from .runs import (
    BANDS, CONFIG, DatasheetError, EXTRACTED_CELL, REFERENCE_HZ, ROOT, Run, TUNING_CORNERS,
    check_pins, model_frequency_hz, read_coil, read_config, read_core_report, read_deck_sources,
    read_layout, read_macro_ports, read_model_table, read_recorded, read_screen_limits,
    read_values, read_whole_timing, read_worst, run_corners, run_figures, tuning_curves)
from .plots import plot_model, plot_startup, plot_tuning
from .tables import (
    PINS, section_conditions, section_description, section_electrical, section_layout,
    section_model, section_pins, section_test_mode)
import waves


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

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
