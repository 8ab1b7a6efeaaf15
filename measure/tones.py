"""Least-squares fit of tones at known frequencies on non-uniform time points."""

import numpy as np

from measure import MeasureError


class Tones:
    def __init__(self, freqs, amplitude, phase, poly):
        self.freqs = freqs
        self.amplitude = amplitude
        self.phase = phase
        self.poly = poly

    @property
    def dc(self):
        """Fitted value at the middle of the window (the mean for a linear drift)."""
        return self.poly[0]

    def index(self, freq):
        index = int(np.argmin(np.abs(self.freqs - freq)))
        if not np.isclose(self.freqs[index], freq, rtol=1e-9, atol=0):
            raise MeasureError(f"{freq:g} Hz was not fitted")
        return index

    def at(self, freq):
        return self.amplitude[self.index(freq)]

    def phasor(self, freq):
        """Complex amplitude A exp(j phi) of the term A cos(2 pi f t + phi)."""
        index = self.index(freq)
        return self.amplitude[index] * np.exp(1j * self.phase[index])


def fit(t, y, freqs, poly=1, weighted=True, rcond=1e-6):
    """Fit y = sum_k A_k cos(2 pi f_k t + phi_k) + polynomial of degree poly.

    Phases are referred to t = 0. The polynomial is in the time normalized to -1..1 over
    the points given, so poly[0] is the value at the middle of the window.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal differ in shape")
    if np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive (DC is in the polynomial)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    count = 2 * freqs.size + poly + 1
    if t.size < 2 * count or t[-1] <= t[0]:
        raise MeasureError(f"too few points ({t.size}) for {count} fitted terms")

    # design matrix
    middle = 0.5 * (t[0] + t[-1])
    half = 0.5 * (t[-1] - t[0])
    tau = (t - middle) / half
    angle = 2 * np.pi * np.outer(t, freqs)
    matrix = np.empty((t.size, count))
    matrix[:, 0:2 * freqs.size:2] = np.cos(angle)
    matrix[:, 1:2 * freqs.size:2] = np.sin(angle)
    for power in range(poly + 1):
        matrix[:, 2 * freqs.size + power] = tau ** power

    # Weight each point by the time it stands for, so that the simulator's dense steps at
    # clock edges do not dominate the fit. This approximates a fit over continuous time.
    if weighted:
        step = np.diff(t)
        weight = np.sqrt(0.5 * (np.concatenate(([0.0], step)) + np.concatenate((step, [0.0]))))
    else:
        weight = np.ones_like(t)
    system = matrix * weight[:, None]
    norms = np.linalg.norm(system, axis=0)
    if np.any(norms == 0):
        raise MeasureError("a fitted term is zero over the window")
    system = system / norms

    solution, _, rank, _ = np.linalg.lstsq(system, y * weight, rcond=rcond)
    if rank < count:
        raise MeasureError(f"design matrix is rank-deficient ({rank} of {count}); "
                           "two frequencies are too close for the window or under-sampled")
    solution = solution / norms

    cosine = solution[0:2 * freqs.size:2]
    sine = solution[1:2 * freqs.size:2]
    return Tones(freqs=freqs,
                 amplitude=np.hypot(cosine, sine),
                 phase=np.arctan2(-sine, cosine),
                 poly=solution[2 * freqs.size:])
