"""Record of the model's calibration with a tone, from known run folders"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import calibration_tone  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibration_tone"
AMPLITUDES = [0.0, 7.713, 86.0]


def test_levels_against_the_linearity_reference():
    # 0 dBm is 894 mV open-circuit across 100 ohm, and 86 mV at the pins is about -19.7 dBm
    assert calibration_tone.pin_mv(0.0, 1.0) == pytest.approx(894.43, abs=0.01)
    assert calibration_tone.pin_mv(-19.66, 0.924) == pytest.approx(86.0, abs=0.1)
    assert calibration_tone.dbm(86.0, 0.924) == pytest.approx(-19.66, abs=0.01)
    assert calibration_tone.dbm(0.0, 0.924) is None
    assert calibration_tone.combined([0.0, 86.0], -40.6, 0.924) == AMPLITUDES
    # an amplitude listed twice after rounding is taken once
    assert calibration_tone.combined([7.7131, 86.0], -40.6, 0.924) == [7.713, 86.0]


def test_worst_sample_in_both_orders():
    assert calibration_tone.worst({1: 1.0, 2: 3.0}) == (3.0, 2)
    assert calibration_tone.worst({1: 3.0, 2: 1.0}) == (3.0, 1)


def test_largest_tone_that_holds():
    assert calibration_tone.largest_held({0.0: {1: 1.0}, 20.0: {1: 3.9}, 86.0: {1: 4.1}, 130.0: {1: 3.0}}) == 20.0
    assert calibration_tone.largest_held({86.0: {1: 4.1}, 0.0: {1: 1.0}}) == 0.0
    assert calibration_tone.largest_held({0.0: {1: 4.5}, 20.0: {1: 1.0}}) is None


def test_runs_read_by_amplitude_and_sample():
    offsets, ratios = calibration_tone.read_runs(CASES, "ss_hot", 3, AMPLITUDES)
    assert calibration_tone.worst(offsets[0.0]) == (1.2, 1)
    assert calibration_tone.worst(offsets[86.0]) == (4.6, 2)
    assert ratios == {1: 3.1e-4, 2: 3.3e-4, 3: 2.9e-4}


def test_report(tmp_path):
    out = tmp_path / "calibration_tone.md"
    calibration_tone.main(["report", "--mv", "0,86", "--compression-dbm", "-40.6", "--pin-ratio", "0.924",
                           "--dir", str(CASES), "--corner", "ss_hot", "--samples", "3", "--tone-if", "0.5e6",
                           "--cpu", str(CASES / "cpu.txt"), "--commit", "abc1234", "--out", str(out)])
    text = out.read_text()
    assert "| 7.713 (compression) | -40.6 | 1.30 | 1 | 0 |" in text
    assert "| 86 | -19.7 | 4.60 | 2 | 1 |" in text
    assert "still holds is 7.713 mV" in text
    assert "69.6 to 70.8 dB" in text
    assert "4.3 CPU-minutes" in text


def copy_cases(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    return folder


@pytest.mark.parametrize("damage", ["garbled", "missing_amplitude", "missing_sample", "extra_sample", "no_ratio"])
def test_bad_runs_fail(tmp_path, damage):
    folder = copy_cases(tmp_path)
    log = folder / "ss_hot_sample_2" / "command.log"
    if damage == "garbled":
        log.write_text(log.read_text().replace("tone_86mv_offset_mv = 4.6", "tone_86mv_offset_mv = 4.6 mV"))
    elif damage == "missing_amplitude":
        log.write_text(log.read_text().replace("tone_86mv_offset_mv", "tone_85mv_offset_mv"))
    elif damage == "missing_sample":
        shutil.rmtree(folder / "ss_hot_sample_3")
    elif damage == "extra_sample":
        shutil.copytree(folder / "ss_hot_sample_3", folder / "ss_hot_sample_4")
    else:
        (folder / "ss_hot_sample_1" / "params_tone.txt").write_text("conv_gm_p_s 0.0184\n")
    with pytest.raises(calibration_tone.ReportError):
        calibration_tone.read_runs(folder, "ss_hot", 3, AMPLITUDES)


def test_garbled_amplitudes_fail():
    with pytest.raises(SystemExit):
        calibration_tone.main(["amplitudes", "--mv", "0,86,x", "--compression-dbm", "-40.6", "--pin-ratio", "0.924"])
    with pytest.raises(SystemExit):
        calibration_tone.main(["amplitudes", "--mv", "0,86", "--compression-dbm", "-40.6", "--pin-ratio", "1.5"])
