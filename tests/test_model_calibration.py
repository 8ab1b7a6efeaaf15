"""Figures of the model's calibration bench from known records"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import agreement, calibration, simulate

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


# Tone at the pins during calibration

PLANT = Path(__file__).resolve().parent / "cases" / "logic_plant.txt"
TONE_IF = 0.5e6


def plant(**changes):
    params = calibration.read_params(PLANT)
    params.update(changes)
    params["f_lo_hz"] = calibration.F_LO
    return params


def tone_at_output(params, work, amplitude, phase):
    """Amplitude of the tone in the output, from a fit before the first code change"""
    calibration.compile_benches(work)
    params_file = work / "params.txt"
    simulate.write_params(params_file, params)
    quiet = calibration.run_calibration(params_file, work, "quiet")
    loud = calibration.run_calibration(params_file, work, "loud", (amplitude, TONE_IF, phase))
    window = (quiet.time > quiet.t_en + 0.8e-6) & (quiet.time < quiet.strobes[0][0])
    time = quiet.time[window]
    difference = np.interp(time, loud.time, loud.output) - quiet.output[window]
    omega = 2 * np.pi * TONE_IF * time
    basis = np.column_stack([np.cos(omega), np.sin(omega), np.ones_like(time)])
    fit = np.linalg.lstsq(basis, difference, rcond=None)[0]
    return np.hypot(fit[0], fit[1])


def model_gain(params, work):
    params_file = work / "params_gain.txt"
    simulate.write_params(params_file, params)
    binary = simulate.compile_bench("tb_conversion", work)
    return agreement.model_gain(binary, params_file, work, TONE_IF, 0.4e-3, 0.6e-6, 2.6e-6, "gain")


def test_tone_passes_the_mute_ratio(tmp_path):
    """With the mute ratio at 1 the tone reaches the output at the model's conversion gain; at 0.01
    a tone 100 times larger gives the same"""
    gain = model_gain(plant(), tmp_path)
    assert 60 < gain < 150
    open_mute = tone_at_output(plant(mute_ratio=1.0), tmp_path, 20e-6, 1.0)
    assert open_mute == pytest.approx(20e-6 * gain, rel=0.03)
    scaled = tone_at_output(plant(mute_ratio=0.01), tmp_path, 2e-3, 1.0)
    assert scaled == pytest.approx(20e-6 * gain, rel=0.03)


def test_zero_tone_leaves_the_search_unchanged(tmp_path):
    params = plant(os_out_p_v=5e-3)
    record, _ = calibration.run_search_files(params, tmp_path)
    [(code, held)] = calibration.held_offsets(params, tmp_path, [0.0], TONE_IF, 1.0)
    assert code == record.trim == 24
    assert held == pytest.approx(record.output[-1], abs=2e-6)


def test_large_tone_moves_the_held_offset_only_through_an_open_mute(tmp_path):
    calibration.compile_benches(tmp_path)
    # about 5 mV of tone at the comparator with the mute open, 5 uV through the plant's 1e-3
    [(code, held)] = calibration.held_offsets(plant(os_out_p_v=5e-3, mute_ratio=1.0), tmp_path, [60e-6], TONE_IF, 1.0)
    assert abs(code - 24) >= 2
    assert abs(held) > 0.65e-3
    [(code, held)] = calibration.held_offsets(plant(os_out_p_v=5e-3), tmp_path, [60e-6], TONE_IF, 1.0)
    assert code == 24


@pytest.mark.parametrize("option", [["--tone-mv", "86,abc"], ["--tone-mv", "-5"], ["--tone-mv", "nan"],
                                    ["--tone-mv", "20,20.0"], ["--tone-mv", ""], ["--tone-mv", "20", "--tone-if", "0"],
                                    ["--tone-mv", "20", "--tone-if", "fast"]])
def test_garbled_tone_option_fails(tmp_path, option):
    with pytest.raises(SystemExit) as stop:
        calibration.main(["--dir", str(tmp_path), "--params", str(PLANT), *option])
    assert stop.value.code == 2


def test_tone_phase_follows_the_seed():
    assert calibration.tone_phase(3) == calibration.tone_phase(3)
    assert calibration.tone_phase(3) != calibration.tone_phase(4)
    assert all(0 <= calibration.tone_phase(seed) < 2 * np.pi for seed in range(20))
    assert calibration.sample_seed("") == 0
    assert calibration.sample_seed("17") == 17
    with pytest.raises(MeasureError):
        calibration.sample_seed("seven")
