"""Supply ripple rejection of the differential output."""

import numpy as np

from measure import MeasureError, cli, tones, wrdata


def main(argv=None):
    parser = cli.parser("Supply ripple rejection of the differential output.")
    parser.add_argument("--file", default="supply.txt")
    parser.add_argument("--f-ripple", type=float, default=1e6)
    parser.add_argument("--f-frame", type=float, default=28.125e6)
    parser.add_argument("--harmonics", type=int, default=8, help="frame harmonics fitted as nuisance terms")
    parser.add_argument("--start", type=float, default=0.5e-6)
    parser.add_argument("--stop", type=float, default=1.5e-6)
    parser.add_argument("--if-p", default="v(if_p)")
    parser.add_argument("--if-n", default="v(if_n)")
    parser.add_argument("--vdd-column", default="v(vdd)")
    parser.add_argument("--floor", action="store_true",
                        help="no ripple applied: print only the output at the ripple frequency")
    args = parser.parse_args(argv)

    # Below one ripple period the linear drift term takes part of the ripple.
    if args.stop - args.start < 0.999 / args.f_ripple:
        raise MeasureError(f"window of {(args.stop - args.start) * 1e6:g} us is shorter than one ripple period")

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    inside = cli.window(record, args.start, args.stop)
    time = record.scale[inside]
    freqs = [args.f_ripple] + [k * args.f_frame for k in range(1, args.harmonics + 1)]

    output = (record[args.if_p] - record[args.if_n])[inside]
    output_ripple = tones.fit(time, output, freqs).at(args.f_ripple)
    if args.floor:
        cli.report("floor_mv", 1e3 * output_ripple)
        return

    supply_ripple = tones.fit(time, record[args.vdd_column][inside], freqs).at(args.f_ripple)
    cli.report("rejection_db", 20 * np.log10(supply_ripple / output_ripple))
    cli.report("ripple_out_mv", 1e3 * output_ripple)
    cli.report("supply_ripple_mv", 1e3 * supply_ripple)
    cli.report("offset_mv", 1e3 * cli.time_average(time, output))


if __name__ == "__main__":
    cli.run("supply", main)
