import math

import numpy as np
import pytest

import macro_figures
import waveforms
from tables import ENABLE, exponential, startup_table, STEP, TAU, wake_table, write


@pytest.mark.parametrize("slow", [2, 6])
def test_wake_takes_the_slowest_output_in_either_order(slow):
    starts = [ENABLE + 0.2e-6] * 8
    starts[slow] = ENABLE + 1.0e-6
    figures = macro_figures.wake_figures(wake_table(starts, ENABLE + 0.3e-6, 3e-6))[0]
    expected = 1.0 + TAU * math.log(100) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_wake_waits_for_a_slow_line():
    figures = macro_figures.wake_figures(wake_table([ENABLE + 0.2e-6] * 8, ENABLE + 1.5e-6, 4e-6))[0]
    expected = 1.5 + TAU * math.log(1.0 / macro_figures.LINE_BAND_V) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_wake_waits_for_slow_outputs_behind_a_fast_line():
    figures = macro_figures.wake_figures(wake_table([ENABLE + 0.4e-6] * 8, ENABLE + 0.1e-6, 4e-6))[0]
    expected = 0.4 + TAU * math.log(100) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=3e-3)


def test_ready_margin_sign():
    starts = [ENABLE + 0.2e-6] * 8
    late = macro_figures.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3.0e-6))[0]
    early = macro_figures.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 0.8e-6))[0]
    assert late["ready_margin_us"] > 1.5
    assert early["ready_margin_us"] < -0.3


def test_supply_current_and_line_figures():
    starts = [ENABLE + 0.2e-6] * 8
    figures = macro_figures.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3e-6))[0]
    assert figures["iq_ua"] == pytest.approx(151.0, rel=1e-6)
    assert figures["vline_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["line_err_mv"] < 0.01


def test_dead_line_fails():
    starts = [ENABLE + 0.2e-6] * 8
    table = wake_table(starts, ENABLE, 3e-6)
    table["v(line4)"] = np.zeros_like(table["time"])
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(table)


def test_line_short_of_vref_fails():
    starts = [ENABLE + 0.2e-6] * 8
    table = wake_table(starts, ENABLE, 3e-6)
    table["v(line4)"] = 0.8 * table["v(line4)"]
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(table)


def test_output_already_on_before_enable_fails():
    starts = [ENABLE + 0.2e-6] * 8
    starts[4] = 0.0
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(wake_table(starts, ENABLE + 0.2e-6, 3e-6))


def test_missing_column_fails(tmp_path):
    table = wake_table([ENABLE + 0.2e-6] * 8, ENABLE, 3e-6)
    del table["i(vcol7)"]
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(waveforms.read_table(write(tmp_path / "wake.dat", table)))


@pytest.mark.parametrize("delays", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_startup_times_in_either_order(delays):
    times = macro_figures.startup_times(startup_table(delays))
    ramp_event, enable_event = 1.99e-6, 14.9975e-6
    expected = [(2e-6 + delays[0] - ramp_event + TAU * math.log(100)) * 1e6,
                (15e-6 + delays[1] - enable_event + TAU * math.log(100)) * 1e6]
    assert len(times) == 2
    assert times == pytest.approx(expected, rel=5e-3)


def test_startup_ramp_edge_is_the_end_of_the_ramp():
    times = macro_figures.startup_times(startup_table((0.0, 0.0)))
    assert times[0] == pytest.approx(0.01 + TAU * math.log(100) * 1e6, rel=5e-3)


def test_dead_reference_fails():
    with pytest.raises(waveforms.MeasureError):
        macro_figures.startup_times(startup_table((0.3e-6, 0.3e-6), dead_after=15e-6))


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
    figures = macro_figures.wake_figures(two_wake_table(delays))
    assert len(figures) == 2
    expected = [(delay + TAU * math.log(1.0 / macro_figures.LINE_BAND_V)) * 1e6 for delay in delays]
    assert [wake["wake_us"] for wake in figures] == pytest.approx(expected, rel=3e-3)
    assert [wake["en_to_ready_us"] for wake in figures] == pytest.approx([2.5, 2.5], abs=2e-3)


def test_control_edges_are_counted():
    figures = macro_figures.wake_figures(two_wake_table([0.2e-6, 0.2e-6], ref_ok_pulses=3))
    assert [wake["ref_ok_rises"] for wake in figures] == [3, 3]
    assert [wake["release_rises"] for wake in figures] == [1, 1]


def test_wake_with_no_ref_ok_fails():
    table = two_wake_table([0.2e-6, 0.2e-6])
    table["v(xdut.ref_ok)"] = np.zeros_like(table["time"])
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(table)


def test_wake_with_no_release_fails():
    with pytest.raises(waveforms.MeasureError):
        macro_figures.wake_figures(two_wake_table([0.2e-6, 0.2e-6], release=False))


def test_excursion_of_a_plain_approach_is_zero():
    time = np.arange(0, 2e-6, STEP)
    assert macro_figures.excursion_pct(exponential(time, 0.1e-6, TAU, 1.0), 1.0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("dip", [0.07, 0.03])
def test_excursion_of_a_dip_after_the_approach(dip):
    time = np.arange(0, 3e-6, STEP)
    line = np.interp(time, [0, 0.5e-6, 0.6e-6, 0.9e-6, 1.5e-6], [0, 0.97, 0.97, 0.97 - dip, 1.0])
    assert macro_figures.excursion_pct(line, 1.0) == pytest.approx(100 * dip, rel=1e-3)


def test_excursion_counts_an_overshoot_through_vref():
    time = np.arange(0, 3e-6, STEP)
    line = np.interp(time, [0, 0.5e-6, 0.8e-6, 1.5e-6], [0, 1.015, 1.015, 1.0])
    assert macro_figures.excursion_pct(line, 1.0) == pytest.approx(1.5, abs=0.1)


def test_excursion_of_a_line_that_never_arrives_fails():
    time = np.arange(0, 2e-6, STEP)
    with pytest.raises(waveforms.MeasureError):
        macro_figures.excursion_pct(exponential(time, 0.1e-6, TAU, 0.9), 1.0)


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
             "v(sag)": np.zeros_like(time), "v(ready)": ready, "v(xdut.ref_ok)": ready,
             "v(xdut.buf_en)": ready, "v(line4)": alive, "v(xdut.xanalog.vref)": np.full_like(time, 1.0)}
    for index in range(8):
        table[f"i(vcol{index})"] = -10e-6 * alive
    return table


def sag_table(line_bump=4e-3, output_bump=(3, 0.012), ready_drop=False, restart=False):
    """The modes table with a sag to 1.62 V from 5.5 us to 6.6 us, marked from 5.5 us to 8.5 us."""
    table = modes_table()
    time = table["time"]
    sag = (time >= 5.5e-6) & (time < 6.6e-6)
    table["v(vdda)"] = np.where(sag, 1.62, table["v(vdda)"])
    table["v(sag)"] = np.where((time >= 5.5e-6) & (time < 8.5e-6), 1.0, 0.0)
    bump = np.exp(-((time - 6.6e-6) / 0.2e-6) ** 2)
    table["v(line4)"] = table["v(line4)"] + line_bump * bump
    output, share = output_bump
    table[f"i(vcol{output})"] = table[f"i(vcol{output})"] * (1 + share * bump)
    if ready_drop:
        table["v(ready)"] = np.where((time >= 6.7e-6) & (time < 6.8e-6), 0.0, table["v(ready)"])
    if restart:
        table["v(xdut.buf_en)"] = np.where((time >= 6.7e-6) & (time < 6.8e-6), 0.0, table["v(xdut.buf_en)"])
    return table


def test_sag_moves_known_answer():
    figures = macro_figures.sag_figures(sag_table())
    assert dict(figures[:2]) == {"sag_ready_drops": 0, "sag_restarts": 0}
    assert figures[2] == ("sag_line_move_mv", pytest.approx(4.0, abs=0.02))
    moves = [value for name, value in figures if name == "sag_iout_move_pct"]
    assert moves[3] == pytest.approx(1.2, abs=0.01)
    assert max(moves[:3] + moves[4:]) < 1e-6


@pytest.mark.parametrize("drop, restart", [(True, False), (False, True)])
def test_sag_counts_ready_drops_and_restarts_apart(drop, restart):
    figures = dict(macro_figures.sag_figures(sag_table(ready_drop=drop, restart=restart))[:2])
    assert figures == {"sag_ready_drops": int(drop), "sag_restarts": int(restart)}


def test_sag_slot_is_no_disturbance():
    figures = macro_figures.mode_figures(sag_table())
    assert len(figures) == 2


def test_run_without_a_sag_has_no_sag_figures():
    assert macro_figures.sag_figures(modes_table()) == []


def test_sag_before_ready_fails():
    table = sag_table()
    table["v(sag)"] = np.where((table["time"] >= 1e-6) & (table["time"] < 3e-6), 1.0, 0.0)
    with pytest.raises(waveforms.MeasureError):
        macro_figures.sag_figures(table)


def test_marker_still_high_at_the_end_fails():
    table = sag_table()
    table["v(sag)"] = np.where(table["time"] >= 5.5e-6, 1.0, 0.0)
    with pytest.raises(waveforms.MeasureError):
        macro_figures.sag_figures(table)


@pytest.mark.parametrize("stale", [(150.0, 0.0), (0.0, 150.0)])
def test_ready_invalid_time_of_each_event_in_either_order(stale):
    figures = macro_figures.mode_figures(modes_table(stale_ready_ns=stale))
    assert len(figures) == 2
    assert [event["ready_invalid_ns"] for event in figures] == pytest.approx(list(stale), abs=2.0)


@pytest.mark.parametrize("backs", [(0.5, 1.5), (1.5, 0.5)])
def test_recovery_of_each_event_in_either_order(backs):
    figures = macro_figures.mode_figures(modes_table(back_after_us=backs))
    assert [event["recovery_us"] for event in figures] == pytest.approx([b + 0.1 for b in backs], abs=5e-3)


def test_outputs_that_never_return_fail():
    table = modes_table()
    table["v(line4)"][table["time"] >= 9e-6] = 0.0
    with pytest.raises(waveforms.MeasureError):
        macro_figures.mode_figures(table)


def test_ready_that_never_returns_fails():
    table = modes_table()
    table["v(ready)"][table["time"] >= 9e-6] = 0.0
    with pytest.raises(waveforms.MeasureError):
        macro_figures.mode_figures(table)


def test_run_with_no_mode_change_fails():
    table = modes_table()
    table["v(en)"] = np.where(table["time"] >= 0.2e-6, 1.8, 0.0)
    table["v(vdda)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(waveforms.MeasureError):
        macro_figures.mode_figures(table)


def test_sleep_table_reads_its_three_columns(tmp_path):
    path = tmp_path / "sleep.dat"
    path.write_text("gap_s sleep_ua awake_ua\n5e-6 180 150\n1e-3 20 150\n1e-2 3 150\n")
    gap, sleep, awake = macro_figures.sleep_curves(waveforms.read_table(path))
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
    with pytest.raises(waveforms.MeasureError):
        macro_figures.sleep_curves(waveforms.read_table(path))
