import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, supply


def write_case(folder, supply_ripple=10e-3, output_ripple=0.2e-3, invert=False, drop=None):
    time = jittered_time(2e-6, 200e-12)
    ripple = np.cos(2 * np.pi * 1e6 * time)
    clock = np.cos(2 * np.pi * 28.125e6 * time) + 0.5 * np.sin(2 * np.pi * 56.25e6 * time)
    output = 4e-3 + 1e3 * time + output_ripple * np.cos(2 * np.pi * 1e6 * time + 2.0) + 3e-3 * clock
    if invert:
        output = -output
    columns = {"v(if_p)": 0.3 + output / 2, "v(if_n)": 0.3 - output / 2,
               "v(vdd)": 1.8 + supply_ripple * ripple + 5e-3 * clock}
    columns.pop(drop, None)
    write_wrdata(folder / "supply.txt", "time", time, columns)


@pytest.mark.parametrize("invert", [False, True])
def test_rejection(tmp_path, capsys, invert):
    write_case(tmp_path, invert=invert)
    figures = run_main(supply.main, ["--dir", str(tmp_path)], capsys)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(10 / 0.2), abs=1e-3)
    assert figures["ripple_out_mv"] == pytest.approx(0.2, rel=1e-4)
    assert figures["supply_ripple_mv"] == pytest.approx(10, rel=1e-5)
    # mean of 4 mV + 1 V/ms over 0.5 to 1.5 us; the clock terms leave about 0.3%
    assert figures["offset_mv"] == pytest.approx(-5.0 if invert else 5.0, rel=5e-3)


def test_floor_reads_the_output_alone(tmp_path, capsys):
    write_case(tmp_path, supply_ripple=0.0, output_ripple=0.05e-3, drop="v(vdd)")
    figures = run_main(supply.main, ["--dir", str(tmp_path), "--floor"], capsys)
    assert figures == {"floor_mv": pytest.approx(0.05, rel=1e-3)}


def test_missing_supply_column_fails(tmp_path):
    write_case(tmp_path, drop="v(vdd)")
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        supply.main(["--dir", str(tmp_path)])


def test_missing_and_garbled_file_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        supply.main(["--dir", str(tmp_path)])
    (tmp_path / "supply.txt").write_text((cases / "text.txt").read_text())
    with pytest.raises(MeasureError, match="unreadable"):
        supply.main(["--dir", str(tmp_path)])


def test_window_outside_record_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(MeasureError, match="outside"):
        supply.main(["--dir", str(tmp_path), "--start", "1.5e-6", "--stop", "2.5e-6"])


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        supply.main([])


def test_window_under_one_period_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(MeasureError, match="shorter than one ripple period"):
        supply.main(["--dir", str(tmp_path), "--start", "0.6e-6", "--stop", "1.4e-6"])
