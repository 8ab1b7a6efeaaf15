"""Figures of the OpenROAD flow from report excerpts"""

from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases" / "flow"


def read(report, route="route.json", final="final.json"):
    return figures.figures(CASES / report, CASES / route, CASES / final)


def test_slow_setup_and_fast_hold_are_worst():
    found = read("finish.rpt")
    assert found["setup_slack_ns"] == pytest.approx(3.2140, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.1180, abs=1e-6)
    # routing 3, antenna 1, max slew 2
    assert found["violations"] == 6


def test_fast_setup_and_slow_hold_are_worst():
    found = read("finish_swapped.rpt", final="final_swapped.json")
    assert found["setup_slack_ns"] == pytest.approx(-0.2470, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.0510, abs=1e-6)
    # routing 3, antenna 1, setup 1
    assert found["violations"] == 5


def test_main_prints_three_figures(tmp_path, capsys):
    for folder, name, case in (("reports", "6_finish.rpt", "finish.rpt"),
                               ("logs", "5_2_route.json", "route.json"),
                               ("logs", "6_report.json", "final.json")):
        path = tmp_path / folder / "sky130hd" / "seltap_ctrl" / "base" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text((CASES / case).read_text())
    assert figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6",
        "setup_slack_ns = 3.2140",
        "hold_slack_ns = 0.1180",
    ]


@pytest.mark.parametrize("report, route, final", [
    ("finish_garbled.rpt", "route.json", "final.json"),
    ("finish_one_corner.rpt", "route.json", "final.json"),
    ("finish_no_hold_count.rpt", "route.json", "final.json"),
    ("finish.rpt", "route_truncated.json", "final.json"),
    ("finish.rpt", "route.json", "final_swapped.json"),
    ("finish.rpt", "route.json", "absent.json"),
    ("absent.rpt", "route.json", "final.json"),
])
def test_bad_input_fails(report, route, final):
    with pytest.raises(figures.FlowError):
        read(report, route, final)


def test_missing_flow_prints_nothing(tmp_path, capsys):
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
