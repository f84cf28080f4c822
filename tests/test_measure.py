import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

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


def test_rising_settle_known_answer():
    time = np.arange(0, 2e-6, STEP)
    values = exponential(time, ENABLE, TAU, 1.0)
    settled = measure.settle_time(time, values, 1.0, 0.01, ENABLE)
    assert settled == pytest.approx(ENABLE + TAU * math.log(100), rel=2e-3)


def test_falling_settle_known_answer():
    time = np.arange(0, 2e-6, STEP)
    values = exponential(time, ENABLE, TAU, 0.0, initial=1.0)
    settled = measure.settle_time(time, values, 0.0, 0.002, ENABLE)
    assert settled == pytest.approx(ENABLE + TAU * math.log(500), rel=2e-3)


def test_rising_crossing_is_the_rising_edge():
    time = np.arange(0, 1e-6, STEP)
    values = np.where((time > 0.2e-6) & (time < 0.6e-6), 1.8, 0.0)
    assert measure.rising_crossing(time, values, 0.9) == pytest.approx(0.2e-6, abs=2 * STEP)


@pytest.mark.parametrize("slow", [2, 6])
def test_wake_takes_the_slowest_output_in_either_order(slow):
    starts = [ENABLE + 0.2e-6] * 8
    starts[slow] = ENABLE + 1.0e-6
    figures = measure.wake_figures(wake_table(starts, ENABLE + 0.3e-6, 3e-6))[0]
    expected = 1.0 + TAU * math.log(100) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_wake_waits_for_a_slow_line():
    figures = measure.wake_figures(wake_table([ENABLE + 0.2e-6] * 8, ENABLE + 1.5e-6, 4e-6))[0]
    expected = 1.5 + TAU * math.log(1.0 / measure.LINE_BAND_V) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_wake_waits_for_slow_outputs_behind_a_fast_line():
    figures = measure.wake_figures(wake_table([ENABLE + 0.4e-6] * 8, ENABLE + 0.1e-6, 4e-6))[0]
    expected = 0.4 + TAU * math.log(100) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_ready_margin_sign():
    starts = [ENABLE + 0.2e-6] * 8
    late = measure.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3.0e-6))[0]
    early = measure.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 0.8e-6))[0]
    assert late["ready_margin_us"] > 1.5
    assert early["ready_margin_us"] < -0.3


def test_supply_current_and_line_figures():
    starts = [ENABLE + 0.2e-6] * 8
    figures = measure.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3e-6))[0]
    assert figures["iq_ua"] == pytest.approx(151.0, rel=1e-6)
    assert figures["vline_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["line_err_mv"] < 0.01


def test_dead_line_fails():
    starts = [ENABLE + 0.2e-6] * 8
    table = wake_table(starts, ENABLE, 3e-6)
    table["v(line4)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(table)


def test_line_short_of_vref_fails():
    starts = [ENABLE + 0.2e-6] * 8
    table = wake_table(starts, ENABLE, 3e-6)
    table["v(line4)"] = 0.8 * table["v(line4)"]
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(table)


def test_output_already_on_before_enable_fails():
    starts = [ENABLE + 0.2e-6] * 8
    starts[4] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3e-6))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, measure.__file__, "wake", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wake.dat", wake_table([ENABLE + 0.2e-6] * 8, ENABLE, 3e-6))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    table = wake_table([ENABLE + 0.2e-6] * 8, ENABLE, 3e-6)
    del table["i(vcol7)"]
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(measure.read_table(write(tmp_path / "wake.dat", table)))


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "wake.dat", wake_table([ENABLE + 0.2e-6] * 8, ENABLE + 0.2e-6, 3e-6))
    result = subprocess.run([sys.executable, measure.__file__, "wake", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "wake_us = " in result.stdout and "ready_margin_us = " in result.stdout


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


@pytest.mark.parametrize("delays", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_startup_times_in_either_order(delays):
    times = measure.startup_times(startup_table(delays))
    ramp_event, enable_event = 1.99e-6, 14.9975e-6
    expected = [(2e-6 + delays[0] - ramp_event + TAU * math.log(100)) * 1e6,
                (15e-6 + delays[1] - enable_event + TAU * math.log(100)) * 1e6]
    assert len(times) == 2
    assert times == pytest.approx(expected, rel=5e-3)


def test_startup_ramp_edge_is_the_end_of_the_ramp():
    times = measure.startup_times(startup_table((0.0, 0.0)))
    assert times[0] == pytest.approx(0.01 + TAU * math.log(100) * 1e6, rel=5e-3)


def test_dead_reference_fails():
    with pytest.raises(measure.MeasureError):
        measure.startup_times(startup_table((0.3e-6, 0.3e-6), dead_after=15e-6))


def test_startup_command_rejects_unknown_bench(tmp_path):
    write(tmp_path / "startup.dat", startup_table((0.3e-6, 0.3e-6)))
    result = subprocess.run([sys.executable, measure.__file__, "nokit", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def step_table(rise_tau, fall_tau, follow=1.0):
    time = np.arange(0, 3e-6, 0.5e-9)
    source = np.where((time >= 0.2e-6) & (time < 1.6e-6), 1.1, 0.9)
    line = 0.9 + 0.2 * follow * (exponential(time, 0.2e-6, rise_tau, 1.0)
                                 - exponential(time, 1.6e-6, fall_tau, 1.0))
    return {"time": time, "v(src)": source, "v(line)": line, "v(vref)": np.full_like(time, 1.0)}


@pytest.mark.parametrize("taus", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_step_settling_of_each_edge(taus):
    times = measure.step_settle_times(step_table(*taus))
    expected = [tau * math.log(0.2 / measure.STEP_BAND_V) * 1e6 for tau in taus]
    assert times == pytest.approx(expected, rel=5e-3)


def test_step_line_that_does_not_follow_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_settle_times(step_table(50e-9, 50e-9, follow=0.5))


def test_step_line_still_moving_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_settle_times(step_table(50e-9, 600e-9))


@pytest.mark.parametrize("worst_at_start", [True, False])
def test_follow_error_takes_the_largest_in_either_order(worst_at_start):
    source = np.linspace(0.8, 1.25, 91)
    offset = np.linspace(1.5e-3, 0.2e-3, 91) if worst_at_start else np.linspace(-0.2e-3, -1.5e-3, 91)
    table = {"v(src)": source, "v(line)": source + offset, "v(vref)": np.full_like(source, 1.0)}
    assert measure.follow_error_mv(table) == pytest.approx(1.5, rel=1e-6)


def test_follow_with_dead_reference_fails():
    source = np.linspace(0.8, 1.25, 91)
    with pytest.raises(measure.MeasureError):
        measure.follow_error_mv({"v(src)": source, "v(line)": source, "v(vref)": np.zeros_like(source)})


@pytest.mark.parametrize("first, expected", [(11.0, 100 * 0.875 / 10.125), (9.0, -100 * 0.875 / 9.875)])
def test_bank_deviation_of_output_zero_in_either_direction(first, expected):
    time = np.arange(0, 4e-6, 2e-9)
    table = {"time": time}
    for index in range(8):
        value = (first if index == 0 else 10.0) * 1e-6
        table[f"i(vcol{index})"] = np.full_like(time, -value)
    currents, deviation = measure.bank_figures(table)
    assert currents[0] == pytest.approx(first)
    assert deviation == pytest.approx(expected, rel=1e-6)


def two_pole(frequency, gain, first, second, sign=1):
    return sign * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_loop_margins_known_answer():
    frequency = np.logspace(0, 9, 451)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    crossover, margin = measure.loop_margins(frequency, gain)
    first, second = 1e3 ** 2, 2e6 ** 2
    linear = 1 / first + 1 / second
    exact = math.sqrt((-linear + math.sqrt(linear ** 2 + 4 * (1e6 - 1) / (first * second)))
                      * first * second / 2)
    assert crossover == pytest.approx(exact / 1e6, rel=1e-2)
    expected = 180 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 2e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_figures_sign_and_loads():
    frequency = np.logspace(0, 9, 451)
    loaded = two_pole(frequency, 1000.0, 1e3, 2e6)
    unloaded = two_pole(frequency, 1000.0, 1e3, 20e6)
    table = {"frequency": frequency, "t_loaded_re": loaded.real, "t_loaded_im": loaded.imag,
             "t_unloaded_re": unloaded.real, "t_unloaded_im": unloaded.imag}
    figures = measure.loop_figures(table)
    assert figures["loop_sign"] == 1
    assert figures["dc_loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["phase_lf_deg"] == pytest.approx(-math.degrees(math.atan(10 / 1e3)), abs=0.05)
    assert figures["pm_unloaded_deg"] > figures["pm_loaded_deg"] + 20
    inverted = two_pole(frequency, 1000.0, 1e3, 2e6, sign=-1)
    table.update({"t_loaded_re": inverted.real, "t_loaded_im": inverted.imag})
    assert measure.loop_figures(table)["loop_sign"] == -1


def test_loop_without_crossover_fails():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, np.full(frequency.shape, 10 + 0j))


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_of_a_second_order_step(damping):
    time = np.arange(0, 2e-6, 0.1e-9)
    natural = 2 * math.pi * 5e6
    damped = natural * math.sqrt(1 - damping ** 2)
    after = np.clip(time - 1e-6, 0, None)
    response = 1 - np.exp(-damping * natural * after) * (np.cos(damped * after)
                                                          + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    step = np.where(time >= 1e-6, 10e-3, 0.0)
    output = 1.0 + 10e-3 * np.where(time >= 1e-6, response, 0.0)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measure.overshoot_pct(time, step, output) == pytest.approx(expected, rel=1e-2)


def test_overshoot_of_an_output_that_did_not_step_fails():
    time = np.arange(0, 2e-6, 0.1e-9)
    step = np.where(time >= 1e-6, 10e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, step, np.full_like(time, 1.0))


@pytest.mark.parametrize("low, high", [(0.05e-6, 0.3e-6), (0.3e-6, 0.05e-6)])
def test_power_down_current_in_each_window(low, high):
    time = np.arange(0, 8e-6, 1e-9)
    enable = np.where(time >= 4e-6, 1.98, 0.0)
    table = {"time": time, "v(en)": enable,
             "i(vdda)": -np.where(time >= 4e-6, high, low),
             "i(vddd)": -np.full_like(time, 0.01e-6)}
    (low_analog, low_digital), (high_analog, high_digital) = measure.power_down_currents(table)
    assert low_analog == pytest.approx(low * 1e6, rel=1e-3)
    assert high_analog == pytest.approx(high * 1e6, rel=1e-3)
    assert low_digital == pytest.approx(0.01, rel=1e-6)


def test_power_down_with_no_enable_edge_fails():
    time = np.arange(0, 8e-6, 1e-9)
    table = {"time": time, "v(en)": np.zeros_like(time),
             "i(vdda)": np.zeros_like(time), "i(vddd)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        measure.power_down_currents(table)


def two_wake_table(line_starts, ref_ok_pulses=1, release=True):
    """Wakes at 0.5 us and 5.5 us, en low in between, each with its own line delay."""
    time = np.arange(0, 10e-6, STEP)
    enables = (0.5e-6, 5.5e-6)
    en = np.where(((time >= 0.5e-6) & (time < 4.5e-6)) | (time >= 5.5e-6), 1.8, 0.0)
    table = {"time": time, "v(en)": en, "v(xdut.xanalog.vref)": np.full_like(time, 1.0),
             "i(vdda)": np.full_like(time, -150e-6), "i(vddd)": np.full_like(time, -1e-6)}
    line = np.zeros_like(time)
    ready = np.zeros_like(time)
    ref_ok = np.zeros_like(time)
    buf_en = np.zeros_like(time)
    currents = np.zeros_like(time)
    for start, stop, delay in zip(enables, (4.5e-6, 10e-6), line_starts):
        span = (time >= start) & (time < stop)
        line[span] = exponential(time[span], start + delay, TAU, 1.0)
        currents[span] = exponential(time[span], start + 0.2e-6, TAU, 10e-6)
        ready[span] = np.where(time[span] >= start + 2.5e-6, 1.8, 0.0)
        buf_en[span] = np.where(release & (time[span] >= start + 0.6e-6), 1.8, 0.0)
        for pulse in range(ref_ok_pulses):
            rise = start + 0.2e-6 + pulse * 40e-9
            ref_ok[(time >= rise) & (time < rise + 20e-9)] = 1.8
        ref_ok[span & (time >= start + 0.2e-6 + ref_ok_pulses * 40e-9)] = 1.8
        ref_ok[span & (time >= start + 0.2e-6 + (ref_ok_pulses - 1) * 40e-9)] = 1.8
    table.update({"v(line4)": line, "v(ready)": ready, "v(xdut.ref_ok)": ref_ok, "v(xdut.buf_en)": buf_en})
    for index in range(8):
        table[f"i(vcol{index})"] = -currents
    return table


@pytest.mark.parametrize("slow", [0, 1])
def test_each_wake_is_measured_in_either_order(slow):
    delays = [0.2e-6, 0.2e-6]
    delays[slow] = 1.0e-6
    figures = measure.wake_figures(two_wake_table(delays))
    assert len(figures) == 2
    expected = [(delay + TAU * math.log(1.0 / measure.LINE_BAND_V)) * 1e6 for delay in delays]
    assert [wake["wake_us"] for wake in figures] == pytest.approx(expected, rel=3e-3)
    assert [wake["en_to_ready_us"] for wake in figures] == pytest.approx([2.5, 2.5], abs=2e-3)


def test_control_edges_are_counted():
    figures = measure.wake_figures(two_wake_table([0.2e-6, 0.2e-6], ref_ok_pulses=3))
    assert [wake["ref_ok_rises"] for wake in figures] == [3, 3]
    assert [wake["release_rises"] for wake in figures] == [1, 1]


def test_wake_with_no_ref_ok_fails():
    table = two_wake_table([0.2e-6, 0.2e-6])
    table["v(xdut.ref_ok)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(table)


def test_wake_with_no_release_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(two_wake_table([0.2e-6, 0.2e-6], release=False))


def test_excursion_of_a_plain_approach_is_zero():
    time = np.arange(0, 2e-6, STEP)
    assert measure.excursion_pct(exponential(time, 0.1e-6, TAU, 1.0), 1.0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("dip", [0.07, 0.03])
def test_excursion_of_a_dip_after_the_approach(dip):
    time = np.arange(0, 3e-6, STEP)
    line = np.interp(time, [0, 0.5e-6, 0.6e-6, 0.9e-6, 1.5e-6], [0, 0.97, 0.97, 0.97 - dip, 1.0])
    assert measure.excursion_pct(line, 1.0) == pytest.approx(100 * dip, rel=1e-3)


def test_excursion_counts_an_overshoot_through_vref():
    time = np.arange(0, 3e-6, STEP)
    line = np.interp(time, [0, 0.5e-6, 0.8e-6, 1.5e-6], [0, 1.015, 1.015, 1.0])
    assert measure.excursion_pct(line, 1.0) == pytest.approx(1.5, abs=0.1)


def test_excursion_of_a_line_that_never_arrives_fails():
    time = np.arange(0, 2e-6, STEP)
    with pytest.raises(measure.MeasureError):
        measure.excursion_pct(exponential(time, 0.1e-6, TAU, 0.9), 1.0)


def modes_table(stale_ready_ns=(0.0, 0.0), back_after_us=(0.5, 1.0)):
    """A first wake, then an en glitch at 4 us and a VDDA dip at 9 us to 10 us.

    After each event the outputs go dead and come back `back_after_us` after its end, and ready
    stays high for `stale_ready_ns` after the outputs die before falling, then rises with them.
    """
    time = np.arange(0, 15e-6, STEP)
    en = np.where((time >= 0.2e-6) & ~((time >= 4e-6) & (time < 4.05e-6)), 1.8, 0.0)
    supply = np.where((time >= 9e-6) & (time < 10e-6), 1.0, 1.8)
    alive = np.where(time >= 0.5e-6, 1.0, 0.0)
    ready = np.where(time >= 2e-6, 1.8, 0.0)
    for (start, end), stale, back in zip(((4e-6, 4.05e-6), (9e-6, 10e-6)), stale_ready_ns, back_after_us):
        dead = (time >= start) & (time < end + back * 1e-6)
        alive[dead] = 0.0
        ready[(time >= start + stale * 1e-9) & (time < end + back * 1e-6 + 0.1e-6)] = 0.0
    table = {"time": time, "v(en)": en, "v(pd)": np.zeros_like(time), "v(vdda)": supply,
             "v(ready)": ready, "v(line4)": alive, "v(xdut.xanalog.vref)": np.full_like(time, 1.0)}
    for index in range(8):
        table[f"i(vcol{index})"] = -10e-6 * alive
    return table


@pytest.mark.parametrize("stale", [(150.0, 0.0), (0.0, 150.0)])
def test_ready_invalid_time_of_each_event_in_either_order(stale):
    figures = measure.mode_figures(modes_table(stale_ready_ns=stale))
    assert len(figures) == 2
    assert [event["ready_invalid_ns"] for event in figures] == pytest.approx(list(stale), abs=2.0)


@pytest.mark.parametrize("backs", [(0.5, 1.5), (1.5, 0.5)])
def test_recovery_of_each_event_in_either_order(backs):
    figures = measure.mode_figures(modes_table(back_after_us=backs))
    assert [event["recovery_us"] for event in figures] == pytest.approx([b + 0.1 for b in backs], abs=5e-3)


def test_outputs_that_never_return_fail():
    table = modes_table()
    table["v(line4)"][table["time"] >= 9e-6] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.mode_figures(table)


def test_ready_that_never_returns_fails():
    table = modes_table()
    table["v(ready)"][table["time"] >= 9e-6] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.mode_figures(table)


def test_run_with_no_mode_change_fails():
    table = modes_table()
    table["v(en)"] = np.where(table["time"] >= 0.2e-6, 1.8, 0.0)
    table["v(vdda)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.mode_figures(table)


def test_final_value_weights_time_not_samples():
    """A 1 ns pulse of 1 mA every 100 ns, sampled 50 times inside each pulse and twice between."""
    time, current = [], []
    for period in range(40):
        start = period * 100e-9
        inside = list(start + np.linspace(0, 1e-9, 50))
        time += inside + [start + 1.001e-9, start + 99.999e-9]
        current += [1e-3] * len(inside) + [0.0, 0.0]
    time, current = np.array(time), np.array(current)
    average = measure.final_value(time, current, window=time[-1] - 1e-6)
    assert average == pytest.approx(10e-6, rel=0.05)


def test_final_value_of_a_single_sample_fails():
    with pytest.raises(measure.MeasureError):
        measure.time_average(np.array([1e-6]), np.array([1.0]))


def line_loop_table(sign=1):
    frequency = np.logspace(0, 9, 451)
    gain = two_pole(frequency, 1e4, 100.0, 1e6, sign=sign)
    return {"frequency": frequency, "t_re": gain.real, "t_im": gain.imag}


def test_line_loop_margin_known_answer():
    # crossover near 0.786 MHz, where the second pole costs atan(0.786)
    figures = measure.line_loop_figures(line_loop_table())
    crossover = math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=1e-2)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover)), abs=0.3)


def test_line_loop_with_inverted_feedback_fails():
    with pytest.raises(measure.MeasureError):
        measure.line_loop_figures(line_loop_table(sign=-1))


def test_line_loop_command_without_its_file_fails(tmp_path):
    write(tmp_path / "loop_ac.dat", line_loop_table())
    result = subprocess.run([sys.executable, measure.__file__, "loop_line", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def supply_table(frequency):
    gain = 1e-4 * (1 + 1j * frequency / 1e4)
    return {"frequency": frequency, "line_re": gain.real, "line_im": gain.imag}


def test_rejection_known_answer_and_sign():
    frequency, rejection = measure.rejection_curve(supply_table(np.logspace(1, 8, 141)))
    low = measure.log_interpolate(frequency, rejection, 1e3)
    high = measure.log_interpolate(frequency, rejection, 1e6)
    assert low == pytest.approx(80 - 10 * math.log10(1.01), abs=0.05)
    assert high == pytest.approx(40 - 10 * math.log10(1.0001), abs=0.05)


def test_rejection_outside_the_sweep_fails():
    frequency, rejection = measure.rejection_curve(supply_table(np.logspace(4, 8, 81)))
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate(frequency, rejection, 1e3)


def test_rejection_command_prints_both_frequencies(tmp_path):
    write(tmp_path / "psrr.dat", supply_table(np.logspace(1, 8, 141)))
    result = subprocess.run([sys.executable, measure.__file__, "psrr", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["psrr_1khz_db"]) == pytest.approx(80, abs=0.1)
    assert float(lines["psrr_1mhz_db"]) == pytest.approx(40, abs=0.1)


def test_white_noise_known_answer():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e7 - 1e3), rel=1e-6)
    assert measure.noise_density_at(frequency, density, 1e5) == pytest.approx(10e-9, rel=1e-9)


def test_flicker_noise_known_answer():
    frequency = np.logspace(3, 7, 81)
    density = 100e-9 * np.sqrt(1e3 / frequency)
    assert measure.noise_density_at(frequency, density, 1e3) == pytest.approx(100e-9, rel=1e-6)
    assert measure.noise_density_at(frequency, density, 1e5) == pytest.approx(10e-9, rel=1e-6)
    expected = math.sqrt(100e-9 ** 2 * 1e3 * math.log(1e4))
    assert measure.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("bad", [0.0, -1e-9])
def test_noise_density_not_positive_fails(bad):
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 10e-9)
    density[40] = bad
    with pytest.raises(measure.MeasureError):
        measure.noise_spectrum({"frequency": frequency, "onoise_spectrum": density})


def test_noise_spectrum_garbled_file_fails(tmp_path):
    path = tmp_path / "line_noise.dat"
    path.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4 nan\n1e5 1e-8\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_spectrum(measure.read_table(path))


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
    return 0.3 + (knee - 0.3) * (1 - 2 * measure.COMPLIANCE_BAND)


@pytest.mark.parametrize("slow", [2, 6])
def test_compliance_takes_the_slowest_output_in_either_order(slow):
    knees = [0.6] * 8
    knees[slow] = 0.8
    figures = measure.compliance_figures(*measure.column_ramp(ramp_table(knees)))
    assert figures["compliance_v"] == pytest.approx(knee_band_edge(0.8), abs=2e-3)


@pytest.mark.parametrize("high, low", [(1, 5), (5, 1)])
def test_current_range_in_either_order(high, low):
    scales = [1.0] * 8
    scales[high] = 1.2
    scales[low] = 0.8
    figures = measure.compliance_figures(*measure.column_ramp(ramp_table([0.6] * 8, scales)))
    assert figures["iout_max_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["iout_min_ua"] == pytest.approx(4.0, rel=1e-3)


def test_compliance_within_band_over_the_whole_ramp():
    table = ramp_table([0.6] * 8)
    for index in range(8):
        table[f"i(vsense{index})"] = np.full_like(table["time"], -10e-6)
    assert measure.compliance_figures(*measure.column_ramp(table))["compliance_v"] == pytest.approx(0.3)


def test_ramp_with_dead_reference_fails():
    with pytest.raises(measure.MeasureError):
        measure.column_ramp(ramp_table([0.6] * 8, vref=0.0))


def test_ramp_before_the_bank_settles_fails():
    with pytest.raises(measure.MeasureError):
        measure.column_ramp(ramp_table([0.6] * 8, settled=False))


def test_columns_that_never_ramp_fail():
    table = ramp_table([0.6] * 8)
    table["v(col)"] = np.full_like(table["time"], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.column_ramp(table)


def test_ramp_that_stops_short_of_the_reference_voltage_fails():
    table = ramp_table([0.6] * 8)
    table["v(col)"] = np.clip(table["v(col)"], None, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.compliance_figures(*measure.column_ramp(table))


def test_step_edges_are_relative_to_the_source():
    time = np.arange(0, 4e-6, 0.5e-9)
    source = np.where((time >= 1.2e-6) & (time < 2.6e-6), 1.1, 0.9)
    rising, falling = measure.step_edges({"time": time, "v(src)": source})
    assert rising == pytest.approx(1.2e-6, abs=1e-9)
    assert falling == pytest.approx(2.6e-6, abs=1e-9)


def test_step_edges_skip_a_fall_before_the_rise():
    time = np.arange(0, 4e-6, 0.5e-9)
    source = np.where(time < 0.5e-6, 1.1, np.where((time >= 1.2e-6) & (time < 2.6e-6), 1.1, 0.9))
    rising, falling = measure.step_edges({"time": time, "v(src)": source})
    assert (rising, falling) == (pytest.approx(1.2e-6, abs=1e-9), pytest.approx(2.6e-6, abs=1e-9))


def test_step_without_a_falling_edge_fails():
    time = np.arange(0, 4e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_edges({"time": time, "v(src)": np.where(time >= 1.2e-6, 1.1, 0.9)})


def test_sleep_table_reads_its_three_columns(tmp_path):
    path = tmp_path / "sleep.dat"
    path.write_text("gap_s sleep_ua awake_ua\n5e-6 180 150\n1e-3 20 150\n1e-2 3 150\n")
    gap, sleep, awake = measure.sleep_curves(measure.read_table(path))
    assert list(gap) == [5e-6, 1e-3, 1e-2]
    assert list(sleep) == [180, 20, 3]
    assert list(awake) == [150, 150, 150]


@pytest.mark.parametrize("text", [
    "gap_s sleep_ua\n5e-6 180\n1e-2 3\n",
    "gap_s sleep_ua awake_ua\n5e-6 180 150\n1e-2 three 150\n",
    "gap_s sleep_ua awake_ua\n5e-6 180 150\n1e-2 3\n",
    "gap_s sleep_ua awake_ua\n5e-6 180 150\n1e-2 -3 150\n",
    "gap_s sleep_ua awake_ua\n",
])
def test_garbled_sleep_table_fails(tmp_path, text):
    path = tmp_path / "sleep.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.sleep_curves(measure.read_table(path))


def test_missing_sleep_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "sleep.dat")
