"""Noise figure estimate of one side: the TA's folded noise, the sampling network and the OTAs."""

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
    parser.add_argument("--f-s", type=float, default=112.5e6, help="rotation rate of the rotating capacitors")
    parser.add_argument("--network-file", default="network.txt",
                        help="C_R and the mixer node's capacitance at f_LO (columns cr, cx)")
    parser.add_argument("--ota-file", default="ota_noise.txt", help="an OTA's input-referred noise at the IF")
    parser.add_argument("--onoise-column", default="onoise_spectrum")
    parser.add_argument("--inoise-column", default="inoise_spectrum")
    args = parser.parse_args(argv)
    if args.harmonics < 1 or args.rs <= 0 or args.f_s <= 0:
        raise MeasureError("harmonics, rs and f_s must be positive")
    kelvin = temperature(args)
    folder = cli.folder(args)

    record = wrdata.read(folder / args.file, scale="frequency")
    freq = record.scale
    onoise = record[args.onoise_column]
    inoise = record[args.inoise_column]
    if np.iscomplexobj(onoise) or np.iscomplexobj(inoise):
        raise MeasureError("noise densities must be real")
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise MeasureError("noise densities must be positive")

    folded = 0.0
    source = 0.0
    for band, weight in bands(args.f_lo, args.f_if, args.harmonics):
        match = np.nonzero(np.isclose(freq, band, rtol=1e-6, atol=0))[0]
        if match.size != 1:
            raise MeasureError(f"{match.size} rows at {band:g} Hz, expected one")
        row = match[0]
        folded += weight * onoise[row] ** 2
        # the source's own share: its density times |H|^2 = (onoise / inoise)^2
        source += weight * (onoise[row] / inoise[row]) ** 2 * 4 * BOLTZMANN * kelvin * args.rs

    # Densities of current into the history node. The rotating capacitors act as a resistor of
    # 1/(f_s C_R), reset and sampled once each turn. A dump OTA's noise moves H as its offset
    # does, through the conductance f_LO C_x of the mixer node's charge, and the output OTA's
    # adds at the output, which H reaches at a DC gain of one through G_H = f_s C_R.
    network = wrdata.read(folder / args.network_file, scale="frequency")
    c_r = single(network, "cr")
    c_x = single(network, "cx")
    ota = single(wrdata.read(folder / args.ota_file, scale="frequency"), args.onoise_column) ** 2
    terms = {
        "folded": folded,
        "sampling": 4 * BOLTZMANN * kelvin * args.f_s * c_r,
        "dump_ota": (args.f_lo * c_x) ** 2 * ota,
        "output_ota": (args.f_s * c_r) ** 2 * ota,
    }

    factor = sum(terms.values()) / source
    cli.report("nf_db", 10 * np.log10(factor))
    cli.report("noise_source_fraction", 1 / factor)
    for name, density in terms.items():
        cli.report(f"{name}_pa2hz", 1e24 * density)
    cli.report("source_pa2hz", 1e24 * source)


def single(record, name):
    """The one real, positive value of a column written at one frequency."""
    value = record[name]
    if value.size != 1:
        raise MeasureError(f"{record.path.name}: {value.size} rows of {name}, expected one")
    value = complex(value[0])
    if value.imag != 0 or not value.real > 0:
        raise MeasureError(f"{record.path.name}: {name} is {value}, expected a positive real value")
    return value.real


if __name__ == "__main__":
    cli.run("noise", main)
