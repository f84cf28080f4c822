#!/usr/bin/env python3
"""Sequencer bench in Icarus around the real-number model, once with each reset pin."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SOURCES = ["rtl/menbias_seq.sv", "model/menbias.sv", "benches/seq_tb.sv"]
RUNS = {"pd": [], "en": ["+reset_by_en"]}
SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) failures, ")
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def compile_bench(folder):
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    command = ["iverilog", "-g2012", "-s", "seq_tb", "-o", "seq_tb.vvp"] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}")


def run_bench(folder, pin, arguments):
    try:
        result = subprocess.run(["vvp", "-n", "seq_tb.vvp"] + arguments, cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the run with the reset by {pin} did not end within {TIMEOUT_S} s")

    with open(os.path.join(folder, f"seq_reset_by_{pin}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL "):
            print(f"reset by {pin}: {line}")

    summaries = [SUMMARY.match(line) for line in result.stdout.splitlines()]
    summaries = [match for match in summaries if match]
    if result.returncode != 0 or len(summaries) != 1:
        sys.stdout.write(result.stderr)
        raise BenchError(f"the run with the reset by {pin} exited with {result.returncode} "
                         f"and {len(summaries)} summary lines")

    checks, failures = int(summaries[0].group(1)), int(summaries[0].group(2))
    listed = sum(line.startswith("FAIL ") for line in result.stdout.splitlines())
    if checks == 0 or listed != failures:
        raise BenchError(f"the run with the reset by {pin} made {checks} checks and listed "
                         f"{listed} of {failures} failures")
    return checks, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq")
    os.makedirs(folder, exist_ok=True)

    try:
        compile_bench(folder)
        results = [run_bench(folder, pin, arguments) for pin, arguments in RUNS.items()]
    except (BenchError, OSError) as error:
        print(f"seq bench: {error}")
        return 1

    print(f"seq bench: {len(results)} runs")
    print(f"checks = {sum(checks for checks, _ in results)}")
    print(f"failures = {sum(failures for _, failures in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
