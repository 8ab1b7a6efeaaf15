"""Noise figure of the sampled equivalent circuit from its .noise sweep."""

import os

import numpy as np

from measure import MeasureError, cli, wrdata

BOLTZMANN = 1.380649e-23


def bands(f_lo, f_if, harmonics):
    """(frequency, weight) of every band that the square-wave LO folds onto the IF."""
    result = [(f_if, 0.25)]
    for n in range(1, harmonics + 1, 2):
        weight = 1 / (n * np.pi) ** 2
        result += [(n * f_lo - f_if, weight), (n * f_lo + f_if, weight)]
    return result


def temperature(args):
    text = args.temp_c if args.temp_c is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no temperature: set SIGNOFF_TEMP or give --temp-c")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"temperature {text!r} is not a number") from None
    return celsius + 273.15


def main(argv=None):
    parser = cli.parser("Noise figure of the sampled equivalent circuit.")
    parser.add_argument("--file", default="noise.txt")
    parser.add_argument("--f-lo", type=float, default=900e6)
    parser.add_argument("--f-if", type=float, default=0.5e6)
    parser.add_argument("--harmonics", type=int, default=9, help="highest odd LO harmonic folded")
    parser.add_argument("--rs", type=float, default=100.0, help="source resistance, differential, ohm")
    parser.add_argument("--temp-c", default=None, help="source temperature (default $SIGNOFF_TEMP)")
    parser.add_argument("--extra", type=float, default=0.0,
                        help="density added at the IF output after folding, V^2/Hz")
    parser.add_argument("--onoise-column", default="onoise_spectrum")
    parser.add_argument("--inoise-column", default="inoise_spectrum")
    args = parser.parse_args(argv)
    if args.harmonics < 1 or args.rs <= 0 or args.extra < 0:
        raise MeasureError("harmonics and rs must be positive and extra not negative")
    kelvin = temperature(args)

    record = wrdata.read(cli.folder(args) / args.file, scale="frequency")
    freq = record.scale
    onoise = record[args.onoise_column]
    inoise = record[args.inoise_column]
    if np.iscomplexobj(onoise) or np.iscomplexobj(inoise):
        raise MeasureError("noise densities must be real")
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise MeasureError("noise densities must be positive")

    total = args.extra
    source = 0.0
    for band, weight in bands(args.f_lo, args.f_if, args.harmonics):
        match = np.nonzero(np.isclose(freq, band, rtol=1e-6, atol=0))[0]
        if match.size != 1:
            raise MeasureError(f"{match.size} rows at {band:g} Hz, expected one")
        row = match[0]
        total += weight * onoise[row] ** 2
        # the source's own share: its density times |H|^2 = (onoise / inoise)^2
        source += weight * (onoise[row] / inoise[row]) ** 2 * 4 * BOLTZMANN * kelvin * args.rs

    factor = total / source
    cli.report("nf_db", 10 * np.log10(factor))
    cli.report("noise_source_fraction", 1 / factor)


if __name__ == "__main__":
    cli.run("noise", main)
