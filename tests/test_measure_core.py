import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, core

CURRENT = 1e-6
SLOT = 8 / 900e6


def settling(time, start, rise, tau):
    elapsed = np.clip(time - start, 0, None)
    return rise * (1 - np.exp(-elapsed / tau))


def rotation(time, size):
    """A different charge left by each of the eight rotating capacitors, volts."""
    pattern = size * np.array([0.3, -0.8, 0.5, 0.1, -0.2, 0.9, -0.6, -0.2])
    return pattern[np.floor(time / SLOT).astype(int) % 8]


def write_zero(folder, offset, stop=570e-9, ripple=3e-3):
    """Zero-input record whose B settles to offset, volts, under a charge pattern of one rotation."""
    time = jittered_time(stop, 20e-12, seed=2)
    buffer = (offset * (1 - np.exp(-time / 40e-9)) + rotation(time, ripple)) / 2
    write_wrdata(folder / "core_zero.txt", "time", time, {"v(b_p)": 0.3 + buffer, "v(b_n)": 0.3 - buffer})


def write_case(folder, tau_history, tau_buffer, g_h=60e-6, stop=590e-9, sign=1, ripple=2e-3):
    time = jittered_time(stop, 20e-12)
    history = sign * settling(time, 300e-9, 2 * CURRENT / g_h, tau_history) / 2 + rotation(time, ripple)
    buffer = settling(time, 10e-9, 2 * CURRENT / g_h, tau_buffer) / 2
    columns = {"v(h_p)": 0.3 + history, "v(h_n)": 0.3 - history,
               "v(b_p)": 0.3 + buffer + history, "v(b_n)": 0.3 - buffer - history}
    write_wrdata(folder / "core.txt", "time", time, columns)
    write_zero(folder, -0.4e-3)


def pole_mhz(tau):
    return 1e-6 / (2 * np.pi * tau)


@pytest.mark.parametrize("tau_history, tau_buffer", [(80e-9, 60e-9), (60e-9, 80e-9)])
def test_poles_in_both_orders(tmp_path, capsys, tau_history, tau_buffer):
    write_case(tmp_path, tau_history, tau_buffer)
    figures = run_main(core.main, ["--dir", str(tmp_path)], capsys)
    assert figures["f_h_mhz"] == pytest.approx(pole_mhz(tau_history), rel=1e-3)
    assert figures["f_b_mhz"] == pytest.approx(pole_mhz(tau_buffer), rel=1e-3)


def test_conductance(tmp_path, capsys):
    write_case(tmp_path, 80e-9, 60e-9, g_h=56.25e-6)
    figures = run_main(core.main, ["--dir", str(tmp_path)], capsys)
    assert figures["g_h_us"] == pytest.approx(56.25, rel=2e-3)
    figures = run_main(core.main, ["--dir", str(tmp_path), "--current", "2e-6"], capsys)
    assert figures["g_h_us"] == pytest.approx(112.5, rel=2e-3)


def test_history_against_the_step_fails(tmp_path):
    write_case(tmp_path, 80e-9, 60e-9, sign=-1)
    with pytest.raises(MeasureError, match="against the current step"):
        core.main(["--dir", str(tmp_path)])


def test_short_record_fails(tmp_path):
    write_case(tmp_path, 80e-9, 60e-9, stop=340e-9)
    with pytest.raises(MeasureError, match="fewer than"):
        core.main(["--dir", str(tmp_path)])


def test_node_that_does_not_settle_fails(tmp_path):
    write_case(tmp_path, 80e-9, -60e-9)
    with pytest.raises(MeasureError, match="do not settle"):
        core.main(["--dir", str(tmp_path)])


def test_bad_inputs_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        core.main(["--dir", str(tmp_path)])
    (tmp_path / "core.txt").write_text((cases / "nan.txt").read_text())
    with pytest.raises(MeasureError, match="nan"):
        core.main(["--dir", str(tmp_path)])
    write_wrdata(tmp_path / "core.txt", "time", np.linspace(0, 590e-9, 100), {"v(h_p)": np.zeros(100)})
    with pytest.raises(MeasureError, match="no column"):
        core.main(["--dir", str(tmp_path)])


@pytest.mark.parametrize("offset", [-0.7e-3, 0.25e-3])
def test_zero_input_mean(tmp_path, capsys, offset):
    write_case(tmp_path, 80e-9, 60e-9)
    write_zero(tmp_path, offset)
    figures = run_main(core.main, ["--dir", str(tmp_path)], capsys)
    assert figures["b_zero_mv"] == pytest.approx(1e3 * offset, rel=1e-2)


def test_zero_input_short_record_fails(tmp_path):
    write_case(tmp_path, 80e-9, 60e-9)
    write_zero(tmp_path, -0.4e-3, stop=480e-9)
    with pytest.raises(MeasureError, match="fewer than 2 whole rotations"):
        core.main(["--dir", str(tmp_path)])


def test_zero_input_bad_inputs_fail(tmp_path, cases):
    write_case(tmp_path, 80e-9, 60e-9)
    (tmp_path / "core_zero.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        core.main(["--dir", str(tmp_path)])
    (tmp_path / "core_zero.txt").write_text((cases / "nan.txt").read_text())
    with pytest.raises(MeasureError, match="nan"):
        core.main(["--dir", str(tmp_path)])
    write_wrdata(tmp_path / "core_zero.txt", "time", np.linspace(0, 570e-9, 100), {"v(b_p)": np.zeros(100)})
    with pytest.raises(MeasureError, match="no column"):
        core.main(["--dir", str(tmp_path)])
