"""Gain of the wanted tone through the whole chain, alone or beside a blocker, for the compression sweeps."""

import argparse

import numpy as np

from measure import MeasureError, cli, conversion, tones, wrdata


def main(argv=None):
    parser = cli.parser("Gain of the wanted tone, with the tone and blocker levels at the source and the pin.")
    parser.add_argument("--file", default="compression.txt")
    parser.add_argument("--f-lo", type=float, default=900e6)
    parser.add_argument("--f-wanted", type=float, default=0.5e6)
    parser.add_argument("--f-blocker", type=float, default=20e6)
    parser.add_argument("--f-frame", type=float, default=28.125e6)
    parser.add_argument("--harmonics", type=int, default=8, help="highest k of the frame harmonics and aliases")
    parser.add_argument("--tone-harmonics", type=int, default=3,
                        help="harmonics of the wanted tone fitted at the output, which clipping makes")
    parser.add_argument("--start", type=float, default=0.6e-6)
    parser.add_argument("--stop", type=float, default=2.6e-6)
    parser.add_argument("--source-p", default="v(rfp_s2)")
    parser.add_argument("--source-n", default="v(rfn_s2)")
    parser.add_argument("--rf-p", default="v(rf_p)")
    parser.add_argument("--rf-n", default="v(rf_n)")
    parser.add_argument("--if-p", default="v(if_p)")
    parser.add_argument("--if-n", default="v(if_n)")
    parser.add_argument("--h-p", default="v(xdut.h_p)")
    parser.add_argument("--h-n", default="v(xdut.h_n)")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    inside = cli.window(record, args.start, args.stop)
    time = record.scale[inside]
    source = (record[args.source_p] - record[args.source_n])[inside]
    pin = (record[args.rf_p] - record[args.rf_n])[inside]
    output = (record[args.if_p] - record[args.if_n])[inside]
    lowest = min(np.min(record[args.if_p][inside]), np.min(record[args.if_n][inside]))
    common = cli.time_average(time, 0.5 * (record[args.if_p] + record[args.if_n])[inside])
    history_lowest = min(np.min(record[args.h_p][inside]), np.min(record[args.h_n][inside]))

    # input tones at the source and the pin, with the LO kickback as a nuisance term
    rf_wanted = args.f_lo + args.f_wanted
    rf_blocker = args.f_lo + args.f_blocker
    rf_freqs = [rf_wanted, rf_blocker, args.f_lo]
    source_fit = tones.fit(time, source, rf_freqs)
    pin_fit = tones.fit(time, pin, rf_freqs)
    wanted_in = pin_fit.at(rf_wanted)
    if source_fit.at(rf_wanted) <= 0 or wanted_in <= 0:
        raise MeasureError("no wanted tone at the source or the pin")

    # IF output: the conversion bench's terms and the wanted tone's own harmonics
    terms = conversion.output_terms(argparse.Namespace(f_wanted=args.f_wanted, f_blocker=args.f_blocker,
                                                       f_frame=args.f_frame, harmonics=args.harmonics))
    freqs = [freq for freq, _ in terms]
    extra = [k * args.f_wanted for k in range(2, args.tone_harmonics + 1)]
    for freq in extra:
        if any(np.isclose(freq, other, rtol=0, atol=1e-6 * args.f_frame) for other in freqs):
            raise MeasureError(f"harmonic {freq / 1e6:g} MHz of the wanted tone falls on another term")
    output_fit = tones.fit(time, output, np.array(freqs + extra))
    wanted_out = output_fit.at(args.f_wanted)
    alias_limit = args.f_lo / 8
    blocker_out = max(output_fit.at(freq) for freq, kind in terms if kind == "blocker" and freq < alias_limit)

    cli.report("gain_db", 20 * np.log10(wanted_out / wanted_in))
    cli.report("tone_source_mv", 1e3 * source_fit.at(rf_wanted))
    cli.report("tone_pin_mv", 1e3 * wanted_in)
    cli.report("blocker_source_mv", 1e3 * source_fit.at(rf_blocker))
    cli.report("blocker_pin_mv", 1e3 * pin_fit.at(rf_blocker))
    cli.report("if_amplitude_mv", 1e3 * wanted_out)
    cli.report("if_blocker_mv", 1e3 * blocker_out)
    cli.report("if_lowest_v", lowest)
    cli.report("if_common_v", common)
    cli.report("history_lowest_v", history_lowest)


if __name__ == "__main__":
    cli.run("compression", main)
