"""Reading the tables that the benches write, and the edges, averages and settling times taken from them."""

import numpy as np

CURRENT_BAND = 0.01
LINE_BAND_V = 2e-3
FINAL_WINDOW_S = 0.5e-6
VREF_RANGE_V = (0.6, 1.4)
OUTPUTS = 8
EDGE_GUARD_S = 20e-9
BEFORE_WINDOW_S = 0.5e-6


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


def logic_edges(time, values, level):
    rising, falling = crossings(time, values, level)
    return len(rising), len(falling)


def gain_at(frequency, gain, at):
    """Complex gain at one frequency, interpolated in log frequency."""
    decades = np.log10(frequency)
    return complex(np.interp(np.log10(at), decades, gain.real), np.interp(np.log10(at), decades, gain.imag))


def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def largest_move(time, values, start, stop):
    """Largest distance from the time average over the window before start, from start to stop."""
    before = (time >= start - BEFORE_WINDOW_S) & (time <= start)
    if time[before][0] > start - 0.9 * BEFORE_WINDOW_S:
        raise MeasureError(f"too little time before the step at {start * 1e6:.3f} us")
    level = time_average(time[before], values[before])
    after = (time >= start) & (time <= stop)
    return level, float(np.max(np.abs(values[after] - level)))


def restarts(table, inside, level):
    """Rising edges of ref_ok and of buf_en, added, over the samples in `inside`."""
    time = column(table, "time")[inside]
    return sum(logic_edges(time, column(table, name)[inside], level)[0]
               for name in ("v(xdut.ref_ok)", "v(xdut.buf_en)"))


def output_moves(table, start, stop):
    """Largest move of the line in mV and of each output in % of its own current, from start to stop.

    Each is taken against its time average over the 0.5 us before start.
    """
    time = column(table, "time")
    _, line_move = largest_move(time, column(table, "v(line4)"), start, stop)
    current_moves = []
    for index in range(OUTPUTS):
        level, move = largest_move(time, -column(table, f"i(vcol{index})", f"vcol{index}#branch"), start, stop)
        if level <= 0:
            raise MeasureError(f"output {index} sinks no current before {start * 1e6:.3f} us")
        current_moves.append(100 * move / level)
    return line_move * 1e3, current_moves
