import math
import subprocess
import sys

import numpy as np
import pytest

import measure
from tables import ENABLE, line_loop_table, startup_table, supply_table, wake_table, write


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, measure.__file__, "wake", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "wake.dat", wake_table([ENABLE + 0.2e-6] * 8, ENABLE + 0.2e-6, 3e-6))
    result = subprocess.run([sys.executable, measure.__file__, "wake", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "wake_us = " in result.stdout and "ready_margin_us = " in result.stdout


def test_startup_command_rejects_unknown_bench(tmp_path):
    write(tmp_path / "startup.dat", startup_table((0.3e-6, 0.3e-6)))
    result = subprocess.run([sys.executable, measure.__file__, "nokit", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_line_loop_command_without_its_file_fails(tmp_path):
    write(tmp_path / "loop_ac.dat", line_loop_table())
    result = subprocess.run([sys.executable, measure.__file__, "loop_line", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_rejection_command_without_output_currents_fails(tmp_path):
    write(tmp_path / "psrr.dat", supply_table(np.logspace(1, 8, 141)))
    result = subprocess.run([sys.executable, measure.__file__, "psrr", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "line_db_1k" not in result.stdout


def test_count_command_prints_the_margin_of_each_wake(tmp_path):
    write(tmp_path / "count.dat", wake_table([ENABLE + 0.2e-6] * 8, ENABLE + 0.2e-6, 3e-6))
    result = subprocess.run([sys.executable, measure.__file__, "count", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    margin = [line for line in result.stdout.splitlines() if line.startswith("ready_margin_us = ")]
    assert len(margin) == 1 and float(margin[0].split("=")[1]) == pytest.approx(3.0 - 0.7 - 0.1 * math.log(500), abs=1e-3)
