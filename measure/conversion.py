"""Conversion gain, blocker rejection and power from the conversion testbench."""

import sys

import numpy as np

from measure import MeasureError, cli, tones, wrdata


def blocker_aliases(f_blocker, f_frame, harmonics):
    found = []
    for k in range(harmonics + 1):
        for freq in (abs(k * f_frame - f_blocker), k * f_frame + f_blocker):
            if not any(np.isclose(freq, other, rtol=0, atol=1e-6 * f_frame) for other in found):
                found.append(freq)
    return found


def wanted_aliases(f_wanted, f_frame, harmonics):
    return [freq for k in range(1, harmonics + 1) for freq in (abs(k * f_frame - f_wanted), k * f_frame + f_wanted)]


def output_terms(args):
    """Frequencies fitted on the IF output, each with its kind."""
    terms = [(args.f_wanted, "wanted")]
    terms += [(freq, "blocker") for freq in blocker_aliases(args.f_blocker, args.f_frame, args.harmonics)]
    terms += [(freq, "wanted alias") for freq in wanted_aliases(args.f_wanted, args.f_frame, args.harmonics)]
    terms += [(k * args.f_frame, "frame") for k in range(1, args.harmonics + 1)]

    # A term that falls on another, or on DC, cannot be told apart from it.
    resolution = 1e-6 * args.f_frame
    for index, (freq, kind) in enumerate(terms):
        if freq < resolution:
            raise MeasureError(f"a {kind} term falls on DC")
        for other, other_kind in terms[:index]:
            if abs(freq - other) < resolution:
                raise MeasureError(f"{kind} term at {freq / 1e6:g} MHz falls on the {other_kind} term")
    return terms


def main(argv=None):
    parser = cli.parser("Conversion gain, blocker rejection and power.")
    parser.add_argument("--file", default="conversion.txt")
    parser.add_argument("--f-lo", type=float, default=900e6)
    parser.add_argument("--f-wanted", type=float, default=0.5e6)
    parser.add_argument("--f-blocker", type=float, default=20e6)
    parser.add_argument("--f-frame", type=float, default=28.125e6)
    parser.add_argument("--harmonics", type=int, default=8, help="highest k of the frame harmonics and aliases")
    parser.add_argument("--alias-limit", type=float, default=None,
                        help="only blocker aliases below this count as rejection (default f_lo/8)")
    parser.add_argument("--start", type=float, default=1e-6)
    parser.add_argument("--stop", type=float, default=3e-6)
    parser.add_argument("--rf-p", default="v(rf_p)")
    parser.add_argument("--rf-n", default="v(rf_n)")
    parser.add_argument("--if-p", default="v(if_p)")
    parser.add_argument("--if-n", default="v(if_n)")
    parser.add_argument("--vdd-column", default="v(vdd)")
    parser.add_argument("--supply-column", default="i(vsupply)")
    parser.add_argument("--ibias-voltage-column", default="v(ibias)")
    parser.add_argument("--ibias-column", default="i(vibias)")
    args = parser.parse_args(argv)
    alias_limit = args.f_lo / 8 if args.alias_limit is None else args.alias_limit

    terms = output_terms(args)
    counted = [freq for freq, kind in terms if kind == "blocker" and freq < alias_limit]
    if not counted:
        raise MeasureError(f"no blocker alias below {alias_limit / 1e6:g} MHz")

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    inside = cli.window(record, args.start, args.stop)
    time = record.scale[inside]
    rf = (record[args.rf_p] - record[args.rf_n])[inside]
    output = (record[args.if_p] - record[args.if_n])[inside]
    supply = (-record[args.vdd_column] * record[args.supply_column]
              + record[args.ibias_voltage_column] * record[args.ibias_column])[inside]

    # RF input tones, with the LO kickback as a nuisance term
    rf_wanted = args.f_lo + args.f_wanted
    rf_blocker = args.f_lo + args.f_blocker
    rf_fit = tones.fit(time, rf, [rf_wanted, rf_blocker, args.f_lo])
    wanted_in = rf_fit.at(rf_wanted)
    blocker_in = rf_fit.at(rf_blocker)
    if not 0.1 * wanted_in < blocker_in < 10 * wanted_in:
        raise MeasureError(f"input tones of {wanted_in * 1e3:.3g} mV and {blocker_in * 1e3:.3g} mV "
                           "differ by over 20 dB; the blocker or the wanted tone is missing")

    # IF output. With the default 2 us window, 1/window is 0.5 MHz: the wanted tone lies
    # that far from DC, and each wanted alias that far from its frame harmonic. They are
    # whole cycles apart over the window, so the terms stay independent; a window much
    # shorter than 1/f_wanted makes them collinear and the fit stops on the rank check.
    freqs = np.array([freq for freq, _ in terms])
    spacing = np.min(np.diff(np.sort(np.concatenate(([0.0], freqs)))))
    if spacing * (time[-1] - time[0]) < 0.999:
        print(f"note: fitted frequencies {spacing / 1e6:g} MHz apart, under 1/window", file=sys.stderr)
    output_fit = tones.fit(time, output, freqs)
    wanted_out = output_fit.at(args.f_wanted)

    alias_out = [output_fit.at(freq) for freq in counted]
    worst = int(np.argmax(alias_out))

    gain = wanted_out / wanted_in
    cli.report("gain_db", 20 * np.log10(gain))
    cli.report("rejection_db", 20 * np.log10(gain) - 20 * np.log10(alias_out[worst] / blocker_in))
    cli.report("power_mw", 1e3 * cli.time_average(time, supply))
    cli.report("if_amplitude_mv", 1e3 * wanted_out)
    cli.report("rf_amplitude_mv", 1e3 * wanted_in)
    cli.report("blocker_amplitude_mv", 1e3 * blocker_in)
    cli.report("worst_alias_mhz", counted[worst] / 1e6)
    cli.report("worst_alias_mv", 1e3 * alias_out[worst])
    cli.report("offset_mv", 1e3 * output_fit.dc)


if __name__ == "__main__":
    cli.run("conversion", main)
