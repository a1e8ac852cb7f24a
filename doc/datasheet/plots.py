# ============================================================================
# plots.py   plots of the datasheet
# ============================================================================

import textwrap

from .runs import DatasheetError, model_frequency_hz, stamp_text
import waves


CORNER_COLOURS = {"tt": "#1f5fa8", "ss_hot_lowcap": "#c0392b", "ff_cold": "#27864a"}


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
