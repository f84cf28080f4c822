"""Figures of the whole-macro transient benches: wakes, mode changes and start-up."""

import numpy as np

from waveforms import (
    band_return, column, crossings, CURRENT_BAND, EDGE_GUARD_S, final_value, FINAL_WINDOW_S,
    LINE_BAND_V, logic_edges, MeasureError, output_moves, OUTPUTS, restarts, rising_crossing,
    settle_time
)

START_BAND = 0.01
VREF_ALIVE_V = 0.5
SUPPLY_SETTLED = 0.99
APPROACH_BAND = 0.05
MERGE_GAP_S = 1.5e-6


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


def vref_short_mv(table):
    """Distance of vref from its final value at the first rise of buf_en, worst over the wakes, in mV."""
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    vref = column(table, "v(xdut.xanalog.vref)")
    release = column(table, "v(xdut.buf_en)")
    shorts = []
    for enable_time, end in wake_windows(table):
        inside = (time >= enable_time) & (time <= end)
        rises = crossings(time[inside], release[inside], 0.5 * logic_high)[0]
        if not rises:
            raise MeasureError(f"buf_en never rises in the wake at {enable_time * 1e6:.3f} us")
        final = final_value(time[inside], vref[inside])
        shorts.append(abs(final - float(np.interp(rises[0], time, vref))) * 1e3)
    return max(shorts)


def marked_windows(table, name):
    """Intervals in which a bench's marker source is high."""
    time = column(table, "time")
    rising, falling = crossings(time, column(table, name), 0.5)
    if len(rising) != len(falling) or any(fall <= rise for rise, fall in zip(rising, falling)):
        raise MeasureError(f"{name} does not mark whole intervals")
    return list(zip(rising, falling))


def disturbances(table, after):
    """Merged intervals after `after` with en low, pd high or VDDA below 99% of its top.

    Slots marked by v(sag) hold VDDA inside its range on purpose and are no disturbance.
    """
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    supply = column(table, "v(vdda)")
    in_range = np.zeros(time.shape, dtype=bool)
    for start, end in marked_windows(table, "v(sag)"):
        in_range |= (time >= start) & (time <= end)
    disturbed = ((column(table, "v(en)") < 0.5 * logic_high) | (column(table, "v(pd)") > 0.5 * logic_high)
                 | (supply < SUPPLY_SETTLED * float(np.max(supply)))) & (time > after) & ~in_range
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


def sag_figures(table):
    """For each slot marked by v(sag): ready drops, restarts, and the moves of the line and outputs.

    A sag stays inside the supply range, so ready must stay high through it. A restart is a rise of
    ref_ok or buf_en. Moves are against the time average over the 0.5 us before the slot, the line in
    mV and each output in % of its own current.
    """
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    figures = []
    for start, end in marked_windows(table, "v(sag)"):
        inside = (time >= start) & (time <= end)
        if column(table, "v(ready)")[inside][0] < 0.5 * logic_high:
            raise MeasureError(f"ready is not high when the sag at {start * 1e6:.3f} us starts")
        _, drops = logic_edges(time[inside], column(table, "v(ready)")[inside], 0.5 * logic_high)
        figures += [("sag_ready_drops", drops), ("sag_restarts", restarts(table, inside, 0.5 * logic_high))]
        line_move, current_moves = output_moves(table, start, end)
        figures.append(("sag_line_move_mv", line_move))
        figures += [("sag_iout_move_pct", move) for move in current_moves]
    return figures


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


def sleep_curves(table):
    """Frame gap in s, and average supply current in uA when sleeping through it and when awake."""
    curves = [column(table, name) for name in ("gap_s", "sleep_ua", "awake_ua")]
    if any(np.any(values <= 0) for values in curves):
        raise MeasureError("gap and currents must be positive")
    return curves
