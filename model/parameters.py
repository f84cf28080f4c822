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
from waveforms import column, final_value, LINE_BAND_V, MeasureError, rising_crossing, settle_time  # noqa: E402

OUTPUTS = 8
FIRST_BAND = 0.1
SETTLED_BAND = 0.01
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
STILL_WINDOW_S = 0.1e-6

# model parameter, unit, and the bench that gives it
NAMES = {
    "VREF_V": "bank", "REF_DELAY_NS": "bank", "REF_TAU_NS": "bank", "DETECT_DELAY_NS": "bank",
    "IOUT_UA": "bank", "BANK_DELAY_NS": "bank", "BANK_TAU_NS": "bank", "BANK_SUPPLY_UA": "bank",
    "BUFFER_DELAY_NS": "wake", "SLEW_UP_V_US": "step", "SLEW_DOWN_V_US": "step",
    "CROSSOVER_MHZ": "loop", "PHASE_MARGIN_DEG": "loop",
    "TRIP_V": "monitor", "RELEASE_V": "monitor", "MONITOR_DELAY_NS": "monitor",
    "SUPPLY_V": "corner", "LINE_PCT_PER_V": "psrr", "IOUT_PCT_PER_V": "psrr",
    "IPD_UA": "pd", "IQ_UA": "wake",
}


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
    detect = rising_crossing(time, column(table, "v(ref_ok)"), logic_threshold(table))
    return {
        "VREF_V": final_value(time, vref),
        "REF_DELAY_NS": ref_delay,
        "REF_TAU_NS": ref_tau,
        "DETECT_DELAY_NS": (detect - start) * 1e9,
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

    The buffer's bias has only just started when it is enabled inside a wake, so this delay is
    longer than in the step bench. The slew's start is its 20% point less the time that the given
    slew rate takes to reach it.
    """
    time = column(table, "time")
    start = rising_crossing(time, column(table, "v(xdut.buf_en)"), logic_threshold(table))
    after = time >= start
    vref = final_value(time, column(table, "v(xdut.xanalog.vref)"))
    first = rising_crossing(time[after], column(table, "v(line4)")[after], SLEW_LOW * vref)
    delay = first - SLEW_LOW * vref / (slew_up_v_us * 1e6) - start
    return {"BUFFER_DELAY_NS": max(delay, 0.0) * 1e9}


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


def supply_parameters(table, vref):
    """Signed change of the line and of the mean output current per volt of VDDA, in %.

    Both come from the first point of the psrr bench's AC sweep, far below every pole of the bias
    network. A line that rises with VDDA gives a positive figure, and so does an output that sinks
    more, since ngspice signs both the small-signal and the settled column current alike.
    """
    frequency = column(table, "frequency")
    if frequency[0] > 100.0:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, too high for a dc slope")
    if vref <= 0:
        raise MeasureError("vref is not positive")
    changes = []
    for index in range(OUTPUTS):
        steady = column(table, f"iout{index}_dc")[0]
        if steady == 0:
            raise MeasureError(f"output {index} sinks no current")
        changes.append(100 * column(table, f"iout{index}_re")[0] / steady)
    return {"LINE_PCT_PER_V": 100 * column(table, "line_re")[0] / vref,
            "IOUT_PCT_PER_V": float(np.mean(changes))}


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
    return 100 * abs(model_us - transistor_us) / transistor_us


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
