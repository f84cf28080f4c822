"""The model with one of its testbenches and one corner's parameters, compiled and run in Icarus."""

import os
import subprocess

import parameters

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


class IcarusError(Exception):
    pass


def run(top, values, folder, table, overrides=()):
    """Run testbench `top` with the model's parameters `values`; it writes `table`."""
    source = os.path.join(folder, "model_parameters.sv")
    with open(source, "w") as handle:
        handle.write(parameters.defparams(values, f"{top}.dut"))
    binary = os.path.join(folder, f"{top}.vvp")
    compile_line = (["iverilog", "-g2012", "-o", binary]
                    + [f"-P{top}.{name}={value}" for name, value in overrides]
                    + [os.path.join(ROOT, "rtl", "menbias_seq.sv"), os.path.join(HERE, "menbias.sv"),
                       os.path.join(HERE, f"{top}.sv"), source])
    for command in (compile_line, ["vvp", "-n", binary, f"+table={table}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        if result.returncode != 0 or "error" in output.lower():
            raise IcarusError(f"{command[0]} failed: {output[-400:]}")
