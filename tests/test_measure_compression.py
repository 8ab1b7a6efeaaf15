import math

import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, compression


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_case(folder, tone_mv=1.0, blocker_mv=50.0, gain=90.0, clip=None, aliases=None, low_side="p", common=0.3):
    """A tone and a blocker at the source, 0.9 of each at the pin, and the tone times gain at the IF."""
    aliases = {8.125e6: 2e-3, 36.25e6: 1e-3} if aliases is None else aliases
    time = jittered_time(2.6e-6, 100e-12)
    source = tone(time, 1e-3 * tone_mv, 900.5e6) + tone(time, 1e-3 * blocker_mv, 920e6, 0.4)
    pin = 0.9 * source + tone(time, 0.2e-3, 900e6)
    output = tone(time, 0.9e-3 * tone_mv * gain, 0.5e6, 1.0) + tone(time, 3e-3, 28.125e6)
    for freq, amplitude in aliases.items():
        output += tone(time, amplitude, freq, 0.7)
    if clip is not None:
        output = np.clip(output, -clip, clip)
    if_p, if_n = common + output / 2, common - output / 2
    history = 0.3 + tone(time, 0.2, 20e6)
    h_p, h_n = history, history + 0.05
    if low_side == "n":
        if_p, if_n = 2 * common - if_n, 2 * common - if_p
        h_p, h_n = h_n, h_p
    write_wrdata(folder / "compression.txt", "time", time, {
        "v(rfp_s2)": 0.9 + source / 2, "v(rfn_s2)": 0.9 - source / 2,
        "v(rf_p)": 0.9 + pin / 2, "v(rf_n)": 0.9 - pin / 2, "v(if_p)": if_p, "v(if_n)": if_n,
        "v(xdut.h_p)": h_p, "v(xdut.h_n)": h_n})
    return folder


def test_linear_gain(tmp_path, capsys):
    figures = run_main(compression.main, ["--dir", str(write_case(tmp_path, common=0.12))], capsys)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(90), abs=1e-3)
    assert figures["if_common_v"] == pytest.approx(0.12, abs=1e-4)
    assert figures["tone_source_mv"] == pytest.approx(1.0, rel=1e-4)
    assert figures["tone_pin_mv"] == pytest.approx(0.9, rel=1e-4)
    assert figures["blocker_source_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["blocker_pin_mv"] == pytest.approx(45.0, rel=1e-4)
    assert figures["if_amplitude_mv"] == pytest.approx(81.0, rel=1e-4)
    assert figures["if_blocker_mv"] == pytest.approx(2.0, rel=1e-3)


def test_worst_alias_either_order(tmp_path, capsys):
    folder = write_case(tmp_path, aliases={8.125e6: 1e-3, 36.25e6: 2.5e-3})
    figures = run_main(compression.main, ["--dir", str(folder)], capsys)
    assert figures["if_blocker_mv"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("low_side", ["p", "n"])
def test_clipped_output(tmp_path, capsys, low_side):
    # 810 mV of tone clipped at 500 mV keeps 0.733 of its fundamental (-2.70 dB)
    folder = write_case(tmp_path, tone_mv=10.0, blocker_mv=0.0, aliases={}, clip=0.5, low_side=low_side)
    figures = run_main(compression.main, ["--dir", str(folder)], capsys)
    share = 0.5 / 0.81
    fundamental = 2 / math.pi * (math.asin(share) + share * math.sqrt(1 - share ** 2))
    assert fundamental == pytest.approx(0.733, abs=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(90 * fundamental), abs=0.05)
    assert figures["if_lowest_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["if_common_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["history_lowest_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["blocker_source_mv"] < 1e-3


@pytest.mark.parametrize("column", ["v(rfp_s2)", "v(if_n)", "v(xdut.h_n)"])
def test_missing_column_fails(tmp_path, column):
    write_case(tmp_path)
    path = tmp_path / "compression.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    index = names.index(column)
    kept = [" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        compression.main(["--dir", str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        compression.main(["--dir", str(tmp_path)])


def test_short_run_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(MeasureError):
        compression.main(["--dir", str(tmp_path), "--stop", "3e-6"])


def test_garbled_file_fails(tmp_path, cases):
    (tmp_path / "compression.txt").write_text((cases / "ragged.txt").read_text())
    with pytest.raises(MeasureError):
        compression.main(["--dir", str(tmp_path)])
