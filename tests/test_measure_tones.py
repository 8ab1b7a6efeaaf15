import numpy as np
import pytest

from conftest import jittered_time
from measure import MeasureError, tones


def test_amplitude_phase_and_drift():
    time = jittered_time(2e-6, 1e-9)
    signal = (0.05 * np.cos(2 * np.pi * 0.5e6 * time + 0.3)
              + 0.002 * np.cos(2 * np.pi * 8.125e6 * time - 1.2)
              + 0.01 + 4e3 * (time - 1e-6))
    result = tones.fit(time, signal, [0.5e6, 8.125e6])
    assert result.amplitude == pytest.approx([0.05, 0.002], rel=1e-6)
    assert result.phase == pytest.approx([0.3, -1.2], abs=1e-6)
    assert result.dc == pytest.approx(0.01, abs=1e-9)
    # slope per half window of 1 us
    assert result.poly[1] == pytest.approx(4e-3, rel=1e-6)
    assert result.at(8.125e6) == pytest.approx(0.002, rel=1e-6)


def test_sine_phase_sign():
    time = jittered_time(1e-6, 1e-9)
    result = tones.fit(time, np.sin(2 * np.pi * 3e6 * time), [3e6])
    assert result.phase[0] == pytest.approx(-np.pi / 2, abs=1e-6)


def test_dense_edges_do_not_bias_the_fit():
    # many points crowd the first quarter of each cycle, as at clock edges
    cycle = np.concatenate((np.linspace(0, 0.25, 200, endpoint=False), np.linspace(0.25, 1, 20, endpoint=False)))
    time = (np.arange(50)[:, None] + cycle[None, :]).ravel() * 1e-7
    signal = 0.1 * np.cos(2 * np.pi * 1e7 * time) + 0.02 * np.cos(2 * np.pi * 3e7 * time) + 0.01
    result = tones.fit(time, signal, [1e7])
    assert result.at(1e7) == pytest.approx(0.1, rel=1e-3)
    assert result.dc == pytest.approx(0.01, rel=1e-2)
    # an unweighted fit reads the unfitted harmonic into the tone
    assert tones.fit(time, signal, [1e7], weighted=False).at(1e7) > 0.105


def test_unfitted_frequency_is_refused():
    time = jittered_time(1e-6, 1e-9)
    with pytest.raises(MeasureError, match="not fitted"):
        tones.fit(time, np.cos(2 * np.pi * 3e6 * time), [3e6]).at(4e6)


def test_collinear_frequencies_fail():
    time = jittered_time(1e-6, 1e-9)
    with pytest.raises(MeasureError, match="rank"):
        tones.fit(time, np.cos(2 * np.pi * 3e6 * time), [3e6, 3e6])
    with pytest.raises(MeasureError, match="rank"):
        tones.fit(time, np.cos(2 * np.pi * 3e6 * time), [3e6, 3e6 + 1e-3])


def test_too_few_points():
    time = np.linspace(0, 1e-6, 6)
    with pytest.raises(MeasureError, match="too few"):
        tones.fit(time, np.ones_like(time), [1e6, 2e6])


def test_nan_and_dc_tone_fail():
    time = jittered_time(1e-6, 1e-9)
    signal = np.ones_like(time)
    with pytest.raises(MeasureError, match="positive"):
        tones.fit(time, signal, [0.0])
    signal[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tones.fit(time, signal, [1e6])
