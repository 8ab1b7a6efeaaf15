import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, startup

T_ENABLE = 0.2e-6
FRAME = 35.56e-9


def settling(time, start, final, tau):
    elapsed = np.clip(time - T_ENABLE, 0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def write_case(folder, taus, ripple=20e-3, stop=3e-6):
    time = jittered_time(stop, 1e-9)
    clock = ripple * np.cos(2 * np.pi * 28.125e6 * time) * (time > T_ENABLE)
    columns = {"v(xbias.vbn)": settling(time, 0.0, 0.9, taus[0]) + clock,
               "v(xbias.vbp)": settling(time, 1.8, 0.6, taus[1]) + clock}
    write_wrdata(folder / "startup.txt", "time", time, columns)


def expected(step, tau, width=FRAME, tolerance=5e-3):
    """Time after enable at which a centred average of the exponential enters the band."""
    half = width / (2 * tau)
    return tau * np.log(step * np.sinh(half) / half / tolerance) if width else tau * np.log(step / tolerance)


@pytest.mark.parametrize("taus, worst, settle", [
    ((150e-9, 100e-9), "v(xbias.vbn)", expected(0.9, 150e-9)),
    ((100e-9, 150e-9), "v(xbias.vbp)", expected(1.2, 150e-9)),
])
def test_worst_node_in_both_orders(tmp_path, capsys, taus, worst, settle):
    write_case(tmp_path, taus)
    figures = run_main(startup.main, ["--dir", str(tmp_path), "--t-enable", str(T_ENABLE)], capsys)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=2e-3)
    startup.main(["--dir", str(tmp_path), "--t-enable", str(T_ENABLE)])
    assert f"worst node: {worst}" in capsys.readouterr().out


def test_without_average(tmp_path, capsys):
    write_case(tmp_path, (100e-9, 60e-9), ripple=0.0)
    figures = run_main(startup.main, ["--dir", str(tmp_path), "--t-enable", str(T_ENABLE), "--average", "0"], capsys)
    assert figures["settle_us"] == pytest.approx(expected(0.9, 100e-9, width=0) * 1e6, abs=2e-3)


def test_ripple_without_average_never_settles(tmp_path):
    write_case(tmp_path, (100e-9, 60e-9))
    with pytest.raises(MeasureError, match="last 10%"):
        startup.main(["--dir", str(tmp_path), "--t-enable", str(T_ENABLE), "--average", "0"])


def test_short_record_fails(tmp_path):
    write_case(tmp_path, (100e-9, 150e-9), stop=0.6e-6)
    with pytest.raises(MeasureError, match="last 10%"):
        startup.main(["--dir", str(tmp_path), "--t-enable", str(T_ENABLE)])


def test_drift_at_the_end_fails(tmp_path):
    write_case(tmp_path, (100e-9, 150e-9), stop=1.1e-6)
    with pytest.raises(MeasureError, match="drifts"):
        startup.main(["--dir", str(tmp_path), "--t-enable", str(T_ENABLE)])


def test_bad_inputs_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        startup.main(["--dir", str(tmp_path)])
    write_case(tmp_path, (100e-9, 150e-9))
    with pytest.raises(MeasureError, match="no column"):
        startup.main(["--dir", str(tmp_path), "--nodes", "v(xbias.vbn),v(xbias.vcas)"])
    with pytest.raises(MeasureError, match="outside"):
        startup.main(["--dir", str(tmp_path), "--t-enable", "5e-6"])
    (tmp_path / "startup.txt").write_text((cases / "nan.txt").read_text())
    with pytest.raises(MeasureError, match="nan"):
        startup.main(["--dir", str(tmp_path)])
