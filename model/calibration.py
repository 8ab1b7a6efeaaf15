"""Offset before and after trim and calibration time of the model, calibrated by the RTL."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from model import simulate
from model.simulate import F_LO, read_params, report

ADDED_OFFSET = 10e-3
CODES = 64
BITS = 6
TONE_IF = 0.5e6


class Calibration:
    """One record of tb_calibration: the output trace, the strobes and the final code."""

    def __init__(self, t_en, time, output, done, strobes, trim, cal_done):
        self.t_en = t_en
        self.time = time
        self.output = output
        self.done = done
        self.strobes = strobes
        self.trim = trim
        self.cal_done = cal_done


def read_calibration(path):
    t_en = None
    rows = []
    strobes = []
    final = None
    for number, line in enumerate(simulate.read_text(path).splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "en" and len(fields) == 2:
                t_en = float(fields[1]) * 1e-9
            elif fields[0] == "trace" and len(fields) == 6:
                code, half, done = (int(field) for field in fields[3:])
                rows.append((float(fields[1]) * 1e-9, float(fields[2]), done))
            elif fields[0] == "strobe" and len(fields) == 4:
                strobes.append((float(fields[1]) * 1e-9, float(fields[2]), int(fields[3])))
            elif fields[0] == "final" and len(fields) == 3:
                final = (int(fields[1]), int(fields[2]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
    if t_en is None or final is None or len(rows) < 2:
        raise MeasureError(f"{path} is incomplete (no en, final line or trace)")
    if len(strobes) != BITS:
        raise MeasureError(f"{path} has {len(strobes)} strobes where the search makes {BITS}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a non-finite value or an unordered time")
    return Calibration(t_en, table[:, 0], table[:, 1], table[:, 2], strobes, *final)


def read_sweep(path):
    values = {}
    for number, line in enumerate(simulate.read_text(path).splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] != "sweep" or len(fields) != 3:
                raise ValueError
            code, value = int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
        if code in values or not 0 <= code < CODES or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: bad or repeated code {code}")
        values[code] = value
    if len(values) != CODES:
        raise MeasureError(f"{path} has {len(values)} codes of {CODES}")
    return np.array([values[code] for code in range(CODES)])


def lsb(sweep):
    """Output step of one code over the sweep (signed: positive when a code up raises the output)."""
    step = (sweep[-1] - sweep[0]) / (CODES - 1)
    if step == 0:
        raise MeasureError("the output does not move with the code")
    return step


def best_code(sweep, comparator_offset):
    """The code an ideal search with this comparator balances: output plus comparator offset nearest 0."""
    return int(np.argmin(np.abs(np.asarray(sweep) + comparator_offset)))


def settle_time(record, tolerance):
    """Time from en until the output stays within tolerance of its last value."""
    final = record.output[-1]
    after = record.time >= record.t_en
    outside = np.flatnonzero(after & (np.abs(record.output - final) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= record.time.size:
        raise MeasureError("the output never settles within the record")
    settled = record.time[last + 1]
    if record.time[-1] - settled < 0.5e-6:
        raise MeasureError("the output settles less than 0.5 us before the record ends")
    return settled - record.t_en


def search_time(name, record, sweep, comparator_offset):
    """Settling time from en of a search, or None, with the reason on stderr, where it gives no time.

    A search that ends more than one code from the best code of the sweep has not converged."""
    best = best_code(sweep, comparator_offset)
    if not record.cal_done:
        print(f"calibration {name}: cal_done never rose", file=sys.stderr)
        return None
    if abs(record.trim - best) > 1:
        print(f"calibration {name}: final code {record.trim} is {abs(record.trim - best)} codes "
              f"from the best code {best}; no time is given", file=sys.stderr)
        return None
    time = settle_time(record, abs(lsb(sweep)) / 2)
    print(f"calibration {name}: final code {record.trim}, best code {best}, "
          f"settled {1e6 * time:.3f} us after en", file=sys.stderr)
    return time


def compile_benches(work):
    simulate.compile_bench("tb_calibration", work, with_rtl=True)
    simulate.compile_bench("tb_sweep", work)


def run_search_files(params, work):
    """Compile and run both benches once on the parameters given, as a test would."""
    params = dict(params, f_lo_hz=F_LO)
    compile_benches(work)
    return run_search(params, work, "test", 0.0)


def run_search(params, work, name, extra_offset):
    adjusted = dict(params)
    adjusted["os_out_p_v"] = params["os_out_p_v"] + extra_offset
    params_file = Path(work) / f"params_{name}.txt"
    simulate.write_params(params_file, adjusted)
    return run_calibration(params_file, work, name), run_sweep(params_file, work, name)


def run_calibration(params_file, work, name, tone=None):
    """tb_calibration on a parameter file; tone is (differential amplitude in V, IF in Hz, phase in rad)."""
    trace = Path(work) / f"calibration_{name}.txt"
    plusargs = [f"+params={params_file}", f"+trace={trace}"]
    if tone is not None:
        amplitude, f_if, phase = tone
        plusargs += [f"+tone_amplitude={amplitude:.9g}", f"+tone_if={f_if:.9g}", f"+tone_phase={phase:.9g}"]
    simulate.simulate(Path(work) / "tb_calibration.vvp", work, plusargs)
    return read_calibration(trace)


def run_sweep(params_file, work, name):
    sweep = Path(work) / f"sweep_{name}.txt"
    simulate.simulate(Path(work) / "tb_sweep.vvp", work, [f"+params={params_file}", f"+trace={sweep}"])
    return read_sweep(sweep)


def amplitude_list(text):
    """Tone amplitudes in mV, as --tone-mv takes them: numbers with commas between them."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of amplitudes in mV") from None
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds an amplitude that is negative or not finite")
    names = [tone_name(value) for value in values]
    if len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"'{text}' names an amplitude twice")
    return values


def tone_name(amplitude_mv):
    return f"{amplitude_mv:.4g}".replace(".", "p")


def tone_phase(seed):
    """Starting phase of the tone in a mismatch sample, fixed by the sample's seed."""
    return float(np.random.default_rng(seed).uniform(0.0, 2.0 * math.pi))


def held_offsets(params, work, amplitudes, f_if, phase):
    """Final code and held output for each tone amplitude (V), the tone passing the mute while muted.

    Once the mixer is unmuted the tone reaches the output at full gain, so the held offset is
    read from the sweep at the final code rather than from the end of the record."""
    params_file = Path(work) / "params_tone.txt"
    simulate.write_params(params_file, params)
    sweep = run_sweep(params_file, work, "tone")
    results = []
    for amplitude in amplitudes:
        record = run_calibration(params_file, work, f"tone_{tone_name(1e3 * amplitude)}", (amplitude, f_if, phase))
        if not record.cal_done:
            raise MeasureError(f"cal_done never rose with a tone of {1e3 * amplitude:g} mV")
        results.append((record.trim, sweep[record.trim]))
    return results


def tone_figures(params, work, amplitudes_mv, f_if, seed):
    phase = tone_phase(seed)
    report("tone_phase_deg", math.degrees(phase))
    results = held_offsets(params, work, [1e-3 * value for value in amplitudes_mv], f_if, phase)
    for amplitude, (code, held) in zip(amplitudes_mv, results):
        report(f"tone_{tone_name(amplitude)}mv_code", code)
        report(f"tone_{tone_name(amplitude)}mv_offset_mv", 1e3 * abs(held))


def sample_seed(text):
    """The mismatch seed that signoff sets, empty for the plain run, which takes 0."""
    try:
        seed = int(text) if text.strip() else 0
    except ValueError:
        raise MeasureError(f"SIGNOFF_SEED '{text}' is not a whole number") from None
    if seed < 0:
        raise MeasureError(f"SIGNOFF_SEED {seed} is negative")
    return seed


def main(argv=None):
    parser = simulate.bench_parser(__doc__)
    parser.add_argument("--tone-mv", type=amplitude_list,
                        help="in place of the usual figures, the held offset with an in-band tone of each of "
                             "these differential amplitudes at the pins (mV, commas between them)")
    parser.add_argument("--tone-if", type=float, default=TONE_IF, help="the tone's offset from f_LO (Hz)")
    args = parser.parse_args(argv)
    if not 0 < args.tone_if < F_LO / 16:
        parser.error(f"--tone-if {args.tone_if:g} Hz is not between 0 and f_LO/16")
    work, params = simulate.prepare(args)
    compile_benches(work)

    if args.tone_mv is not None:
        tone_figures(params, work, args.tone_mv, args.tone_if, sample_seed(os.environ.get("SIGNOFF_SEED", "")))
        return

    # Offsets before and after trim, as the sample draws them
    plain, plain_sweep = run_search(params, work, "plain", 0.0)
    report("offset_before_mv", 1e3 * plain.strobes[0][1])
    report("offset_after_mv", 1e3 * abs(plain.output[-1]))
    report("final_code", plain.trim)
    report("lsb_mv", 1e3 * lsb(plain_sweep))

    # Calibration time with the offset moved both ways
    times = []
    for name, extra in (("plus", ADDED_OFFSET), ("minus", -ADDED_OFFSET)):
        record, sweep = run_search(params, work, name, extra)
        time = search_time(name, record, sweep, params["cmp_offset_v"])
        if time is None:
            return
        times.append(time)
    report("time_us", 1e6 * max(times))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"calibration: {error}")
