import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, cosim

VDD = 1.8
FRAME = 32 / 900e6
DELAY = 0.2e-9
ENABLE = 50e-9
LSB = 1.2e-3
OFFSET = -25.3e-3


def sequence(decide):
    """Trial codes and the held code of a 6-bit search, as the state machine runs it."""
    code, trials = 32, []
    for bit in range(5, -1, -1):
        trials.append(code)
        mask = 1 << bit
        decided = code & ~mask if decide(code) else code
        code = decided | (mask >> 1)
    return trials, decided


def write_case(folder, stop=8.1e-6, swap=False, tau=60e-9):
    """Calibration with the half unit on, an exponential settle after cal_done, then a 50x tone."""
    time = jittered_time(stop, 150e-12)
    trials, final = sequence(lambda code: OFFSET + LSB * (code - 0.5) > 0)

    # one trial every 17 frames from frame 36, as the state machine spaces them
    changes = (36 + 17 * np.arange(6)) * FRAME + DELAY
    strobes = changes + 16 * FRAME
    done = strobes[-1] + FRAME
    trial_index = np.searchsorted(changes, time, side="right") - 1
    holding = time >= done
    code = np.where(trial_index < 0, 32, np.array(trials)[np.clip(trial_index, 0, 5)])
    code = np.where(holding, final, code)
    output = OFFSET + LSB * (code - 0.5 * ~holding)
    output += np.where(holding, 4e-3 * np.exp(-np.clip(time - done, 0, None) / tau), 0.0)
    output += 5e-3 * np.sin(2 * np.pi * time / FRAME)

    tone = time >= 6e-6
    output += np.where(tone, 50e-3 * np.cos(2 * np.pi * 0.5e6 * (time - 6e-6)), 0.0)
    rf = np.where(tone, 1e-3 * np.cos(2 * np.pi * 900.5e6 * (time - 6e-6)), 0.0)
    rf += 0.1e-3 * np.cos(2 * np.pi * 900e6 * time)
    if swap:
        output = -output

    strobe = np.any([(time >= start) & (time < start + FRAME) for start in strobes], axis=0)
    columns = {
        "v(if_p)": 0.3 + output / 2,
        "v(if_n)": 0.3 - output / 2,
        "v(rf_p)": 0.9 + rf / 2,
        "v(rf_n)": 0.9 - rf / 2,
        "v(en)": VDD * (time >= ENABLE),
        "v(strobe)": VDD * strobe,
        "v(cal_done)": VDD * holding,
    }
    trim = np.where(holding, final, 32)
    for bit in range(6):
        columns[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
        columns[f"v(trim{bit})"] = VDD * ((trim >> bit) & 1)
    write_wrdata(folder / "cosim_tt.txt", "time", time, columns)
    return done


def test_search_and_offsets(tmp_path, capsys):
    done = write_case(tmp_path)
    figures = run_main(cosim.main, ["--dir", str(tmp_path)], capsys)
    assert [figures[f"trial{index}_code"] for index in range(1, 7)] == [32, 16, 24, 20, 22, 21]
    assert figures["trim_code"] == 21
    assert figures["lsb_mv"] == pytest.approx(1.2, rel=1e-3)
    assert figures["offset_before_mv"] == pytest.approx(12.5, abs=0.01)
    assert figures["offset_after_mv"] == pytest.approx(-0.1, abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(1e6 * (done - ENABLE), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(50), abs=0.01)
    assert figures["rf_amplitude_mv"] == pytest.approx(1, rel=1e-3)


def test_settle_follows_the_tail(tmp_path, capsys):
    # 4 mV decaying to 0.6 mV (half an LSB) takes 60 ns * ln(4 / 0.6); frame means lag by up to a frame
    fast = write_case(tmp_path, tau=60e-9)
    figures = run_main(cosim.main, ["--dir", str(tmp_path)], capsys)
    expected = 1e6 * (fast - ENABLE + 60e-9 * np.log(4 / 0.6))
    assert expected - 0.01 < figures["settle_time_us"] < expected + 1e6 * FRAME + 0.01

    write_case(tmp_path, tau=120e-9)
    slow = run_main(cosim.main, ["--dir", str(tmp_path)], capsys)
    assert slow["settle_time_us"] > figures["settle_time_us"] + 0.05


def test_swapped_outputs_change_signs(tmp_path, capsys):
    write_case(tmp_path, swap=True)
    figures = run_main(cosim.main, ["--dir", str(tmp_path)], capsys)
    assert figures["lsb_mv"] == pytest.approx(-1.2, rel=1e-3)
    assert figures["offset_before_mv"] == pytest.approx(-12.5, abs=0.01)
    assert figures["offset_after_lsb"] == pytest.approx(-0.1 / 1.2, abs=0.01)


def test_short_record_fails_after_the_calibration(tmp_path, capsys):
    write_case(tmp_path, stop=7e-6)
    with pytest.raises(MeasureError, match="before the tone window"):
        cosim.main(["--dir", str(tmp_path)])
    assert "trim_code = 21" in capsys.readouterr().out


def test_missing_strobe_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "cosim_tt.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(strobe)")
    rows = [" ".join(line.split()[:column] + ["0"] + line.split()[column + 1:]) for line in lines[1:]]
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    with pytest.raises(MeasureError, match="0 strobes"):
        cosim.main(["--dir", str(tmp_path)])


def test_missing_and_garbled_files_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing"):
        cosim.main(["--dir", str(tmp_path)])
    (tmp_path / "cosim_tt.txt").write_text((cases / "ragged.txt").read_text())
    with pytest.raises(MeasureError):
        cosim.main(["--dir", str(tmp_path)])
