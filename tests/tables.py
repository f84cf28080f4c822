"""Waveform tables with known answers for the tests of the bench figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

TAU = 100e-9
ENABLE = 0.5e-6
STEP = 1e-9


def exponential(time, start, tau, final, initial=0.0):
    shape = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return initial + (final - initial) * shape


def wake_table(current_starts, line_start, ready_time, stop=6e-6):
    time = np.arange(0, stop, STEP)
    table = {
        "time": time,
        "v(en)": np.where(time >= ENABLE, 1.8, 0.0),
        "v(ready)": np.where(time >= ready_time, 1.8, 0.0),
        "v(xdut.ref_ok)": np.where(time >= ENABLE + 0.3e-6, 1.8, 0.0),
        "v(xdut.buf_en)": np.where(time >= ENABLE + 0.6e-6, 1.8, 0.0),
        "v(xdut.xanalog.vref)": np.full_like(time, 1.0),
        "v(line4)": exponential(time, line_start, TAU, 1.0),
        "i(vdda)": np.full_like(time, -150e-6),
        "i(vddd)": np.full_like(time, -1e-6),
    }
    for index, start in enumerate(current_starts):
        table[f"i(vcol{index})"] = -exponential(time, start, TAU, 10e-6)
    return table


def write(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def startup_table(settle_after, dead_after=None):
    """VDDA ramp ending at 2 us, en low 10 to 15 us, vref rising after each event with its own delay."""
    time = np.arange(0, 25e-6, 5e-9)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * 1.8
    enable = np.where((time >= 10e-6) & (time < 15e-6), 0.0, 1.8)
    vref = np.zeros_like(time)
    for start, stop, delay in ((2e-6, 10e-6, settle_after[0]), (15e-6, 25e-6, settle_after[1])):
        span = (time >= start) & (time < stop)
        level = 0.0 if dead_after == start else 1.0
        vref[span] = exponential(time[span], start + delay, TAU, level)
    return {"time": time, "v(vdda)": supply, "v(en)": enable, "v(xdut.xanalog.vref)": vref}


def line_loop_table(sign=1):
    frequency = np.logspace(0, 9, 451)
    gain = two_pole(frequency, 1e4, 100.0, 1e6, sign=sign)
    return {"frequency": frequency, "t_re": gain.real, "t_im": gain.imag}


def supply_table(frequency):
    gain = 1e-4 * (1 + 1j * frequency / 1e4)
    return {"frequency": frequency, "line_re": gain.real, "line_im": gain.imag}


def two_pole(frequency, gain, first, second, sign=1):
    return sign * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
