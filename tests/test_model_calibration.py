"""Figures of the model's calibration bench from known records"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import calibration

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_sweep_step_and_best_code():
    sweep = calibration.read_sweep(CASES / "sweep_ok.txt")
    assert calibration.lsb(sweep) == pytest.approx(0.8e-3)
    # output (c - 31.5) 0.8 mV + 2 mV is nearest zero at code 29 (-0.0 mV); a comparator
    # offset of +1.6 mV moves the balance two codes down, and -1.6 mV two codes up
    assert calibration.best_code(sweep, 0.0) == 29
    assert calibration.best_code(sweep, 1.6e-3) == 27
    assert calibration.best_code(sweep, -1.6e-3) == 31


def test_falling_sweep_gives_negative_step():
    sweep = calibration.read_sweep(CASES / "sweep_ok.txt")[::-1]
    assert calibration.lsb(sweep) == pytest.approx(-0.8e-3)
    assert calibration.best_code(sweep, 0.0) == 63 - 29


@pytest.mark.parametrize("name", ["sweep_short.txt", "sweep_garbled.txt", "missing.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(MeasureError):
        calibration.read_sweep(CASES / name)


def test_settle_time_from_en():
    record = calibration.read_calibration(CASES / "calibration_ok.txt")
    assert record.t_en == pytest.approx(200e-9)
    assert record.trim == 21 and record.cal_done == 1
    assert record.strobes[0][1] == pytest.approx(5e-3)
    # within 0.6 mV of the final 0.1 mV from the trace point at 4 us, the last one outside
    # being 1 mV at 3 us: 3.8 us after en
    assert calibration.settle_time(record, 0.6e-3) == pytest.approx(3.8e-6)
    # a tighter band is left only at 5 us
    assert calibration.settle_time(record, 0.15e-3) == pytest.approx(4.8e-6)


def test_output_that_never_settles_fails():
    record = calibration.read_calibration(CASES / "calibration_ok.txt")
    record.output = record.output.copy()
    record.output[-2] = 1e-3
    with pytest.raises(MeasureError):
        calibration.settle_time(record, 0.4e-3)


@pytest.mark.parametrize("name", ["calibration_five_strobes.txt", "calibration_garbled.txt", "missing.txt"])
def test_bad_calibration_record_fails(name):
    with pytest.raises(MeasureError):
        calibration.read_calibration(CASES / name)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    calibration.simulate.write_params(path, {"c_h_p_f": 3.2e-12, "cmp_sign": -1})
    assert calibration.read_params(path) == {"c_h_p_f": 3.2e-12, "cmp_sign": -1.0}
    path.write_text("c_h_p_f 3.2e-12\ncmp_sign\n")
    with pytest.raises(MeasureError):
        calibration.read_params(path)
    path.write_text("c_h_p_f nan\n")
    with pytest.raises(MeasureError):
        calibration.read_params(path)


def test_model_calibrates_a_known_plant(tmp_path):
    """The model and the RTL on the logic bench's plant with 5 mV of output offset"""
    params = calibration.read_params(Path(__file__).resolve().parent / "cases" / "logic_plant.txt")
    params["os_out_p_v"] = 5e-3
    record, sweep = calibration.run_search_files(params, tmp_path)
    step = calibration.lsb(sweep)
    assert step == pytest.approx(0.65e-3, rel=1e-3)
    # before trim: the offset itself at code 100000 with the half unit on
    assert record.strobes[0][1] == pytest.approx(5e-3, abs=0.02e-3)
    # 5 mV needs 7.7 codes down from 31.5, so the search ends on code 24
    assert record.trim == 24
    assert abs(record.output[-1]) <= step / 2 + 20e-6
    assert np.isclose(sweep[24], 5e-3 + (24 - 31.5) * 0.65e-3, atol=2e-6)
