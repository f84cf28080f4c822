"""Figures of the buffer benches: loop gain, steps, following, overshoot and noise."""

import numpy as np

from waveforms import (
    MeasureError, column, crossings, final_value, gain_at, log_interpolate, reference_running,
    rising_crossing, settle_time, time_average
)

STEP_BAND_V = 1e-3
STEP_WINDOW_S = 0.1e-6
STEP_STILL_V = 0.5e-3
FOLLOW_OFF_V = 10e-3
PHASE_FREQUENCY_HZ = 10.0


def step_settle_times(table):
    """Settling of the line to 1 mV after each edge of the step source, in us, in time order."""
    time = column(table, "time")
    source = column(table, "v(src)")
    line = column(table, "v(line)")
    middle = 0.5 * (float(np.max(source)) + float(np.min(source)))
    rising, falling = crossings(time, source, middle)
    edges = sorted(rising + falling)
    if not edges:
        raise MeasureError("the step source has no edge")
    reference_running(column(table, "v(vref)"))

    times = []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1] + STEP_WINDOW_S
        inside = (time >= edge) & (time < end)
        case_time, case_line = time[inside], line[inside]
        tail = case_time >= case_time[-1] - STEP_WINDOW_S
        if float(np.ptp(case_line[tail])) > STEP_STILL_V:
            raise MeasureError(f"line still moving before the edge after {edge * 1e6:.3f} us")
        target = time_average(case_time[tail], case_line[tail])
        if abs(target - final_value(case_time, source[inside], STEP_WINDOW_S)) > FOLLOW_OFF_V:
            raise MeasureError(f"line does not follow the step at {edge * 1e6:.3f} us")
        settled = settle_time(case_time, case_line, target, STEP_BAND_V, edge)
        times.append((settled - edge) * 1e6)
    return times


def follow_error_mv(table):
    reference_running(column(table, "v(vref)"))
    error = np.abs(column(table, "v(line)") - column(table, "v(src)"))
    return float(np.max(error)) * 1e3


def loop_margins(frequency, gain):
    """Crossover in MHz and phase margin in degrees of a loop gain that is positive at dc."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = below[0]
    decades = np.log10(frequency[index:index + 2])
    levels = np.log10(magnitude[index:index + 2])
    crossover = 10 ** (decades[0] + (0 - levels[0]) * (decades[1] - decades[0]) / (levels[1] - levels[0]))
    margin = 180 - abs(np.degrees(np.angle(gain_at(frequency, gain, crossover))))
    return crossover / 1e6, margin


def loop_figures(table):
    frequency = column(table, "frequency")
    figures = {}
    for load in ("loaded", "unloaded"):
        gain = column(table, f"t_{load}_re") + 1j * column(table, f"t_{load}_im")
        if load == "loaded":
            figures["loop_sign"] = float(np.sign(gain[0].real))
            figures["dc_loop_gain_db"] = 20 * float(np.log10(abs(gain[0])))
            figures["phase_lf_deg"] = float(np.degrees(np.angle(gain_at(frequency, gain, PHASE_FREQUENCY_HZ))))
        crossover, margin = loop_margins(frequency, gain)
        figures[f"ugf_{load}_mhz"] = crossover
        figures[f"pm_{load}_deg"] = margin
    return figures


def line_loop_figures(table):
    gain = column(table, "t_re") + 1j * column(table, "t_im")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at dc")
    crossover, margin = loop_margins(column(table, "frequency"), gain)
    return {"ugf_mhz": crossover, "pm_deg": margin}


def noise_spectrum(table):
    """Frequency and output noise density of the line in V/sqrt(Hz)."""
    frequency = column(table, "frequency")
    density = column(table, "onoise_spectrum")
    if np.any(density <= 0):
        raise MeasureError("noise density not positive")
    return frequency, density


def noise_density_at(frequency, density, at):
    return 10 ** log_interpolate(frequency, np.log10(density), at)


def integrated_noise(frequency, density):
    """Rms noise over the sweep, in V, from the density squared by trapezoids."""
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def step_edges(table):
    """First rising edge of the step source and the first falling edge after it."""
    time = column(table, "time")
    source = column(table, "v(src)")
    middle = 0.5 * (float(np.max(source)) + float(np.min(source)))
    rising, falling = crossings(time, source, middle)
    if not rising:
        raise MeasureError("the step source never rises")
    later = [edge for edge in falling if edge > rising[0]]
    if not later:
        raise MeasureError("the step source never falls after it rises")
    return rising[0], later[0]


def overshoot_pct(time, step, output):
    """Overshoot of a settled closed-loop step, as a share of the step that the output made."""
    size = float(np.max(step) - np.min(step))
    edge = rising_crossing(time, step - float(np.min(step)), 0.5 * size)
    before = (time >= edge - 0.2e-6) & (time < edge)
    base = time_average(time[before], output[before])
    final = final_value(time, output, 0.2e-6)
    made = final - base
    if not (0.9 * size < made < 1.1 * size):
        raise MeasureError("the output did not make the step")
    if float(np.ptp(output[time >= time[-1] - 0.4e-6])) > 0.05 * size:
        raise MeasureError("the output has not settled")
    return 100 * (float(np.max(output[time >= edge])) - final) / made
