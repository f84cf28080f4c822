import math
import subprocess
import sys

import numpy as np
import pytest

import measure
import psrr_figures
import waveforms
from tables import supply_table

STEADY_A = -10e-6


def psrr_table(slopes_pct=(0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8), start_hz=10.0):
    """Line gain 0.01 with a zero at 10 kHz; output k moves slopes_pct[k] %/V with a pole at 1 MHz."""
    frequency = np.logspace(np.log10(start_hz), 8, 141)
    line = 1e-2 * (1 + 1j * frequency / 1e4)
    table = {"frequency": frequency, "line_re": line.real, "line_im": line.imag}
    for index, slope in enumerate(slopes_pct):
        change = STEADY_A * slope / 100 / (1 + 1j * frequency / 1e6)
        table[f"iout{index}_re"] = change.real
        table[f"iout{index}_im"] = change.imag
        table[f"iout{index}_dc"] = np.full_like(frequency, STEADY_A)
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_line_rejection_known_answer():
    figures = dict(psrr_figures.line_rejection(psrr_table()))
    assert figures["line_db_1k"] == pytest.approx(40 - 10 * math.log10(1.01), abs=0.05)
    assert figures["line_db_100k"] == pytest.approx(40 - 10 * math.log10(101), abs=0.05)
    assert figures["line_db_1m"] == pytest.approx(0 - 10 * math.log10(1.0001), abs=0.05)


def test_output_sensitivities_in_order():
    slopes = (0.8, 0.1, 0.5, 0.3, 0.2, 0.7, 0.4, 0.6)
    values = psrr_figures.output_sensitivities(psrr_table(slopes))
    assert values == pytest.approx(slopes, rel=1e-3)
    reverse = psrr_figures.output_sensitivities(psrr_table(slopes[::-1]))
    assert reverse == pytest.approx(slopes[::-1], rel=1e-3)


def test_output_sensitivity_does_not_depend_on_the_current_sign():
    table = psrr_table((2.0,) * 8)
    for index in range(8):
        for part in ("re", "im", "dc"):
            table[f"iout{index}_{part}"] = -table[f"iout{index}_{part}"]
    assert psrr_figures.output_sensitivities(table) == pytest.approx([2.0] * 8, rel=1e-3)


def test_sweep_starting_too_high_fails():
    with pytest.raises(waveforms.MeasureError):
        psrr_figures.output_sensitivities(psrr_table(start_hz=1e3))


def test_output_without_current_fails():
    table = psrr_table()
    table["iout5_dc"] = np.zeros_like(table["frequency"])
    with pytest.raises(waveforms.MeasureError):
        psrr_figures.output_sensitivities(table)


def test_output_with_two_operating_currents_fails():
    table = psrr_table()
    table["iout2_dc"] = table["iout2_dc"] * np.linspace(1, 2, len(table["frequency"]))
    with pytest.raises(waveforms.MeasureError):
        psrr_figures.output_sensitivities(table)


def test_missing_output_fails():
    table = psrr_table()
    del table["iout7_im"]
    with pytest.raises(waveforms.MeasureError):
        psrr_figures.psrr_lines(table)


def test_command_prints_every_figure(tmp_path):
    slopes = (0.9, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.25)
    write(tmp_path / "psrr.dat", psrr_table(slopes))
    result = subprocess.run([sys.executable, measure.__file__, "psrr", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines[:3]] == ["line_db_1k", "line_db_100k", "line_db_1m"]
    assert float(lines[0][1]) == pytest.approx(40, abs=0.1)
    assert [float(value) for name, value in lines[3:]] == pytest.approx(slopes, rel=1e-3)
    assert all(name == "iout_pct_per_v" for name, _ in lines[3:])


def test_command_with_garbled_file_fails(tmp_path):
    write(tmp_path / "psrr.dat", psrr_table())
    text = (tmp_path / "psrr.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "psrr.dat").write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, measure.__file__, "psrr", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure:" in result.stderr
    assert "line_db_1k" not in result.stdout


def test_command_without_its_file_fails(tmp_path):
    result = subprocess.run([sys.executable, measure.__file__, "psrr", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure:" in result.stderr


def test_rejection_known_answer_and_sign():
    frequency, rejection = psrr_figures.rejection_curve(supply_table(np.logspace(1, 8, 141)))
    low = waveforms.log_interpolate(frequency, rejection, 1e3)
    high = waveforms.log_interpolate(frequency, rejection, 1e6)
    assert low == pytest.approx(80 - 10 * math.log10(1.01), abs=0.05)
    assert high == pytest.approx(40 - 10 * math.log10(1.0001), abs=0.05)


def test_rejection_outside_the_sweep_fails():
    frequency, rejection = psrr_figures.rejection_curve(supply_table(np.logspace(4, 8, 81)))
    with pytest.raises(waveforms.MeasureError):
        waveforms.log_interpolate(frequency, rejection, 1e3)
