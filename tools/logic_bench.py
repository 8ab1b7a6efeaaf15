#!/usr/bin/env python3
"""Runs the Icarus benches of the calibration state machine and prints their figures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.simulate import MODEL  # noqa: E402

BENCH_DIR = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_sar.txt"
PLANT = ROOT / "tests" / "cases" / "logic_plant.txt"

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(Exception):
    pass


def run(command, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(
            f"{' '.join(map(str, command))} exited with {result.returncode}\n"
            f"{result.stdout}{result.stderr}"
        )
    return result.stdout


def simulate(bench, sources, work, plusargs):
    binary = Path(work) / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary,
         *sources, BENCH_DIR / f"{bench}.sv"], work)
    output = run(["vvp", "-n", binary, *plusargs], work)
    (Path(work) / f"{bench}.log").write_text(output)

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return figures


def require(figures, name, bench):
    if name not in figures:
        raise BenchError(f"{bench} printed no '{name} = N' line")
    return figures[name]


def main():
    rtl = Path(os.environ.get("LOGIC_RTL", ROOT / "rtl" / "seltap_ctrl.sv"))
    if not rtl.is_file():
        raise BenchError(f"missing RTL {rtl}")
    sar_plusargs = os.environ.get("LOGIC_SAR_PLUSARGS", "").split()

    # Keep the logs in the sign-off run folder, else work in a scratch folder
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        work = os.environ.get("SIGNOFF_DIR") or scratch
        reset = simulate("tb_reset", [rtl.resolve()], work, [])
        sar = simulate("tb_sar", [*MODEL, rtl.resolve()], work,
                       [f"+cases={CASES}", f"+params={PLANT}", *sar_plusargs])

    # A reset bench that checked nothing must not read as clean
    if require(reset, "reset_checks", "tb_reset") <= 0:
        raise BenchError("tb_reset made no check")
    if require(sar, "cases", "tb_sar") <= 0:
        raise BenchError("tb_sar ran no case")

    print(f"reset_unknowns = {int(require(reset, 'reset_unknowns', 'tb_reset'))}")
    print(f"failures = {int(require(sar, 'failures', 'tb_sar'))}")
    print(f"near_ties = {int(require(sar, 'near_ties', 'tb_sar'))}")
    print(f"max_residual_mv = {require(sar, 'max_residual_mv', 'tb_sar'):.4f}")
    print(f"calibration_cycles = {int(require(sar, 'calibration_cycles', 'tb_sar'))}")
    print(f"calibration_us = {require(sar, 'calibration_us', 'tb_sar'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
