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


def test_extra_density(tmp_path, capsys):
    write_case(tmp_path, 10.0, 0.0)
    _, weights = bands()
    extra = 100.0 * SOURCE * weights.sum()
    figures = figures_for(tmp_path, capsys, "--extra", str(extra))
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)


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
