"""Icarus runs of the model's benches, its parameter files and the benches' shared set-up."""

import argparse
import math
import os
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in ("model_params.sv", "seltap_side.sv", "seltap_model.sv")]
RTL = ROOT / "rtl" / "seltap_ctrl.sv"
F_LO = 900e6


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_params(path):
    """A parameter file as write_params writes it; lines starting with # are comments."""
    params = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    return params


def block_parameters(work):
    """Parameters from the block runs of this corner and sample."""
    from model import blocks

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a signoff command bench)")
    try:
        return blocks.run_blocks(work, header, netlist, ROOT)
    except blocks.BlockError as error:
        raise MeasureError(f"block runs: {error}") from error


def bench_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="a parameter file in place of the block runs (and no transistor run)")
    return parser


def prepare(args):
    """The run's folder and the model's parameters, from the block runs unless a file is given."""
    if not args.dir:
        raise MeasureError("no folder: set SIGNOFF_DIR or give --dir")
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params) if args.params else block_parameters(work)
    params["f_lo_hz"] = F_LO
    return work, params


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def write_params(path, params):
    """The block runs' figures as 'name value' lines, which the model looks up by name."""
    lines = []
    for name, value in sorted(params.items()):
        lines.append(f"{name} {float(value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(bench, work, with_rtl=False):
    sources = MODEL + [ROOT / "model" / f"{bench}.sv"] + ([RTL] if with_rtl else [])
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"missing source {source}")
    binary = Path(work) / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, sources)], work)
    return binary


def run(command, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise MeasureError(f"{' '.join(command)} failed ({result.returncode}):\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def simulate(binary, work, plusargs):
    return run(["vvp", "-n", str(binary), *plusargs], work)
