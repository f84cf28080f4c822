#!/usr/bin/env python3
"""Figures of the benches, taken from the waveforms that their decks write with wrdata."""

import os
import sys

import numpy as np

CURRENT_BAND = 0.01
LINE_BAND_V = 2e-3
FINAL_WINDOW_S = 0.5e-6
START_BAND = 0.01
VREF_ALIVE_V = 0.5
SUPPLY_SETTLED = 0.99
STEP_BAND_V = 1e-3
STEP_WINDOW_S = 0.1e-6
STEP_STILL_V = 0.5e-3
FOLLOW_OFF_V = 10e-3
VREF_RANGE_V = (0.6, 1.4)
PHASE_FREQUENCY_HZ = 10.0
POWER_DOWN_WINDOW_S = 2e-6
EDGE_GUARD_S = 20e-9
OUTPUTS = 8
APPROACH_BAND = 0.05
MERGE_GAP_S = 1.5e-6
COMPLIANCE_REFERENCE_V = 1.0
COMPLIANCE_BAND = 0.01
RAMP_FLAT_V = 1e-6


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty table")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not match the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale in the first column does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"no column {names[0]}")


def rising_crossing(time, values, level):
    above = values >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if not edges.size:
        raise MeasureError(f"never rises through {level:g}")
    index = edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, values, level):
    above = values >= level
    rising = [rising_crossing(time[index:], values[index:], level)
              for index in np.nonzero(~above[:-1] & above[1:])[0]]
    falling = time[1:][above[:-1] & ~above[1:]]
    return rising, list(falling)


def time_average(time, values):
    """Mean over time, not over samples: the simulator crowds its samples around edges."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasureError("no time span to average over")
    areas = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return float(np.sum(areas) / (time[-1] - time[0]))


def final_value(time, values, window=FINAL_WINDOW_S):
    inside = time >= time[-1] - window
    return time_average(time[inside], values[inside])


def band_return(time, error, band):
    """Interpolated time at which error last comes back within band, or None if it never leaves it."""
    outside = np.nonzero(error > band)[0]
    if not outside.size:
        return None
    index = outside[-1]
    if index + 1 >= len(time):
        return time[-1]
    fraction = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, values, target, band, since):
    """Time after which values stay within band of target; they must lie outside it at `since`."""
    error = np.abs(values - target)
    if error[-1] > band:
        raise MeasureError("not settled by the end of the run")
    settled = band_return(time, error, band)
    if settled is None or settled < since:
        raise MeasureError("never left its band after enable, so it did not wake from off")
    return settled


def reference_running(values):
    low, high = VREF_RANGE_V
    if not (low < float(np.min(values)) and float(np.max(values)) < high):
        raise MeasureError("reference not running: vref out of its range")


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


def bank_figures(table):
    time = column(table, "time")
    currents = [final_value(time, -column(table, f"i(vcol{index})", f"vcol{index}#branch")) * 1e6
                for index in range(OUTPUTS)]
    mean = float(np.mean(currents))
    if mean <= 0:
        raise MeasureError("the bank sinks no current")
    return currents, 100 * (currents[0] - mean) / mean


def gain_at(frequency, gain, at):
    """Complex gain at one frequency, interpolated in log frequency."""
    decades = np.log10(frequency)
    return complex(np.interp(np.log10(at), decades, gain.real), np.interp(np.log10(at), decades, gain.imag))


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


def rejection_curve(table):
    """Frequency and rejection in dB of VDDA at the line, positive when the line moves less."""
    frequency = column(table, "frequency")
    magnitude = np.hypot(column(table, "line_re"), column(table, "line_im"))
    if np.any(magnitude <= 0):
        raise MeasureError("the line has no response to the supply")
    return frequency, -20 * np.log10(magnitude)


def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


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


def column_ramp(table):
    """Column voltage and sink currents (one row per output, in A) over the rising ramp.

    The ramp runs from the last sample at the lowest column voltage to the first at the highest,
    and the bank must hold every output within 1% over the 0.5 us before it starts.
    """
    time = column(table, "time")
    voltage = column(table, "v(col)")
    currents = np.array([-column(table, f"i(vsense{index})", f"vsense{index}#branch")
                         for index in range(OUTPUTS)])
    start = np.nonzero(voltage <= float(np.min(voltage)) + RAMP_FLAT_V)[0][-1]
    stop = np.nonzero(voltage >= float(np.max(voltage)) - RAMP_FLAT_V)[0][0]
    if stop - start < 10 or np.any(np.diff(voltage[start:stop + 1]) <= 0):
        raise MeasureError("the column voltage does not ramp up once")

    before = (time >= time[start] - FINAL_WINDOW_S) & (time <= time[start])
    if time[before][0] > time[start] - 0.9 * FINAL_WINDOW_S:
        raise MeasureError("the ramp starts too early to see the bank settled")
    reference_running(column(table, "v(vref)")[time >= time[start] - FINAL_WINDOW_S])
    held = currents[:, before]
    if np.any(np.ptp(held, axis=1) > CURRENT_BAND * np.abs(np.mean(held, axis=1))):
        raise MeasureError("the bank has not settled when the ramp starts")
    return voltage[start:stop + 1], currents[:, start:stop + 1]


def compliance_figures(voltage, currents):
    """Range of the sink currents in uA, and the lowest column voltage of the band around 1.0 V.

    The band is the stretch of column voltage, reaching down from 1.0 V, over which every output
    stays within 1% of its own current at 1.0 V.
    """
    reference = COMPLIANCE_REFERENCE_V
    if not voltage[0] <= reference <= voltage[-1]:
        raise MeasureError(f"the ramp does not pass {reference:g} V")
    at_reference = np.array([np.interp(reference, voltage, current) for current in currents])
    if np.any(at_reference <= 0):
        raise MeasureError("an output sinks no current at the reference voltage")
    error = np.max(np.abs(currents / at_reference[:, None] - 1), axis=0)

    below = int(np.searchsorted(voltage, reference))
    outside = np.nonzero(error[:below] > COMPLIANCE_BAND)[0]
    if not outside.size:
        lowest = float(voltage[0])
    else:
        index = outside[-1]
        if error[index + 1] > COMPLIANCE_BAND:
            raise MeasureError("outputs out of their band at the reference voltage")
        fraction = (error[index] - COMPLIANCE_BAND) / (error[index] - error[index + 1])
        lowest = float(voltage[index] + fraction * (voltage[index + 1] - voltage[index]))
    return {"iout_min_ua": float(np.min(currents)) * 1e6, "iout_max_ua": float(np.max(currents)) * 1e6,
            "compliance_v": lowest}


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


def sleep_curves(table):
    """Frame gap in s, and average supply current in uA when sleeping through it and when awake."""
    curves = [column(table, name) for name in ("gap_s", "sleep_ua", "awake_ua")]
    if any(np.any(values <= 0) for values in curves):
        raise MeasureError("gap and currents must be positive")
    return curves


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


def power_down_currents(table):
    """Supply current of VDDA and VDDD in uA, with en low and then high.

    Each is averaged over the 2 us before en rises or the run ends. The window with en low stops
    short of the edge, whose switching charge is no power-down current.
    """
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising, falling = crossings(time, enable, 0.5 * float(np.max(enable)))
    if len(rising) != 1 or falling:
        raise MeasureError("en must rise exactly once")
    analog = -column(table, "i(vdda)", "vdda#branch")
    digital = -column(table, "i(vddd)", "vddd#branch")
    figures = []
    for end in (rising[0] - EDGE_GUARD_S, time[-1]):
        inside = (time >= end - POWER_DOWN_WINDOW_S) & (time <= end)
        if time[inside][0] > end - 0.9 * POWER_DOWN_WINDOW_S:
            raise MeasureError("the run is too short for the averaging window")
        figures.append((time_average(time[inside], analog[inside]) * 1e6,
                        time_average(time[inside], digital[inside]) * 1e6))
    return figures


def logic_edges(time, values, level):
    rising, falling = crossings(time, values, level)
    return len(rising), len(falling)


def excursion_pct(line, vref):
    """Largest move of the line away from vref after it first comes within 5% of it, in % of vref.

    A move is the rise of |line - vref| above its lowest value since that first approach, so an
    overshoot through vref and a dip after a slew both count, and a plain approach counts 0.
    """
    error = np.abs(line - vref)
    near = np.nonzero(error <= APPROACH_BAND * vref)[0]
    if not near.size:
        raise MeasureError("the line never comes within 5% of vref")
    after = error[near[0]:]
    return 100 * float(np.max(after - np.minimum.accumulate(after))) / vref


def wake_windows(table):
    """(enable, end) of each wake: en high until just before it falls again, or the run ends."""
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising, falling = crossings(time, enable, 0.5 * float(np.max(enable)))
    if not rising:
        raise MeasureError("en never rises")
    windows = []
    for edge in rising:
        later = [fall for fall in falling if fall > edge]
        windows.append((edge, later[0] - EDGE_GUARD_S if later else time[-1]))
    return windows


def one_wake(table, enable_time, end):
    full_time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    inside = (full_time >= enable_time) & (full_time <= end)
    if end - enable_time < 2 * FINAL_WINDOW_S or np.count_nonzero(inside) < 10:
        raise MeasureError(f"the wake at {enable_time * 1e6:.3f} us is too short to settle")
    time = full_time[inside]

    def trace(*names):
        return column(table, *names)[inside]

    ready_time = rising_crossing(time, trace("v(ready)"), 0.5 * logic_high)
    ref_ok_rises, _ = logic_edges(time, trace("v(xdut.ref_ok)"), 0.5 * logic_high)
    release_rises, _ = logic_edges(time, trace("v(xdut.buf_en)"), 0.5 * logic_high)
    if not ref_ok_rises:
        raise MeasureError(f"ref_ok never rises in the wake at {enable_time * 1e6:.3f} us")
    if not release_rises:
        raise MeasureError(f"buf_en never rises in the wake at {enable_time * 1e6:.3f} us")

    settled = []
    for index in range(OUTPUTS):
        current = -trace(f"i(vcol{index})", f"vcol{index}#branch")
        final = final_value(time, current)
        if final <= 0:
            raise MeasureError(f"output {index} does not sink current")
        settled.append(settle_time(time, current, final, CURRENT_BAND * final, enable_time))

    line = trace("v(line4)")
    vref = final_value(time, trace("v(xdut.xanalog.vref)"))
    settled.append(settle_time(time, line, vref, LINE_BAND_V, enable_time))

    settled_time = max(settled)
    supply = -(trace("i(vdda)", "vdda#branch") + trace("i(vddd)", "vddd#branch"))
    return {
        "wake_us": (settled_time - enable_time) * 1e6,
        "ready_margin_us": (ready_time - settled_time) * 1e6,
        "en_to_ready_us": (ready_time - enable_time) * 1e6,
        "ref_ok_rises": ref_ok_rises,
        "release_rises": release_rises,
        "excursion_pct": excursion_pct(line, vref),
        "iq_ua": final_value(time, supply) * 1e6,
        "line_err_mv": abs(final_value(time, line) - vref) * 1e3,
        "vline_v": final_value(time, line),
    }


def wake_figures(table):
    """Figures of every wake in the run, one dict per rising edge of en."""
    return [one_wake(table, enable_time, end) for enable_time, end in wake_windows(table)]


def disturbances(table, after):
    """Merged intervals after `after` with en low, pd high or VDDA below 99% of its top."""
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    supply = column(table, "v(vdda)")
    disturbed = ((column(table, "v(en)") < 0.5 * logic_high) | (column(table, "v(pd)") > 0.5 * logic_high)
                 | (supply < SUPPLY_SETTLED * float(np.max(supply)))) & (time > after)
    edges = np.diff(disturbed.astype(int))
    starts = list(time[1:][edges > 0])
    ends = list(time[1:][edges < 0])
    if disturbed[-1]:
        raise MeasureError("the run ends inside a disturbance")
    events = []
    for start, end in zip(starts, ends):
        if events and start - events[-1][1] < MERGE_GAP_S:
            events[-1] = (events[-1][0], end)
        else:
            events.append((start, end))
    return events


def mode_figures(table):
    """Per disturbance: ns of ready high while an output is out of band, and us to recover."""
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    ready = column(table, "v(ready)") > 0.5 * logic_high
    first_ready = rising_crossing(time, ready.astype(float), 0.5)
    events = disturbances(table, first_ready)
    if not events:
        raise MeasureError("no mode change after ready")

    results = []
    for number, (start, end) in enumerate(events):
        stop = events[number + 1][0] if number + 1 < len(events) else time[-1]
        inside = (time >= start) & (time < stop)
        slot_time = time[inside]
        if slot_time[-1] - end < 2 * FINAL_WINDOW_S:
            raise MeasureError(f"no time to recover after the event at {start * 1e6:.3f} us")

        errors = []
        for index in range(OUTPUTS):
            current = -column(table, f"i(vcol{index})", f"vcol{index}#branch")[inside]
            final = final_value(slot_time, current)
            if final <= 0:
                raise MeasureError(f"output {index} sinks no current after the event at {start * 1e6:.3f} us")
            errors.append(np.abs(current - final) / (CURRENT_BAND * final))
        line = column(table, "v(line4)")[inside]
        vref = final_value(slot_time, column(table, "v(xdut.xanalog.vref)")[inside])
        errors.append(np.abs(line - vref) / LINE_BAND_V)
        error = np.max(errors, axis=0)
        if error[-1] > 1:
            raise MeasureError(f"outputs not valid at the end of the slot of the event at {start * 1e6:.3f} us")

        slot_ready = ready[inside]
        if not slot_ready[-1]:
            raise MeasureError(f"ready low at the end of the slot of the event at {start * 1e6:.3f} us")
        steps = np.diff(slot_time)
        invalid = slot_ready[:-1] & (error[:-1] > 1)
        low = np.nonzero(~slot_ready & (slot_time >= end))[0]
        ready_back = slot_time[low[-1] + 1] if low.size else end
        after = slot_time >= end
        valid_back = band_return(slot_time[after], error[after], 1.0)
        back = max(ready_back, valid_back if valid_back is not None else end)
        results.append({"ready_invalid_ns": float(np.sum(steps[invalid])) * 1e9,
                        "recovery_us": (back - end) * 1e6})
    return results


def startup_times(table):
    """Start time of the reference after each VDDA ramp and each rising en, in us.

    A ramp's event is VDDA reaching 99% of its final value, and a case ends at the next edge of
    either. vref must settle within 1% of the value that it holds at the end of the case, and that
    value must show a running reference. A reference that was already settled when its supply ramp
    ended started during the ramp, and counts as 0.
    """
    time = column(table, "time")
    supply = column(table, "v(vdda)")
    enable = column(table, "v(en)")
    vref = column(table, "v(xdut.xanalog.vref)")
    supply_up, supply_down = crossings(time, supply, SUPPLY_SETTLED * float(np.max(supply)))
    enable_up, enable_down = crossings(time, enable, 0.5 * float(np.max(enable)))
    edges = sorted(supply_up + supply_down + enable_up + enable_down + [time[-1]])
    events = sorted(supply_up + enable_up)
    if not events:
        raise MeasureError("no supply ramp and no enable edge")

    times = []
    for event in events:
        later = [edge for edge in edges if edge > event]
        if not later:
            raise MeasureError(f"the run ends at the event at {event * 1e6:.3f} us")
        inside = (time >= event) & (time < min(later))
        case_time = time[inside]
        final = final_value(case_time, vref[inside])
        if final < VREF_ALIVE_V:
            raise MeasureError(f"reference not running after the event at {event * 1e6:.3f} us")
        settled = band_return(case_time, np.abs(vref[inside] - final), START_BAND * final)
        if settled is None:
            settled = event
        if settled >= case_time[-1] - FINAL_WINDOW_S:
            raise MeasureError(f"reference not settled after the event at {event * 1e6:.3f} us")
        times.append((settled - event) * 1e6)
    return times


def bench_lines(bench, folder):
    def table(name):
        return read_table(os.path.join(folder, name))

    if bench == "wake":
        return [item for figures in wake_figures(table("wake.dat")) for item in figures.items()]
    if bench == "modes":
        return [item for figures in mode_figures(table("modes.dat")) for item in figures.items()]
    if bench == "startup":
        return [("start_us", value) for value in startup_times(table("startup.dat"))]
    if bench == "step":
        return [("settle_us", value) for value in step_settle_times(table("step.dat"))]
    if bench == "follow":
        return [("follow_err_mv", follow_error_mv(table("follow.dat"))),
                ("wide_err_mv", follow_error_mv(table("follow_wide.dat")))]
    if bench == "bank":
        currents, deviation = bank_figures(table("bank.dat"))
        return [("iout_ua", value) for value in currents] + [("iout_dev_pct", deviation)]
    if bench == "pd":
        lines = []
        for analog, digital in power_down_currents(table("pd.dat")):
            lines += [("ipd_ua", analog + digital), ("ipd_vdda_ua", analog), ("ipd_vddd_ua", digital)]
        return lines
    if bench == "loop":
        return list(loop_figures(table("loop_ac.dat")).items())
    if bench == "loop_line":
        return list(line_loop_figures(table("loop_line.dat")).items())
    if bench == "psrr":
        frequency, rejection = rejection_curve(table("psrr.dat"))
        return [("psrr_1khz_db", log_interpolate(frequency, rejection, 1e3)),
                ("psrr_1mhz_db", log_interpolate(frequency, rejection, 1e6))]
    if bench == "iout_vcol":
        return list(compliance_figures(*column_ramp(table("iout_vcol.dat"))).items())
    if bench == "ring":
        steps = table("ring.dat")
        lines = []
        for load, reference in (("loaded", "v(vref1)"), ("unloaded", "v(vref2)")):
            reference_running(column(steps, reference))
            value = overshoot_pct(column(steps, "time"), column(steps, f"step_{load}"),
                                  column(steps, f"v(out_{load})"))
            lines.append(("overshoot_pct", value))
        return lines
    raise MeasureError(f"no bench {bench}")


def main(argv):
    if len(argv) < 2:
        print("usage: measure.py BENCH [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = bench_lines(argv[1], folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
