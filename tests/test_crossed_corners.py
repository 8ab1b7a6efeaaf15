import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossed_corners  # noqa: E402

CORNERS = ["slow", "fast"]
BENCHES = ["stability", "op", "dac"]


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(crossed_corners, "SATURATED", ["ta_mpc", "bias_mptc", "ota_tail"])
    folder = tmp_path / "runs"
    shutil.copytree(ROOT / "tests/cases/crossed/runs", folder)
    return folder


def collect(runs):
    return crossed_corners.collect("tests/cases/crossed/config.toml", runs, CORNERS, BENCHES)


def line_of(summary, name):
    return next(line for line in summary if line[0] == name)


def test_known_runs(runs):
    results, summary, problems = collect(runs)
    assert problems == []
    assert results["slow", "stability"]["ota_comparator_cap_1mhz"] == [9.144277e-13]

    name, figure, limit, cells, missed = line_of(summary, "ota_stability")
    assert (figure, limit) == ("stability.ota_phase_margin_deg", ">= 60 deg")
    assert cells == ["**55 missed**", "72.5"]
    assert missed == {"slow"}

    # the worst of a figure printed twice, in both orders
    assert line_of(summary, "dac_sign")[3] == ["**0.1..0.9 missed**"] * 2

    # the smallest margin, held by a different device at each corner; the latch is left out
    margins = {line[1]: line[3] for line in summary if line[0] == "(no row)"}
    assert margins["op.saturation_margin_v"] == ["**-0.020 ta_mpc triode**", "0.045 bias_mptc"]
    assert margins["op.ta_margin_v"] == ["**-0.020 ta_mpc triode**", "0.120 ta_mpc"]
    assert margins["op.bias_margin_v"] == ["0.150 bias_mptc", "0.045 bias_mptc"]
    assert margins["op.ota_margin_v"] == ["0.300 ota_tail", "0.300 ota_tail"]

    assert [line[0] for line in summary][:2] == ["dac_sign", "ota_stability"]


def test_tables(runs, capsys):
    assert crossed_corners.main(["tests/cases/crossed/config.toml", str(runs),
                                 "--corners", *CORNERS, "--benches", *BENCHES]) == 0
    table = capsys.readouterr().out
    assert "| op.ta_mpc_vmargin | -0.02 | 0.12 |" in table
    assert "| stability.ota_phase_margin_deg | 55 | 72.5 |" in table


def test_missing_run_fails(runs, capsys):
    (runs / "fast/op/spec/op/fast/run.log").unlink()
    _, summary, problems = collect(runs)
    assert any("missing" in problem and "fast/op" in problem for problem in problems)
    assert line_of(summary, "(no row)")[3][1] == "missing"


def test_missing_post_fails(runs):
    (runs / "fast/stability/spec/stability/fast/post.log").unlink()
    _, _, problems = collect(runs)
    assert problems == ["fast: stability printed no ota_phase_margin_deg for row ota_stability"]


def test_missing_device_fails(runs):
    log = runs / "slow/op/spec/op/slow/run.log"
    log.write_text(log.read_text().replace("bias_mptc_vmargin", "bias_mptc_v"))
    _, summary, problems = collect(runs)
    assert problems == ["slow: op printed no margin for bias_mptc"]
    assert line_of(summary, "(no row)")[3][0] == "missing"


def test_nan_fails(runs):
    (runs / "fast/stability/spec/stability/fast/post.log").write_text("ota_phase_margin_deg = nan\n")
    _, _, problems = collect(runs)
    assert problems == ["fast: stability.ota_phase_margin_deg is nan"]


def test_crash_with_rows_met_fails(runs):
    (runs / "fast/stability.status").write_text("1\n")
    _, _, problems = collect(runs)
    assert problems == ["fast: signoff sim stability exited 1 with every row met here"]


def test_missing_status_fails(runs):
    (runs / "slow/op.status").unlink()
    _, _, problems = collect(runs)
    assert len(problems) == 1 and "op.status" in problems[0]


def test_runs_of_a_row_at_several_supplies_merge(runs):
    folder = runs / "slow/op/spec/op"
    (folder / "slow").rename(folder / "slow_vdd_1.62")
    shutil.copytree(folder / "slow_vdd_1.62", folder / "slow_vdd_1.98")
    log = folder / "slow_vdd_1.98/run.log"
    log.write_text(log.read_text().replace("ta_mpc_vmargin = ", "ta_mpc_vmargin = -0.5\nignored = "))
    results, summary, problems = collect(runs)
    assert problems == []
    assert -0.5 in results["slow", "op"]["ta_mpc_vmargin"]
    assert line_of(summary, "(no row)")[3][0] == "**-0.500 ta_mpc triode**"
