"""Figures of the supply bench: the settled macro while VDDA steps across its range and back."""

import numpy as np

from waveforms import MeasureError, column, crossings, logic_edges, output_moves, restarts, rising_crossing

PLATEAU_V = 1e-3
STEP_MIN_V = 0.1


def step_starts(time, supply):
    """Time at which each step of VDDA leaves the level that it held, in time order.

    A step is a crossing of the middle of the supply's span, and it starts at the last sample that
    still lies within 1 mV of the level on the side that it comes from.
    """
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < STEP_MIN_V:
        raise MeasureError("VDDA does not step")
    rising, falling = crossings(time, supply, 0.5 * (low + high))
    starts = []
    for crossing, level in sorted([(edge, low) for edge in rising] + [(edge, high) for edge in falling]):
        still = np.nonzero((time < crossing) & (np.abs(supply - level) <= PLATEAU_V))[0]
        if not still.size:
            raise MeasureError(f"VDDA holds no level before the step at {crossing * 1e6:.3f} us")
        starts.append(float(time[still[-1]]))
    return starts


def supply_figures(table):
    """Restarts and ready drops after the first ready, and the moves of the line and of each output.

    Moves are taken for each step of VDDA against the value held before it, up to the next step or
    the end of the run; the line in mV and each output in % of its own current.
    """
    time = column(table, "time")
    logic_high = float(np.max(column(table, "v(en)")))
    ready = column(table, "v(ready)")
    first_ready = rising_crossing(time, ready, 0.5 * logic_high)
    starts = step_starts(time, column(table, "v(vdda)"))
    if starts[0] <= first_ready:
        raise MeasureError("VDDA steps before ready")

    settled = time > first_ready
    _, ready_drops = logic_edges(time[settled], ready[settled], 0.5 * logic_high)
    figures = [("restarts", restarts(table, settled, 0.5 * logic_high)), ("ready_drops", ready_drops)]

    stops = starts[1:] + [float(time[-1])]
    for start, stop in zip(starts, stops):
        line_move, current_moves = output_moves(table, start, stop)
        figures.append(("line_move_mv", line_move))
        figures += [("iout_move_pct", move) for move in current_moves]
    return figures
