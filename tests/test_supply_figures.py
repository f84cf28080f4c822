import numpy as np
import pytest

import supply_figures
import waveforms
from tables import write

STEP = 2e-9


def supply_table(low_first=False, line_bumps=(5e-3, -3e-3), current_bumps=((2, 0.01), (5, -0.02)),
                 ref_ok_glitch=False, ready_glitch=False, edge=1e-6):
    time = np.arange(0, 12e-6, STEP)
    start, end = (1.62, 1.98) if low_first else (1.98, 1.62)
    fall = np.clip((time - 4e-6) / edge, 0, 1)
    back = np.clip((time - 8e-6) / edge, 0, 1)
    supply = start + (end - start) * (fall - back)

    def bump(at, size):
        return size * np.exp(-((time - at - 1.5e-6) / 0.3e-6) ** 2)

    logic = np.where(time >= 0.5e-6, 1.8, 0.0)
    ref_ok = np.where(time >= 1.0e-6, 1.8, 0.0)
    if ref_ok_glitch:
        ref_ok[(time > 5e-6) & (time < 5.05e-6)] = 0.0
    ready = np.where(time >= 3e-6, 1.8, 0.0)
    if ready_glitch:
        ready[(time > 9e-6) & (time < 9.2e-6)] = 0.0
    table = {
        "time": time,
        "v(vdda)": supply,
        "v(en)": logic,
        "v(ready)": ready,
        "v(xdut.ref_ok)": ref_ok,
        "v(xdut.buf_en)": np.where(time >= 1.5e-6, 1.8, 0.0),
        "v(line4)": 1.0 + bump(4e-6, line_bumps[0]) + bump(8e-6, line_bumps[1]),
    }
    for index in range(8):
        current = np.full_like(time, 10e-6 + index * 1e-7)
        for step, (output, share) in zip((4e-6, 8e-6), current_bumps):
            if output == index:
                current = current + bump(step, share * current[0])
        table[f"i(vcol{index})"] = -current
    return table


def named(figures, name):
    return [value for key, value in figures if key == name]


@pytest.mark.parametrize("low_first", [False, True])
def test_moves_of_each_step_known_answer(low_first):
    figures = supply_figures.supply_figures(supply_table(low_first=low_first))
    assert named(figures, "line_move_mv") == pytest.approx([5.0, 3.0], abs=0.05)
    moves = named(figures, "iout_move_pct")
    assert len(moves) == 16
    assert moves[2] == pytest.approx(1.0, abs=0.02)
    assert moves[8 + 5] == pytest.approx(2.0, abs=0.02)
    assert max(moves[:2] + moves[3:13] + moves[14:]) < 0.01


def test_moves_are_reported_per_step_in_either_order():
    first = named(supply_figures.supply_figures(supply_table(line_bumps=(2e-3, 7e-3))), "line_move_mv")
    second = named(supply_figures.supply_figures(supply_table(line_bumps=(7e-3, 2e-3))), "line_move_mv")
    assert first == pytest.approx([2.0, 7.0], abs=0.05)
    assert second == pytest.approx([7.0, 2.0], abs=0.05)


def test_step_starts_at_the_start_of_the_edge():
    table = supply_table()
    starts = supply_figures.step_starts(table["time"], table["v(vdda)"])
    assert starts == pytest.approx([4e-6, 8e-6], abs=2 * STEP)


def test_quiet_run_has_no_restart_and_no_drop():
    figures = dict(supply_figures.supply_figures(supply_table())[:2])
    assert figures == {"restarts": 0, "ready_drops": 0}


def test_ref_ok_glitch_counts_as_a_restart():
    figures = dict(supply_figures.supply_figures(supply_table(ref_ok_glitch=True))[:2])
    assert figures == {"restarts": 1, "ready_drops": 0}


def test_ready_drop_is_counted():
    figures = dict(supply_figures.supply_figures(supply_table(ready_glitch=True))[:2])
    assert figures == {"restarts": 0, "ready_drops": 1}


def test_supply_without_a_step_fails():
    table = supply_table()
    table["v(vdda)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(waveforms.MeasureError):
        supply_figures.supply_figures(table)


def test_step_before_ready_fails():
    table = supply_table()
    table["v(ready)"] = np.where(table["time"] >= 5e-6, 1.8, 0.0)
    with pytest.raises(waveforms.MeasureError):
        supply_figures.supply_figures(table)


def test_missing_output_fails(tmp_path):
    table = supply_table()
    del table["i(vcol3)"]
    with pytest.raises(waveforms.MeasureError):
        supply_figures.supply_figures(waveforms.read_table(write(tmp_path / "supply.dat", table)))
