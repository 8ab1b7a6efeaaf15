"""Gain, I/Q balance, image rejection, coupling and power from the quadrature testbench."""

import numpy as np

from measure import MeasureError, cli, tones, wrdata
from measure.conversion import wanted_aliases


def image_rejection_db(ratio, phase_error, ceiling=None):
    """Image rejection of I + jQ for a Q/I gain ratio and a phase error in radians.

    This is (1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2), the wanted sideband's power over the
    image's. Without a ceiling a sideband cancelled exactly is an error; with one, the figure is
    held within +-ceiling dB."""
    ratio = float(ratio)
    if not np.isfinite(ratio) or ratio < 0 or not np.isfinite(phase_error):
        raise MeasureError(f"gain ratio {ratio} or phase error {phase_error} is not usable")
    relative = ratio * np.exp(1j * phase_error)
    wanted = abs(1 + relative) ** 2
    image = abs(1 - relative) ** 2
    if ceiling is None:
        if wanted == 0 or image == 0:
            raise MeasureError("one sideband is cancelled exactly; image rejection is unbounded")
        return 10 * np.log10(wanted / image)
    if image == 0:
        return ceiling
    if wanted == 0:
        return -ceiling
    return float(min(ceiling, max(-ceiling, 10 * np.log10(wanted / image))))


def balance(i_phasor, q_phasor):
    """Q/I gain ratio and phase error (radians, within +-pi) of two IF phasors.

    For the upper sideband, with Q's LO a quarter period behind I's, Q leads I by 90 degrees.
    A tone on the image side puts Q 90 degrees behind, which reads here as a phase error near pi.
    """
    if i_phasor == 0 or q_phasor == 0:
        raise MeasureError("an IF output carries no tone")
    relative = q_phasor / i_phasor
    return abs(relative), float(np.angle(relative * np.exp(-0.5j * np.pi)))


def output_phasor(time, output, f_if, f_frame, harmonics):
    """IF phasor from a fit of the tone, its aliases about the frame harmonics and the harmonics."""
    freqs = [f_if] + wanted_aliases(f_if, f_frame, harmonics) + [k * f_frame for k in range(1, harmonics + 1)]
    return tones.fit(time, output, freqs).phasor(f_if)


def input_phasor(time, rf, f_rf, f_lo):
    """RF phasor of the tone, with the LO's kickback as a nuisance term."""
    return tones.fit(time, rf, [f_rf, f_lo]).phasor(f_rf)


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, by linear interpolation."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def boundary_margins(time, lo_q, old_q, lo_i, new_i, level):
    """Margins of the slot boundaries inside the quarter period where both mixer nodes are on dump.

    At each boundary Q's LO must fall before Q's old phase falls, and I's new phase must rise
    before I's LO rises. Returns the smallest of each margin (s) over the boundaries in the record,
    negative where an edge comes on the wrong side; a margin beyond half an LO period is not told
    from one of the other sign."""
    q_off = crossings(time, lo_q, level, False)
    old_off = crossings(time, old_q, level, False)
    new_on = crossings(time, new_i, level, True)
    i_on = crossings(time, lo_i, level, True)
    if old_off.size == 0 or new_on.size == 0:
        raise MeasureError("no slot boundary in the timing record")
    if q_off.size == 0 or i_on.size == 0:
        raise MeasureError("no LO edge in the timing record")

    # Each boundary is paired with the nearest LO edge, so a late edge reads as a negative margin.
    q_margin = [edge - q_off[np.argmin(np.abs(q_off - edge))] for edge in old_off]
    i_margin = [i_on[np.argmin(np.abs(i_on - edge))] - edge for edge in new_on]
    return min(q_margin), min(i_margin)


def main(argv=None):
    parser = cli.parser("Gain, I/Q balance, image rejection, coupling and power of the quadrature receiver.")
    parser.add_argument("--file", default="quadrature.txt")
    parser.add_argument("--f-lo", type=float, default=900e6)
    parser.add_argument("--f-if", type=float, default=0.5e6)
    parser.add_argument("--f-frame", type=float, default=28.125e6)
    parser.add_argument("--harmonics", type=int, default=8)
    parser.add_argument("--start", type=float, default=0.6e-6)
    parser.add_argument("--stop", type=float, default=2.6e-6)
    parser.add_argument("--timing", default="timing.txt")
    parser.add_argument("--lone", action="store_true",
                        help="the record holds a lone path too (benches/coupling.sp): report the coupling")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    inside = cli.window(record, args.start, args.stop)
    time = record.scale[inside]

    def differential(positive, negative):
        return (record[positive] - record[negative])[inside]

    f_rf = args.f_lo + args.f_if
    source = abs(input_phasor(time, differential("v(iq_rfp_s)", "v(iq_rfn_s)"), f_rf, args.f_lo))
    pins = abs(input_phasor(time, differential("v(iq_rf_p)", "v(iq_rf_n)"), f_rf, args.f_lo))
    for name, value in (("source", source), ("pins", pins)):
        if value == 0:
            raise MeasureError(f"no tone at the {name}")

    def phasor(positive, negative):
        return output_phasor(time, differential(positive, negative), args.f_if, args.f_frame, args.harmonics)

    i_out = phasor("v(if_i_p)", "v(if_i_n)")
    q_out = phasor("v(if_q_p)", "v(if_q_n)")
    ratio, phase_error = balance(i_out, q_out)

    supply = (-record["v(vdd_iq)"] * record["i(vsupply_iq)"]
              + record["v(ibias_iq)"] * record["i(vibias_iq)"])[inside]

    gain_i = 20 * np.log10(abs(i_out) / pins)
    cli.report("gain_i_db", gain_i)
    cli.report("gain_q_db", 20 * np.log10(abs(q_out) / pins))
    cli.report("iq_gain_ratio_db", 20 * np.log10(ratio))
    cli.report("iq_phase_error_deg", np.degrees(phase_error))
    cli.report("image_rejection_db", image_rejection_db(ratio, phase_error))
    cli.report("power_mw", 1e3 * cli.time_average(time, supply))
    cli.report("pin_amplitude_mv", 1e3 * pins)
    cli.report("source_gain_i_db", 20 * np.log10(abs(i_out) / source))
    cli.report("source_gain_q_db", 20 * np.log10(abs(q_out) / source))

    # the lone path on its own source, as in benches/coupling.sp
    if args.lone:
        pins_alone = abs(input_phasor(time, differential("v(rf_p)", "v(rf_n)"), f_rf, args.f_lo))
        if pins_alone == 0:
            raise MeasureError("no tone at the lone path's pins")
        gain_alone = 20 * np.log10(abs(phasor("v(if_p)", "v(if_n)")) / pins_alone)
        cli.report("gain_alone_db", gain_alone)
        cli.report("coupling_db", gain_i - gain_alone)
        cli.report("pin_loss_db", 20 * np.log10(pins_alone / pins))

    # Slot boundaries against the LO edges at the switch gates, at half the supply
    timing = wrdata.read(cli.folder(args) / args.timing, scale="time")
    level = 0.5 * float(np.mean(record["v(vdd_iq)"]))
    q_margin, i_margin = boundary_margins(
        timing.scale, timing["v(xiq.xq.xmix.lo)"], timing["v(xiq.xq.sa1)"],
        timing["v(xiq.xi.xmix.lo)"], timing["v(xiq.xi.sa2)"], level)
    cli.report("q_boundary_margin_ps", 1e12 * q_margin)
    cli.report("i_boundary_margin_ps", 1e12 * i_margin)


if __name__ == "__main__":
    cli.run("quadrature", main)
