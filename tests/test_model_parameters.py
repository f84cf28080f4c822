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


def bank_table(ref_delay=20e-9, ref_tau=120e-9, bank_delay=70e-9, bank_tau=110e-9, detect=280e-9):
    time = np.linspace(0, 4e-6, 8001)
    start = 0.2e-6
    table = {"time": time, "v(en)": np.where(time >= start, 1.8, 0.0),
             "v(vref)": rise(time, start, ref_delay, ref_tau, 0.99),
             "v(ref_ok)": np.where(time >= start + detect, 1.8, 0.0),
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
    assert figures["DETECT_DELAY_NS"] == pytest.approx(280, abs=1)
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


def test_bank_parameters_need_ref_ok():
    table = bank_table()
    del table["v(ref_ok)"]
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


@pytest.mark.parametrize("delay", [100e-9, 400e-9])
def test_wake_buffer_delay_known_answer(delay):
    figures = parameters.wake_buffer_delay(wake_line_table(delay=delay), 3.0)
    assert figures["BUFFER_DELAY_NS"] == pytest.approx(delay * 1e9, abs=2)


def test_wake_buffer_delay_counts_from_buf_en_not_en():
    early = parameters.wake_buffer_delay(wake_line_table(enable=1.0e-6), 3.0)
    late = parameters.wake_buffer_delay(wake_line_table(enable=1.5e-6), 3.0)
    assert early["BUFFER_DELAY_NS"] == pytest.approx(late["BUFFER_DELAY_NS"], abs=1)


def test_wake_buffer_delay_of_a_dead_line_fails():
    table = wake_line_table()
    table["v(line4)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        parameters.wake_buffer_delay(table, 3.0)


def psrr_table(line=0.004, changes=(-1e-8,) * 8, start=10.0):
    frequency = np.logspace(np.log10(start), 8, 121)
    table = {"frequency": frequency, "line_re": line / (1 + frequency / 1e5), "line_im": np.zeros_like(frequency)}
    for index, change in enumerate(changes):
        table[f"iout{index}_re"] = change / (1 + frequency / 1e5)
        table[f"iout{index}_im"] = np.zeros_like(frequency)
        table[f"iout{index}_dc"] = np.full_like(frequency, -10e-6)
    return table


def test_supply_parameters_known_answer_and_sign():
    figures = parameters.supply_parameters(psrr_table(line=-0.004, changes=(-2e-8,) * 4 + (-4e-8,) * 4), 0.8)
    assert figures["LINE_PCT_PER_V"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["IOUT_PCT_PER_V"] == pytest.approx(0.3, rel=1e-3)


def test_supply_parameters_output_that_sinks_less():
    figures = parameters.supply_parameters(psrr_table(changes=(3e-8,) * 8), 1.0)
    assert figures["IOUT_PCT_PER_V"] == pytest.approx(-0.3, rel=1e-3)
    assert figures["LINE_PCT_PER_V"] == pytest.approx(0.4, rel=1e-3)


def test_supply_parameters_need_a_low_start():
    with pytest.raises(MeasureError):
        parameters.supply_parameters(psrr_table(start=1e3), 1.0)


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

