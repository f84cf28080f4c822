import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import parameters  # noqa: E402
from waveforms import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rise(time, start, delay, tau, final):
    elapsed = np.clip(time - start - delay, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def bank_table(ref_delay=20e-9, ref_tau=120e-9, bank_delay=70e-9, bank_tau=110e-9):
    time = np.linspace(0, 4e-6, 8001)
    start = 0.2e-6
    table = {"time": time, "v(en)": np.where(time >= start, 1.8, 0.0),
             "v(vref)": rise(time, start, ref_delay, ref_tau, 0.99),
             "i(vdda)": -58e-6 * np.ones_like(time)}
    for index in range(8):
        table[f"i(vcol{index})"] = -rise(time, start, bank_delay, bank_tau, 10e-6 + 0.1e-6 * index)
    return table


# first-order fits

def test_first_order_known_answer():
    time = np.linspace(0, 4e-6, 40001)
    delay, tau = parameters.first_order(time, rise(time, 0.2e-6, 50e-9, 200e-9, 1.0), 0.2e-6)
    assert delay == pytest.approx(50, abs=1)
    assert tau == pytest.approx(200, rel=0.01)


@pytest.mark.parametrize("band", [0.01, 0.002])
def test_first_order_known_answer_at_either_band(band):
    time = np.linspace(0, 4e-6, 40001)
    delay, tau = parameters.first_order(time, rise(time, 0.2e-6, 50e-9, 200e-9, 1.0), 0.2e-6, band)
    assert delay == pytest.approx(50, abs=1)
    assert tau == pytest.approx(200, rel=0.01)


def test_first_order_rejects_a_dead_trace():
    time = np.linspace(0, 4e-6, 101)
    with pytest.raises(MeasureError):
        parameters.first_order(time, np.zeros_like(time), 0.2e-6)


def test_bank_parameters_known_answer():
    figures = parameters.bank_parameters(bank_table())
    assert figures["REF_TAU_NS"] == pytest.approx(120, rel=0.02)
    assert figures["BANK_TAU_NS"] == pytest.approx(110, rel=0.02)
    assert figures["BANK_DELAY_NS"] == pytest.approx(70, abs=2)
    assert figures["IOUT_UA"] == pytest.approx(10.35, rel=0.001)
    assert figures["BANK_SUPPLY_UA"] == pytest.approx(58, rel=0.001)
    assert figures["VREF_V"] == pytest.approx(0.99, rel=0.001)


def test_bank_parameters_keep_reference_and_bank_apart():
    figures = parameters.bank_parameters(bank_table(ref_tau=60e-9, bank_tau=240e-9))
    assert figures["REF_TAU_NS"] == pytest.approx(60, rel=0.03)
    assert figures["BANK_TAU_NS"] == pytest.approx(240, rel=0.03)


def test_bank_parameters_need_the_outputs():
    table = bank_table()
    del table["i(vcol3)"]
    with pytest.raises(MeasureError):
        parameters.bank_parameters(table)


# buffer wake and slew

def step_table(delay=300e-9, up=3e6, down=2e6):
    time = np.linspace(0, 4.4e-6, 44001)
    enable = 0.1e-6
    line = np.clip((time - enable - delay) * up, 0, 0.9)
    falling = time >= 3e-6
    line = np.where(falling, np.maximum(1.1 - (time - 3e-6) * down, 0.9), line)
    rising = (time >= 1.6e-6) & ~falling
    line = np.where(rising, np.minimum(0.9 + (time - 1.6e-6) * 20e6, 1.1), line)
    source = np.where(rising, 1.1, 0.9)
    return {"time": time, "v(src)": source, "v(line)": line,
            "v(buf_en)": np.where(time >= enable, 1.8, 0.0), "v(vref)": np.ones_like(time)}


def test_buffer_parameters_known_answer():
    figures = parameters.buffer_parameters(step_table())
    assert "BUFFER_DELAY_NS" not in figures
    assert figures["SLEW_UP_V_US"] == pytest.approx(3.0, rel=0.01)
    assert figures["SLEW_DOWN_V_US"] == pytest.approx(2.0, rel=0.01)


def test_buffer_parameters_do_not_swap_the_edges():
    figures = parameters.buffer_parameters(step_table(up=2e6, down=3e6))
    assert figures["SLEW_UP_V_US"] == pytest.approx(2.0, rel=0.01)
    assert figures["SLEW_DOWN_V_US"] == pytest.approx(3.0, rel=0.01)


def test_buffer_parameters_need_both_source_edges():
    table = step_table()
    table["v(src)"] = 0.9 * np.ones_like(table["time"])
    with pytest.raises(MeasureError):
        parameters.buffer_parameters(table)


def wake_line_table(delay=250e-9, slew=3e6, enable=1.2e-6):
    time = np.linspace(0, 3e-6, 30001)
    line = np.clip((time - enable - delay) * slew, 0, 1.0)
    return {"time": time, "v(en)": np.where(time >= 0.5e-6, 1.8, 0.0),
            "v(xdut.buf_en)": np.where(time >= enable, 1.8, 0.0), "v(line4)": line,
            "v(xdut.xanalog.vref)": np.full_like(time, 1.0)}


@pytest.mark.parametrize("delay", [100e-9, 400e-9, -20e-9])
def test_wake_buffer_delay_known_answer_and_sign(delay):
    assert parameters.wake_buffer_delay(wake_line_table(delay=delay), 3.0) == pytest.approx(delay * 1e9, abs=2)


def test_wake_buffer_delay_counts_from_buf_en_not_en():
    early = parameters.wake_buffer_delay(wake_line_table(enable=1.0e-6), 3.0)
    late = parameters.wake_buffer_delay(wake_line_table(enable=1.5e-6), 3.0)
    assert early == pytest.approx(late, abs=1)


def test_wake_buffer_delay_of_a_dead_line_fails():
    table = wake_line_table()
    table["v(line4)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        parameters.wake_buffer_delay(table, 3.0)


def detect_table(enable=0.5e-6, detect=320e-9):
    time = np.linspace(0, 3e-6, 30001)
    return {"time": time, "v(en)": np.where(time >= enable, 1.62, 0.0),
            "v(xdut.ref_ok)": np.where(time >= enable + detect, 1.62, 0.0)}


@pytest.mark.parametrize("detect", [160e-9, 320e-9])
def test_wake_detect_delay_known_answer(detect):
    figures = parameters.wake_detect_delay(detect_table(detect=detect))
    assert figures["DETECT_DELAY_NS"] == pytest.approx(detect * 1e9, abs=0.2)


def test_wake_detect_delay_counts_from_en():
    figures = parameters.wake_detect_delay(detect_table(enable=1.0e-6, detect=300e-9))
    assert figures["DETECT_DELAY_NS"] == pytest.approx(300, abs=0.2)


def test_wake_detect_delay_needs_ref_ok():
    table = detect_table()
    table["v(xdut.ref_ok)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        parameters.wake_detect_delay(table)


# supply terms

def high_pass(frequency, dc, gain, tau):
    s = 2j * np.pi * frequency
    return dc + gain * s / (1 + s * tau)


@pytest.mark.parametrize("dc, gain, tau", [(0.004, 1.4e-8, 170e-9), (0.004, 2.8e-8, 85e-9),
                                           (-0.002, -0.9e-8, 340e-9)])
def test_high_pass_fit_known_answer(dc, gain, tau):
    frequency = np.logspace(1, 8, 141)
    found = parameters.high_pass_fit(frequency, high_pass(frequency, dc, gain, tau))
    assert found[0] == pytest.approx(dc, rel=1e-3)
    assert found[1] == pytest.approx(gain, rel=0.01)
    assert found[2] == pytest.approx(tau, rel=0.01)


def test_high_pass_fit_ignores_poles_above_its_band():
    frequency = np.logspace(1, 8, 141)
    response = high_pass(frequency, 0.004, 1.4e-8, 170e-9) / (1 + 2j * np.pi * frequency * 5e-9)
    _, gain, tau = parameters.high_pass_fit(frequency, response)
    assert gain == pytest.approx(1.4e-8, rel=0.03)
    assert tau == pytest.approx(170e-9, rel=0.05)


def test_high_pass_fit_needs_a_low_start():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError):
        parameters.high_pass_fit(frequency, high_pass(frequency, 0.004, 1.4e-8, 170e-9))


def test_high_pass_fit_rejects_a_flat_response():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(MeasureError):
        parameters.high_pass_fit(frequency, np.full(frequency.shape, 0.004 + 0j))


def test_high_pass_fit_rejects_a_response_of_another_shape():
    frequency = np.logspace(1, 8, 141)
    s = 2j * np.pi * frequency
    resonant = 0.004 + 1e-8 * s / (1 + 0.05 * s / 2e6 + (s / 2e6) ** 2)
    with pytest.raises(MeasureError):
        parameters.high_pass_fit(frequency, resonant)


def model_psrr_table(vref, line, iout, ref_gain=1.4e-8, iout_gain=0.9e-8, ref_tau=170e-9, iout_tau=85e-9):
    frequency = np.logspace(1, 8, 141)
    vref_response = vref * high_pass(frequency, 0.003, ref_gain, ref_tau)
    iout_response = iout * high_pass(frequency, 0.001, iout_gain, iout_tau)
    flat = np.ones_like(frequency)
    return {"frequency": frequency, "vref_re": vref_response.real, "vref_im": vref_response.imag,
            "line_re": vref_response.real, "line_im": vref_response.imag,
            "iout_re": iout_response.real, "iout_im": iout_response.imag,
            "iout_dc": iout * flat, "vref_dc_v": vref * flat, "line_dc_v": line * flat}


def three_supplies(order=(1.62, 1.8, 1.98)):
    rows = {1.62: (1.197, 1.198, -109.0e-6, 2.0e-8), 1.8: (1.200, 1.2015, -110.0e-6, 1.5e-8),
            1.98: (1.2012, 1.2029, -110.2e-6, 1.4e-8)}
    return {supply: model_psrr_table(*rows[supply][:3], ref_gain=rows[supply][3]) for supply in order}


@pytest.mark.parametrize("order", [(1.62, 1.8, 1.98), (1.98, 1.62, 1.8)])
def test_supply_parameters_known_answer(order):
    values = parameters.supply_parameters(three_supplies(order))
    assert values["SUPPLY_LOW_V"] == 1.62 and values["SUPPLY_MID_V"] == 1.8 and values["SUPPLY_HIGH_V"] == 1.98
    assert values["REF_LOW_PCT"] == pytest.approx(-0.25, rel=1e-3)
    assert values["REF_HIGH_PCT"] == pytest.approx(0.1, rel=1e-3)
    assert values["BUFFER_LOW_PCT"] == pytest.approx(100 * -0.0005 / 1.2, rel=1e-3)
    assert values["BUFFER_HIGH_PCT"] == pytest.approx(100 * 0.0002 / 1.2, rel=1e-2)
    assert values["IOUT_LOW_PCT"] == pytest.approx(-100 / 110, rel=1e-3)
    assert values["IOUT_HIGH_PCT"] == pytest.approx(0.2 / 1.1, rel=1e-3)
    assert values["REF_SLOPE_LOW_PCT_PER_V_US"] == pytest.approx(2.0, rel=0.01)
    assert values["REF_SLOPE_MID_PCT_PER_V_US"] == pytest.approx(1.5, rel=0.01)
    assert values["REF_SLOPE_HIGH_PCT_PER_V_US"] == pytest.approx(1.4, rel=0.01)
    assert values["IOUT_SLOPE_MID_PCT_PER_V_US"] == pytest.approx(0.9, rel=0.01)
    assert values["REF_SLOPE_TAU_NS"] == pytest.approx(170, rel=0.01)
    assert values["IOUT_SLOPE_TAU_NS"] == pytest.approx(85, rel=0.01)


def test_supply_parameters_need_three_supplies():
    tables = three_supplies()
    del tables[1.8]
    with pytest.raises(MeasureError):
        parameters.supply_parameters(tables)


def test_supply_parameters_need_a_running_reference():
    tables = three_supplies()
    tables[1.62]["vref_dc_v"] = np.zeros_like(tables[1.62]["frequency"])
    with pytest.raises(MeasureError):
        parameters.supply_parameters(tables)


def supply_run(first_line=8e-3, second_line=6e-3, first_iout=0.4, second_iout=0.3, start=1.98, end=1.62):
    time = np.arange(0, 12.1e-6, 2e-9)
    vdda = np.interp(time, [0, 4e-6, 5e-6, 8e-6, 9e-6, 12.1e-6], [start, start, end, end, start, start])

    def bumps(first, second):
        shape = np.zeros_like(time)
        for at, size in ((4e-6, first), (8e-6, second)):
            after = time >= at
            shape[after] += size * np.exp(-((time[after] - at - 1e-6) / 0.3e-6) ** 2)
        return shape

    table = {"time": time, "v(vdda)": vdda, "v(buf_en)": np.where(time >= 1.5e-6, 1.8, 0.0),
             "v(line4)": 1.2 - bumps(first_line, second_line)}
    current = 10e-6 * (1 - 0.01 * bumps(first_iout, second_iout))
    for index in range(8):
        table[f"i(vcol{index})"] = -current * (1 + 0.01 * index)
    return table


@pytest.mark.parametrize("first, second", [(8e-3, 6e-3), (6e-3, 8e-3)])
def test_supply_moves_take_the_larger_step(first, second):
    moves = parameters.supply_moves(supply_run(first_line=first, second_line=second))
    assert moves["line_mv"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_supply_moves_of_the_outputs(first, second):
    moves = parameters.supply_moves(supply_run(first_iout=first, second_iout=second))
    assert moves["iout_pct"] == pytest.approx(0.4, rel=1e-3)


def test_supply_moves_step_up_from_the_low_end():
    moves = parameters.supply_moves(supply_run(start=1.62, end=1.98))
    assert moves["line_mv"] == pytest.approx(8.0, rel=1e-3)


def test_supply_moves_need_the_buffer_enabled():
    table = supply_run()
    table["v(buf_en)"] = np.where(table["time"] >= 4.5e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        parameters.supply_moves(table)


def test_supply_moves_need_a_step():
    table = supply_run()
    table["v(vdda)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError):
        parameters.supply_moves(table)


# monitor log and power-down

def test_monitor_parameters_read_the_log():
    log = "Doing analysis\ntrip_v              =  1.515992e+00\nrelease_v = 1.547392e+00\nresponse_ns = 12.5\n"
    figures = parameters.monitor_parameters(log)
    assert figures == {"TRIP_V": pytest.approx(1.515992), "RELEASE_V": pytest.approx(1.547392),
                       "MONITOR_DELAY_NS": pytest.approx(12.5)}


@pytest.mark.parametrize("log", ["trip_v = 1.5\n", "trip_v = 1.5\nrelease_v = failed\n",
                                 "trip_v = 1.5\nrelease_v = 1.4\nresponse_ns = 10\n",
                                 "trip_v = 1.5\ntrip_v = 1.5\nrelease_v = 1.6\nresponse_ns = 10\n",
                                 "trip_v = 1.5\nrelease_v = 1.6\n", "trip_v = 1.5\nrelease_v = 1.6\nresponse_ns = -3\n"])
def test_monitor_parameters_reject_bad_logs(log):
    with pytest.raises(MeasureError):
        parameters.monitor_parameters(log)


@pytest.mark.parametrize("order", [[(0.05, 0.01), (0.02, 0.003)], [(0.02, 0.003), (0.05, 0.01)]])
def test_power_down_takes_the_worst_window(monkeypatch, order):
    monkeypatch.setattr(parameters, "power_down_currents", lambda table: order)
    assert parameters.power_down_parameters({})["IPD_UA"] == pytest.approx(0.06)


# agreement and parameter files

@pytest.mark.parametrize("model, transistors, error", [(1.6, 1.5, 6.6667), (1.4, 1.5, 6.6667), (3.0, 1.5, 100.0)])
def test_wake_error_known_answers(model, transistors, error):
    assert parameters.wake_error_pct(model, transistors) == pytest.approx(error, rel=1e-4)


def test_wake_error_is_relative_to_the_transistors():
    assert parameters.wake_error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert parameters.wake_error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_wake_error_rejects_a_missing_wake():
    with pytest.raises(MeasureError):
        parameters.wake_error_pct(1.5, 0.0)


@pytest.mark.parametrize("model, transistors, error", [(7.0, 8.0, 12.5), (8.0, 7.0, 14.2857), (16.0, 8.0, 100.0)])
def test_relative_error_known_answers(model, transistors, error):
    assert parameters.relative_error_pct(model, transistors) == pytest.approx(error, rel=1e-4)


def test_relative_error_rejects_a_missing_move():
    with pytest.raises(MeasureError):
        parameters.relative_error_pct(7.0, 0.0)


def test_defparams_need_every_parameter():
    values = {name: 1.0 for name in parameters.NAMES}
    text = parameters.defparams(values, "wake_tb.dut")
    assert text.count("defparam wake_tb.dut.") == len(parameters.NAMES)
    del values["IQ_UA"]
    with pytest.raises(MeasureError):
        parameters.defparams(values, "wake_tb.dut")


def test_read_parameters_known_answer():
    values = parameters.read_parameters(os.path.join(CASES, "model_parameters.txt"))
    assert values["SLEW_UP_V_US"] == pytest.approx(3.42)
    assert values["IPD_UA"] == pytest.approx(0.0017)
    assert len(values) == len(parameters.NAMES)


def test_read_parameters_rejects_garbled_files(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("SLEW_UP_V_US three\n")
    with pytest.raises(MeasureError):
        parameters.read_parameters(str(path))
    path.write_text("NO_SUCH_NAME 1.0\n")
    with pytest.raises(MeasureError):
        parameters.read_parameters(str(path))
    with pytest.raises(MeasureError):
        parameters.read_parameters(str(tmp_path / "missing.txt"))

