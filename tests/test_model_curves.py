"""The model bench's tone fits and spectral lines on signals with known answers"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import agreement, curves

CASES = Path(__file__).resolve().parent / "cases" / "model"


def model_like_record(f_if, amplitude, start=0.3e-6, stop=1.3e-6):
    """Sampled once per LO cycle, with a frame harmonic and an alias beside the tone"""
    time = np.arange(start, stop, 1 / 900e6)
    output = (amplitude * np.sin(2 * np.pi * f_if * time + 0.3) + 2e-3
              + 1e-3 * np.cos(2 * np.pi * 28.125e6 * time)
              + 0.5e-3 * np.cos(2 * np.pi * (28.125e6 - f_if) * time))
    return time, output


def test_output_amplitude_of_tone_among_frame_terms():
    time, output = model_like_record(1e6, 30e-3)
    assert agreement.output_amplitude(time, output, 1e6) == pytest.approx(30e-3, rel=1e-6)
    time, output = model_like_record(1e6, 15e-3)
    assert agreement.output_amplitude(time, output, 1e6) == pytest.approx(15e-3, rel=1e-6)


def test_input_amplitude_ignores_lo_kickback():
    time = np.arange(0.3e-6, 1.3e-6, 2e-12)
    rf = 0.37e-3 * np.sin(2 * np.pi * 901e6 * time) + 5e-3 * np.sin(2 * np.pi * 900e6 * time)
    assert agreement.input_amplitude(time, rf, 1e6) == pytest.approx(0.37e-3, rel=1e-4)


def test_window_outside_record_fails():
    time, _ = model_like_record(1e6, 30e-3, start=0.5e-6)
    with pytest.raises(MeasureError):
        agreement.inside(time, 0.3e-6, 1.3e-6)


def test_garbled_model_record_fails():
    with pytest.raises(MeasureError):
        agreement.read_model_record(CASES / "conversion_garbled.txt")
    with pytest.raises(MeasureError):
        agreement.read_model_record(CASES / "missing.txt")


def test_largest_line_picks_the_larger_tone_in_either_order():
    time = np.arange(0, 8e-6, 1 / 900e6)
    small, large = 0.2e-3, 0.7e-3
    for first, second in ((small, large), (large, small)):
        output = first * np.sin(2 * np.pi * 8.125e6 * time) + second * np.sin(2 * np.pi * 36.25e6 * time)
        amplitude, freq = curves.largest_line(time, output, 112.5e6)
        assert amplitude == pytest.approx(large, rel=2e-3)
        assert freq == pytest.approx(8.125e6 if first == large else 36.25e6, abs=0.2e6)


def test_line_above_the_band_is_not_counted():
    time = np.arange(0, 8e-6, 1 / 900e6)
    output = 0.1e-3 * np.sin(2 * np.pi * 8.125e6 * time) + 1e-3 * np.sin(2 * np.pi * 150e6 * time)
    amplitude, _ = curves.largest_line(time, output, 112.5e6)
    assert amplitude == pytest.approx(0.1e-3, rel=2e-3)


def test_uneven_record_fails():
    time = np.sort(np.random.default_rng(3).uniform(0, 8e-6, 2000))
    with pytest.raises(MeasureError):
        curves.largest_line(time, np.sin(time), 112.5e6)
