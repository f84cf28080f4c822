import math

import numpy as np
import pytest

import macro_figures
import monitor_figures
import waveforms

STEP = 10e-9
START_V = 1.98
END_V = 1.2


def ramp_table(line_floor=1.50, current_floor=1.35, late_output=3, trip=1.56):
    time = np.arange(0, 40e-6, STEP)
    supply = START_V + (END_V - START_V) * time / time[-1]
    # each output holds above its floor and falls 10 mV or 1 % per 10 mV of VDDA below it
    line = 1.0 - np.clip(line_floor - supply, 0, None) * 1.0
    table = {"time": time, "v(vdda)": supply, "v(line4)": line,
             "v(ref_ok)": np.where(supply >= trip, 1.8, 0.0)}
    for index in range(8):
        floor = current_floor + (0.05 if index == late_output else 0.0)
        table[f"i(vcol{index})"] = -10e-6 * (1 - np.clip(floor - supply, 0, None) * 1.0)
    return table


def figure(figures, name):
    return dict(figures)[name]


def test_floor_known_answer_line_first():
    figures = monitor_figures.floor_figures(ramp_table())
    assert figure(figures, "floor_v") == pytest.approx(1.498, abs=1e-3)
    assert figure(figures, "trip_v") == pytest.approx(1.56, abs=1e-3)
    assert figure(figures, "floor_margin_v") == pytest.approx(0.062, abs=2e-3)


@pytest.mark.parametrize("late_output", [1, 6])
def test_floor_takes_the_first_output_to_leave_in_either_order(late_output):
    figures = monitor_figures.floor_figures(ramp_table(line_floor=1.3, current_floor=1.5, late_output=late_output))
    # 1 % of 10 uA is left 10 mV below the floor of the highest output, 1.55 V
    assert figure(figures, "floor_v") == pytest.approx(1.54, abs=1e-3)


def test_negative_margin_when_the_trip_sits_below_the_floor():
    figures = monitor_figures.floor_figures(ramp_table(line_floor=1.58, trip=1.53))
    assert figure(figures, "floor_margin_v") == pytest.approx(1.53 - 1.578, abs=2e-3)


def test_band_is_taken_at_1p62_volts_not_at_the_start():
    table = ramp_table(line_floor=1.3)
    table["v(line4)"] = table["v(line4)"] + 0.01 * (table["v(vdda)"] - 1.62)
    figures = monitor_figures.floor_figures(table)
    # 2 mV of line is 0.2 V of VDDA below 1.62 V with a 10 mV/V slope
    assert figure(figures, "floor_v") == pytest.approx(1.42, abs=2e-3)


def test_floor_fails_when_no_output_leaves_its_band():
    with pytest.raises(waveforms.MeasureError):
        monitor_figures.floor_figures(ramp_table(line_floor=1.0, current_floor=1.0))


def test_floor_fails_on_a_rising_supply():
    table = ramp_table()
    table["v(vdda)"] = table["v(vdda)"][::-1]
    with pytest.raises(waveforms.MeasureError):
        monitor_figures.floor_figures(table)


def test_floor_fails_without_a_column():
    table = ramp_table()
    del table["i(vcol5)"]
    with pytest.raises(waveforms.MeasureError):
        monitor_figures.floor_figures(table)


def test_floor_fails_when_ref_ok_starts_low():
    table = ramp_table()
    table["v(ref_ok)"] = np.zeros_like(table["time"])
    with pytest.raises(waveforms.MeasureError):
        monitor_figures.floor_figures(table)


TAU = 200e-9


def two_wakes(first_release, second_release):
    time = np.arange(0, 10e-6, 1e-9)
    enable = ((time >= 0.5e-6) & (time < 4.5e-6)) | (time >= 5.5e-6)
    table = {"time": time, "v(en)": np.where(enable, 1.8, 0.0)}
    release = np.zeros_like(time)
    vref = np.zeros_like(time)
    for start, stop, delay in ((0.5e-6, 4.5e-6, first_release), (5.5e-6, 10e-6, second_release)):
        inside = (time >= start) & (time < stop)
        release[inside & (time >= start + delay)] = 1.8
        vref[inside] = 1.2 * (1 - np.exp(-(time[inside] - start) / TAU))
    table["v(xdut.buf_en)"] = release
    table["v(xdut.xanalog.vref)"] = vref
    return table


@pytest.mark.parametrize("delays", [(0.4e-6, 0.8e-6), (0.8e-6, 0.4e-6)])
def test_vref_short_is_the_worst_wake_in_either_order(delays):
    expected = 1.2e3 * math.exp(-0.4e-6 / TAU)
    assert macro_figures.vref_short_mv(two_wakes(*delays)) == pytest.approx(expected, rel=0.02)


def test_vref_short_fails_without_buf_en():
    table = two_wakes(0.4e-6, 0.8e-6)
    table["v(xdut.buf_en)"] = np.zeros_like(table["time"])
    with pytest.raises(waveforms.MeasureError):
        macro_figures.vref_short_mv(table)
