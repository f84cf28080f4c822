#!/usr/bin/env python3
"""Average supply current against the frame gap, from the model with one corner's parameters.

usage: sleep_curve.py MODEL_PARAMETERS.txt OUT.dat
"""

import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import icarus  # noqa: E402
import parameters  # noqa: E402
from waveforms import MeasureError, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    values = parameters.read_parameters(argv[1])
    output = os.path.abspath(argv[2])

    with tempfile.TemporaryDirectory() as folder:
        icarus.run("sleep_tb", values, folder, output)

    table = read_table(output)
    for name in ("gap_s", "sleep_ua", "awake_ua"):
        if name not in table:
            raise MeasureError(f"{output}: no column {name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (icarus.IcarusError, MeasureError) as error:
        print(f"sleep_curve: {error}", file=sys.stderr)
        sys.exit(1)
