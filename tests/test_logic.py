"""Calibration state machine benches through tools/logic_bench.py"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from model.simulate import MODEL

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "logic_bench.py"
CASES = ROOT / "tests" / "cases"

# The failing benches sweep 16 offsets instead of 128 to keep their CPU time short.
SHORT_SWEEP = "+sweep_points=16"


def run_bench(**env):
    return subprocess.run(
        [sys.executable, RUNNER],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env={**os.environ, **env},
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def listed_cases(name):
    lines = (CASES / name).read_text().splitlines()
    return sum(1 for line in lines if line.strip() and not line.startswith("#"))


def test_benches_pass():
    result = run_bench()
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["reset_unknowns"] == 0
    assert found["failures"] == 0
    assert found["calibration_cycles"] == 136
    # half an LSB, and the band where the plant's settling decides a tie between two codes
    assert 0 < found["max_residual_mv"] <= 0.325 + 0.020
    # the sweeps give a few ties and the tie cases of logic_iq.txt up to six more
    assert found["single_near_ties"] < 5 and found["near_ties"] < 15

    # both runs, every listed case after a sweep of 128, and inverted cases on each path
    assert found["single_cases"] == 128 + listed_cases("logic_sar.txt")
    assert found["iq_cases"] == 128 + listed_cases("logic_iq.txt")
    assert found["single_failures"] == found["iq_failures"] == 0
    assert found["iq_inverted_cases_i"] >= 2 and found["iq_inverted_cases_q"] >= 2


def test_missing_rtl_fails(tmp_path):
    result = run_bench(LOGIC_RTL=str(tmp_path / "seltap_ctrl.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# A DAC or comparator of the wrong sign must be caught on its own path only
@pytest.mark.parametrize("plusarg, single, path_i, path_q", [
    ("+dac_flip=1", True, True, False),
    ("+cmp_flip=2", False, False, True),
])
def test_wrong_sign_fails(plusarg, single, path_i, path_q):
    result = run_bench(LOGIC_SAR_PLUSARGS=f"{plusarg} {SHORT_SWEEP}")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["single_failures"] > 20) == single
    assert (found["iq_failures_i"] > 20) == path_i
    assert (found["iq_failures_q"] > 20) == path_q
    assert found["failures"] == found["single_failures"] + found["iq_failures"]
    assert found["iq_failures"] >= found["iq_failures_i"] + found["iq_failures_q"]


# The quadrature run reads eight values a line, each sign 1 or -1, and must stop on anything else.
@pytest.mark.parametrize("line", ["5.3 1.0 1 1", "5.3 1.0 1 1 -7.9 -1.0 1 x", "5.3 1.0 1 1 -7.9 -1.0 2 1"])
def test_bad_case_line_fails(tmp_path, line):
    cases = tmp_path / "cases.txt"
    cases.write_text(f"{line}\n")
    binary = tmp_path / "tb_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-P", "tb_sar.PATHS=2", "-o", binary,
                    *MODEL, ROOT / "rtl" / "seltap_ctrl.sv", ROOT / "tests" / "logic" / "tb_sar.sv"],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", binary, f"+cases={cases}", f"+params={CASES / 'logic_plant.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cases.txt:1:" in result.stdout + result.stderr
    assert "failures =" not in result.stdout
