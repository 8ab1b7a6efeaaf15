import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, conversion

ROOT = Path(__file__).parent.parent
FULL = ["v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)", "v(vdd)", "i(vsupply)", "v(ibias)", "i(vibias)"]


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_case(folder, aliases, invert=False, blocker=1e-3):
    """1 mV differential tones in, 50 mV wanted tone out, with the given blocker aliases."""
    time = jittered_time(3e-6, 100e-12)
    rf = tone(time, 1e-3, 900.5e6, 0.2) + tone(time, blocker, 920e6, 0.4) + tone(time, 0.1e-3, 900e6)
    output = 3e-3 + tone(time, 50e-3, 0.5e6, 1.0) + tone(time, 0.3e-3, 27.625e6)
    output += tone(time, 2e-3, 28.125e6) + tone(time, 1e-3, 112.5e6) + 2e2 * (time - 2e-6)
    for freq, amplitude in aliases.items():
        output += tone(time, amplitude, freq, 0.7)
    if invert:
        output = -output
    columns = {
        "v(rf_p)": 0.6 + rf / 2 + tone(time, 0.2e-3, 900e6),
        "v(rf_n)": 0.6 - rf / 2 + tone(time, 0.2e-3, 900e6),
        "v(if_p)": 0.3 + output / 2,
        "v(if_n)": 0.3 - output / 2,
        "v(vdd)": 1.8 + tone(time, 1e-3, 28.125e6),
        "i(vsupply)": np.full_like(time, -3e-3),
        "v(ibias)": np.full_like(time, 0.5),
        "i(vibias)": np.full_like(time, 20e-6),
    }
    write_wrdata(folder / "conversion.txt", "time", time, columns)
    return folder


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    # the alias above f_lo/8 is the largest but does not count by default
    return write_case(tmp_path_factory.mktemp("base"), {8.125e6: 0.5e-3, 20e6: 0.2e-3, 132.5e6: 2e-3})


def check(figures, worst):
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(50 / 0.5), abs=1e-3)
    assert figures["worst_alias_mhz"] == pytest.approx(worst)
    assert figures["worst_alias_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(5.41, rel=1e-6)
    assert figures["if_amplitude_mv"] == pytest.approx(50, rel=1e-4)
    assert figures["rf_amplitude_mv"] == pytest.approx(1, rel=1e-4)
    assert figures["blocker_amplitude_mv"] == pytest.approx(1, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(3, abs=1e-3)


def test_larger_alias_first(base, capsys):
    check(run_main(conversion.main, ["--dir", str(base)], capsys), 8.125)


def test_larger_alias_second(tmp_path, capsys):
    write_case(tmp_path, {8.125e6: 0.2e-3, 20e6: 0.5e-3, 132.5e6: 2e-3})
    check(run_main(conversion.main, ["--dir", str(tmp_path)], capsys), 20.0)


def test_ngspice_transient(tmp_path, capsys, cases):
    shutil.copy(cases / "conversion_check.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "conversion_check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = run_main(conversion.main, ["--dir", str(tmp_path)], capsys)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(50 / 0.2), abs=1e-3)
    assert figures["worst_alias_mhz"] == pytest.approx(8.125)
    assert figures["power_mw"] == pytest.approx(5.41, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(2, abs=1e-3)


def test_inverted_output_keeps_gain(tmp_path, capsys):
    write_case(tmp_path, {8.125e6: 0.5e-3}, invert=True)
    figures = run_main(conversion.main, ["--dir", str(tmp_path)], capsys)
    assert figures["gain_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-3, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(5.41, rel=1e-6)


def test_alias_limit_counts_every_alias(base, capsys):
    figures = run_main(conversion.main, ["--dir", str(base), "--alias-limit", "1e9"], capsys)
    assert figures["worst_alias_mhz"] == pytest.approx(132.5)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(50 / 2), abs=1e-3)


def test_missing_blocker_fails(tmp_path):
    write_case(tmp_path, {8.125e6: 0.5e-3}, blocker=0.0)
    with pytest.raises(MeasureError, match="missing"):
        conversion.main(["--dir", str(tmp_path)])


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 3e-6, 50)
    write_wrdata(tmp_path / "conversion.txt", "time", time, {name: time for name in FULL[:-1]})
    with pytest.raises(MeasureError, match="i\\(vibias\\)"):
        conversion.main(["--dir", str(tmp_path)])


def test_window_outside_record_fails(base):
    with pytest.raises(MeasureError, match="outside"):
        conversion.main(["--dir", str(base), "--stop", "4e-6"])


def test_coinciding_terms_fail(base):
    with pytest.raises(MeasureError, match="falls on"):
        conversion.main(["--dir", str(base), "--f-blocker", "28.625e6"])


def test_short_window_is_rank_deficient(base):
    with pytest.raises(MeasureError, match="rank"):
        conversion.main(["--dir", str(base), "--start", "2.9e-6"])


def command(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.conversion"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_line(base):
    done = command(base)
    assert done.returncode == 0, done.stderr
    assert "gain_db = 33.97" in done.stdout


def test_command_line_missing_and_garbled_file(tmp_path, cases):
    done = command(tmp_path)
    assert done.returncode != 0
    assert "missing file" in done.stderr
    (tmp_path / "conversion.txt").write_text((cases / "ragged.txt").read_text())
    done = command(tmp_path)
    assert done.returncode != 0
    assert "unreadable" in done.stderr
    assert done.stdout == ""
