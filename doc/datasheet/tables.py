# ============================================================================
# tables.py   tables and sections of the datasheet
# ============================================================================

import math
import textwrap

from .runs import (
    BANDS, DatasheetError, REFERENCE_HZ, SCREEN_BANDS, SCREEN_TUNE_POINT, TUNING_POINTS, WINDOW_CYCLES,
    expected_count, limit_text, margin_pct, model_frequency_hz, number, read_stress_worst, recorded_row,
    run_figures, screen_ratio, stamp_text, unit_text)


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
    "stress": "Worst device voltage",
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
     "function": "bank code (b0 to b2 in the netlist), chosen on the part (section 4.1); "
                 "band 0 is the highest frequency"},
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


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def coverage_sentence(src):
    low, high = src.specs["coverage_low"]["max"], src.specs["coverage_high"]["min"]
    if all(src.worst[name]["status"] == "met" for name in ("coverage_low", "coverage_high")):
        return (f"It covers {low:.2f} to {high:.2f} GHz without calibration, with the band code chosen on the "
                f"part, at every corner.")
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
        clock pins of the three flops that the synthesized counter puts on div4
        (2.77 fF each in the typical Liberty) and 15 fF of clk_div wire, 23.3 fF in
        all."""), "",
        paragraph("""
        The figures are given at the corners below. The first four are the
        specification's. ss_hot_lowcap sets the MIM capacitors against the
        varactor's oxide and bounds the low end of the coverage."""), "",
        table(["Corner", "MOS", "VDD", "Temperature", "Resistors", "Capacitors"], corner_rows), ""])


def section_electrical(src):
    specs = src.specs
    rows = []
    typical_runs = set()
    for name in ("coverage_low", "coverage_high", "swing", "startup", "divide_core", "divide_drive",
                 "function_typical", "count", "power", "band_step", "stress", "phase_noise"):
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
        The specification's rows and the project's own rows on band change and device
        voltage are given below with the figure at tt and the worst figure over the
        row's corners. Swing and start-up are rows at one corner
        each, so their figures at tt come from run R2. The prescaler rows were not
        simulated again and are those of run C1, in which the prescaler chain was on
        its schematic and the core on its extraction. The model's row is given in
        section 6 and the counter's rows in section 5."""), "",
        table(["Parameter", "Limit", "Typical", "Worst", "Worst at", "Netlist", "Run", "Status"], rows), ""]
    text += [coverage_text(src), swing_text(src), power_text(src), noise_text(src), band_step_text(src),
             stress_text(src), pushing_text(src)]
    return "\n".join(text)


def band_drift(cold, hot):
    """Rise of each band's centre from the cold to the hot coverage run, and
    each band's half-range about its centre, in percent."""
    rises, halves = [], []
    for band in BANDS:
        centres = []
        for figures in (cold, hot):
            low, high = figures[f"band{band}_lo_ghz"], figures[f"band{band}_hi_ghz"]
            centres.append((low + high) / 2)
            halves.append(abs(high - low) / (low + high) * 100)
        rises.append((centres[1] / centres[0] - 1) * 100)
    return rises, halves


def coverage_text(src):
    specs = src.specs
    coverage = src.per_corner(src.rows, "coverage", ["low_ghz", "high_ghz"])
    band_names = [f"band{band}_{end}_ghz" for band in BANDS for end in ("lo", "hi")]
    rises, halves = band_drift(run_figures(src.rows, "coverage", "ss_cold", band_names),
                               run_figures(src.rows, "coverage", "ss_hot", band_names))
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
        The band that holds a given frequency differs between parts and corners, so
        the band code is chosen on the part, for example by the PLL's band search,
        and chosen again after the temperature has moved. A band chosen at one end
        of the temperature range does not hold every frequency at the other end. At
        ss and 1.14 V, the centre of each band moves by {min(rises):+.1f}% to
        {max(rises):+.1f}% from -40 C to 85 C, against a half-range of
        {min(halves):.1f}% to {max(halves):.1f}% for a band (run R1, ss_cold and
        ss_hot)."""), "", paragraph(f"""
        Figure {src.figure_number['tuning']} gives the tuning curve of every band at tt,
        at ss_hot_lowcap, the corner of the highest frequencies, and at ff_cold, the
        corner of the lowest high end, each from seven vtune points of run R3.
        The table below gives the curves at tt. The gain is the mean over 0 V to
        VDD."""), "",
        table(["Band", "vtune 0 V (GHz)", "VDD/2 (GHz)", "VDD (GHz)", "Gain (MHz/V)"], band_rows), "",
        figure_block("datasheet_tuning.png", "100%", paragraph(f"""
            Figure {src.figure_number['tuning']}. Tank frequency against vtune, bands 0 to 7, at tt, ss_hot_lowcap
            and ff_cold, from {src.extra.caption()}, on the extracted core.""")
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
        frequency, averaged over four cycles, stays within 0.1% of its settled value.
        The settled value is taken from an exponential fit to the frequency from
        20 ns to 50 ns after the step, so a slow tail of the plate level counts
        (run R1)."""), "", table(["Corner", "Band 0 to 7", "Band 7 to 0"], rows), ""])


def stress_text(src):
    limit = src.specs["stress"]["max"]
    names = ["enable_worst_v", "up_worst_v", "down_worst_v", "band7_worst_v"]
    stress = src.per_corner(src.rows, "stress", names)
    rows = []
    for corner, figures in stress.items():
        worst = read_stress_worst(src.rows, corner)
        rows.append([corner] + [f"{figures[name]:.3f} V" for name in names] +
                    [f"{worst['device']} ({worst['cell']}), {worst['pair']}, {worst['event']}"])
    return "\n".join([heading("4.6 Device voltages", "-"), "", paragraph(f"""
        The PDK's MOS model cards give every sg13_lv device a safe operating area of
        {limit:g} V on each of VGS, VGD, VGB, VDS, VDB and VSB, and signoff does not
        check voltages across devices. The stress run holds the macro with its loads
        at vtune = VDD, where the swing is largest. It starts with en low, raises en
        in band 0, changes the band from 0 to 7 and back to 0, and takes the peak of
        the six voltages of every MOS device of the macro over each event and at
        least 20 ns after it, from the expanded netlist of the same run (run R1).
        Band 7 is also read on its own over the 5 ns before it ends. The project's
        own row holds the worst at {limit:g} V at every corner. The worst of each
        event and the device that sets the figure are given below, with the
        extracted core's device names."""), "",
        table(["Corner", "En rise", "Band 0 to 7", "Band 7 to 0", "Band 7", "Worst device"], rows), ""])


def pushing_text(src):
    pushing = src.per_corner(src.extra, "pushing",
                             ["freq_ghz", "pushing_mhz_v", "tuning_mhz_v", "pushing_ratio"])
    rows = [[corner, f"{figures['freq_ghz']:.4f} GHz", f"{figures['pushing_mhz_v']:.1f} MHz/V",
             f"{figures['tuning_mhz_v']:.1f} MHz/V", f"{figures['pushing_ratio']:.2f}"]
            for corner, figures in pushing.items()]
    return "\n".join([heading("4.7 Supply pushing", "-"), "", paragraph("""
        The frequency moves with the supply, which sets how much noise and ripple
        the SoC's regulator may leave on VDD. The pushing run holds band 3 at
        vtune = 0.6 V, with en and the band bits driven from the same supply, and
        steps VDD by 60 mV with a 1 ns edge while the tank oscillates. vtune is then
        stepped by 20 mV in the same run, which gives the varactor gain that the
        pushing should be compared with. Each frequency is the mean over 12 ns
        before the next step (run R3)."""), "",
        table(["Corner", "Frequency", "Pushing", "Varactor gain", "Ratio"], rows), ""])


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
