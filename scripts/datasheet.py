#!/usr/bin/env python3
"""Datasheet, README results and plots from one signoff run of both configurations.

usage: datasheet.py collect COMMIT SIGNOFF_DIR EXTRA_DIR VALUES.csv [EXTRA_COMMIT]
       datasheet.py render VALUES.csv
       datasheet.py plots SIGNOFF_DIR EXTRA_DIR DOC
"""

import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_values  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

TEMPLATE = ROOT / "scripts" / "datasheet_template.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
RESULTS_BEGIN = "<!-- results: written by scripts/datasheet.py render -->"
RESULTS_END = "<!-- end of results -->"
CONFIG_FILES = (("menbias", ("signoff/menbias.limits.toml", "signoff/menbias.toml")),
                ("menbias_buffer", ("signoff/menbias_buffer.limits.toml",)))
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MACRO = "extracted buffer, other blocks schematic"
CHECKED_BENCHES = ("wake", "loop_line", "step", "iout_vcol", "psrr", "supply")
SUPPLY_EDGES = (("1e-06", "1 us edges"), ("1e-08", "10 ns edges"))
LINE_CAPACITANCES_PF = (5, 10, 20, 40, 80)
WAKE_VCOL = "1.5"
STEP_WINDOW_US = (-0.05, 0.4)
PSRR_FREQUENCIES_HZ = (1e3, 1e6)
NOISE_FREQUENCIES_HZ = (1e3, 1e5)
NOISE_TICKS_NV = (50, 100, 200, 500, 1000, 2000)
RIPPLE_V = 0.05
SIZE_IN = (6, 4)
DPI = 100
METADATA = {"Software": "make datasheet (scripts/datasheet.py)"}


# number formats

def fixed(value, decimals):
    return f"{value:.{decimals}f}"


def span(values, decimals):
    low, high = fixed(min(values), decimals), fixed(max(values), decimals)
    return low if low == high else f"{low} to {high}"


def significant(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# electrical characteristics

def characteristic(values, name, decimals, config="menbias", run=None):
    """Least, typical (tt) and greatest of a row over its corners and conditions."""
    every = values.row(name, config=config, run=run)
    typical = values.row(name, "tt", config=config, run=run)
    return fixed(min(every), decimals), span(typical, decimals), fixed(max(every), decimals)


def characteristic_of_rows(values, names, decimals):
    """Least, typical and greatest over several rows that judge one figure in parts."""
    every = [value for name in names for value in values.row(name)]
    typical = [value for name in names for value in values.row(name, "tt")]
    return fixed(min(every), decimals), span(typical, decimals), fixed(max(every), decimals)


def upper_bound(values, name, decimals):
    """Typical and greatest of a row whose figure is the mean plus 3 sigma (its values also hold the
    mean less 3 sigma, which no limit judges)."""
    return "", fixed(max(values.row(name, "tt")), decimals), fixed(max(values.row(name)), decimals)


def electrical_table(values):
    def row(parameter, conditions, cells, unit, bench, source=MACRO):
        return f"| {parameter} | {conditions} | {' | '.join(cells)} | {unit} | {bench}, {source} |"

    def tt_only(name, decimals, config="menbias"):
        return ("", span(values.row(name, "tt", config=config), decimals), "")

    def worst_only(name, decimals, largest=True, config="menbias"):
        found = values.row(name, config=config)
        return ("", "", fixed(max(found) if largest else min(found), decimals))

    lines = [
        "| Parameter | Conditions | Min | Typ | Max | Unit | Bench, simulated |",
        "|---|---|---|---|---|---|---|",
        row("Output current, each", "columns at 0.5 and 1.5 V", characteristic(values, "iout", 2), "uA", "bank"),
        row("Output mismatch, one output against the mean of eight", "sigma of 30 samples, tt",
            tt_only("iout_mismatch", 2), "%", "bank"),
        row("Line voltage", "settled, tt", tt_only("line_level_tt", 3), "V", "wake"),
        row("Line against vref", "settled", characteristic(values, "line_vref", 2), "mV", "wake"),
        row("Follower error", "vref plus and minus 75 mV", characteristic(values, "follow", 2), "mV", "follow"),
        row("Buffer offset, line against vref", "sigma of 30 samples, tt", tt_only("offset", 2), "mV", "offset"),
        row("Wake-up time", "`en` to every current within 1% and the line within 2 mV, four clock phases",
            characteristic(values, "wake", 2), "us", "wake"),
        row("`en` to `ready`", "count 16, four clock phases", characteristic(values, "en_to_ready", 2), "us",
            "wake"),
        row("`ready` after the last output settles", "count 16", characteristic(values, "function", 2), "us",
            "wake"),
        row("`ready` after the last output settles", "count 0, acting as the floor of 9, two clock phases",
            characteristic(values, "count_ready_margin", 2), "us", "count"),
        row("Reference start-up", "every power-up case of the start-up bench's four parts",
            characteristic_of_rows(values, ("startup", "startup_parts"), 2), "us", "startup"),
        row("Quiescent supply current, VDDA and VDDD", "outputs excluded, tt", tt_only("iq", 1), "uA", "wake"),
        row("Power-down supply current, VDDA and VDDD", "ff_hot, 1.98 V, outputs at 1.5 V, clock running",
            worst_only("ipd", 3), "uA", "pd"),
        row("Phase margin, 20 pF line", "", characteristic(values, "pm_loaded", 1), "deg", "loop"),
        row("Phase margin, 20 pF line, drawn buffer alone", "",
            characteristic(values, "pm_loaded", 1, config="menbias_buffer"), "deg", "loop", "extracted"),
        row("Phase margin, no line", "", characteristic(values, "pm_unloaded", 1), "deg", "loop"),
        row("Step settling to 1 mV", "0.9 to 1.1 V and back", characteristic(values, "step", 3), "us", "step"),
        row("Closed-loop overshoot", "10 mV step, with and without the line", characteristic(values, "ring", 1),
            "%", "ring"),
        row("Supply rejection, VDDA to the far end of the line", "1 kHz", characteristic(values, "psrr_line", 1),
            "dB", "psrr"),
        row("Output current against VDDA", "each output, dc", characteristic(values, "psrr_iout", 2), "%/V",
            "psrr"),
        row("Line move on a VDDA step of 0.36 V and back", "1 us edges",
            characteristic(values, "supply_line_move", 1), "mV", "supply"),
        row("Output move on a VDDA step of 0.36 V and back", "1 us edges",
            characteristic(values, "supply_iout_move", 2), "%", "supply"),
        row("`ready` high with an output out of band", "each mode change",
            characteristic(values, "modes_ready_invalid", 1), "ns", "modes"),
        row("Recovery after a mode change", "to every output valid and `ready` high",
            characteristic(values, "modes_recovery", 2), "us", "modes"),
        row("VDDA monitor release", "mean plus 3 sigma of 30 samples", upper_bound(values, "monitor_release", 3),
            "V", "monitor", "reference, mirror bank and switches schematic"),
        row("VDDA monitor trip above the outputs' floor", "slow VDDA ramp",
            characteristic(values, "monitor_floor_margin", 3), "V", "floor"),
        row("Model wake-up time against the transistors", "same corner, one wake",
            characteristic(values, "model_agree", 1), "%", "model", "model against " + MACRO),
        row("Model line move on a 1 us VDDA step against the transistors", "same corner",
            characteristic(values, "model_supply", 1), "%", "model", "model against " + MACRO),
    ]
    return "\n".join(lines)


def numbers(values):
    """Every number of the datasheet's text, by the name that the template uses."""
    number = {"commit": values.commit[:7], "extra_commit": values.extra_commit[:7],
              "electrical_table": electrical_table(values)}

    def worst_corner(name, largest=True):
        places = values.row_places(name)
        if not places:
            raise MeasureError(f"no row {name}")
        return (max if largest else min)(places, key=lambda place: place[1])[0].split()[0].rstrip(",")

    def per_corner(get, decimals, corners=CORNERS):
        return {corner: fixed(get(corner), decimals) for corner in corners}

    # sequence
    number["en_to_ref_ok"] = span(values.derived("wake", "en_to_ref_ok_us"), 2)
    number["vref_peak"] = fixed(max(values.derived("wake", "vref_peak_v")), 2)
    number["en_to_ready"] = span(values.row("en_to_ready"), 2)
    number["ready_margin_min"] = fixed(min(values.row("function")), 2)
    number["ready_margin_where"] = worst_corner("function", largest=False)
    number["floor_margin_min"] = fixed(min(values.row("count_ready_margin")), 2)
    number["floor_margin_where"] = worst_corner("count_ready_margin", largest=False)

    # power-down and sleep
    number["ipd_max"] = fixed(max(values.row("ipd")), 3)
    number["iq_tt"] = fixed(max(values.row("iq", "tt")), 1)
    number["awake_ua"] = fixed(values.derived("sleep", "awake_ua")[0], 1)
    for key, at in (("sleep_5us", "5e-06"), ("sleep_100us", "0.0001"), ("sleep_10ms", "0.01")):
        number[key] = significant(values.derived("sleep", f"sleep_{at}s_ua")[0])
    number["model_charge"] = fixed(values.derived("sleep", "wake_charge_nc")[0], 2)
    number["wake_charge_tt"] = fixed(max(values.derived("wake", "wake_charge_nc", "tt")), 2)

    # mode changes and monitor
    number["ready_invalid_max"] = fixed(max(values.row("modes_ready_invalid")), 1)
    number["recovery_max"] = fixed(max(values.row("modes_recovery")), 2)
    number["trip_span"] = span(values.figure("monitor", "trip_v"), 3)
    number["release_span"] = span(values.figure("monitor", "release_v"), 3)
    number["release_3sigma_max"] = fixed(max(values.row("monitor_release")), 3)
    number["response_span"] = span(values.figure("monitor", "response_ns"), 1)
    number["floor_margin_least"] = fixed(min(values.row("monitor_floor_margin")) * 1e3, 1)
    number["monitor_floor_where"] = worst_corner("monitor_floor_margin", largest=False)

    # line accuracy, noise, rejection
    number["vref"] = per_corner(lambda corner: float(np.mean(values.figure("wake", "vline_v", corner))), 2)
    number["line_vref_max"] = fixed(max(values.row("line_vref")), 2)
    number["follow_max"] = fixed(max(values.row("follow")), 2)
    number["offset_sigma"] = fixed(max(values.row("offset", "tt")), 2)
    number["noise"] = per_corner(lambda corner: values.extra("offset", "noise_uv", corner)[0] / 1e3, 2)
    psrr_1k = values.row("psrr_line")
    number["psrr_1k"] = span(psrr_1k, 1)
    number["psrr_100k"] = span(values.figure("psrr", "line_db_100k"), 1)
    rejection_1m = values.figure("psrr", "line_db_1m")
    number["psrr_1m"] = span(rejection_1m, 1)
    ripple = [2 * RIPPLE_V * 10 ** (-decibels / 20) * 1e3 for decibels in rejection_1m]
    number["ripple_line"] = span(ripple, 1)
    number["psrr_iout"] = span(values.row("psrr_iout"), 2)
    margins = {capacitance: [values.extra("loop_line", "pm_deg", corner, f"cline_{capacitance}p")[0]
                             for corner in CORNERS] for capacitance in (5, 80)}
    number["pm_5p"] = span(margins[5], 0)
    number["pm_80p"] = span(margins[80], 0)
    number["step_max"] = fixed(max(values.row("step")), 2)
    undershoot = per_corner(lambda corner: values.derived("step", "undershoot_mv", corner)[0], 1)
    number["undershoot"] = undershoot
    number["compliance"] = per_corner(lambda corner: values.extra("iout_vcol", "compliance_v", corner)[0], 2)

    # supply steps
    for edge, key in (("1e-06", "1us"), ("1e-08", "10ns")):
        number[f"line_move_{key}"] = fixed(max(values.figure("supply", "line_move_mv", run=f"edge_{edge}")), 1)
        number[f"iout_move_{key}"] = fixed(max(values.figure("supply", "iout_move_pct", run=f"edge_{edge}")), 2)
    number["line_move_100ns"] = fixed(max(values.extra("supply", "line_move_mv", run="edge_1e-07")), 1)
    number["iout_move_100ns"] = fixed(max(values.extra("supply", "iout_move_pct", run="edge_1e-07")), 2)

    # sequencer
    number["seq_checks"] = significant(values.figure("seq", "checks")[0])
    number["seq_slack"] = fixed(min(values.row("seq_slack")), 3)
    number["seq_setup"] = fixed(values.figure("flow", "setup_slack_ns")[0], 2)
    number["seq_hold"] = fixed(values.figure("flow", "hold_slack_ns")[0], 3)
    return number


class Numbers(dict):
    """Template fields, with corner tables reached as {name[corner]}."""

    def __missing__(self, key):
        raise MeasureError(f"the template names {key}, which the values do not give")


def render_datasheet(values, template):
    return template.format_map(Numbers(numbers(values)))


# results table of the README

def spec_rows():
    """Every row of each configuration, in the order of its files, with its limits."""
    rows = []
    for config, files in CONFIG_FILES:
        for name in files:
            with open(ROOT / name, "rb") as source:
                rows += [(config, spec) for spec in tomllib.load(source).get("spec", [])]
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{significant(spec['min'])} to {significant(spec['max'])}{unit}"
    elif "max" in spec:
        text = f"at most {significant(spec['max'])}{unit}"
    else:
        text = f"at least {significant(spec['min'])}{unit}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst_text(values, config, spec):
    places = values.row_places(spec["name"], config)
    if not places:
        raise MeasureError(f"no values of row {spec['name']} in {config}")
    low = min(places, key=lambda place: place[1])
    high = max(places, key=lambda place: place[1])
    if "min" in spec and "max" in spec:
        return f"{significant(low[1])} to {significant(high[1])}", f"{low[0]}; {high[0]}"
    worst = high if "max" in spec else low
    return significant(worst[1]), worst[0]


def met_text(values, config, spec):
    found = [value for _, value in values.row_places(spec["name"], config)]
    if "statistic" in spec and spec["statistic"] == "3sigma":
        found = [max(found)] if "max" in spec else [min(found)]
    met = all(spec.get("min", -np.inf) <= value <= spec.get("max", np.inf) for value in found)
    if spec.get("stretch"):
        return "stretch, " + ("met" if met else "missed")
    return "met" if met else "missed, open"


def results_table(values):
    lines = ["| Configuration | Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|---|"]
    for config, spec in spec_rows():
        worst, where = worst_text(values, config, spec)
        status = met_text(values, config, spec)
        lines.append(f"| {config} | {spec['name']} | {limit_text(spec)} | {worst} | {where} | {status} |")
    return "\n".join(lines)


def render_readme(values, readme):
    if readme.count(RESULTS_BEGIN) != 1 or readme.count(RESULTS_END) != 1:
        raise MeasureError("the README has no single results section")
    head, rest = readme.split(RESULTS_BEGIN)
    _, tail = rest.split(RESULTS_END)
    return f"{head}{RESULTS_BEGIN}\n{results_table(values)}\n{RESULTS_END}{tail}"


# plots

def spec_folder(runs, bench):
    """A bench's spec folder: the CI run's own, or a sweep of make datasheet with a folder of its own."""
    own = Path(runs) / bench / "spec"
    return own if own.is_dir() else Path(runs)


def run_table(runs, bench, run, name):
    import measure

    folder = spec_folder(runs, bench) / bench / run
    if bench in CHECKED_BENCHES:
        try:
            measure.bench_lines(bench, str(folder))
        except MeasureError as error:
            raise MeasureError(f"{folder}: {error}") from error
    return waveforms.read_table(folder / name)


def save(figure, doc, name):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    path = Path(doc) / name
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
    print(f"wrote {path}")


def frequency_label(hertz):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz")):
        if hertz >= scale:
            return f"{hertz / scale:g}{unit}"
    return f"{hertz:g}hz"


def report(name, corner, value, unit):
    print(f"{name} {corner} = {value:.4g} {unit}")


def plot_wake(ci, doc):
    figure, (line_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        table = run_table(ci, "wake", f"{corner}_vcol_{WAKE_VCOL}", "wake.dat")
        enable, end = macro_figures.wake_windows(table)[0]
        figures = macro_figures.one_wake(table, enable, end)
        time = waveforms.column(table, "time")
        inside = (time >= enable - 0.2e-6) & (time <= end)
        since = (time[inside] - enable) * 1e6
        current = -waveforms.column(table, "i(vcol0)", "vcol0#branch")[inside] * 1e6
        line_axis.plot(since, waveforms.column(table, "v(line4)")[inside], color=COLORS[corner], label=corner)
        current_axis.plot(since, current, color=COLORS[corner])
        for axis in (line_axis, current_axis):
            axis.axvline(figures["en_to_ready_us"], color=COLORS[corner], linestyle=":")
        report("en_to_ready_us", corner, figures["en_to_ready_us"], "us")
        report("wake_us", corner, figures["wake_us"], "us")

    line_axis.set_ylabel("line far end (V)")
    current_axis.set_ylabel("iout0 (uA)")
    current_axis.set_xlabel("time from en (us), dotted: ready rises")
    line_axis.set_title(f"Wake-up, first wake, columns at {WAKE_VCOL} V")
    line_axis.legend(loc="lower right")
    for axis in (line_axis, current_axis):
        axis.grid(True, alpha=0.3)
    save(figure, doc, "menbias_wake.png")


def plot_line_margin(extra, doc):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        margins = []
        for capacitance in LINE_CAPACITANCES_PF:
            table = run_table(extra, "loop_line", f"{corner}_cline_{capacitance}p", "loop_line.dat")
            margins.append(buffer_figures.line_loop_figures(table)["pm_deg"])
        axis.plot(LINE_CAPACITANCES_PF, margins, marker="o", color=COLORS[corner], label=corner)
        report(f"pm_{LINE_CAPACITANCES_PF[0]}pf_deg", corner, margins[0], "deg")
        report(f"pm_{LINE_CAPACITANCES_PF[-1]}pf_deg", corner, margins[-1], "deg")

    axis.set_xscale("log")
    axis.set_xticks(LINE_CAPACITANCES_PF, [str(value) for value in LINE_CAPACITANCES_PF])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("line capacitance in four 50 ohm sections (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Buffer phase margin against line capacitance")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, doc, "menbias_pm_cline.png")


def plot_step(ci, doc):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE_IN)
    for corner in CORNERS:
        table = run_table(ci, "step", corner, "step.dat")
        time = waveforms.column(table, "time")
        for axis, edge in zip(axes, buffer_figures.step_edges(table)):
            since = (time - edge) * 1e6
            inside = (since >= STEP_WINDOW_US[0]) & (since <= STEP_WINDOW_US[1])
            axis.plot(since[inside], waveforms.column(table, "v(line)")[inside], color=COLORS[corner],
                      label=f"line {corner}")
            if corner == CORNERS[0]:
                axis.plot(since[inside], waveforms.column(table, "v(src)")[inside], color="grey",
                          linestyle="--", label="source")

    for axis, title in zip(axes, ("rising edge", "falling edge")):
        axis.set_title(title)
        axis.set_xlabel("time from the source edge (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="lower right", fontsize="small")
    figure.suptitle("Line response to a 0.9 to 1.1 V input step")
    save(figure, doc, "menbias_step.png")


def plot_iout_vcol(extra, doc):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        voltage, currents = bank_figures.column_ramp(run_table(extra, "iout_vcol", corner, "iout_vcol.dat"))
        figures = bank_figures.compliance_figures(voltage, currents)
        for index, current in enumerate(currents):
            axis.plot(voltage, current * 1e6, color=COLORS[corner], linewidth=0.8,
                      label=corner if index == 0 else None)
        axis.axvline(figures["compliance_v"], color=COLORS[corner], linestyle=":")
        report("iout_min_ua", corner, figures["iout_min_ua"], "uA")
        report("iout_max_ua", corner, figures["iout_max_ua"], "uA")
        floor = " (the lowest column voltage run)" if figures["compliance_v"] <= voltage[0] else ""
        report("compliance_v", corner, figures["compliance_v"], "V" + floor)

    axis.set_xlabel("column voltage (V), dotted: every output within 1% of its value at 1.0 V")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Eight output currents against column voltage")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    save(figure, doc, "menbias_iout_vcol.png")


def plot_noise_psrr(ci, extra, doc):
    figure, (noise_axis, rejection_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        frequency, density = buffer_figures.noise_spectrum(run_table(extra, "offset", corner, "line_noise.dat"))
        noise_axis.loglog(frequency, density * 1e9, color=COLORS[corner], label=corner)
        for at in NOISE_FREQUENCIES_HZ:
            report(f"noise_{frequency_label(at)}_nv", corner, buffer_figures.noise_density_at(frequency, density, at) * 1e9,
                   "nV/sqrt(Hz)")
        report(f"noise_{frequency_label(frequency[0])}_to_{frequency_label(frequency[-1])}_uv", corner,
               buffer_figures.integrated_noise(frequency, density) * 1e6, "uV rms")

        frequency, rejection = psrr_figures.rejection_curve(run_table(ci, "psrr", corner, "psrr.dat"))
        rejection_axis.semilogx(frequency, rejection, color=COLORS[corner])
        for at in PSRR_FREQUENCIES_HZ:
            report(f"psrr_{frequency_label(at)}_db", corner, waveforms.log_interpolate(frequency, rejection, at), "dB")

    noise_axis.set_yticks(NOISE_TICKS_NV, [str(value) for value in NOISE_TICKS_NV])
    noise_axis.yaxis.set_minor_formatter(NullFormatter())
    noise_axis.set_ylabel("noise (nV/sqrt(Hz))")
    noise_axis.set_title("Line noise density and supply rejection, far end")
    noise_axis.legend(loc="upper right")
    rejection_axis.set_ylabel("PSRR of VDDA (dB)")
    rejection_axis.set_xlabel("frequency (Hz)")
    for axis in (noise_axis, rejection_axis):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, doc, "menbias_noise_psrr.png")


def plot_model(ci, doc):
    figure, axes = plt.subplots(len(CORNERS), 1, sharex=True, figsize=(6, 6))
    for axis, corner in zip(axes, CORNERS):
        for name, style in (("wake.dat", "-"), ("model_wake.dat", "--")):
            table = run_table(ci, "model", corner, name)
            time = waveforms.column(table, "time")
            enable, _ = macro_figures.wake_windows(table)[0]
            since = (time - enable) * 1e6
            source = "model" if name.startswith("model") else "transistors"
            axis.plot(since, waveforms.column(table, "v(line4)"), style, color="tab:blue", label=f"line, {source}")
            axis.plot(since, -waveforms.column(table, "i(vcol0)") * 1e5, style, color="tab:orange",
                      label=f"iout0 x 100 kohm, {source}")
        axis.set_ylabel(f"{corner} (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Wake-up: transistors (solid) and real-number model (dashed)")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time from en (us)")
    save(figure, doc, "menbias_model_wake.png")


def plot_supply(ci, doc):
    figure, (line_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        for edge, label in SUPPLY_EDGES:
            table = run_table(ci, "supply", f"{corner}_edge_{edge}", "supply.dat")
            figures = supply_figures.supply_figures(table)
            for name in ("line_move_mv", "iout_move_pct"):
                values = [value for key, value in figures if key == name]
                report(f"supply_{name}_{label.replace(' ', '_')}", corner, max(values), name.rsplit("_", 1)[1])
            if edge != SUPPLY_EDGES[0][0]:
                continue
            time = waveforms.column(table, "time")
            start = supply_figures.step_starts(time, waveforms.column(table, "v(vdda)"))[0]
            before = (time >= start - 0.5e-6) & (time <= start)
            shown = time >= start - 0.5e-6
            since = (time[shown] - start) * 1e6
            line = waveforms.column(table, "v(line4)")
            current = -waveforms.column(table, "i(vcol0)")
            line_axis.plot(since, (line[shown] - waveforms.time_average(time[before], line[before])) * 1e3,
                           color=COLORS[corner], label=corner)
            level = waveforms.time_average(time[before], current[before])
            current_axis.plot(since, 100 * (current[shown] / level - 1), color=COLORS[corner])
    line_axis.set_ylabel("line move (mV)")
    line_axis.set_title("VDDA steps after ready, 1.62 to 1.98 V and back, 1 us edges", fontsize=10)
    line_axis.legend(loc="upper right", fontsize=7)
    current_axis.set_ylabel("iout0 move (%)")
    current_axis.set_xlabel("time from the first step (us)")
    for axis in (line_axis, current_axis):
        axis.grid(True, alpha=0.3)
    save(figure, doc, "menbias_supply.png")


def plot_sleep(path, doc):
    gap, sleep, awake = macro_figures.sleep_curves(waveforms.read_table(path))
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.loglog(gap, sleep, label="sleeps through the gap, wakes in time")
    axis.loglog(gap, awake, label="stays awake")
    axis.set_xlabel("frame gap (s)")
    axis.set_ylabel("average supply current (uA)")
    axis.set_title("Average supply current against frame gap (real-number model, tt)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, doc, "menbias_sleep.png")




def load_plotting():
    global plt, NullFormatter, bank_figures, buffer_figures, macro_figures, psrr_figures, supply_figures
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter
    import bank_figures
    import buffer_figures
    import macro_figures
    import psrr_figures
    import supply_figures


def plots(signoff_dir, extra, doc):
    load_plotting()
    ci = Path(signoff_dir) / "menbias" / "spec"
    plot_sleep(Path(extra) / "sleep.dat", doc)
    plot_model(ci, doc)
    plot_wake(ci, doc)
    plot_line_margin(extra, doc)
    plot_step(ci, doc)
    plot_iout_vcol(extra, doc)
    plot_noise_psrr(ci, extra, doc)
    plot_supply(ci, doc)


def render(values_path):
    values = datasheet_values.Values(values_path)
    DATASHEET.write_text(render_datasheet(values, TEMPLATE.read_text()))
    README.write_text(render_readme(values, README.read_text()))
    print(f"wrote {DATASHEET} and the results of {README} from the run of {values.commit}")


def main(argv):
    try:
        if len(argv) in (6, 7) and argv[1] == "collect":
            datasheet_values.write(datasheet_values.collect(*argv[2:5], *argv[6:]), argv[5])
        elif len(argv) == 3 and argv[1] == "render":
            render(argv[2])
        elif len(argv) == 5 and argv[1] == "plots":
            plots(*argv[2:])
        else:
            print(__doc__.strip().split("usage: ")[1], file=sys.stderr)
            return 2
    except (MeasureError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
