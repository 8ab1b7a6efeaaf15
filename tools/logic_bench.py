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
PLANT = ROOT / "tests" / "cases" / "logic_plant.txt"

# Each bench runs on the single path and on the quadrature pair (I is path 0, Q path 1).
RUNS = (
    ("single", 1, ROOT / "tests" / "cases" / "logic_sar.txt"),
    ("iq", 2, ROOT / "tests" / "cases" / "logic_iq.txt"),
)
PATH_NAMES = {1: (), 2: ("i", "q")}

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


def simulate(bench, paths, name, sources, work, plusargs):
    binary = Path(work) / f"{bench}_{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-P", f"{bench}.PATHS={paths}",
         "-o", binary, *sources, BENCH_DIR / f"{bench}.sv"], work)
    output = run(["vvp", "-n", binary, *plusargs], work)
    (Path(work) / f"{bench}_{name}.log").write_text(output)

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("FAIL"):
            print(f"{name}: {line}", file=sys.stderr)
    return figures


def require(figures, name, bench):
    if name not in figures:
        raise BenchError(f"{bench} printed no '{name} = N' line")
    return figures[name]


def check_run(reset, sar, name, paths):
    """Figures of one run, after the checks that it ran what it should."""
    bits = 5 + 12 * paths
    # A bench that checked nothing must not read as clean
    if require(reset, "reset_checks", f"tb_reset {name}") <= 0:
        raise BenchError(f"tb_reset {name} made no check")
    if require(reset, "reset_bits", f"tb_reset {name}") != bits:
        raise BenchError(f"tb_reset {name} checked {reset['reset_bits']:.0f} output bits, not {bits}")
    if require(sar, "paths", f"tb_sar {name}") != paths:
        raise BenchError(f"tb_sar {name} ran {sar['paths']:.0f} paths, not {paths}")
    if require(sar, "cases", f"tb_sar {name}") <= 0:
        raise BenchError(f"tb_sar {name} ran no case")

    found = {"reset_unknowns": require(reset, "reset_unknowns", f"tb_reset {name}")}
    for figure in ("failures", "near_ties", "max_residual_mv", "calibration_cycles",
                   "calibration_us", "cases"):
        found[figure] = require(sar, figure, f"tb_sar {name}")
    for path, path_name in enumerate(PATH_NAMES[paths]):
        for figure in ("failures", "inverted_cases"):
            found[f"{figure}_{path_name}"] = require(sar, f"{figure}_{path}", f"tb_sar {name}")
    return found


def main():
    rtl = Path(os.environ.get("LOGIC_RTL", ROOT / "rtl" / "seltap_ctrl.sv"))
    if not rtl.is_file():
        raise BenchError(f"missing RTL {rtl}")
    sar_plusargs = os.environ.get("LOGIC_SAR_PLUSARGS", "").split()

    # Keep the logs in the sign-off run folder, else work in a scratch folder
    runs = {}
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        work = os.environ.get("SIGNOFF_DIR") or scratch
        for name, paths, cases in RUNS:
            reset = simulate("tb_reset", paths, name, [rtl.resolve()], work, [])
            sar = simulate("tb_sar", paths, name, [*MODEL, rtl.resolve()], work,
                           [f"+cases={cases}", f"+params={PLANT}", *sar_plusargs])
            runs[name] = check_run(reset, sar, name, paths)

    # Failures and unknowns add up over the runs, so that one anywhere shows.
    total = {figure: sum(found[figure] for found in runs.values())
             for figure in ("reset_unknowns", "failures", "near_ties")}
    print(f"reset_unknowns = {int(total['reset_unknowns'])}")
    print(f"failures = {int(total['failures'])}")
    print(f"near_ties = {int(total['near_ties'])}")
    print(f"max_residual_mv = {max(found['max_residual_mv'] for found in runs.values()):.4f}")
    print(f"calibration_cycles = {int(max(found['calibration_cycles'] for found in runs.values()))}")
    print(f"calibration_us = {max(found['calibration_us'] for found in runs.values()):.3f}")
    for name, found in runs.items():
        for figure, value in found.items():
            if figure not in ("max_residual_mv", "calibration_cycles", "calibration_us"):
                print(f"{name}_{figure} = {int(value)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
