"""Figures of the supply monitor benches: the outputs' floor on a slow VDDA ramp and the trip on the same ramp."""

import numpy as np

from waveforms import column, CURRENT_BAND, LINE_BAND_V, MeasureError, OUTPUTS

REFERENCE_SUPPLY_V = 1.62


def falling_crossing(time, values, level):
    """Interpolated time of the first fall of values through level."""
    above = values >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if not edges.size:
        raise MeasureError(f"never falls through {level:g}")
    index = edges[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def band_exit(time, values, start, band):
    """First time after start at which values leave band about their value at start."""
    level = float(np.interp(start, time, values))
    error = np.abs(values - level)
    outside = np.nonzero((error > band) & (time > start))[0]
    if not outside.size:
        return None
    index = outside[0]
    before = error[index - 1]
    fraction = (band - before) / (error[index] - before) if error[index] > before else 0.0
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def floor_figures(table):
    """VDDA at which the first output leaves its band on the falling ramp, the trip, and their margin.

    Each output's band is taken about its value when VDDA passes 1.62 V: 2 mV for the far end of the
    line and 1 % for each column current. The trip is VDDA where ref_ok first falls.
    """
    time = column(table, "time")
    supply = column(table, "v(vdda)")
    if np.any(np.diff(supply) > 1e-6):
        raise MeasureError("VDDA rises during the ramp")
    if supply[0] < REFERENCE_SUPPLY_V - 1e-6:
        raise MeasureError(f"VDDA starts below {REFERENCE_SUPPLY_V} V")
    start = time[0] if supply[0] <= REFERENCE_SUPPLY_V else falling_crossing(time, supply, REFERENCE_SUPPLY_V)

    exits = [band_exit(time, column(table, "v(line4)"), start, LINE_BAND_V)]
    for index in range(OUTPUTS):
        current = -column(table, f"i(vcol{index})", f"vcol{index}#branch")
        level = float(np.interp(start, time, current))
        if level <= 0:
            raise MeasureError(f"output {index} sinks no current at {REFERENCE_SUPPLY_V} V")
        exits.append(band_exit(time, current, start, CURRENT_BAND * level))
    exits = [exit_time for exit_time in exits if exit_time is not None]
    if not exits:
        raise MeasureError("every output stays in its band to the end of the ramp")
    floor_v = float(np.interp(min(exits), time, supply))

    ref_ok = column(table, "v(ref_ok)", "v(xdut.ref_ok)")
    high = float(np.max(ref_ok))
    if ref_ok[0] < 0.5 * high:
        raise MeasureError("ref_ok is low at the start of the ramp")
    trip_v = float(np.interp(falling_crossing(time, ref_ok, 0.5 * high), time, supply))
    return [("floor_v", floor_v), ("trip_v", trip_v), ("floor_margin_v", trip_v - floor_v)]
