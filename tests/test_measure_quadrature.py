import numpy as np
import pytest

from conftest import jittered_time, run_main, write_wrdata
from measure import MeasureError, quadrature


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def clock(time, rises, falls, edge=20e-12):
    """0 to 1.8 V with straight edges of the given length centred on each rise and fall."""
    points = sorted([(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, 1.8) for t in rises]
                    + [(t - edge / 2, 1.8) for t in falls] + [(t + edge / 2, 0.0) for t in falls])
    times, values = zip(*points)
    return np.interp(time, times, values)


def write_timing(folder, q_margin=40e-12, i_margin=30e-12, drop=None):
    """LO_I high from T/4 to 3T/4 and LO_Q a quarter later, T = 1 ns; a boundary every 8 ns,
    with Q's old phase falling q_margin after Q's LO falls and I's new phase rising i_margin
    before I's LO rises."""
    time = np.arange(0, 40e-9, 2e-12)
    cycles = np.arange(0, 41) * 1e-9
    slots = np.arange(0, 5) * 8e-9 + 8e-9
    columns = {
        "v(xiq.xi.xmix.lo)": clock(time, cycles + 0.25e-9, cycles + 0.75e-9),
        "v(xiq.xi.xmix.lob)": clock(time, cycles + 0.75e-9, cycles + 1.25e-9),
        "v(xiq.xq.xmix.lo)": clock(time, cycles + 0.5e-9, cycles + 1.0e-9),
        "v(xiq.xq.xmix.lob)": clock(time, cycles, cycles + 0.5e-9),
        "v(xiq.xi.sa1)": clock(time, slots - 8e-9 + 0.2e-9, slots + q_margin),
        "v(xiq.xq.sa1)": clock(time, slots - 8e-9 + 0.2e-9, slots + q_margin),
        "v(xiq.xi.sa2)": clock(time, slots + 0.25e-9 - i_margin, slots + 8e-9),
        "v(xiq.xq.sa2)": clock(time, slots + 0.25e-9 - i_margin, slots + 8e-9),
    }
    if drop:
        del columns[drop]
    write_wrdata(folder / "timing.txt", "time", time, columns)


def write_case(folder, q_gain=80.0, q_phase_deg=90.0, alone_gain=80.0, drop=None, garble=False, lone=False):
    """0.4 mV at the source, 0.32 mV at the receiver's pins and, with lone, 0.36 mV at a lone path's.

    I takes 80 times the pins' tone; Q and the lone path take the gains given. Q's phase is
    against I's, positive when Q leads."""
    time = jittered_time(2.6e-6, 100e-12)
    f_rf, f_if = 900.5e6, 0.5e6
    pins = tone(time, 0.32e-3, f_rf, 0.4) + tone(time, 0.05e-3, 900e6)
    frame = tone(time, 2e-3, 28.125e6) + tone(time, 0.3e-3, 28.125e6 - f_if, 0.3)
    i_out = tone(time, 80 * 0.32e-3, f_if, 1.1) + frame
    q_out = tone(time, q_gain * 0.32e-3, f_if, 1.1 + np.radians(q_phase_deg)) - frame
    alone = tone(time, alone_gain * 0.36e-3, f_if, -0.5) + frame
    columns = {
        "v(iq_rfp_s)": 0.9 + tone(time, 0.2e-3, f_rf),
        "v(iq_rfn_s)": 0.9 - tone(time, 0.2e-3, f_rf),
        "v(iq_rf_p)": 0.9 + pins / 2,
        "v(iq_rf_n)": 0.9 - pins / 2,
        "v(if_i_p)": 0.3 + i_out / 2,
        "v(if_i_n)": 0.3 - i_out / 2,
        "v(if_q_p)": 0.31 + q_out / 2,
        "v(if_q_n)": 0.31 - q_out / 2,
        "v(vdd_iq)": np.full_like(time, 1.8),
        "i(vsupply_iq)": np.full_like(time, -6e-3),
        "v(ibias_iq)": np.full_like(time, 0.75),
        "i(vibias_iq)": np.full_like(time, 40e-6),
    }
    if lone:
        columns.update({
            "v(rf_p)": 0.9 + tone(time, 0.18e-3, f_rf, 2.0),
            "v(rf_n)": 0.9 - tone(time, 0.18e-3, f_rf, 2.0),
            "v(if_p)": 0.3 + alone / 2,
            "v(if_n)": 0.3 - alone / 2,
        })
    if drop:
        del columns[drop]
    write_wrdata(folder / "quadrature.txt", "time", time, columns)
    write_timing(folder)
    if garble:
        text = (folder / "quadrature.txt").read_text().splitlines()
        text[100] = text[100].replace("e", "x", 1)
        (folder / "quadrature.txt").write_text("\n".join(text) + "\n")
    return folder


def measure(folder, capsys, *extra):
    return run_main(quadrature.main, ["--dir", str(folder), *extra], capsys)


def test_matched_paths(tmp_path, capsys):
    figures = measure(write_case(tmp_path), capsys)
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(80), abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(38.06, abs=0.01)
    assert "coupling_db" not in figures
    assert figures["iq_gain_ratio_db"] == pytest.approx(0, abs=1e-3)
    assert figures["iq_phase_error_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["image_rejection_db"] > 60
    assert figures["power_mw"] == pytest.approx(10.8 + 0.03, rel=1e-6)
    assert figures["pin_amplitude_mv"] == pytest.approx(0.32, rel=1e-4)
    assert figures["source_gain_i_db"] == pytest.approx(20 * np.log10(80 * 0.32 / 0.4), abs=1e-3)


def test_half_decibel_and_three_and_a_half_degrees_give_27_5_db(tmp_path, capsys):
    figures = measure(write_case(tmp_path, q_gain=80 * 10 ** (0.5 / 20), q_phase_deg=93.5), capsys)
    assert figures["iq_gain_ratio_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["iq_phase_error_deg"] == pytest.approx(3.5, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(27.5, abs=0.05)


def test_lagging_and_weaker_q_reads_with_its_signs(tmp_path, capsys):
    figures = measure(write_case(tmp_path, q_gain=80 * 10 ** (-0.5 / 20), q_phase_deg=86.5), capsys)
    assert figures["iq_gain_ratio_db"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["iq_phase_error_deg"] == pytest.approx(-3.5, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(27.5, abs=0.05)


def test_image_side_reads_as_the_image(tmp_path, capsys):
    # Q 90 degrees behind I is the image sideband: almost nothing passes I + jQ
    figures = measure(write_case(tmp_path, q_gain=79.0, q_phase_deg=-90.0), capsys)
    assert abs(figures["iq_phase_error_deg"]) == pytest.approx(180, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(-20 * np.log10(159 / 1), abs=0.01)


def test_lone_path(tmp_path, capsys):
    figures = measure(write_case(tmp_path, lone=True), capsys, "--lone")
    assert figures["gain_alone_db"] == pytest.approx(figures["gain_i_db"], abs=1e-3)
    assert figures["coupling_db"] == pytest.approx(0, abs=1e-3)
    assert figures["pin_loss_db"] == pytest.approx(20 * np.log10(0.36 / 0.32), abs=1e-3)


@pytest.mark.parametrize("alone_db, coupling_db", [(0.3, -0.3), (-0.2, 0.2)])
def test_coupling_sign(tmp_path, capsys, alone_db, coupling_db):
    figures = measure(write_case(tmp_path, alone_gain=80 * 10 ** (alone_db / 20), lone=True), capsys, "--lone")
    assert figures["coupling_db"] == pytest.approx(coupling_db, abs=1e-3)


def test_lone_path_missing_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path), "--lone"])
    write_case(tmp_path, lone=True, drop="v(if_p)")
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path), "--lone"])


def test_formula_against_known_values():
    assert quadrature.image_rejection_db(10 ** (0.5 / 20), np.radians(3.5)) == pytest.approx(27.5, abs=0.05)
    assert quadrature.image_rejection_db(10 ** (0.5 / 20), 0.0) == pytest.approx(30.8, abs=0.05)
    assert quadrature.image_rejection_db(1.0, np.radians(3.5)) == pytest.approx(30.3, abs=0.05)
    with pytest.raises(MeasureError):
        quadrature.image_rejection_db(1.0, 0.0)
    assert quadrature.image_rejection_db(0.0, 0.1) == 0.0
    with pytest.raises(MeasureError):
        quadrature.image_rejection_db(-0.5, 0.1)
    assert quadrature.image_rejection_db(1.0, 0.0, ceiling=80.0) == 80.0
    assert quadrature.image_rejection_db(1.0, np.pi, ceiling=80.0) == -80.0


def test_balance_phase_wraps():
    ratio, error = quadrature.balance(1.0, 2.0 * np.exp(1j * np.radians(-170)))
    assert ratio == pytest.approx(2.0)
    assert np.degrees(error) == pytest.approx(100.0)


@pytest.mark.parametrize("drop", ["v(if_q_n)", "i(vsupply_iq)", "v(iq_rfp_s)", "v(iq_rf_n)"])
def test_missing_column_fails(tmp_path, drop):
    write_case(tmp_path, drop=drop)
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path)])


def test_garbled_record_and_short_window_fail(tmp_path):
    write_case(tmp_path, garble=True)
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path)])
    write_case(tmp_path)
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path), "--stop", "3e-6"])
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path / "missing")])


@pytest.mark.parametrize("q_margin, i_margin", [(40e-12, 30e-12), (30e-12, 40e-12), (40e-12, -25e-12)])
def test_boundary_margins(tmp_path, capsys, q_margin, i_margin):
    write_case(tmp_path)
    write_timing(tmp_path, q_margin, i_margin)
    figures = measure(tmp_path, capsys)
    assert figures["q_boundary_margin_ps"] == pytest.approx(1e12 * q_margin, abs=0.1)
    assert figures["i_boundary_margin_ps"] == pytest.approx(1e12 * i_margin, abs=0.1)


def test_missing_timing_fails(tmp_path):
    write_case(tmp_path)
    write_timing(tmp_path, drop="v(xiq.xi.sa2)")
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path)])
    (tmp_path / "timing.txt").unlink()
    with pytest.raises(MeasureError):
        quadrature.main(["--dir", str(tmp_path)])
