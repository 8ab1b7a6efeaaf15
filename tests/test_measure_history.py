import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, history

T_STEP = 0.5e-6
I_STEP = 1e-6
FRAME = 71.11e-9


def step_records(folder, gh, pole, transfer, dump_offset=1e-3, ripple=2e-3):
    """H on both sides for a first-order pole, and the offset run with H moved by transfer * offset."""
    time = jittered_time(1.1e-6, 0.5e-9)
    tau = 1 / (2 * np.pi * pole)
    move = I_STEP / gh * (1 - np.exp(-np.clip(time - T_STEP, 0, None) / tau))
    clock = ripple * np.sin(2 * np.pi * 112.5e6 * time)
    h_p, h_n = 0.3 + move + clock, 0.3 - move + clock
    write_wrdata(folder / "history.txt", "time", time,
                 {"v(xdut.h_p)": h_p, "v(xdut.h_n)": h_n, "v(xdut.dump_p)": h_p + 0.2e-3, "v(xdut.dump_n)": h_n})

    time = jittered_time(T_STEP, 0.5e-9, seed=2)
    clock = ripple * np.sin(2 * np.pi * 112.5e6 * time)
    shifted = 0.3 + transfer * dump_offset + clock
    write_wrdata(folder / "offset.txt", "time", time,
                 {"v(xdut.h_p)": shifted, "v(xdut.h_n)": 0.3 + clock,
                  "v(xdut.dump_p)": shifted + 0.2e-3 + dump_offset, "v(xdut.dump_n)": 0.3 + clock})


@pytest.mark.parametrize("gh, pole, transfer", [(60e-6, 2e6, 3.5), (45e-6, 1.4e6, -0.5)])
def test_known_step_and_transfer(tmp_path, capsys, gh, pole, transfer):
    step_records(tmp_path, gh, pole, transfer)
    figures = run_main(history.main, ["--dir", str(tmp_path)], capsys)
    assert figures["gh_us"] == pytest.approx(gh * 1e6, rel=0.01)
    assert figures["history_pole_mhz"] == pytest.approx(pole / 1e6, rel=0.02)
    assert figures["dump_offset_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["offset_transfer"] == pytest.approx(transfer, rel=1e-3)


def test_step_against_the_current_fails(tmp_path):
    step_records(tmp_path, -60e-6, 2e6, 3.5)
    with pytest.raises(MeasureError, match="against the current step"):
        history.main(["--dir", str(tmp_path)])


def test_record_too_short_for_the_pole_fails(tmp_path):
    step_records(tmp_path, 60e-6, 0.2e6, 3.5)
    with pytest.raises(MeasureError, match="too long"):
        history.main(["--dir", str(tmp_path)])


def test_no_offset_applied_fails(tmp_path):
    step_records(tmp_path, 60e-6, 2e6, 3.5, dump_offset=0.0)
    with pytest.raises(MeasureError, match="no offset applied"):
        history.main(["--dir", str(tmp_path)])


def test_missing_and_garbled_inputs_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        history.main(["--dir", str(tmp_path)])
    step_records(tmp_path, 60e-6, 2e6, 3.5)
    (tmp_path / "offset.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        history.main(["--dir", str(tmp_path)])
    (tmp_path / "history.txt").write_text((cases / "nan.txt").read_text())
    with pytest.raises(MeasureError):
        history.main(["--dir", str(tmp_path)])
