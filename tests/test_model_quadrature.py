"""Figures of the quadrature model bench from known signals and records"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import agreement, calibration, quadrature, simulate

CASES = Path(__file__).resolve().parent / "cases"
QUADRATURE = CASES / "quadrature"
PLANT = CASES / "logic_plant.txt"
F_LO = 900e6
F_FRAME = F_LO / 32


# Image rejection from gain ratio and phase error

def ratio(db):
    return 10 ** (db / 20)


def test_joint_budget_of_the_design_review():
    assert quadrature.image_rejection_db(ratio(0.5), math.radians(3.5)) == pytest.approx(27.5, abs=0.05)
    assert quadrature.image_rejection_db(ratio(0.5), 0.0) == pytest.approx(30.8, abs=0.05)
    assert quadrature.image_rejection_db(1.0, math.radians(3.5)) == pytest.approx(30.3, abs=0.05)


def test_rejection_is_even_in_phase_and_in_which_path_is_larger():
    reference = quadrature.image_rejection_db(ratio(0.5), math.radians(3.5))
    assert quadrature.image_rejection_db(ratio(0.5), math.radians(-3.5)) == pytest.approx(reference)
    assert quadrature.image_rejection_db(ratio(-0.5), math.radians(3.5)) == pytest.approx(reference)
    # twice the gain error costs about 6 dB
    assert quadrature.image_rejection_db(ratio(1.0), 0.0) == pytest.approx(24.8, abs=0.05)


def test_matched_paths_and_the_wrong_sideband_stay_finite():
    assert quadrature.image_rejection_db(1.0, 0.0) == quadrature.CEILING_DB
    assert quadrature.image_rejection_db(1.0, math.pi) == -quadrature.CEILING_DB
    # Q leading I by 90 degrees less 180, as a swapped sign or the other sideband gives
    assert quadrature.image_rejection_db(ratio(0.5), math.radians(3.5) - math.pi) == pytest.approx(-27.5, abs=0.05)
    assert quadrature.image_rejection_db(0.0, 0.3) == 0.0


@pytest.mark.parametrize("values", [(float("nan"), 0.0), (1.0, float("inf")), (-1.0, 0.0)])
def test_bad_balance_fails(values):
    with pytest.raises(MeasureError):
        quadrature.image_rejection_db(*values)


# Gain ratio and phase error from records like the model's

def model_like(f_if, amplitude, phase, delay, start=6.0e-6, stop=8.5e-6):
    """An IF tone with a frame harmonic and an alias, sampled once per cycle of an LO delayed by delay"""
    time = np.arange(start, stop, 1 / F_LO) + delay
    output = (amplitude * np.cos(2 * np.pi * f_if * time + phase) + 3e-3
              + 1e-3 * np.cos(2 * np.pi * F_FRAME * time)
              + 0.4 * amplitude * np.cos(2 * np.pi * (F_FRAME - f_if) * time + 0.7))
    return time, output


def iq_pair(gain_db, error_deg, f_if=0.5e6, q_sign=1.0):
    record_i = model_like(f_if, 20e-3, 1.1, 0.0)
    q_phase = 1.1 + math.pi / 2 + math.radians(error_deg)
    record_q = model_like(f_if, q_sign * 20e-3 * ratio(gain_db), q_phase, 0.25 / F_LO)
    return record_i, record_q


def test_known_gain_ratio_and_phase_error():
    record_i, record_q = iq_pair(0.5, 3.5)
    gain_ratio, error = quadrature.balance(record_i, record_q, 0.5e6, 6.2e-6, 8.2e-6)
    assert 20 * math.log10(gain_ratio) == pytest.approx(0.5, abs=1e-4)
    assert math.degrees(error) == pytest.approx(3.5, abs=1e-3)
    assert quadrature.image_rejection_db(gain_ratio, error) == pytest.approx(27.5, abs=0.05)


def test_phase_error_keeps_its_sign():
    record_i, record_q = iq_pair(-1.0, -2.0)
    gain_ratio, error = quadrature.balance(record_i, record_q, 0.5e6, 6.2e-6, 8.2e-6)
    assert 20 * math.log10(gain_ratio) == pytest.approx(-1.0, abs=1e-4)
    assert math.degrees(error) == pytest.approx(-2.0, abs=1e-3)


def test_swapped_sign_or_swapped_paths_read_as_the_image():
    record_i, record_q = iq_pair(0.5, 3.5, q_sign=-1.0)
    gain_ratio, error = quadrature.balance(record_i, record_q, 0.5e6, 6.2e-6, 8.2e-6)
    assert math.degrees(error) == pytest.approx(3.5 - 180, abs=1e-3)
    assert quadrature.image_rejection_db(gain_ratio, error) < -25
    # Q taken for I: Q lags by 90 degrees
    record_i, record_q = iq_pair(0.0, 0.0)
    gain_ratio, error = quadrature.balance(record_q, record_i, 0.5e6, 6.2e-6, 8.2e-6)
    assert abs(math.degrees(error)) == pytest.approx(180, abs=1e-3)
    assert quadrature.image_rejection_db(gain_ratio, error) == -quadrature.CEILING_DB


def test_path_without_the_tone_gives_no_rejection_in_either_order():
    record_i, record_q = iq_pair(0.0, 0.0)
    silent_q = (record_q[0], np.full_like(record_q[1], 3e-3))
    gain_ratio, error = quadrature.balance(record_i, silent_q, 0.5e6, 6.2e-6, 8.2e-6)
    assert gain_ratio < 1e-6
    assert quadrature.image_rejection_db(gain_ratio, error) == pytest.approx(0.0, abs=1e-4)
    silent_i = (record_i[0], np.full_like(record_i[1], 3e-3))
    gain_ratio, error = quadrature.balance(silent_i, record_q, 0.5e6, 6.2e-6, 8.2e-6)
    assert gain_ratio > 1e6
    assert quadrature.image_rejection_db(gain_ratio, error) == pytest.approx(0.0, abs=1e-4)


def test_record_short_of_the_window_fails():
    record_i, record_q = iq_pair(0.5, 3.5)
    with pytest.raises(MeasureError):
        quadrature.balance(record_i, record_q, 0.5e6, 6.2e-6, 8.6e-6)


@pytest.mark.parametrize("name", ["tone_garbled.txt", "missing.txt"])
def test_bad_tone_record_fails(name):
    with pytest.raises(MeasureError):
        agreement.read_model_record(QUADRATURE / name)


def test_window_is_whole_periods_after_the_calibration():
    for f_if, periods in ((0.1e6, 1), (0.5e6, 1), (0.7e6, 2), (5e6, 10)):
        start, stop = quadrature.tone_window(f_if)
        assert start == pytest.approx(quadrature.T_EN + 6.2e-6)
        assert (stop - start) * f_if == pytest.approx(periods)


# Seeds, times and options

def test_q_header_moves_the_seed_only(tmp_path):
    path, seed = quadrature.q_header(QUADRATURE / "header_seed.spice", tmp_path)
    assert seed == 1003
    original = (QUADRATURE / "header_seed.spice").read_text().splitlines()
    moved = path.read_text().splitlines()
    assert [line for line in moved if line not in original] == [".option seed=1003 reltol=1e-3"]
    assert len(moved) == len(original)


@pytest.mark.parametrize("name", ["header_no_seed.spice", "header_two_seeds.spice", "missing.txt"])
def test_header_without_exactly_one_seed_fails(tmp_path, name):
    with pytest.raises(MeasureError):
        quadrature.q_header(QUADRATURE / name, tmp_path)


def test_latest_time_in_both_orders():
    assert quadrature.latest_time({"plus_minus i": 4.2e-6, "minus_plus q": 4.9e-6}) == (4.9e-6, "minus_plus q")
    assert quadrature.latest_time({"plus_minus i": 4.9e-6, "minus_plus q": 4.2e-6}) == (4.9e-6, "plus_minus i")


def test_q_parameters_take_the_prefix():
    joint = quadrature.pair_params({"c_h_p_f": 3e-12}, {"c_h_p_f": 3.1e-12})
    assert joint == {"c_h_p_f": 3e-12, "q_c_h_p_f": 3.1e-12}
    with pytest.raises(MeasureError):
        quadrature.pair_params({"q_c_h_p_f": 3e-12}, {"c_h_p_f": 3.1e-12})


@pytest.mark.parametrize("option", [["--image-if", "0.5e6,abc"], ["--image-if", "-1e5"], ["--image-if", "nan"],
                                    ["--image-if", "5e5,0.5e6"], ["--image-if", "50e6"], ["--image-if", ""]])
def test_garbled_if_option_fails(tmp_path, option):
    with pytest.raises(SystemExit) as stop:
        quadrature.main(["--dir", str(tmp_path), "--params", str(PLANT), "--q-params", str(PLANT), *option])
    assert stop.value.code == 2


def test_one_parameter_file_alone_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        quadrature.main(["--dir", str(tmp_path), "--params", str(PLANT)])
    assert stop.value.code == 2


# Both paths in the model with the state machine's RTL

def plant(**changes):
    params = simulate.read_params(PLANT)
    params.update(changes)
    params["f_lo_hz"] = F_LO
    return params


def test_one_search_trims_each_path_by_its_own_comparator(tmp_path):
    """5 mV on I and -5 mV on Q: I ends on code 24 as in the single path's test, Q on 39"""
    simulate.compile_bench("tb_quadrature", tmp_path, with_rtl=True)
    record_i, record_q = quadrature.run_pair(plant(), plant(), tmp_path, "known", (5e-3, -5e-3))
    assert (record_i.trim, record_q.trim) == (24, 39)
    assert record_i.strobes[0][1] == pytest.approx(5e-3, abs=0.02e-3)
    assert record_q.strobes[0][1] == pytest.approx(-5e-3, abs=0.02e-3)
    assert abs(record_i.output[-1]) <= 0.65e-3 / 2 + 20e-6
    assert abs(record_q.output[-1]) <= 0.65e-3 / 2 + 20e-6
    record_q, record_i = quadrature.run_pair(plant(), plant(), tmp_path, "swapped", (-5e-3, 5e-3))
    assert (record_i.trim, record_q.trim) == (24, 39)


def test_added_offset_shifts_the_sweep(tmp_path):
    simulate.compile_bench("tb_sweep", tmp_path)
    plain = quadrature.sweep_path(plant(), 0.0, tmp_path, "plain")
    shifted = quadrature.sweep_path(plant(), 10e-3, tmp_path, "shifted")
    assert np.allclose(shifted, plain + 10e-3, rtol=0, atol=1e-9)
    assert calibration.lsb(plain) == pytest.approx(0.65e-3, rel=1e-3)


def test_upper_sideband_has_q_leading(tmp_path):
    """Q's gain 0.5 dB high: the tone above f_LO reads 30.8 dB with Q 90 degrees ahead of I, and the
    tone below f_LO, the image, reads the same with its sign turned"""
    simulate.compile_bench("tb_quadrature", tmp_path, with_rtl=True)
    high = plant(conv_gm_p_s=20e-3 * ratio(0.5), conv_gm_n_s=20e-3 * ratio(0.5))
    rejection, gain_ratio, error = quadrature.image_figures(plant(), high, tmp_path, 0.5e6, "wanted")
    assert gain_ratio == pytest.approx(0.5, abs=1e-3)
    assert abs(error) < 1e-3
    assert rejection == pytest.approx(30.8, abs=0.05)
    rejection, gain_ratio, error = quadrature.image_figures(plant(), high, tmp_path, 0.5e6, "image", image=True)
    assert gain_ratio == pytest.approx(0.5, abs=1e-3)
    assert abs(error) == pytest.approx(180, abs=1e-3)
    assert rejection == pytest.approx(-30.8, abs=0.05)


def test_matched_paths_give_the_ceiling(tmp_path):
    simulate.compile_bench("tb_quadrature", tmp_path, with_rtl=True)
    rejection, gain_ratio, error = quadrature.image_figures(plant(), plant(), tmp_path, 2e6, "matched")
    assert rejection == quadrature.CEILING_DB
    assert abs(gain_ratio) < 1e-3 and abs(error) < 1e-3
