#!/usr/bin/env python3
"""Block benches at one corner, the model's parameters from them, and the model's wake and 1 us supply step against the transistors'."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import icarus  # noqa: E402
import parameters  # noqa: E402
from waveforms import MeasureError, read_table  # noqa: E402

WAKE_RUN = ("tran 1n 17.575u 0 10n", "tran 1n 3.9u 0 10n")
WAKE_STOP_NS = 3900
SUPPLY_POINTS_V = (1.62, 1.8, 1.98)
SUPPLY_STOP_NS = 12100
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def corner_lines(header):
    """The corner's .param lines, repeated at the end of a deck so that they win over its defaults."""
    with open(header) as handle:
        return [line.rstrip("\n") for line in handle if line.lower().startswith(".param")]


def deck(bench, header, netlist, replace=None):
    with open(os.path.join(ROOT, bench)) as handle:
        lines = handle.read().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{bench} does not end with .end")

    text = "\n".join(lines[1:-1])
    if replace:
        old, new = replace
        if text.count(old) != 1:
            raise BenchError(f"{bench}: '{old}' is not there exactly once")
        text = text.replace(old, new)
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT}/{match.group(1)}", text,
                  flags=re.MULTILINE | re.IGNORECASE)

    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text]
                     + corner_lines(header) + [".end", ""])


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def simulate(name, text, folder, output):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with code {result.returncode}")
    if re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error on {name}")
    if output and not os.path.getsize(os.path.join(folder, output)):
        raise BenchError(f"{name} wrote an empty {output}")
    return log


def run_model(parameter_values, folder, vdda, vddd):
    table = os.path.join(folder, "model_wake.dat")
    icarus.run("wake_tb", parameter_values, folder, table,
               [("VDDA_V", vdda), ("VDDD_V", vddd), ("STOP_NS", WAKE_STOP_NS)])
    return read_table(table)


def run_model_supply(parameter_values, folder, vdda, vddd):
    """The model through the supply bench's 1 us step, from the end of the range nearest the corner's supply."""
    start, end = (min(SUPPLY_POINTS_V), max(SUPPLY_POINTS_V))
    if vdda >= 1.7:
        start, end = end, start
    table = os.path.join(folder, "model_supply_model.dat")
    icarus.run("supply_tb", parameter_values, folder, table,
               [("FROM_V", start), ("TO_V", end), ("VDDD_V", vddd), ("STOP_NS", SUPPLY_STOP_NS)])
    return read_table(table)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdda = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
    write_spiceinit(folder)

    def table(name):
        return read_table(os.path.join(folder, name))

    # block benches
    values = {}
    simulate("bank", deck("benches/bank.sp", header, netlist), folder, "bank.dat")
    values.update(parameters.bank_parameters(table("bank.dat")))
    simulate("step", deck("benches/step.sp", header, netlist), folder, "step.dat")
    values.update(parameters.buffer_parameters(table("step.dat")))
    simulate("loop", deck("benches/loop.sp", header, netlist), folder, "loop_ac.dat")
    values.update(parameters.loop_parameters(table("loop_ac.dat")))
    log = simulate("monitor", deck("benches/monitor.sp", header, netlist), folder, None)
    values.update(parameters.monitor_parameters(log))
    simulate("pd", deck("benches/pd.sp", header, netlist), folder, "pd.dat")
    values.update(parameters.power_down_parameters(table("pd.dat")))

    # supply terms from AC at each end and the middle of the supply range
    psrr = {}
    for supply in SUPPLY_POINTS_V:
        place = os.path.join(folder, f"model_psrr_{supply:.2f}")
        os.makedirs(place, exist_ok=True)
        write_spiceinit(place)
        text = deck("benches/model_psrr.sp", header, netlist, (".param supply={vdd}", f".param supply={supply}"))
        simulate("model_psrr", text, place, "model_psrr.dat")
        psrr[supply] = read_table(os.path.join(place, "model_psrr.dat"))
    values.update(parameters.supply_parameters(psrr))
    values["SUPPLY_V"] = vdda

    # one wake of the whole macro on transistors, which also gives the quiescent current
    simulate("wake", deck("benches/wake.sp", header, netlist, WAKE_RUN), folder, "wake.dat")
    transistors = parameters.transistor_wake(table("wake.dat"))
    values["IQ_UA"] = transistors["iq_ua"]
    values.update(parameters.wake_detect_delay(table("wake.dat")))
    buffer_delay = parameters.wake_buffer_delay(table("wake.dat"), values["SLEW_UP_V_US"])

    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name in sorted(values):
            handle.write(f"{name} {values[name]:.6g}\n")

    # the same wake in the model
    model = parameters.transistor_wake(run_model(values, folder, vdda, vddd))

    # the supply bench's 1 us step on transistors, without the clock, and in the model
    simulate("model_supply", deck("benches/model_supply.sp", header, netlist), folder, "model_supply.dat")
    supply_transistors = parameters.supply_moves(table("model_supply.dat"))
    supply_model = parameters.supply_moves(run_model_supply(values, folder, vdda, vddd))

    for name in sorted(values):
        print(f"{name.lower()} = {values[name]:.6g}")
    print(f"wake_transistor_us = {transistors['wake_us']:.6g}")
    print(f"wake_model_us = {model['wake_us']:.6g}")
    print(f"en_to_ready_transistor_us = {transistors['en_to_ready_us']:.6g}")
    print(f"en_to_ready_model_us = {model['en_to_ready_us']:.6g}")
    print(f"wake_error_pct = {parameters.wake_error_pct(model['wake_us'], transistors['wake_us']):.6g}")
    print(f"buffer_delay_ns = {buffer_delay:.6g}")
    print(f"supply_line_move_mv = {supply_transistors['line_mv']:.6g}")
    print(f"supply_line_move_model_mv = {supply_model['line_mv']:.6g}")
    print(f"supply_error_pct = "
          f"{parameters.relative_error_pct(supply_model['line_mv'], supply_transistors['line_mv']):.6g}")
    print(f"supply_iout_move_pct = {supply_transistors['iout_pct']:.6g}")
    print(f"supply_iout_move_model_pct = {supply_model['iout_pct']:.6g}")
    print(f"supply_iout_error_pct = "
          f"{parameters.relative_error_pct(supply_model['iout_pct'], supply_transistors['iout_pct']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, icarus.IcarusError, MeasureError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
