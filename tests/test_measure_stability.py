import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import run_main, write_wrdata
from measure import MeasureError, stability

FREQ = np.logspace(0, 10, 101)


def loop_gain(freq, gain, poles):
    result = gain * np.ones_like(freq, dtype=complex)
    for pole in poles:
        result /= 1 + 1j * freq / pole
    return result


def analytic(gain, poles):
    """Crossover and phase margin of gain / prod(1 + s/p), in Hz and degrees."""
    magnitude = lambda freq: abs(loop_gain(np.array([freq]), gain, poles)[0]) - 1
    crossover = brentq(magnitude, 1.0, 1e12, xtol=1e-6, rtol=1e-12)
    return crossover, 180 - np.degrees(sum(np.arctan(crossover / pole) for pole in poles))


def write_loop(folder, name, loop, column="loop", extra=None):
    columns = {column: loop} | (extra or {})
    write_wrdata(folder / f"{name}_loop.txt", "frequency", FREQ, columns)


OTA = (1000.0, [10e3, 50e6])
TA = (300.0, [1e5, 20e6, 60e6])


def test_two_loops_against_analytic(tmp_path, capsys):
    write_loop(tmp_path, "ota", loop_gain(FREQ, *OTA))
    write_loop(tmp_path, "ta", loop_gain(FREQ, *TA))
    figures = run_main(stability.main, ["--dir", str(tmp_path)], capsys)
    for name, case in (("ota", OTA), ("ta", TA)):
        crossover, margin = analytic(*case)
        assert figures[f"{name}_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
        assert figures[f"{name}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["ota_phase_margin_deg"] > figures["ta_phase_margin_deg"] + 10


def test_margin_below_zero_needs_unwrapping(tmp_path, capsys):
    case = (1e4, [1e4, 5e6, 5e6])
    crossover, margin = analytic(*case)
    assert margin < 0
    write_loop(tmp_path, "ota", loop_gain(FREQ, *case))
    figures = run_main(stability.main, ["--dir", str(tmp_path), "--loops", "ota"], capsys)
    assert figures["ota_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_one_loop_alone(tmp_path, capsys):
    write_loop(tmp_path, "ta", loop_gain(FREQ, *TA))
    figures = run_main(stability.main, ["--dir", str(tmp_path), "--loops", "ta"], capsys)
    assert set(figures) == {"ta_phase_margin_deg", "ta_crossover_mhz"}
    with pytest.raises(MeasureError, match="missing file"):
        stability.main(["--dir", str(tmp_path)])


@pytest.mark.parametrize("loop, message", [
    (-loop_gain(FREQ, *OTA), "positive real"),
    (loop_gain(FREQ, 0.5, [1e3]), "already below 1"),
    (loop_gain(FREQ, 1e6, [1.0]) * 1e5, "never falls"),
])
def test_bad_loops_fail(tmp_path, loop, message):
    write_loop(tmp_path, "ota", loop)
    with pytest.raises(MeasureError, match=message):
        stability.main(["--dir", str(tmp_path), "--loops", "ota"])


def test_column_choice(tmp_path, capsys):
    write_loop(tmp_path, "ota", loop_gain(FREQ, *OTA), extra={"v(out)": loop_gain(FREQ, 1.0, [1e9])})
    with pytest.raises(MeasureError, match="one complex"):
        stability.main(["--dir", str(tmp_path), "--loops", "ota"])
    figures = run_main(stability.main, ["--dir", str(tmp_path), "--loops", "ota", "--column", "LOOP"], capsys)
    assert figures["ota_phase_margin_deg"] == pytest.approx(analytic(*OTA)[1], abs=0.5)
    with pytest.raises(MeasureError, match="no column"):
        stability.main(["--dir", str(tmp_path), "--loops", "ota", "--column", "v(x)"])


def test_real_column_and_garbled_file_fail(tmp_path, cases):
    write_wrdata(tmp_path / "ota_loop.txt", "frequency", FREQ, {"vdb(out)": np.zeros_like(FREQ)})
    with pytest.raises(MeasureError, match="one complex"):
        stability.main(["--dir", str(tmp_path), "--loops", "ota"])
    (tmp_path / "ota_loop.txt").write_text((cases / "ragged.txt").read_text())
    with pytest.raises(MeasureError):
        stability.main(["--dir", str(tmp_path), "--loops", "ota"])
