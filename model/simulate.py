"""Icarus runs of the model's benches."""

import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in ("model_params.sv", "seltap_side.sv", "seltap_model.sv")]
RTL = ROOT / "rtl" / "seltap_ctrl.sv"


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
