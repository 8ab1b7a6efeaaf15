import shutil
import subprocess

import numpy as np
import pytest

from conftest import write_wrdata
from measure import MeasureError, wrdata


def test_transient_from_ngspice(cases):
    record = wrdata.read(cases / "wrdata_tran.txt", scale="time")
    assert record.scale_name == "time"
    assert record.names() == ["v(a)", "v(b)", "i(vsupply)"]
    assert record.scale[1] == pytest.approx(5e-13)
    # supply current is negative when the source delivers it
    assert record["I(VSUPPLY)"][0] == pytest.approx(-1.08e-3)
    assert record["v(b)"][0] == pytest.approx(0.72)


def test_complex_ac_vector(cases):
    record = wrdata.read(cases / "wrdata_ac.txt", scale="frequency")
    assert record.names() == ["v(b)", "v(a)"]
    assert np.iscomplexobj(record["v(b)"])
    assert record["v(b)"][0] == pytest.approx(0.399747498 - 0.0100467504j)
    assert record["v(a)"][2] == pytest.approx(1.0)


def test_noise_vectors_with_plot_prefix(cases):
    record = wrdata.read(cases / "wrdata_noise.txt", scale="frequency")
    assert record["onoise_spectrum"][0] == pytest.approx(2.57414859e-09)
    assert record["noise1.inoise_spectrum"][0] == pytest.approx(6.43740362e-09)


def test_appended_writes(cases):
    record = wrdata.read(cases / "wrdata_append.txt", scale="frequency")
    assert record.scale == pytest.approx([1e6, 1e8])
    assert record["onoise_spectrum"] == pytest.approx([2.57414859e-09, 9.51957704e-10])


def test_reference_deck_still_matches(cases, tmp_path):
    shutil.copy(cases / "wrdata_check.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "wrdata_check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    for name in ("wrdata_tran.txt", "wrdata_ac.txt", "wrdata_noise.txt", "wrdata_append.txt"):
        fresh = wrdata.read(tmp_path / name)
        kept = wrdata.read(cases / name)
        assert fresh.names() == kept.names()
        for column in kept.names():
            assert np.allclose(fresh[column], kept[column], rtol=1e-6, atol=1e-15)


def test_written_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "x.txt", "time", time, {"v(if_p)": time * 2, "i(vsupply)": -time})
    record = wrdata.read(tmp_path / "x.txt")
    assert np.allclose(record["V(IF_P)"], time * 2)


def test_wrong_scale(cases):
    with pytest.raises(MeasureError, match="scale"):
        wrdata.read(cases / "wrdata_ac.txt", scale="time")


def test_missing_column(cases):
    with pytest.raises(MeasureError, match="no column"):
        wrdata.read(cases / "wrdata_tran.txt")["v(if_p)"]


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        wrdata.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("ragged.txt", "unreadable"),
    ("text.txt", "unreadable"),
    ("nan.txt", "nan"),
    ("no_names.txt", "wr_vecnames"),
    ("no_singlescale.txt", "wr_singlescale"),
    ("header_only.txt", "no data"),
    ("empty.txt", "no header"),
])
def test_garbled(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(cases / name)
