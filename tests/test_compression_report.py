import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import compression_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "compression"
TONES = ["0.4m", "4.48m", "6.33m", "8.94m", "12.6m"]
BLOCKERS = ["89.4m", "159m", "283m", "503m"]
GAIN_DB = 39.4
TONE_RATIO = 0.92
BLOCKER_RATIO = 0.9


def limiter(amplitude, limit):
    """Fundamental gain of a hard limiter at limit for a sine of this amplitude."""
    if amplitude <= limit:
        return 1.0
    share = limit / amplitude
    return 2 / math.pi * (math.asin(share) + share * math.sqrt(1 - share ** 2))


def write_run(folder, name, figures, cpu="310.5 2.5"):
    (folder / name / "spec" / "compression" / f"tt_{name}").mkdir(parents=True)
    post = folder / name / "spec" / "compression" / f"tt_{name}" / "post.log"
    post.write_text("".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    (folder / f"{name}.status").write_text("0\n")
    (folder / f"{name}.cpu").write_text(f"{cpu}\n")


def write_corner(folder, tone_gain, desense_gain):
    """Runs whose gain against the tone's and the blocker's source amplitude (V) is given."""
    folder.mkdir(parents=True)
    for name in TONES:
        source = compression_report.amplitude_of(name)
        gain = GAIN_DB + 20 * math.log10(tone_gain(source))
        write_run(folder, f"tone_{name}", {
            "gain_db": gain, "tone_source_mv": 1e3 * source, "tone_pin_mv": 1e3 * TONE_RATIO * source,
            "blocker_source_mv": 0.0, "blocker_pin_mv": 0.0,
            "if_amplitude_mv": 1e3 * TONE_RATIO * source * 10 ** (gain / 20),
            "if_blocker_mv": 0.0, "if_lowest_v": 0.2, "if_common_v": 0.31, "history_lowest_v": 0.25})
    for name in BLOCKERS:
        source = compression_report.amplitude_of(name)
        gain = GAIN_DB + 20 * math.log10(tone_gain(0.4e-3) * desense_gain(source))
        write_run(folder, f"blocker_{name}", {
            "gain_db": gain, "tone_source_mv": 0.4, "tone_pin_mv": 0.4 * TONE_RATIO,
            "blocker_source_mv": 1e3 * source, "blocker_pin_mv": 1e3 * BLOCKER_RATIO * source,
            "if_amplitude_mv": 0.4 * TONE_RATIO * 10 ** (gain / 20),
            "if_blocker_mv": 1e3 * source, "if_lowest_v": 0.25, "if_common_v": 0.3 - source,
            "history_lowest_v": 0.3 - 3 * source})
    return folder


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 800 / 1e-3)


# A cubic loses gain in proportion to power, 1 dB at the amplitude given; far past it the
# gain is held at a tenth rather than crossing zero.
def cubic(at):
    return lambda amplitude: max(1 - (1 - 10 ** (-1 / 20)) * (amplitude / at) ** 2, 0.1)


def report(tmp_path, tone_gain, desense_gain, tones=TONES, blockers=BLOCKERS):
    runs = tmp_path / "runs"
    write_corner(runs / "tt", tone_gain, desense_gain)
    out = tmp_path / "compression.md"
    compression_report.main(["--corners", "tt", "--tones", *tones, "--blockers", *blockers,
                             "--runs", str(runs), "--out", str(out)])
    return compression_report.corner_results(runs / "tt", tones, blockers), out.read_text()


def test_cubic_points(tmp_path, capsys):
    result, text = report(tmp_path, cubic(7e-3), cubic(140e-3))

    # the 0.4 mV reference has lost 0.003 dB of its own, which moves the point up by 0.013 dB
    tone = cubic(7e-3)
    known = brentq(lambda amplitude: tone(amplitude) / tone(0.4e-3) - 10 ** (-1 / 20), 1e-3, 12e-3)
    assert dbm(known) - dbm(7e-3) == pytest.approx(0.013, abs=0.001)
    assert result["tone"]["dbm"] == pytest.approx(dbm(known), abs=1e-3)
    assert result["tone"]["pin_mv"] == pytest.approx(1e3 * TONE_RATIO * known, rel=1e-4)
    assert result["blocker"]["dbm"] == pytest.approx(dbm(140e-3), abs=1e-3)
    assert result["blocker"]["pin_mv"] == pytest.approx(1e3 * BLOCKER_RATIO * 140e-3, rel=1e-4)
    assert result["cpu"] == pytest.approx(9 * 313)
    assert f"| tt | {GAIN_DB + 20 * math.log10(tone(0.4e-3)):.2f} | {dbm(known):.1f} dBm | {dbm(140e-3):.1f} dBm | 47.0 min |" in text


def test_hard_clip(tmp_path, capsys):
    # clipping starts at 6.4 mV and costs 1 dB 2.0 dB above it
    result, _ = report(tmp_path, lambda amplitude: limiter(amplitude, 6.4e-3), cubic(140e-3))
    known = brentq(lambda amplitude: limiter(amplitude, 6.4e-3) - 10 ** (-1 / 20), 6.4e-3, 20e-3)
    assert dbm(known) - dbm(6.4e-3) == pytest.approx(2.0, abs=0.01)
    assert result["tone"]["dbm"] == pytest.approx(dbm(known), abs=0.2)


def test_never_compresses(tmp_path, capsys):
    result, text = report(tmp_path, lambda amplitude: 1.0, lambda amplitude: 1 + amplitude)
    assert result["tone"]["dbm"] is None
    assert result["blocker"]["dbm"] is None
    assert result["tone"]["text"] == "not reached up to -37.0 dBm"
    assert "| tt | 39.40 | not reached up to -37.0 dBm | not reached up to -5.0 dBm |" in text
    assert "within 1 dB up to -37.0 dBm" in text


def test_level_order(tmp_path, capsys):
    # the first crossing counts, whatever order the levels are given in
    def dip(amplitude):
        return 0.8 if 6e-3 < amplitude < 7e-3 else 0.95
    forward, _ = report(tmp_path / "forward", dip, cubic(140e-3))
    backward, _ = report(tmp_path / "backward", dip, cubic(140e-3), tones=TONES[::-1], blockers=BLOCKERS[::-1])
    assert forward["tone"]["dbm"] == backward["tone"]["dbm"]
    assert dbm(4.48e-3) < forward["tone"]["dbm"] < dbm(6.33e-3)


def test_blocker_before_first_level(tmp_path, capsys):
    # 1 dB is lost below the smallest blocker, between it and the reference without one
    result, _ = report(tmp_path, cubic(7e-3), cubic(60e-3))
    assert result["blocker"]["dbm"] == pytest.approx(dbm(60e-3), abs=1e-3)


def test_coarse_step(tmp_path, capsys):
    # the smallest blocker takes 12 dB, so the 1 dB point lies somewhere below it
    result, text = report(tmp_path, lambda amplitude: limiter(amplitude, 8e-3), lambda amplitude: 0.25)
    assert result["tone"]["dbm"] is not None
    assert result["blocker"]["dbm"] is None
    assert result["blocker"]["text"] == "below -20.0 dBm"
    assert "loses 1 dB beside a blocker below -20.0 dBm, where its gain falls too steeply to interpolate" in text
    # 6 dB lost at once between two tone levels
    result, _ = report(tmp_path / "steep", lambda amplitude: 1.0 if amplitude < 5e-3 else 0.5, cubic(140e-3))
    assert result["tone"]["text"] == f"between {dbm(4.48e-3):.1f} and {dbm(6.33e-3):.1f} dBm"


def test_one_db_point_linear_in_power():
    index, point = compression_report.one_db_point([0.0, 1.0, 2.0], [20.0, 19.5, 18.0])
    assert index == 2
    assert point == pytest.approx(1 + (10 ** (-0.5 / 20) - 10 ** (-1 / 20)) / (10 ** (-0.5 / 20) - 10 ** (-2 / 20)))
    assert compression_report.one_db_point([0.0, 1.0, 2.0], [20.0, 19.5, 19.1]) is None
    with pytest.raises(SystemExit):
        compression_report.one_db_point([0.0, 2.0, 1.0], [20.0, 19.0, 18.0])


@pytest.mark.parametrize("fault", ["missing", "garbled", "nan", "no_figure", "status", "cpu", "level"])
def test_bad_run_fails(tmp_path, capsys, fault):
    runs = write_corner(tmp_path / "runs" / "tt", cubic(7e-3), cubic(140e-3))
    post = next((runs / "tone_6.33m").rglob("post.log"))
    if fault == "missing":
        shutil.rmtree(runs / "tone_6.33m")
    elif fault == "garbled":
        shutil.copy(CASES / "post_garbled.log", post)
    elif fault == "nan":
        post.write_text(post.read_text().replace("gain_db = ", "gain_db = nan\nold = "))
    elif fault == "no_figure":
        post.write_text("".join(line + "\n" for line in post.read_text().splitlines()
                                if not line.startswith("if_lowest_v")))
    elif fault == "status":
        (runs / "tone_6.33m.status").write_text("1\n")
    elif fault == "cpu":
        (runs / "tone_6.33m.cpu").write_text("Command terminated by signal 9\n")
    elif fault == "level":
        post.write_text(post.read_text().replace("tone_source_mv = 6.33", "tone_source_mv = 3.165"))
    with pytest.raises(SystemExit):
        compression_report.main(["--corners", "tt", "--tones", *TONES, "--blockers", *BLOCKERS,
                                 "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out.md")])
    assert not (tmp_path / "out.md").exists()


def test_amplitude_names():
    assert compression_report.amplitude_of("4.48m") == pytest.approx(4.48e-3)
    assert compression_report.amplitude_of("503m") == pytest.approx(0.503)
    assert compression_report.amplitude_of("20u") == pytest.approx(20e-6)
    with pytest.raises(SystemExit):
        compression_report.amplitude_of("4.48mV")


def test_levels_convention():
    # 0 dBm is 894 mV open-circuit from 100 ohm
    assert compression_report.available_dbm(0.8944) == pytest.approx(0.0, abs=0.001)
    assert compression_report.available_dbm(0.4e-3) == pytest.approx(-66.99, abs=0.01)
    assert np.isclose(compression_report.available_mw(0.8944), 1.0, rtol=1e-3)
