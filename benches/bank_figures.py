"""Figures of the bank benches: output currents, compliance and power-down current."""

import numpy as np

from waveforms import (
    CURRENT_BAND, EDGE_GUARD_S, FINAL_WINDOW_S, MeasureError, OUTPUTS, column, crossings,
    final_value, reference_running, time_average
)

COMPLIANCE_REFERENCE_V = 1.0
COMPLIANCE_BAND = 0.01
RAMP_FLAT_V = 1e-6
POWER_DOWN_WINDOW_S = 2e-6


def bank_figures(table):
    time = column(table, "time")
    currents = [final_value(time, -column(table, f"i(vcol{index})", f"vcol{index}#branch")) * 1e6
                for index in range(OUTPUTS)]
    mean = float(np.mean(currents))
    if mean <= 0:
        raise MeasureError("the bank sinks no current")
    return currents, 100 * (currents[0] - mean) / mean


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
