#!/usr/bin/env python3
"""Average supply current against the frame gap, from the model with one corner's parameters.

usage: sleep_curve.py MODEL_PARAMETERS.txt OUT.dat
"""

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import parameters  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    values = parameters.read_parameters(argv[1])
    output = os.path.abspath(argv[2])

    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "model_parameters.sv")
        with open(source, "w") as handle:
            handle.write(parameters.defparams(values, "sleep_tb.dut"))
        binary = os.path.join(folder, "sleep.vvp")
        for command in (["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "rtl", "menbias_seq.sv"),
                         os.path.join(HERE, "menbias.sv"), os.path.join(HERE, "sleep_tb.sv"), source],
                        ["vvp", "-n", binary, f"+table={output}"]):
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
                print(f"sleep_curve: {command[0]} failed: {(result.stdout + result.stderr).strip()}",
                      file=sys.stderr)
                return 1

    table = read_table(output)
    for name in ("gap_s", "sleep_ua", "awake_ua"):
        if name not in table:
            raise MeasureError(f"{output}: no column {name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"sleep_curve: {error}", file=sys.stderr)
        sys.exit(1)
