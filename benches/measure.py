#!/usr/bin/env python3
"""Figures of the benches, taken from the waveforms that their decks write with wrdata."""

import os
import sys

from bank_figures import bank_figures, column_ramp, compliance_figures, power_down_currents
from buffer_figures import (follow_error_mv, line_loop_figures, loop_figures, overshoot_pct, step_settle_times)
from macro_figures import mode_figures, sag_figures, startup_times, vref_short_mv, wake_figures
from monitor_figures import floor_figures
from psrr_figures import psrr_lines
from supply_figures import supply_figures
from waveforms import MeasureError, column, read_table, reference_running


def bench_lines(bench, folder):
    def table(name):
        return read_table(os.path.join(folder, name))

    if bench == "wake":
        wakes = table("wake.dat")
        return ([item for figures in wake_figures(wakes) for item in figures.items()]
                + [("vref_short_mv", vref_short_mv(wakes))])
    if bench == "floor":
        return floor_figures(table("floor.dat"))
    if bench == "count":
        return [(name, figures[name]) for figures in wake_figures(table("count.dat"))
                for name in ("ready_margin_us", "en_to_ready_us", "wake_us")]
    if bench == "modes":
        modes = table("modes.dat")
        return [item for figures in mode_figures(modes) for item in figures.items()] + sag_figures(modes)
    if bench == "supply":
        return supply_figures(table("supply.dat"))
    if bench == "startup":
        return [("start_us", value) for value in startup_times(table("startup.dat"))]
    if bench == "step":
        return [("settle_us", value) for value in step_settle_times(table("step.dat"))]
    if bench == "follow":
        return [("follow_err_mv", follow_error_mv(table("follow.dat"))),
                ("wide_err_mv", follow_error_mv(table("follow_wide.dat")))]
    if bench == "bank":
        currents, deviation = bank_figures(table("bank.dat"))
        return [("iout_ua", value) for value in currents] + [("iout_dev_pct", deviation)]
    if bench == "pd":
        lines = []
        for analog, digital in power_down_currents(table("pd.dat")):
            lines += [("ipd_ua", analog + digital), ("ipd_vdda_ua", analog), ("ipd_vddd_ua", digital)]
        return lines
    if bench == "loop":
        return list(loop_figures(table("loop_ac.dat")).items())
    if bench == "loop_line":
        return list(line_loop_figures(table("loop_line.dat")).items())
    if bench == "psrr":
        return psrr_lines(table("psrr.dat"))
    if bench == "iout_vcol":
        return list(compliance_figures(*column_ramp(table("iout_vcol.dat"))).items())
    if bench == "ring":
        steps = table("ring.dat")
        lines = []
        for load, reference in (("loaded", "v(vref1)"), ("unloaded", "v(vref2)")):
            reference_running(column(steps, reference))
            value = overshoot_pct(column(steps, "time"), column(steps, f"step_{load}"),
                                  column(steps, f"v(out_{load})"))
            lines.append(("overshoot_pct", value))
        return lines
    raise MeasureError(f"no bench {bench}")


def main(argv):
    if len(argv) < 2:
        print("usage: measure.py BENCH [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = bench_lines(argv[1], folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
