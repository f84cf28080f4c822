import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
import icarus  # noqa: E402
import parameters  # noqa: E402
from waveforms import read_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP_V = 0.36
EDGE_US = 1.0


def quiet_supply():
    values = parameters.read_parameters(os.path.join(CASES, "model_parameters.txt"))
    for name in values:
        if name.endswith("_PCT") or name.endswith("_PCT_PER_V_US"):
            values[name] = 0.0
    values["SUPPLY_V"] = 1.98
    return values


def step(values, folder):
    return parameters.supply_moves(bench.run_model_supply(values, str(folder), 1.98, 1.98))


@pytest.mark.parametrize("gain, tau", [(1.0, 100.0), (2.0, 100.0), (1.0, 400.0)])
def test_slope_term_known_answer(tmp_path, gain, tau):
    values = quiet_supply()
    for point in parameters.SUPPLY_POINTS:
        values[f"REF_SLOPE_{point}_PCT_PER_V_US"] = gain
        values[f"IOUT_SLOPE_{point}_PCT_PER_V_US"] = gain / 2
    values["REF_SLOPE_TAU_NS"] = tau
    values["IOUT_SLOPE_TAU_NS"] = tau
    moves = step(values, tmp_path)
    settled = 1 - math.exp(-EDGE_US * 1e3 / tau)
    assert moves["line_mv"] == pytest.approx(values["VREF_V"] * gain * STEP_V * settled * 10, rel=0.03)
    assert moves["iout_pct"] == pytest.approx(gain / 2 * STEP_V * settled, rel=0.03)


def test_slope_term_moves_the_line_with_the_supply(tmp_path):
    values = quiet_supply()
    for point in parameters.SUPPLY_POINTS:
        values[f"REF_SLOPE_{point}_PCT_PER_V_US"] = 1.0
    step(values, tmp_path)
    table = read_table(str(tmp_path / "model_supply_model.dat"))
    time, line = table["time"], table["v(line4)"]
    before = line[np.argmin(np.abs(time - 3.9e-6))]
    assert line[np.argmin(np.abs(time - 5.0e-6))] < before - 2e-3
    assert line[np.argmin(np.abs(time - 9.0e-6))] > before + 2e-3


def test_dc_terms_known_answer(tmp_path):
    values = quiet_supply()
    values["REF_LOW_PCT"] = -1.0
    values["BUFFER_LOW_PCT"] = -0.25
    values["IOUT_LOW_PCT"] = -0.5
    moves = step(values, tmp_path)
    assert moves["line_mv"] == pytest.approx(values["VREF_V"] * 12.5, rel=0.02)
    assert moves["iout_pct"] == pytest.approx(0.5, rel=0.02)


def release_time(folder, values, detect):
    values = dict(values, DETECT_DELAY_NS=detect)
    path = str(folder / f"wake_{detect:g}.dat")
    icarus.run("wake_tb", values, str(folder), path, [("VDDA_V", 1.98), ("VDDD_V", 1.98)])
    table = read_table(path)
    time = table["time"]
    return time[np.argmax(table["v(xdut.ref_ok)"] > 0.9)], time[np.argmax(table["v(xdut.buf_en)"] > 0.9)]


@pytest.mark.parametrize("detect, periods", [(319.8, 0), (320.2, 1)])
def test_ref_ok_lands_on_its_side_of_the_clock_edge(tmp_path, detect, periods):
    # en at 500.5 ns and a clock edge at 820.5 ns
    values = quiet_supply()
    ref_ok, release = release_time(tmp_path, values, detect)
    assert ref_ok == pytest.approx((500.5 + detect) * 1e-9, abs=1.01e-9)
    _, early = release_time(tmp_path, values, 300.0)
    assert release - early == pytest.approx(periods * 100e-9, abs=1e-9)
