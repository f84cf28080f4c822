import math

import numpy as np
import pytest

import waveforms
from tables import ENABLE, exponential, STEP, TAU, wake_table, write


def test_rising_settle_known_answer():
    time = np.arange(0, 2e-6, STEP)
    values = exponential(time, ENABLE, TAU, 1.0)
    settled = waveforms.settle_time(time, values, 1.0, 0.01, ENABLE)
    assert settled == pytest.approx(ENABLE + TAU * math.log(100), rel=2e-3)


def test_falling_settle_known_answer():
    time = np.arange(0, 2e-6, STEP)
    values = exponential(time, ENABLE, TAU, 0.0, initial=1.0)
    settled = waveforms.settle_time(time, values, 0.0, 0.002, ENABLE)
    assert settled == pytest.approx(ENABLE + TAU * math.log(500), rel=2e-3)


def test_rising_crossing_is_the_rising_edge():
    time = np.arange(0, 1e-6, STEP)
    values = np.where((time > 0.2e-6) & (time < 0.6e-6), 1.8, 0.0)
    assert waveforms.rising_crossing(time, values, 0.9) == pytest.approx(0.2e-6, abs=2 * STEP)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wake.dat", wake_table([ENABLE + 0.2e-6] * 8, ENABLE, 3e-6))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveforms.MeasureError):
        waveforms.read_table(path)


def test_final_value_weights_time_not_samples():
    """A 1 ns pulse of 1 mA every 100 ns, sampled 50 times inside each pulse and twice between."""
    time, current = [], []
    for period in range(40):
        start = period * 100e-9
        inside = list(start + np.linspace(0, 1e-9, 50))
        time += inside + [start + 1.001e-9, start + 99.999e-9]
        current += [1e-3] * len(inside) + [0.0, 0.0]
    time, current = np.array(time), np.array(current)
    average = waveforms.final_value(time, current, window=time[-1] - 1e-6)
    assert average == pytest.approx(10e-6, rel=0.05)


def test_final_value_of_a_single_sample_fails():
    with pytest.raises(waveforms.MeasureError):
        waveforms.time_average(np.array([1e-6]), np.array([1.0]))


def test_missing_sleep_table_fails(tmp_path):
    with pytest.raises(waveforms.MeasureError):
        waveforms.read_table(tmp_path / "sleep.dat")
