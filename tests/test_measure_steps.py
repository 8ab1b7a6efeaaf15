import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, steps

FRAME = 1 / 28.125e6


def settle(time, start, size, tau=40e-9):
    """A step of size at start through two equal poles."""
    t = np.clip(time - start, 0, None) / tau
    return size * (1 - (1 + t) * np.exp(-t))


def write_case(folder, code=0.65e-3, half=-0.325e-3, gh=60e-6, drop=None):
    time = jittered_time(2.4e-6, 0.5e-9)
    clock = 2e-3 * np.sin(2 * np.pi * time / FRAME)
    out = 1e-3 + settle(time, 0.6e-6, code) + settle(time, 1.2e-6, half) + clock
    history = 0.5e-3 + settle(time, 1.8e-6, 2 * 2e-6 / gh) + clock
    columns = {"v(if_p)": 0.3 + out / 2, "v(if_n)": 0.3 - out / 2,
               "v(xdut.h_p)": 0.3 + history / 2, "v(xdut.h_n)": 0.3 - history / 2}
    columns.pop(drop, None)
    write_wrdata(folder / "steps.txt", "time", time, columns)


def test_known_steps_and_conductance(tmp_path, capsys):
    write_case(tmp_path)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["code_step_mv"] == pytest.approx(0.65, rel=0.01)
    assert figures["half_step_mv"] == pytest.approx(-0.325, rel=0.01)
    assert figures["half_ratio"] == pytest.approx(-0.5, rel=0.01)
    assert figures["gh_us"] == pytest.approx(60, rel=0.01)


@pytest.mark.parametrize("half", [0.325e-3, -0.1e-3])
def test_half_unit_sign_and_size(tmp_path, capsys, half):
    write_case(tmp_path, half=half)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["half_ratio"] == pytest.approx(half / 0.65e-3, rel=0.01)


def test_negative_dac_step_keeps_its_sign(tmp_path, capsys):
    write_case(tmp_path, code=-0.65e-3, half=0.325e-3)
    figures = run_main(steps.main, ["--dir", str(tmp_path)], capsys)
    assert figures["code_step_mv"] == pytest.approx(-0.65, rel=0.01)
    assert figures["half_ratio"] == pytest.approx(-0.5, rel=0.01)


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
