"""Both paths of the quadrature receiver in the model: offsets, calibration time and image rejection."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from measure import MeasureError, tones
from measure import quadrature as iq
from measure.conversion import wanted_aliases
from model import agreement, blocks, calibration, simulate
from model.curves import mhz_name
from model.simulate import F_LO, report

Q_PREFIX = "q_"
Q_SEED_OFFSET = 1000
SEED_LINE = re.compile(r"^\.option\s+seed=(\d+)\b", re.IGNORECASE | re.MULTILINE)

ADDED = calibration.ADDED_OFFSET
T_EN = 200.3e-9
TONE_IF = 0.5e6
AMPLITUDE = 0.4e-3
CALIBRATION_END = 5.2e-6
SETTLE = 1e-6
MIN_WINDOW = 2e-6

# With matched paths, as in every plain corner run, only the fit's residue is left (about 130 dB),
# so the figure is capped here, far above what mismatch gives, to stay finite.
CEILING_DB = 80.0


def q_header(header, work, offset=Q_SEED_OFFSET):
    """A copy of the run's header with its mismatch seed moved by offset, and that seed."""
    text = simulate.read_text(header)
    matches = list(SEED_LINE.finditer(text))
    if len(matches) != 1:
        raise MeasureError(f"{header} has {len(matches)} '.option seed=N' lines where one is expected")
    match = matches[0]
    seed = int(match.group(1)) + offset
    path = Path(work) / "header_q.spice"
    path.write_text(text[:match.start(1)] + str(seed) + text[match.end(1):])
    return path, seed


def path_parameters(work):
    """Block runs of the I path at the run's own seed and of the Q path at the moved seed.

    Both paths' TA gate lines are joined in seltap_iq, so the Q path's TA run holds vbpt at the
    level of I's. The joined line sits near the mean of the two replica loops' own levels; I's
    level stands in for it, which moves both TAs alike and so leaves their ratio."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a signoff command bench)")
    q_folder = Path(work) / "q"
    q_folder.mkdir(exist_ok=True)
    header_q, seed = q_header(header, q_folder)
    print(f"quadrature: the Q path's block runs take seed {seed}", file=sys.stderr)
    try:
        params_i = blocks.run_blocks(work, header, netlist, simulate.ROOT)
        held = {"ta": {"bpt_hold_r": 1e-3, "bpt_hold_v": params_i["vbpt_v"]}}
        params_q = blocks.run_blocks(q_folder, header_q, netlist, simulate.ROOT, overrides=held)
    except blocks.BlockError as error:
        raise MeasureError(f"block runs: {error}") from error
    return params_i, params_q


def pair_params(params_i, params_q):
    """One parameter file for both paths: the Q path's names take the prefix."""
    joint = dict(params_i)
    for name, value in params_q.items():
        if Q_PREFIX + name in params_i:
            raise MeasureError(f"the I path already has a parameter {Q_PREFIX + name}")
        joint[Q_PREFIX + name] = value
    return joint


def with_offset(params, extra):
    adjusted = dict(params)
    adjusted["os_out_p_v"] = params["os_out_p_v"] + extra
    return adjusted


def run_pair(params_i, params_q, work, name, offsets=(0.0, 0.0), tone=None):
    """tb_quadrature on both paths with output offsets added; tone is (amplitude in V, IF in Hz, stop in s).

    Returns the calibration records of I and Q, and with a tone also their records of every LO cycle."""
    work = Path(work)
    params_file = work / f"params_{name}.txt"
    simulate.write_params(params_file, pair_params(with_offset(params_i, offsets[0]),
                                                   with_offset(params_q, offsets[1])))
    traces = [work / f"calibration_{name}_{path}.txt" for path in "iq"]
    plusargs = [f"+params={params_file}", f"+trace_i={traces[0]}", f"+trace_q={traces[1]}"]
    if tone is not None:
        amplitude, f_if, stop = tone
        records = [work / f"tone_{name}_{path}.txt" for path in "iq"]
        plusargs += [f"+tone_amplitude={amplitude:.9g}", f"+tone_if={f_if:.9g}", f"+stop={1e9 * stop:.6f}",
                     f"+record_i={records[0]}", f"+record_q={records[1]}"]
    simulate.simulate(work / "tb_quadrature.vvp", work, plusargs)
    result = tuple(calibration.read_calibration(trace) for trace in traces)
    if tone is not None:
        result += tuple(agreement.read_model_record(record) for record in records)
    return result


def sweep_path(params, extra, work, name):
    """Output at every code of one path alone, muted, with extra output offset."""
    params_file = Path(work) / f"params_{name}.txt"
    simulate.write_params(params_file, with_offset(params, extra))
    return calibration.run_sweep(params_file, work, name)


def latest_time(times):
    """The latest of the searches' times, and the search that gave it."""
    name = max(times, key=lambda key: times[key])
    return times[name], name


def tone_phasor(time, output, f_if):
    """Amplitude and phase (rad, cosine at t = 0) of the IF tone, fitted with its aliases about the
    frame harmonics and the harmonics themselves."""
    freqs = ([f_if] + wanted_aliases(f_if, agreement.F_FRAME, agreement.HARMONICS)
             + [k * agreement.F_FRAME for k in range(1, agreement.HARMONICS + 1)])
    fitted = tones.fit(time, output, freqs)
    return fitted.at(f_if), fitted.phase[0]


def wrap(angle):
    """An angle in rad brought within -pi to pi."""
    return (angle + math.pi) % (2 * math.pi) - math.pi


def balance(record_i, record_q, f_if, start, stop):
    """Gain ratio |Q|/|I| and phase error (rad) of Q against I less the ideal +90 degrees.

    Each path is fitted over the same whole IF periods of its own LO, Q's window a quarter LO
    period after I's, so that both fits take the same cycles."""
    shift = 0.25 / F_LO
    phasors = []
    for (time, output), delay in ((record_i, 0.0), (record_q, shift)):
        window = agreement.inside(time, start + delay, stop + delay)
        phasors.append(tone_phasor(time[window], output[window], f_if))
    (amplitude_i, phase_i), (amplitude_q, phase_q) = phasors
    if not amplitude_i > 0:
        raise MeasureError("the I path carries no IF tone")
    return amplitude_q / amplitude_i, wrap(phase_q - phase_i - math.pi / 2)


def image_rejection_db(gain_ratio, phase_error):
    """Rejection of the image at f_LO - f_IF against the tone at f_LO + f_IF, for I + jQ."""
    return iq.image_rejection_db(gain_ratio, phase_error, ceiling=CEILING_DB)


def tone_window(f_if):
    """Fit window of a tone at f_if: whole periods, at least MIN_WINDOW, once the codes are held and
    the paths have settled."""
    start = T_EN + CALIBRATION_END + SETTLE
    periods = max(1, math.ceil(MIN_WINDOW * f_if - 1e-9))
    return start, start + periods / f_if


def image_figures(params_i, params_q, work, f_if, name, image=False):
    """Image rejection (dB), gain ratio (dB) and phase error (degrees) of a tone at f_LO + f_if,
    or at f_LO - f_if for the image, which reads the rejection with its sign turned."""
    start, stop = tone_window(f_if)
    tone = (AMPLITUDE, -f_if if image else f_if, stop + 3 / F_LO)
    _, _, record_i, record_q = run_pair(params_i, params_q, work, name, tone=tone)
    gain_ratio, phase_error = balance(record_i, record_q, f_if, start, stop)
    return image_rejection_db(gain_ratio, phase_error), 20 * math.log10(gain_ratio), math.degrees(phase_error)


def frequency_list(text):
    """IFs in Hz, as --image-if takes them: positive numbers with commas between them."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of frequencies in Hz") from None
    if any(not (math.isfinite(value) and 0 < value < agreement.F_FRAME / 2) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds an IF outside 0 to half the frame rate, "
                                         "where the tone meets its first alias")
    names = [mhz_name(value) for value in values]
    if len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"'{text}' names an IF twice")
    return values


def main(argv=None):
    parser = simulate.bench_parser(__doc__)
    parser.add_argument("--q-params", help="the Q path's parameter file, with --params")
    parser.add_argument("--image-if", type=frequency_list,
                        help="in place of the usual figures, the image rejection at each of these IFs "
                             "(Hz, commas between them)")
    args = parser.parse_args(argv)
    if bool(args.params) != bool(args.q_params):
        parser.error("--params and --q-params go together")
    if not args.dir:
        raise MeasureError("no folder: set SIGNOFF_DIR or give --dir")
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if args.params:
        params_i, params_q = simulate.read_params(args.params), simulate.read_params(args.q_params)
    else:
        params_i, params_q = path_parameters(work)
    params_i["f_lo_hz"] = params_q["f_lo_hz"] = F_LO
    simulate.compile_bench("tb_quadrature", work, with_rtl=True)

    if args.image_if is not None:
        for f_if in args.image_if:
            name = mhz_name(f_if)
            rejection, gain_ratio, phase_error = image_figures(params_i, params_q, work, f_if, f"image_{name}")
            report(f"image_rejection_{name}_db", rejection)
            report(f"iq_gain_ratio_{name}_db", gain_ratio)
            report(f"iq_phase_error_{name}_deg", phase_error)
        return

    # Offsets before and after trim of both paths, as the sample draws them
    record_i, record_q = run_pair(params_i, params_q, work, "plain")
    report("offset_before_i_mv", 1e3 * record_i.strobes[0][1])
    report("offset_before_q_mv", 1e3 * record_q.strobes[0][1])
    report("offset_after_i_mv", 1e3 * abs(record_i.output[-1]))
    report("offset_after_q_mv", 1e3 * abs(record_q.output[-1]))
    report("final_code_i", record_i.trim)
    report("final_code_q", record_q.trim)

    # Image rejection at the main IF
    rejection, gain_ratio, phase_error = image_figures(params_i, params_q, work, TONE_IF, "image")
    report("image_rejection_db", rejection)
    report("iq_gain_ratio_db", gain_ratio)
    report("iq_phase_error_deg", phase_error)

    # Calibration time with each path's offset pushed both ways, the other path the other way.
    # The added offset is the output OTA's, which shifts every code's settled output alike, so
    # one sweep per path gives the best code of both runs.
    simulate.compile_bench("tb_sweep", work)
    sweeps = {"i": sweep_path(params_i, 0.0, work, "i"), "q": sweep_path(params_q, 0.0, work, "q")}
    times = {}
    for run, offsets in (("plus_minus", (ADDED, -ADDED)), ("minus_plus", (-ADDED, ADDED))):
        records = run_pair(params_i, params_q, work, run, offsets)
        for path, params, record, extra in zip("iq", (params_i, params_q), records, offsets):
            time = calibration.search_time(f"{run} {path}", record, sweeps[path] + extra, params["cmp_offset_v"])
            if time is None:
                return
            times[f"{run} {path}"] = time
    report("lsb_i_mv", 1e3 * calibration.lsb(sweeps["i"]))
    report("lsb_q_mv", 1e3 * calibration.lsb(sweeps["q"]))
    latest, name = latest_time(times)
    print(f"quadrature: the latest path to settle is {name}", file=sys.stderr)
    report("time_us", 1e6 * latest)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"quadrature: {error}")
