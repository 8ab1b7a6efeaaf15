"""Compression point and IIP3 of the receive chain, estimated from the TA pair's transfer curve."""

import math

import numpy as np
from scipy.optimize import brentq

from measure import MeasureError, cli, tones, wrdata

# The switches, capacitors and OTAs after the TA are taken as linear, so these figures are
# estimates of the whole chain from the TA's transfer alone.

# Cubic and quintic terms of an odd polynomial, as they reach the fundamental
# (cos^3 gives 3/4 and cos^5 gives 5/8 of the tone).
FUNDAMENTAL_SHARE = {1: 1.0, 3: 0.75, 5: 0.625}


def split_runs(record):
    """Index ranges of the runs appended to one file, each of which starts its time anew."""
    restarts = np.flatnonzero(np.diff(record.scale) < 0) + 1
    edges = np.concatenate(([0], restarts, [record.scale.size]))
    return [slice(start, stop) for start, stop in zip(edges[:-1], edges[1:])]


def fundamental(time, value, frequency, harmonics):
    """Amplitude of the tone at frequency, fitted with its harmonics and a linear drift."""
    freqs = frequency * np.arange(1, harmonics + 1)
    return float(tones.fit(time, value, freqs, poly=1).at(frequency))


def fit_gain(amplitude, gain, order):
    """g1, g3 (and g5) of I1(A) = g1 A + 3/4 g3 A^3 + 5/8 g5 A^5, fitted to I1/A."""
    powers = list(range(1, order + 1, 2))
    matrix = np.column_stack([FUNDAMENTAL_SHARE[power] * amplitude ** (power - 1) for power in powers])
    scale = np.abs(matrix).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, gain, rcond=None)
    if rank < len(powers):
        raise MeasureError("the small-signal points cannot separate the polynomial's terms")
    return dict(zip(powers, solution / scale))


def crossing(amplitude, ratio, level):
    """Smallest amplitude at which ratio first falls to level, read from the measured points.

    A parabola in A^2 through the two points around the crossing and the one below them is
    exact for a gain of g1 + 3/4 g3 A^2 + 5/8 g5 A^4, where a straight line can be 2% off.
    """
    below = np.flatnonzero(ratio <= level)
    if below.size == 0:
        raise MeasureError(f"the gain never falls {-20 * math.log10(level):.3g} dB below g1 "
                           f"up to {amplitude[-1] * 1e3:.4g} mV at the pin")
    index = below[0]
    if index == 0:
        raise MeasureError("the smallest amplitude is already compressed")
    chosen = [index - 2 if index >= 2 else index + 1, index - 1, index]
    parabola = np.polynomial.Polynomial.fit(amplitude[chosen] ** 2, ratio[chosen] - level, 2)
    root = brentq(parabola, amplitude[index - 1] ** 2, amplitude[index] ** 2)
    return float(math.sqrt(root))


def available_dbm(amplitude, resistance):
    """Available power of a source of this open-circuit amplitude, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def main(argv=None):
    parser = cli.parser("Compression point and IIP3 from the TA pair's transfer curve.")
    parser.add_argument("--file", default="ta_transfer.txt")
    parser.add_argument("--frequency", type=float, default=900.5e6)
    parser.add_argument("--harmonics", type=int, default=3, help="harmonics fitted beside the tone")
    # The quintic term is fitted by default because the TA's cubic-only g3 moves by a quarter
    # between a 0.2 dB and a 1 dB fit range at tt.
    parser.add_argument("--order", type=int, choices=(3, 5), default=5, help="highest odd term fitted")
    parser.add_argument("--fit-db", type=float, default=0.5,
                        help="the fit uses the points whose gain lies within this of the smallest one's")
    parser.add_argument("--resistance", type=float, default=100.0, help="differential source resistance")
    parser.add_argument("--source-p", default="v(rfp_s)")
    parser.add_argument("--source-n", default="v(rfn_s)")
    parser.add_argument("--pin-p", default="v(rf_p)")
    parser.add_argument("--pin-n", default="v(rf_n)")
    parser.add_argument("--out-p", default="i(vx_p)")
    parser.add_argument("--out-n", default="i(vx_n)")
    args = parser.parse_args(argv)

    folder = cli.folder(args)
    record = wrdata.read(folder / args.file, scale="time")
    source = record[args.source_p] - record[args.source_n]
    pin = record[args.pin_p] - record[args.pin_n]
    out = record[args.out_p] - record[args.out_n]

    # fundamentals per run
    rows = []
    for run in split_runs(record):
        time = record.scale[run]
        rows.append([fundamental(time, signal[run], args.frequency, args.harmonics)
                     for signal in (source, pin, out)])
    source_amplitude, amplitude, current = np.array(rows).T
    if amplitude.size < 6:
        raise MeasureError(f"{amplitude.size} amplitudes in {args.file}, at least 6 are needed")
    if np.any(source_amplitude <= 0) or np.any(current <= 0):
        raise MeasureError("a run has no tone at the source or at the output")
    order = np.argsort(amplitude)
    source_amplitude, amplitude, current = source_amplitude[order], amplitude[order], current[order]
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("two runs have the same pin amplitude")
    gain = current / amplitude

    # small-signal part and its polynomial
    small = np.abs(20 * np.log10(gain / gain[0])) <= args.fit_db
    count = int(np.argmin(small)) if not small.all() else small.size
    terms = (args.order + 1) // 2
    if count < terms + 2:
        raise MeasureError(f"only {count} points lie within {args.fit_db:g} dB of the small-signal gain, "
                           f"{terms + 2} are needed")
    coefficients = fit_gain(amplitude[:count], gain[:count], args.order)
    g1, g3 = coefficients[1], coefficients[3]
    if g1 <= 0 or g3 == 0:
        raise MeasureError(f"fit gave g1 = {g1:g} S and g3 = {g3:g} A/V^3")

    # The pin amplitude is mapped back to the source by the pin/source ratio of the smallest
    # run, where the input is linear. The source is 100 ohm differential, so its available
    # power is (2 a)^2 / (8 * 100 ohm) for an open-circuit amplitude a per side.
    pin_ratio = amplitude[0] / source_amplitude[0]
    compression = crossing(amplitude, gain / g1, 10 ** (-1 / 20))
    iip3 = math.sqrt(4 / 3 * abs(g1 / g3))

    cli.report("g1_ms", 1e3 * g1)
    cli.report("g3", g3)
    if args.order == 5:
        cli.report("g5", coefficients[5])
    cli.report("fit_points", count)
    cli.report("pin_ratio", pin_ratio)
    cli.report("p1db_pin_mv", 1e3 * compression)
    cli.report("p1db_dbm", available_dbm(compression / pin_ratio, args.resistance))
    cli.report("iip3_pin_mv", 1e3 * iip3)
    cli.report("iip3_dbm", available_dbm(iip3 / pin_ratio, args.resistance))


if __name__ == "__main__":
    cli.run("ta_transfer", main)
