import numpy as np
import pytest

import bank_figures
import waveforms


@pytest.mark.parametrize("first, expected", [(11.0, 100 * 0.875 / 10.125), (9.0, -100 * 0.875 / 9.875)])
def test_bank_deviation_of_output_zero_in_either_direction(first, expected):
    time = np.arange(0, 4e-6, 2e-9)
    table = {"time": time}
    for index in range(8):
        value = (first if index == 0 else 10.0) * 1e-6
        table[f"i(vcol{index})"] = np.full_like(time, -value)
    currents, deviation = bank_figures.bank_figures(table)
    assert currents[0] == pytest.approx(first)
    assert deviation == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.05e-6, 0.3e-6), (0.3e-6, 0.05e-6)])
def test_power_down_current_in_each_window(low, high):
    time = np.arange(0, 8e-6, 1e-9)
    enable = np.where(time >= 4e-6, 1.98, 0.0)
    table = {"time": time, "v(en)": enable,
             "i(vdda)": -np.where(time >= 4e-6, high, low),
             "i(vddd)": -np.full_like(time, 0.01e-6)}
    (low_analog, low_digital), (high_analog, high_digital) = bank_figures.power_down_currents(table)
    assert low_analog == pytest.approx(low * 1e6, rel=1e-3)
    assert high_analog == pytest.approx(high * 1e6, rel=1e-3)
    assert low_digital == pytest.approx(0.01, rel=1e-6)


def test_power_down_with_no_enable_edge_fails():
    time = np.arange(0, 8e-6, 1e-9)
    table = {"time": time, "v(en)": np.zeros_like(time),
             "i(vdda)": np.zeros_like(time), "i(vddd)": np.zeros_like(time)}
    with pytest.raises(waveforms.MeasureError):
        bank_figures.power_down_currents(table)


def ramp_table(knees, scales=None, vref=0.9, settled=True):
    """Columns held at 0.3 V until 4 us, then ramped to 1.8 V in 20 us.

    Output n sinks half its current at 0.3 V and rises linearly to its full current at knees[n].
    """
    time = np.arange(0, 25e-6, 10e-9)
    voltage = np.clip(0.3 + 1.5 * (time - 4e-6) / 20e-6, 0.3, 1.8)
    scales = scales or [1.0] * len(knees)
    table = {"time": time, "v(col)": voltage, "v(vref)": np.where(time < 0.2e-6, 0.0, vref)}
    for index, (knee, scale) in enumerate(zip(knees, scales)):
        share = np.clip(0.5 + 0.5 * (voltage - 0.3) / (knee - 0.3), 0.5, 1.0)
        current = 10e-6 * scale * share
        if not settled:
            current = current * np.where(time < 3.8e-6, 1.0, 1.05)
        table[f"i(vsense{index})"] = -current
    return table


def knee_band_edge(knee):
    return 0.3 + (knee - 0.3) * (1 - 2 * bank_figures.COMPLIANCE_BAND)


@pytest.mark.parametrize("slow", [2, 6])
def test_compliance_takes_the_slowest_output_in_either_order(slow):
    knees = [0.6] * 8
    knees[slow] = 0.8
    figures = bank_figures.compliance_figures(*bank_figures.column_ramp(ramp_table(knees)))
    assert figures["compliance_v"] == pytest.approx(knee_band_edge(0.8), abs=2e-3)


@pytest.mark.parametrize("high, low", [(1, 5), (5, 1)])
def test_current_range_in_either_order(high, low):
    scales = [1.0] * 8
    scales[high] = 1.2
    scales[low] = 0.8
    figures = bank_figures.compliance_figures(*bank_figures.column_ramp(ramp_table([0.6] * 8, scales)))
    assert figures["iout_max_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["iout_min_ua"] == pytest.approx(4.0, rel=1e-3)


def test_compliance_within_band_over_the_whole_ramp():
    table = ramp_table([0.6] * 8)
    for index in range(8):
        table[f"i(vsense{index})"] = np.full_like(table["time"], -10e-6)
    assert bank_figures.compliance_figures(*bank_figures.column_ramp(table))["compliance_v"] == pytest.approx(0.3)


def test_ramp_with_dead_reference_fails():
    with pytest.raises(waveforms.MeasureError):
        bank_figures.column_ramp(ramp_table([0.6] * 8, vref=0.0))


def test_ramp_before_the_bank_settles_fails():
    with pytest.raises(waveforms.MeasureError):
        bank_figures.column_ramp(ramp_table([0.6] * 8, settled=False))


def test_columns_that_never_ramp_fail():
    table = ramp_table([0.6] * 8)
    table["v(col)"] = np.full_like(table["time"], 1.0)
    with pytest.raises(waveforms.MeasureError):
        bank_figures.column_ramp(table)


def test_ramp_that_stops_short_of_the_reference_voltage_fails():
    table = ramp_table([0.6] * 8)
    table["v(col)"] = np.clip(table["v(col)"], None, 0.9)
    with pytest.raises(waveforms.MeasureError):
        bank_figures.compliance_figures(*bank_figures.column_ramp(table))
