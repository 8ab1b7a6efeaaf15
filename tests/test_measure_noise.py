import numpy as np
import pytest

from conftest import run_main, write_wrdata
from measure import MeasureError, noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
SOURCE = 4 * BOLTZMANN * KELVIN * 100.0


def bands(harmonics=9):
    freqs = [0.5e6] + [n * 900e6 + sign * 0.5e6 for n in range(1, harmonics + 1, 2) for sign in (-1, 1)]
    weights = [0.25] + [1 / (n * np.pi) ** 2 for n in range(1, harmonics + 1, 2) for _ in (-1, 1)]
    return np.array(freqs), np.array(weights)


def write_case(folder, gain, added, extra_rows=True):
    """Output noise of a gain |H| with the source plus an added input density (V^2/Hz)."""
    freqs, _ = bands()
    if extra_rows:
        freqs = np.sort(np.concatenate((freqs, [1e3, 2e9])))
    gain = np.broadcast_to(gain(freqs) if callable(gain) else gain, freqs.shape)
    added = np.broadcast_to(added(freqs) if callable(added) else added, freqs.shape)
    onoise = gain * np.sqrt(SOURCE + added)
    inoise = onoise / gain
    write_wrdata(folder / "noise.txt", "frequency", freqs,
                 {"noise1.onoise_spectrum": onoise, "noise1.inoise_spectrum": inoise})
    write_network(folder)


def write_network(folder, c_r=0.0, c_x=0.0, ota=0.0):
    """C_R, the mixer node's capacitance and the OTA's noise (V/rtHz); zeros stand for 'none'."""
    tiny = 1e-40
    write_wrdata(folder / "network.txt", "frequency", [900e6],
                 {"cx": np.array([complex(c_x or tiny, 0)]), "cr": np.array([complex(c_r or tiny, 0)])})
    write_wrdata(folder / "ota_noise.txt", "frequency", [0.5e6], {"onoise_spectrum": [ota or tiny]})


def figures_for(folder, capsys, *extra):
    return run_main(noise.main, ["--dir", str(folder), "--temp-c", str(KELVIN - 273.15), *extra], capsys)


def test_equal_added_noise_gives_3db(tmp_path, capsys):
    write_case(tmp_path, lambda freq: 30 / (1 + freq / 3e9), SOURCE)
    figures = figures_for(tmp_path, capsys)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["noise_source_fraction"] == pytest.approx(0.5, rel=1e-4)


def test_noiseless_circuit_gives_0db(tmp_path, capsys):
    write_case(tmp_path, 10.0, 0.0)
    assert figures_for(tmp_path, capsys)["nf_db"] == pytest.approx(0.0, abs=1e-4)


def test_band_weights(tmp_path, capsys):
    # noise added at the IF band alone counts with its weight of 1/4
    write_case(tmp_path, 10.0, lambda freq: np.where(freq < 1e6, 3 * SOURCE, 0.0))
    _, weights = bands()
    factor = 1 + 0.25 * 3 / weights.sum()
    assert figures_for(tmp_path, capsys)["nf_db"] == pytest.approx(10 * np.log10(factor), abs=1e-4)


def test_network_terms(tmp_path, capsys):
    write_case(tmp_path, 10.0, 0.0)
    _, weights = bands()
    source = 100.0 * SOURCE * weights.sum()

    # C_R alone: 4 k T f_s C_R, here equal to the source's share, so 3 dB
    c_r = source / (4 * BOLTZMANN * KELVIN * 112.5e6)
    write_network(tmp_path, c_r=c_r)
    figures = figures_for(tmp_path, capsys, "--rs", "100")
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["sampling_pa2hz"] == pytest.approx(1e24 * source, rel=1e-5)

    # OTA noise through the mixer node (f_LO C_x) and through G_H (f_s C_R), in both orders
    for c_x, share in ((1e-13, "dump_ota_pa2hz"), (4e-13, "dump_ota_pa2hz")):
        ota = np.sqrt(source) / (900e6 * c_x)
        write_network(tmp_path, c_r=1e-18, c_x=c_x, ota=ota)
        figures = figures_for(tmp_path, capsys)
        assert figures[share] == pytest.approx(1e24 * source, rel=1e-5)
        assert figures["output_ota_pa2hz"] == pytest.approx(1e24 * (112.5e6 * 1e-18 * ota) ** 2, rel=1e-5)
        assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-3)


def test_network_inputs_fail(tmp_path):
    write_case(tmp_path, 10.0, 0.0)
    (tmp_path / "network.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])
    write_network(tmp_path)
    write_wrdata(tmp_path / "network.txt", "frequency", [900e6, 901e6], {"cx": [1e-13, 1e-13], "cr": [5e-13, 5e-13]})
    with pytest.raises(MeasureError, match="2 rows of c"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])
    write_wrdata(tmp_path / "network.txt", "frequency", [900e6], {"cx": [-1e-13], "cr": [5e-13]})
    with pytest.raises(MeasureError, match="positive"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])


def test_temperature_from_environment(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, 10.0, 0.0)
    monkeypatch.setenv("SIGNOFF_TEMP", str(2 * KELVIN - 273.15))
    figures = run_main(noise.main, ["--dir", str(tmp_path)], capsys)
    # the densities were written for a source at KELVIN: a hotter source halves F
    assert figures["nf_db"] == pytest.approx(-10 * np.log10(2), abs=1e-4)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError, match="temperature"):
        noise.main(["--dir", str(tmp_path)])


def test_missing_band_fails(tmp_path):
    write_case(tmp_path, 10.0, 0.0)
    with pytest.raises(MeasureError, match="0 rows at 9.8995e\\+09 Hz"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27", "--harmonics", "11"])


def test_bad_inputs_fail(tmp_path, cases):
    with pytest.raises(MeasureError, match="missing file"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])
    write_case(tmp_path, 10.0, 0.0)
    with pytest.raises(MeasureError, match="no column"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27", "--inoise-column", "v(x)"])
    (tmp_path / "noise.txt").write_text((cases / "wrdata_tran.txt").read_text())
    with pytest.raises(MeasureError, match="scale"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])
    (tmp_path / "noise.txt").write_text((cases / "no_names.txt").read_text())
    with pytest.raises(MeasureError, match="wr_vecnames"):
        noise.main(["--dir", str(tmp_path), "--temp-c", "27"])
