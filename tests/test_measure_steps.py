import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, steps

FRAME = 1 / 28.125e6


def settle(time, start, size, tau=30e-9):
    """A step of size at start, settling exponentially."""
    return np.where(time > start, size * (1 - np.exp(-(time - start) / tau)), 0.0)


def write_case(folder, muted=0.62e-3, unmuted=0.60e-3, half=-0.31e-3, gh=60e-6, drop=None):
    time = jittered_time(2.35e-6, 0.5e-9)
    clock = 2e-3 * np.sin(2 * np.pi * time / FRAME)
    out = 1e-3 + settle(time, 0.35e-6, muted) + settle(time, 0.7e-6, half) + settle(time, 1.4e-6, -unmuted) + clock
    history = 0.5e-3 + settle(time, 1.75e-6, 2 * 2e-6 / gh) + clock
    columns = {"v(if_p)": 0.3 + out / 2, "v(if_n)": 0.3 - out / 2,
               "v(xdut.h_p)": 0.3 + history / 2, "v(xdut.h_n)": 0.3 - history / 2}
    columns.pop(drop, None)
    write_wrdata(folder / "steps.txt", "time", time, columns)


def test_known_steps_and_conductance(tmp_path, capsys):
    write_case(tmp_path)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["step_muted_mv"] == pytest.approx(0.62, rel=0.01)
    assert figures["step_unmuted_mv"] == pytest.approx(0.60, rel=0.01)
    assert figures["alpha_ratio"] == pytest.approx(0.60 / 0.62, rel=0.01)
    assert figures["gh_us"] == pytest.approx(60, rel=0.01)
    assert figures["half_step_mv"] == pytest.approx(-0.31, rel=0.01)
    assert figures["half_ratio"] == pytest.approx(-0.5, rel=0.01)


def test_half_unit_with_the_code_shows_its_sign(tmp_path, capsys):
    write_case(tmp_path, half=0.31e-3)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["half_ratio"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("muted, unmuted", [(0.62e-3, 0.31e-3), (0.31e-3, 0.62e-3)])
def test_unequal_steps_in_both_orders(tmp_path, capsys, muted, unmuted):
    write_case(tmp_path, muted=muted, unmuted=unmuted)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["alpha_ratio"] == pytest.approx(unmuted / muted, rel=0.01)


def test_negative_dac_step_keeps_its_sign(tmp_path, capsys):
    write_case(tmp_path, muted=-0.62e-3, unmuted=-0.62e-3)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["step_muted_mv"] == pytest.approx(-0.62, rel=0.01)
    assert figures["alpha_ratio"] == pytest.approx(1.0, rel=0.01)


def test_history_moving_against_the_current_fails(tmp_path):
    write_case(tmp_path, gh=-60e-6)
    with pytest.raises(MeasureError, match="against"):
        steps.main(["--dir", str(tmp_path)])


def test_missing_history_column_fails(tmp_path):
    write_case(tmp_path, drop="v(xdut.h_n)")
    with pytest.raises(MeasureError, match="h_n"):
        steps.main(["--dir", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "steps.txt").write_text(" time v(if_p)\n 1.0 abc\n")
    with pytest.raises(MeasureError):
        steps.main(["--dir", str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        steps.main(["--dir", str(tmp_path)])
