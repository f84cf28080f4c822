"""Parameters of the real-number model, taken from the block benches' waveforms."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from bank_figures import power_down_currents  # noqa: E402
from buffer_figures import loop_figures, step_edges  # noqa: E402
from macro_figures import one_wake, wake_windows  # noqa: E402
from supply_figures import step_starts  # noqa: E402
from waveforms import column, final_value, LINE_BAND_V, MeasureError, output_moves, reference_running  # noqa: E402
from waveforms import rising_crossing, settle_time  # noqa: E402

OUTPUTS = 8
FIRST_BAND = 0.1
SETTLED_BAND = 0.01
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
STILL_WINDOW_S = 0.1e-6
DC_START_HZ = 100.0
FIT_BAND_HZ = 1e6
FIT_POINTS = 10
FIT_RMS = 0.1
TAU_GRID_S = np.logspace(-9, -4, 2001)
SUPPLY_POINTS = ("LOW", "MID", "HIGH")

# model parameter, unit, and the bench that gives it
NAMES = {
    "VREF_V": "bank", "REF_DELAY_NS": "bank", "REF_TAU_NS": "bank", "DETECT_DELAY_NS": "wake",
    "IOUT_UA": "bank", "BANK_DELAY_NS": "bank", "BANK_TAU_NS": "bank", "BANK_SUPPLY_UA": "bank",
    "SLEW_UP_V_US": "step", "SLEW_DOWN_V_US": "step",
    "CROSSOVER_MHZ": "loop", "PHASE_MARGIN_DEG": "loop",
    "TRIP_V": "monitor", "RELEASE_V": "monitor", "MONITOR_DELAY_NS": "monitor",
    "SUPPLY_V": "corner", "IPD_UA": "pd", "IQ_UA": "wake",
}
for point in SUPPLY_POINTS:
    NAMES[f"SUPPLY_{point}_V"] = "model_psrr"
    NAMES[f"REF_SLOPE_{point}_PCT_PER_V_US"] = "model_psrr"
    NAMES[f"IOUT_SLOPE_{point}_PCT_PER_V_US"] = "model_psrr"
for point in ("LOW", "HIGH"):
    for part in ("REF", "BUFFER", "IOUT"):
        NAMES[f"{part}_{point}_PCT"] = "model_psrr"
NAMES["REF_SLOPE_TAU_NS"] = "model_psrr"
NAMES["IOUT_SLOPE_TAU_NS"] = "model_psrr"


def logic_threshold(table):
    return 0.5 * float(np.max(column(table, "v(en)")))


def first_order(time, values, start, band=SETTLED_BAND):
    """Delay and time constant in ns of a first-order rise through the trace's 10% point and the
    point after which it stays within `band` (a share of its final value, 1% by default)."""
    final = final_value(time, values)
    if final <= 0:
        raise MeasureError("the trace does not rise")
    after = time >= start
    first = rising_crossing(time[after], values[after], FIRST_BAND * final)
    settled = settle_time(time, values, final, band * final, start)
    tau = (settled - first) / (math.log(1 / band) - math.log(1 / (1 - FIRST_BAND)))
    if tau <= 0:
        raise MeasureError("the trace settles before it rises")
    delay = first - start - tau * math.log(1 / (1 - FIRST_BAND))
    return max(delay, 0.0) * 1e9, tau * 1e9


def bank_parameters(table):
    time = column(table, "time")
    start = rising_crossing(time, column(table, "v(en)"), logic_threshold(table))
    vref = column(table, "v(vref)")
    current = -np.mean([column(table, f"i(vcol{index})") for index in range(OUTPUTS)], axis=0)
    # vref is fitted where the wake judges the line, 2 mV from its final value, since a fit at 1%
    # overstates the slow tail of the cascoded reference's settling
    ref_delay, ref_tau = first_order(time, vref, start, LINE_BAND_V / final_value(time, vref))
    bank_delay, bank_tau = first_order(time, current, start)
    return {
        "VREF_V": final_value(time, vref),
        "REF_DELAY_NS": ref_delay,
        "REF_TAU_NS": ref_tau,
        "IOUT_UA": final_value(time, current) * 1e6,
        "BANK_DELAY_NS": bank_delay,
        "BANK_TAU_NS": bank_tau,
        "BANK_SUPPLY_UA": -final_value(time, column(table, "i(vdda)")) * 1e6,
    }


def edge_rate(time, values, since, before, start_level, end_level):
    """Slope in V/s between 20% and 80% of a move from start_level to end_level, either way."""
    inside = (time >= since) & (time < before)
    window_time, window_values = time[inside], values[inside]
    sign = 1.0 if end_level > start_level else -1.0
    swing = end_level - start_level
    first = rising_crossing(window_time, sign * window_values, sign * (start_level + SLEW_LOW * swing))
    last = rising_crossing(window_time, sign * window_values, sign * (start_level + SLEW_HIGH * swing))
    if last <= first:
        raise MeasureError("the edge has no slope")
    return (SLEW_HIGH - SLEW_LOW) * abs(swing) / (last - first), first


def buffer_parameters(table):
    """Slew rates of the line from the step bench: the wake from the clamp, and the falling step."""
    time = column(table, "time")
    line = column(table, "v(line)")
    enable = column(table, "v(buf_en)")
    start = rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    source_rise, source_fall = step_edges(table)

    # wake of the buffer, from the clamped line to the source level
    woken = (time >= start) & (time < source_rise)
    level = final_value(time[woken], line[woken], STILL_WINDOW_S)
    slew_up, _ = edge_rate(time, line, start, source_rise, 0.0, level)

    # falling step, which the output sink limits
    edge = source_fall
    high = final_value(time[time < edge], line[time < edge], STILL_WINDOW_S)
    low = final_value(time[time >= edge], line[time >= edge], STILL_WINDOW_S)
    slew_down, _ = edge_rate(time, line, edge, time[-1] + 1, high, low)
    return {"SLEW_UP_V_US": slew_up * 1e-6, "SLEW_DOWN_V_US": slew_down * 1e-6}


def wake_buffer_delay(table, slew_up_v_us):
    """Delay in ns from buf_en to the start of the line's slew, in the first wake of a whole-macro run.

    The slew's start is its 20% point less the time that the given slew rate takes to reach it. The
    figure keeps its sign; the model has no such delay, since it reads below zero at every corner.
    """
    time = column(table, "time")
    start = rising_crossing(time, column(table, "v(xdut.buf_en)"), logic_threshold(table))
    after = time >= start
    vref = final_value(time, column(table, "v(xdut.xanalog.vref)"))
    first = rising_crossing(time[after], column(table, "v(line4)")[after], SLEW_LOW * vref)
    return (first - SLEW_LOW * vref / (slew_up_v_us * 1e6) - start) * 1e9


def wake_detect_delay(table):
    """Delay in ns from en to ref_ok in the first wake of a whole-macro run, both at half the logic level.

    It is taken inside the wake, rather than from the bank bench, because the model's ref_ok must
    land on the same side of a clock edge as the transistors' does.
    """
    time = column(table, "time")
    level = logic_threshold(table)
    start = rising_crossing(time, column(table, "v(en)"), level)
    after = time >= start
    detect = rising_crossing(time[after], column(table, "v(xdut.ref_ok)")[after], level)
    return {"DETECT_DELAY_NS": (detect - start) * 1e9}


def loop_parameters(table):
    figures = loop_figures(table)
    return {"CROSSOVER_MHZ": figures["ugf_loaded_mhz"], "PHASE_MARGIN_DEG": figures["pm_loaded_deg"]}


def printed(text, name):
    """The value of `name = number` in a simulator log; exactly one must be there."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} is printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {found[0]}") from error


def monitor_parameters(log):
    trip, release = printed(log, "trip_v"), printed(log, "release_v")
    if not trip < release:
        raise MeasureError("the monitor releases below its trip level")
    delay = printed(log, "response_ns")
    if delay <= 0:
        raise MeasureError("the monitor answers before VDDA crosses its trip")
    return {"TRIP_V": trip, "RELEASE_V": release, "MONITOR_DELAY_NS": delay}


def high_pass_fit(frequency, response, band=FIT_BAND_HZ):
    """A response to VDDA as a dc term plus a first-order high-pass: dc + gain s / (1 + s tau).

    dc is the real part at the first point, which must lie at 100 Hz or below. gain (in s, the move
    per V/s of supply slope) and tau (in s) are a least-squares fit in relative error up to `band`.
    Returns (dc, gain, tau).
    """
    if frequency[0] > DC_START_HZ:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, too high for a dc term")
    inside = frequency <= band
    if np.count_nonzero(inside) < FIT_POINTS:
        raise MeasureError(f"fewer than {FIT_POINTS} points below {band:g} Hz")
    response = response[inside]
    if not np.all(np.abs(response) > 0):
        raise MeasureError("a response of zero")
    dc = response[0].real
    s = 2j * np.pi * frequency[inside]
    weight = 1 / np.abs(response) ** 2

    shapes = s[None, :] / (1 + s[None, :] * TAU_GRID_S[:, None])
    gains = (np.sum(weight * (np.conj(shapes) * (response - dc)).real, axis=1)
             / np.sum(weight * np.abs(shapes) ** 2, axis=1))
    errors = np.sum(weight * np.abs(response - dc - gains[:, None] * shapes) ** 2, axis=1)
    best = int(np.argmin(errors))
    if best in (0, len(TAU_GRID_S) - 1):
        raise MeasureError("no high-pass time constant between 1 ns and 100 us")
    if math.sqrt(errors[best] / len(response)) > FIT_RMS:
        raise MeasureError("the response is not a first-order high-pass")
    return dc, float(gains[best]), float(TAU_GRID_S[best])


def supply_parameters(tables):
    """Supply terms of vref, of the buffer and of the outputs, from the model psrr bench at three supplies.

    `tables` maps each supply in V to its table. The dc terms are each quantity's change in % from
    the middle supply to either end. The slope terms are fitted to vref and to the summed outputs,
    each relative to its own operating point, at every supply; their time constants are averaged.
    The buffer's own term is the change of the line less that of vref, and it has no slope term:
    at low frequency the two differ by the buffer's lag alone.
    """
    if len(tables) != len(SUPPLY_POINTS):
        raise MeasureError(f"{len(tables)} supplies where {len(SUPPLY_POINTS)} were expected")
    supplies = sorted(tables)
    values, middle = {}, tables[supplies[1]]
    vref_middle = column(middle, "vref_dc_v")[0]
    iout_middle = column(middle, "iout_dc")[0]
    offset_middle = column(middle, "line_dc_v")[0] - vref_middle
    ref_taus, iout_taus = [], []
    for point, supply in zip(SUPPLY_POINTS, supplies):
        table = tables[supply]
        frequency = column(table, "frequency")
        vref = column(table, "vref_dc_v")[0]
        reference_running(np.array([vref]))
        current = column(table, "iout_dc")[0]
        if current == 0:
            raise MeasureError(f"the outputs sink no current at {supply:g} V")
        _, ref_gain, ref_tau = high_pass_fit(
            frequency, (column(table, "vref_re") + 1j * column(table, "vref_im")) / vref)
        _, iout_gain, iout_tau = high_pass_fit(
            frequency, (column(table, "iout_re") + 1j * column(table, "iout_im")) / current)
        values[f"SUPPLY_{point}_V"] = supply
        values[f"REF_SLOPE_{point}_PCT_PER_V_US"] = 100 * ref_gain * 1e6
        values[f"IOUT_SLOPE_{point}_PCT_PER_V_US"] = 100 * iout_gain * 1e6
        ref_taus.append(ref_tau)
        iout_taus.append(iout_tau)
        if point != "MID":
            offset = column(table, "line_dc_v")[0] - vref
            values[f"REF_{point}_PCT"] = 100 * (vref / vref_middle - 1)
            values[f"BUFFER_{point}_PCT"] = 100 * (offset - offset_middle) / vref_middle
            values[f"IOUT_{point}_PCT"] = 100 * (current / iout_middle - 1)
    values["REF_SLOPE_TAU_NS"] = float(np.mean(ref_taus)) * 1e9
    values["IOUT_SLOPE_TAU_NS"] = float(np.mean(iout_taus)) * 1e9
    return values


def supply_moves(table):
    """Largest move of the line in mV and of any output in %, over every VDDA step of a supply run.

    Each move is taken against the value held before its step, as the supply bench takes it. The
    line must be driven, so buf_en must be high from 0.5 us before the first step on.
    """
    time = column(table, "time")
    starts = step_starts(time, column(table, "v(vdda)"))
    enable = column(table, "v(buf_en)", "v(xdut.buf_en)")
    if np.min(enable[time >= starts[0] - 0.5e-6]) < 0.5 * float(np.max(enable)):
        raise MeasureError("buf_en is not high through the supply steps")
    line_moves, current_moves = [], []
    for start, stop in zip(starts, starts[1:] + [float(time[-1])]):
        line, currents = output_moves(table, start, stop)
        line_moves.append(line)
        current_moves += currents
    return {"line_mv": max(line_moves), "iout_pct": max(current_moves)}


def relative_error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise MeasureError("a figure that is not positive")
    return 100 * abs(model - transistors) / transistors


def power_down_parameters(table):
    totals = [analog + digital for analog, digital in power_down_currents(table)]
    return {"IPD_UA": max(totals)}


def transistor_wake(table):
    windows = wake_windows(table)
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} wakes where one was run")
    return one_wake(table, *windows[0])


def wake_error_pct(model_us, transistor_us):
    if transistor_us <= 0 or model_us <= 0:
        raise MeasureError("a wake time that is not positive")
    return relative_error_pct(model_us, transistor_us)


def defparams(parameters, instance):
    missing = sorted(set(NAMES) - set(parameters))
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    lines = ["module model_parameters;"]
    lines += [f"    defparam {instance}.{name} = {parameters[name]:.6g};" for name in sorted(NAMES)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    parameters = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2 or fields[0] not in NAMES:
                    raise MeasureError(f"{path}: unreadable line: {line.strip()}")
                parameters[fields[0]] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number") from error
    return parameters
