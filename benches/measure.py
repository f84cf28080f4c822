#!/usr/bin/env python3
"""Figures of the wake and startup benches, taken from the waveforms that their decks write with wrdata."""

import os
import sys

import numpy as np

CURRENT_BAND = 0.01
LINE_BAND_V = 2e-3
FINAL_WINDOW_S = 0.5e-6
START_BAND = 0.01
VREF_ALIVE_V = 0.5
SUPPLY_SETTLED = 0.99
OUTPUTS = 8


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
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table.get("time", np.zeros(2))) <= 0):
        raise MeasureError(f"{path}: time column missing or not increasing")
    return table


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


def final_value(time, values, window=FINAL_WINDOW_S):
    return float(np.mean(values[time >= time[-1] - window]))


def settle_time(time, values, target, band, since):
    """Time after which values stay within band of target; they must lie outside it at `since`."""
    error = np.abs(values - target)
    if error[-1] > band:
        raise MeasureError("not settled by the end of the run")
    outside = np.nonzero(error > band)[0]
    if not outside.size or time[outside[-1]] < since:
        raise MeasureError("never left its band after enable, so it did not wake from off")
    index = outside[-1]
    fraction = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_figures(table):
    time = column(table, "time")
    enable = column(table, "v(en)")
    logic_high = float(np.max(enable))
    enable_time = rising_crossing(time, enable, 0.5 * logic_high)
    ready_time = rising_crossing(time, column(table, "v(ready)"), 0.5 * logic_high)

    settled = []
    for index in range(OUTPUTS):
        current = -column(table, f"i(vcol{index})", f"vcol{index}#branch")
        final = final_value(time, current)
        if final <= 0:
            raise MeasureError(f"output {index} does not sink current")
        settled.append(settle_time(time, current, final, CURRENT_BAND * final, enable_time))

    line = column(table, "v(line4)")
    vref = final_value(time, column(table, "v(xdut.xanalog.vref)"))
    settled.append(settle_time(time, line, vref, LINE_BAND_V, enable_time))

    settled_time = max(settled)
    supply = -(column(table, "i(vdda)", "vdda#branch") + column(table, "i(vddd)", "vddd#branch"))
    return {
        "wake_us": (settled_time - enable_time) * 1e6,
        "ready_margin_us": (ready_time - settled_time) * 1e6,
        "iq_ua": final_value(time, supply) * 1e6,
        "line_err_mv": abs(final_value(time, line) - vref) * 1e3,
        "vline_v": final_value(time, line),
    }


def startup_times(table):
    """Start time of the reference after each VDDA ramp and each rising en, in us.

    A ramp's event is VDDA reaching 99% of its final value. A case ends at the next edge of either. vref must settle within 1% of the value that it holds
    at the end of the case, and that value must show a running reference. A reference that was
    already settled when its supply ramp ended started during the ramp, and counts as 0.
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
        end = min(edge for edge in edges if edge > event) if any(edge > event for edge in edges) else time[-1]
        inside = (time >= event) & (time < end)
        final = final_value(time[inside], vref[inside])
        if final < VREF_ALIVE_V:
            raise MeasureError(f"reference not running after the event at {event * 1e6:.3f} us")
        case_time = time[inside]
        error = np.abs(vref[inside] - final)
        band = START_BAND * final
        outside = np.nonzero(error > band)[0]
        if not outside.size:
            settled = event
        elif outside[-1] + 1 >= len(case_time):
            settled = case_time[-1]
        else:
            index = outside[-1]
            fraction = (error[index] - band) / (error[index] - error[index + 1])
            settled = case_time[index] + fraction * (case_time[index + 1] - case_time[index])
        if settled >= case_time[-1] - FINAL_WINDOW_S:
            raise MeasureError(f"reference not settled after the event at {event * 1e6:.3f} us")
        times.append((settled - event) * 1e6)
    return times


def main(argv):
    if len(argv) < 2 or argv[1] not in ("wake", "startup"):
        print("usage: measure.py wake|startup [table]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(folder, f"{bench}.dat")
    try:
        table = read_table(path)
        if bench == "wake":
            lines = [(name, value) for name, value in wake_figures(table).items()]
        else:
            lines = [("start_us", value) for value in startup_times(table)]
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
