"""Record of the quadrature model's image rejection against IF, from known run folders"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import image_rejection  # noqa: E402

CASES = ROOT / "tests" / "cases" / "image_rejection"
IFS = [0.5e6, 2e6]


def runs(corner, folder=CASES):
    return image_rejection.read_runs(folder / f"image_rejection_{corner}" / "spec" / "image_rejection", corner, 3, IFS)


def test_worst_sample_in_both_orders():
    assert image_rejection.worst({1: (31.0, 0.4, 0.1), 2: (29.0, 0.6, 0.1)}) == (29.0, 2)
    assert image_rejection.worst({1: (29.0, 0.6, 0.1), 2: (31.0, 0.4, 0.1)}) == (29.0, 1)


def test_runs_read_by_if_and_sample():
    tt = runs("tt")
    assert image_rejection.worst(tt[0.5e6]) == (29.1, 2)
    assert image_rejection.median(tt[0.5e6]) == 36.2
    assert tt[2e6][3] == (41.0, -0.10, 0.9)
    assert image_rejection.worst(runs("ss_hot")[2e6]) == (25.5, 2)


def report(tmp_path, *extra):
    out, table = tmp_path / "image_rejection.md", tmp_path / "image_rejection.csv"
    image_rejection.main(["--ifs", "0.5e6,2e6", "--corners", "tt", "ss_hot", "--samples", "3", "--dir", str(CASES),
                          "--cpu", str(CASES / "tt.cpu"), str(CASES / "ss_hot.cpu"), "--commit", "abc1234",
                          "--out", str(out), "--csv", str(table), *extra])
    return out.read_text(), table.read_text()


def test_report_without_the_transistor_figure(tmp_path):
    text, table = report(tmp_path)
    assert "| 0.5 | 29.1 | 2 | 36.2 | 31.5 | 1 | 35.0 |" in text
    assert "| 2 | 29.4 | 2 | 36.0 | 25.5 | 2 | 33.0 |" in text
    assert "below the 30 dB row at tt at 0.5 MHz, tt at 2 MHz, ss_hot at 2 MHz." in text
    assert "At 0.5 MHz, 1 of 3 samples at tt and 0 of 3 samples at ss_hot are below it." in text
    # 0.3 degrees alone (ss_hot sample 2), and 0.61 dB alone (tt sample 2)
    assert "largest phase error there, 0.30 degrees, would alone allow 52 dB" in text
    assert "largest gain ratio, 0.61 dB, 29.1 dB" in text
    assert "| tt | -0.100 to 0.610 | 0.130 to 0.150 |" in text
    assert "The transistor figure was not given" in text
    assert "plain run at tt, with both paths alike, reads the 80 dB ceiling" in text
    assert "49.3 CPU-minutes" in text
    assert "abc1234" in text and "written by tools/image_rejection.py" in text
    assert "tt,0.5,29.10,2,36.20,0.6100,0.1300" in table
    assert "ss_hot,2,25.50,2,33.00,0.2000,1.5000" in table


@pytest.mark.parametrize("name", ["quadrature_sim.log", "quadrature_run.log"])
def test_transistor_figure_from_a_log(tmp_path, name):
    text, _ = report(tmp_path, "--transistor", str(CASES / name))
    assert "gives 39.3 dB at 0.5 MHz, with a gain ratio of 0.052 dB and a phase error of 1.21 degrees" in text
    assert "not given" not in text


def test_transistor_figure_from_values(tmp_path):
    text, _ = report(tmp_path, "--transistor", str(CASES / "quadrature_values.csv"),
                     "--transistor-row", "iq_image_rejection")
    assert "gives 39.3 dB at 0.5 MHz." in text


@pytest.mark.parametrize("arguments", [["quadrature_values.csv"], ["quadrature_values.csv", "q_gain_wrong"],
                                       ["quadrature_twice.log"], ["tt.cpu"], ["missing.log"]])
def test_bad_transistor_input_fails(tmp_path, arguments):
    extra = ["--transistor", str(CASES / arguments[0])]
    if len(arguments) > 1:
        extra += ["--transistor-row", arguments[1]]
    with pytest.raises(image_rejection.ReportError):
        report(tmp_path, *extra)


@pytest.mark.parametrize("damage", ["garbled", "missing_if", "missing_sample", "extra_sample", "no_plain", "no_cpu"])
def test_bad_runs_fail(tmp_path, damage):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    tt = folder / "image_rejection_tt" / "spec" / "image_rejection"
    log = tt / "tt_sample_2" / "command.log"
    if damage == "garbled":
        log.write_text(log.read_text().replace("image_rejection_2mhz_db = 29.4", "image_rejection_2mhz_db = 29.4 dB"))
    elif damage == "missing_if":
        log.write_text(log.read_text().replace("image_rejection_2mhz_db", "image_rejection_3mhz_db"))
    elif damage == "missing_sample":
        shutil.rmtree(tt / "tt_sample_3")
    elif damage == "extra_sample":
        shutil.copytree(tt / "tt_sample_3", tt / "tt_sample_4")
    elif damage == "no_plain":
        shutil.rmtree(folder / "image_rejection_plain")
    else:
        (folder / "tt.cpu").write_text("Command terminated\n")
    out = tmp_path / "out.md"
    with pytest.raises(image_rejection.ReportError):
        image_rejection.main(["--ifs", "0.5e6,2e6", "--corners", "tt", "ss_hot", "--samples", "3",
                              "--dir", str(folder), "--cpu", str(folder / "tt.cpu"), str(folder / "ss_hot.cpu"),
                              "--commit", "abc1234", "--out", str(out), "--csv", str(tmp_path / "out.csv")])


def test_if_list_without_the_transistor_if_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        image_rejection.main(["--ifs", "1e6,2e6", "--corners", "tt", "--samples", "3", "--dir", str(CASES),
                              "--cpu", str(CASES / "tt.cpu"), "--commit", "abc1234",
                              "--out", str(tmp_path / "out.md"), "--csv", str(tmp_path / "out.csv")])
    assert stop.value.code == 2
