"""Figures of the psrr bench: supply rejection of the line and of each output current."""

import numpy as np

from waveforms import MeasureError, OUTPUTS, column, log_interpolate

LINE_FREQUENCIES_HZ = (("line_db_1k", 1e3), ("line_db_100k", 1e5), ("line_db_1m", 1e6))
LOW_FREQUENCY_HZ = 100.0
SINKING_A = 0.1e-6


def rejection_curve(table):
    """Frequency and rejection in dB of VDDA at the line, positive when the line moves less."""
    frequency = column(table, "frequency")
    magnitude = np.hypot(column(table, "line_re"), column(table, "line_im"))
    if np.any(magnitude <= 0):
        raise MeasureError("the line has no response to the supply")
    return frequency, -20 * np.log10(magnitude)


def line_rejection(table):
    """Rejection of VDDA at the far end of the line in dB, at 1 kHz, 100 kHz and 1 MHz."""
    frequency, rejection = rejection_curve(table)
    return [(name, log_interpolate(frequency, rejection, at)) for name, at in LINE_FREQUENCIES_HZ]


def output_sensitivities(table):
    """Change of each output current per volt of VDDA, in % of its own current, one value per output.

    It is read at the first point of the sweep, which must lie at or below 100 Hz, so that every
    pole of the bias network is far above it and the figure is the dc slope.
    """
    frequency = column(table, "frequency")
    if frequency[0] > LOW_FREQUENCY_HZ:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, above {LOW_FREQUENCY_HZ:g} Hz")
    values = []
    for index in range(OUTPUTS):
        steady = column(table, f"iout{index}_dc")
        if np.ptp(steady) > 0:
            raise MeasureError(f"output {index} has more than one operating current")
        if abs(steady[0]) < SINKING_A:
            raise MeasureError(f"output {index} sinks no current")
        change = complex(column(table, f"iout{index}_re")[0], column(table, f"iout{index}_im")[0])
        values.append(100 * abs(change) / abs(steady[0]))
    return values


def psrr_lines(table):
    lines = line_rejection(table)
    return lines + [("iout_pct_per_v", value) for value in output_sensitivities(table)]
