#!/usr/bin/env python3
"""Datasheet plots and figures from the signoff sim runs that make datasheet leaves in build/datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bank_figures  # noqa: E402
import buffer_figures  # noqa: E402
import macro_figures  # noqa: E402
import measure  # noqa: E402
import psrr_figures  # noqa: E402
import supply_figures  # noqa: E402
import waveforms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CHECKED_BENCHES = ("wake", "loop_line", "step", "iout_vcol", "psrr", "supply")
SUPPLY_EDGES = (("1e-06", "1 us edges"), ("1e-08", "10 ns edges"))
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LINE_CAPACITANCES_PF = (5, 10, 20, 40, 80)
WAKE_VCOL = "1.5"
STEP_WINDOW_US = (-0.05, 0.4)
PSRR_FREQUENCIES_HZ = (1e3, 1e6)
NOISE_FREQUENCIES_HZ = (1e3, 1e5)
NOISE_TICKS_NV = (50, 100, 200, 500, 1000, 2000)
SIZE_IN = (6, 4)
DPI = 100
METADATA = {"Software": "make datasheet (scripts/datasheet.py)"}


def run_table(runs, bench, run, name):
    folder = Path(runs) / bench / "spec" / bench / run
    if bench in CHECKED_BENCHES:
        try:
            measure.bench_lines(bench, str(folder))
        except waveforms.MeasureError as error:
            raise waveforms.MeasureError(f"{folder}: {error}") from error
    return waveforms.read_table(folder / name)


def save(figure, doc, name):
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


def plot_wake(runs, doc):
    figure, (line_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        table = run_table(runs, "wake", f"{corner}_vcol_{WAKE_VCOL}", "wake.dat")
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


def plot_line_margin(runs, doc):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        margins = []
        for capacitance in LINE_CAPACITANCES_PF:
            table = run_table(runs, "loop_line", f"{corner}_cline_{capacitance}p", "loop_line.dat")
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


def plot_step(runs, doc):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE_IN)
    for corner in CORNERS:
        table = run_table(runs, "step", corner, "step.dat")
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


def plot_iout_vcol(runs, doc):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        voltage, currents = bank_figures.column_ramp(run_table(runs, "iout_vcol", corner, "iout_vcol.dat"))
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


def plot_noise_psrr(runs, doc):
    figure, (noise_axis, rejection_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        frequency, density = buffer_figures.noise_spectrum(run_table(runs, "offset", corner, "line_noise.dat"))
        noise_axis.loglog(frequency, density * 1e9, color=COLORS[corner], label=corner)
        for at in NOISE_FREQUENCIES_HZ:
            report(f"noise_{frequency_label(at)}_nv", corner, buffer_figures.noise_density_at(frequency, density, at) * 1e9,
                   "nV/sqrt(Hz)")
        report(f"noise_{frequency_label(frequency[0])}_to_{frequency_label(frequency[-1])}_uv", corner,
               buffer_figures.integrated_noise(frequency, density) * 1e6, "uV rms")

        frequency, rejection = psrr_figures.rejection_curve(run_table(runs, "psrr", corner, "psrr.dat"))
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


def plot_model(runs, doc):
    figure, axes = plt.subplots(len(CORNERS), 1, sharex=True, figsize=(6, 6))
    for axis, corner in zip(axes, CORNERS):
        for name, style in (("wake.dat", "-"), ("model_wake.dat", "--")):
            table = run_table(runs, "model", corner, name)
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


def plot_supply(runs, doc):
    figure, (line_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner in CORNERS:
        for edge, label in SUPPLY_EDGES:
            table = run_table(runs, "supply", f"{corner}_edge_{edge}", "supply.dat")
            figures = supply_figures.supply_figures(table)
            for name in ("line_move_mv", "iout_move_pct"):
                values = [value for key, value in figures if key == name]
                report(f"supply_{name}_{label.replace(' ', '_')}", corner, max(values), name.rsplit("_", 1)[1])
            if edge != SUPPLY_EDGES[0][0]:
                continue
            time = waveforms.column(table, "time")
            start = supply_figures.step_starts(time, waveforms.column(table, "v(vdda)"))[0]
            before = (time >= start - 0.5e-6) & (time <= start)
            since = (time - start) * 1e6
            line = waveforms.column(table, "v(line4)")
            current = -waveforms.column(table, "i(vcol0)")
            line_axis.plot(since, (line - waveforms.time_average(time[before], line[before])) * 1e3,
                           color=COLORS[corner], label=corner)
            level = waveforms.time_average(time[before], current[before])
            current_axis.plot(since, 100 * (current / level - 1), color=COLORS[corner])
    line_axis.set_ylabel("line move (mV)")
    line_axis.set_title("VDDA steps across 1.62 to 1.98 V and back, 1 us edges")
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


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py RUNS DOC", file=sys.stderr)
        return 2
    runs, doc = argv[1], argv[2]
    try:
        plot_sleep(Path(runs) / "sleep.dat", doc)
        plot_model(runs, doc)
        plot_wake(runs, doc)
        plot_line_margin(runs, doc)
        plot_step(runs, doc)
        plot_iout_vcol(runs, doc)
        plot_noise_psrr(runs, doc)
        plot_supply(runs, doc)
    except waveforms.MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
