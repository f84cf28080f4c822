import math

import numpy as np
import pytest

import buffer_figures
import waveforms
from tables import exponential, line_loop_table, two_pole


def step_table(rise_tau, fall_tau, follow=1.0):
    time = np.arange(0, 3e-6, 0.5e-9)
    source = np.where((time >= 0.2e-6) & (time < 1.6e-6), 1.1, 0.9)
    line = 0.9 + 0.2 * follow * (exponential(time, 0.2e-6, rise_tau, 1.0)
                                 - exponential(time, 1.6e-6, fall_tau, 1.0))
    return {"time": time, "v(src)": source, "v(line)": line, "v(vref)": np.full_like(time, 1.0)}


@pytest.mark.parametrize("taus", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_step_settling_of_each_edge(taus):
    times = buffer_figures.step_settle_times(step_table(*taus))
    expected = [tau * math.log(0.2 / buffer_figures.STEP_BAND_V) * 1e6 for tau in taus]
    assert times == pytest.approx(expected, rel=5e-3)


def test_step_line_that_does_not_follow_fails():
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.step_settle_times(step_table(50e-9, 50e-9, follow=0.5))


def test_step_line_still_moving_fails():
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.step_settle_times(step_table(50e-9, 600e-9))


@pytest.mark.parametrize("worst_at_start", [True, False])
def test_follow_error_takes_the_largest_in_either_order(worst_at_start):
    source = np.linspace(0.8, 1.25, 91)
    offset = np.linspace(1.5e-3, 0.2e-3, 91) if worst_at_start else np.linspace(-0.2e-3, -1.5e-3, 91)
    table = {"v(src)": source, "v(line)": source + offset, "v(vref)": np.full_like(source, 1.0)}
    assert buffer_figures.follow_error_mv(table) == pytest.approx(1.5, rel=1e-6)


def test_follow_with_dead_reference_fails():
    source = np.linspace(0.8, 1.25, 91)
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.follow_error_mv({"v(src)": source, "v(line)": source, "v(vref)": np.zeros_like(source)})


def test_loop_margins_known_answer():
    frequency = np.logspace(0, 9, 451)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    crossover, margin = buffer_figures.loop_margins(frequency, gain)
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
    figures = buffer_figures.loop_figures(table)
    assert figures["loop_sign"] == 1
    assert figures["dc_loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["phase_lf_deg"] == pytest.approx(-math.degrees(math.atan(10 / 1e3)), abs=0.05)
    assert figures["pm_unloaded_deg"] > figures["pm_loaded_deg"] + 20
    inverted = two_pole(frequency, 1000.0, 1e3, 2e6, sign=-1)
    table.update({"t_loaded_re": inverted.real, "t_loaded_im": inverted.imag})
    assert buffer_figures.loop_figures(table)["loop_sign"] == -1


def test_loop_without_crossover_fails():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.loop_margins(frequency, np.full(frequency.shape, 10 + 0j))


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
    assert buffer_figures.overshoot_pct(time, step, output) == pytest.approx(expected, rel=1e-2)


def test_overshoot_of_an_output_that_did_not_step_fails():
    time = np.arange(0, 2e-6, 0.1e-9)
    step = np.where(time >= 1e-6, 10e-3, 0.0)
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.overshoot_pct(time, step, np.full_like(time, 1.0))


def test_line_loop_margin_known_answer():
    # crossover near 0.786 MHz, where the second pole costs atan(0.786)
    figures = buffer_figures.line_loop_figures(line_loop_table())
    crossover = math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=1e-2)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover)), abs=0.3)


def test_line_loop_with_inverted_feedback_fails():
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.line_loop_figures(line_loop_table(sign=-1))


def test_white_noise_known_answer():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 10e-9)
    assert buffer_figures.integrated_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e7 - 1e3), rel=1e-6)
    assert buffer_figures.noise_density_at(frequency, density, 1e5) == pytest.approx(10e-9, rel=1e-9)


def test_flicker_noise_known_answer():
    frequency = np.logspace(3, 7, 81)
    density = 100e-9 * np.sqrt(1e3 / frequency)
    assert buffer_figures.noise_density_at(frequency, density, 1e3) == pytest.approx(100e-9, rel=1e-6)
    assert buffer_figures.noise_density_at(frequency, density, 1e5) == pytest.approx(10e-9, rel=1e-6)
    expected = math.sqrt(100e-9 ** 2 * 1e3 * math.log(1e4))
    assert buffer_figures.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("bad", [0.0, -1e-9])
def test_noise_density_not_positive_fails(bad):
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 10e-9)
    density[40] = bad
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.noise_spectrum({"frequency": frequency, "onoise_spectrum": density})


def test_noise_spectrum_garbled_file_fails(tmp_path):
    path = tmp_path / "line_noise.dat"
    path.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4 nan\n1e5 1e-8\n")
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.noise_spectrum(waveforms.read_table(path))


def test_step_edges_are_relative_to_the_source():
    time = np.arange(0, 4e-6, 0.5e-9)
    source = np.where((time >= 1.2e-6) & (time < 2.6e-6), 1.1, 0.9)
    rising, falling = buffer_figures.step_edges({"time": time, "v(src)": source})
    assert rising == pytest.approx(1.2e-6, abs=1e-9)
    assert falling == pytest.approx(2.6e-6, abs=1e-9)


def test_step_edges_skip_a_fall_before_the_rise():
    time = np.arange(0, 4e-6, 0.5e-9)
    source = np.where(time < 0.5e-6, 1.1, np.where((time >= 1.2e-6) & (time < 2.6e-6), 1.1, 0.9))
    rising, falling = buffer_figures.step_edges({"time": time, "v(src)": source})
    assert (rising, falling) == (pytest.approx(1.2e-6, abs=1e-9), pytest.approx(2.6e-6, abs=1e-9))


def test_step_without_a_falling_edge_fails():
    time = np.arange(0, 4e-6, 0.5e-9)
    with pytest.raises(waveforms.MeasureError):
        buffer_figures.step_edges({"time": time, "v(src)": np.where(time >= 1.2e-6, 1.1, 0.9)})
