"""Calibration state machine benches through tools/logic_bench.py"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "logic_bench.py"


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


def test_benches_pass():
    result = run_bench()
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["reset_unknowns"] == 0
    assert found["failures"] == 0
    assert found["calibration_cycles"] == 136
    # half an LSB, and the band where the plant's settling decides a tie between two codes
    assert 0 < found["max_residual_mv"] <= 0.325 + 0.020
    assert found["near_ties"] < 5


def test_missing_rtl_fails(tmp_path):
    result = run_bench(LOGIC_RTL=str(tmp_path / "seltap_ctrl.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# A swapped DAC sign or an inverted comparator must be caught by the bench
@pytest.mark.parametrize("plusarg", ["+dac_sign=-1", "+cmp_invert=1"])
def test_wrong_sign_fails(plusarg):
    result = run_bench(LOGIC_SAR_PLUSARGS=plusarg)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 100
