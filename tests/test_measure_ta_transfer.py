import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, ta_transfer

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 900.5e6
RATIO = 0.92
SETTLE = 4e-9
AMPLITUDES = 1e-3 * 300 ** (np.arange(20) / 19)


def transfer_runs(folder, g1, g3, g5=0.0, ascending=True):
    """One run per source amplitude, appended as the deck does, with I = g1 v + g3 v^3 + g5 v^5 at the pin."""
    blocks = []
    amplitudes = AMPLITUDES if ascending else AMPLITUDES[::-1]
    for index, amplitude in enumerate(amplitudes):
        time = SETTLE + jittered_time(6 / FREQUENCY, 20e-12, seed=index + 1)
        phase = 2 * np.pi * FREQUENCY * time
        source = amplitude * np.cos(phase)
        pin = RATIO * amplitude * np.cos(phase - 0.3)
        current = g1 * 2 * pin + g3 * (2 * pin) ** 3 + g5 * (2 * pin) ** 5
        blocks.append((time, {"v(rfp_s)": 0.9 + source, "v(rfn_s)": 0.9 - source,
                              "v(rf_p)": 0.9 + pin, "v(rf_n)": 0.9 - pin,
                              "i(vx_p)": current / 2 + 1e-6, "i(vx_n)": -current / 2 + 1e-6}))
    columns = {name: np.concatenate([block[1][name] for block in blocks]) for name in blocks[0][1]}
    write_wrdata(folder / "ta_transfer.txt", "time", np.concatenate([block[0] for block in blocks]), columns)


def compression_amplitude(g1, g3, g5):
    """Differential pin amplitude where g1 + 3/4 g3 A^2 + 5/8 g5 A^4 falls to g1 less 1 dB."""
    roots = np.roots([0.625 * g5, 0.75 * g3, g1 * (1 - 10 ** (-1 / 20))])
    return math.sqrt(min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0))


def dbm(pin_amplitude):
    return 10 * math.log10((pin_amplitude / RATIO) ** 2 / 800 / 1e-3)


@pytest.mark.parametrize("ascending", [True, False])
def test_compressive_cubic(tmp_path, capsys, ascending):
    transfer_runs(tmp_path, 20e-3, -0.05, ascending=ascending)
    figures = run_main(ta_transfer.main, ["--dir", str(tmp_path)], capsys)
    assert figures["g1_ms"] == pytest.approx(20, rel=1e-3)
    assert figures["g3"] == pytest.approx(-0.05, rel=0.02)
    assert figures["pin_ratio"] == pytest.approx(RATIO, rel=1e-4)
    compression = compression_amplitude(20e-3, -0.05, 0)
    assert figures["p1db_pin_mv"] == pytest.approx(1e3 * compression, rel=0.01)
    assert figures["p1db_dbm"] == pytest.approx(dbm(compression), abs=0.1)
    iip3 = math.sqrt(4 / 3 * 20e-3 / 0.05)
    assert figures["iip3_pin_mv"] == pytest.approx(1e3 * iip3, rel=0.01)
    assert figures["iip3_dbm"] == pytest.approx(dbm(iip3), abs=0.1)


@pytest.mark.parametrize("ascending", [True, False])
def test_expansion_before_compression(tmp_path, capsys, ascending):
    # the gain rises by 0.12 dB near 120 mV before the fifth-order term turns it down
    transfer_runs(tmp_path, 20e-3, 0.05, g5=-2.0, ascending=ascending)
    figures = run_main(ta_transfer.main, ["--dir", str(tmp_path)], capsys)
    assert figures["g3"] == pytest.approx(0.05, rel=0.02)
    assert figures["g5"] == pytest.approx(-2.0, rel=0.05)
    compression = compression_amplitude(20e-3, 0.05, -2.0)
    assert figures["p1db_pin_mv"] == pytest.approx(1e3 * compression, rel=0.02)
    assert figures["iip3_pin_mv"] == pytest.approx(1e3 * math.sqrt(4 / 3 * 20e-3 / 0.05), rel=0.01)


def test_cubic_order_alone(tmp_path, capsys):
    transfer_runs(tmp_path, 15e-3, -0.08)
    figures = run_main(ta_transfer.main, ["--dir", str(tmp_path), "--order", "3"], capsys)
    assert figures["g1_ms"] == pytest.approx(15, rel=1e-3)
    assert figures["g3"] == pytest.approx(-0.08, rel=0.02)
    assert "g5" not in figures


def test_curve_that_never_compresses_fails(tmp_path):
    transfer_runs(tmp_path, 20e-3, 0.05)
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        ta_transfer.main(["--dir", str(tmp_path)])


def test_linear_curve_has_no_iip3(tmp_path):
    transfer_runs(tmp_path, 20e-3, 0.0)
    with pytest.raises(MeasureError):
        ta_transfer.main(["--dir", str(tmp_path)])


def test_missing_and_garbled_inputs_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        ta_transfer.main(["--dir", str(tmp_path)])
    for name, message in (("ragged.txt", "unreadable"), ("nan.txt", "nan"), ("text.txt", "unreadable"),
                          ("header_only.txt", "no data rows"), ("ta_transfer_short.txt", "at least 6")):
        (tmp_path / "ta_transfer.txt").write_text((cases / name).read_text())
        with pytest.raises(MeasureError, match=message):
            ta_transfer.main(["--dir", str(tmp_path)])


def command(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.ta_transfer"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    transfer_runs(tmp_path, 20e-3, -0.05)
    done = command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "g1_ms = 20" in done.stdout
    (tmp_path / "ta_transfer.txt").write_text("garbled\n")
    done = command(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
