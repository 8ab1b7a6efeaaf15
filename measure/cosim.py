"""Trim code, offsets, calibration time and gain from the co-simulation of the whole chain."""

import numpy as np

from measure import MeasureError, cli, tones, wrdata

BITS = 6


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), interpolated."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_rise(time, value, level, name):
    found = crossings(time, value, level)
    if found.size == 0:
        raise MeasureError(f"{name} never rises")
    return found[0]


def sample_code(record, prefix, when, level):
    """The word on prefix0..prefix5 at the given time."""
    code = 0
    for bit in range(BITS):
        if np.interp(when, record.scale, record[f"v({prefix}{bit})"]) > level:
            code |= 1 << bit
    return code


def window_average(time, value, start, stop):
    """Mean over continuous time from start to stop (trapezoidal), each inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average from {start:g} s to {stop:g} s lies outside the record")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    ends = np.interp([start, stop], time, integral)
    return (ends[1] - ends[0]) / (stop - start)


def frame_averages(time, value, first, last, frame):
    """Mean over each whole frame from the boundary at or after first to the one at or before last."""
    start = np.ceil(first / frame - 1e-9) * frame
    count = int(np.floor((last - start) / frame + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole frame between {first:g} s and {last:g} s")
    bounds = start + frame * np.arange(count + 1)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    return bounds[1:], np.diff(np.interp(bounds, time, integral)) / frame


def before(time, value, when, frames, frame):
    """Mean over the given number of whole frames that end at the last boundary before when."""
    end = np.floor(when / frame + 1e-9) * frame
    return window_average(time, value, end - frames * frame, end)


def main(argv=None):
    parser = cli.parser("Trim code, offsets, calibration time and gain of the co-simulation.")
    parser.add_argument("--file", default="cosim_tt.txt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--f-lo", type=float, default=900e6)
    parser.add_argument("--f-wanted", type=float, default=0.5e6)
    parser.add_argument("--tone-start", type=float, default=6e-6)
    parser.add_argument("--tone-settle", type=float, default=0.1e-6,
                        help="seconds skipped after the tone starts")
    parser.add_argument("--tone-window", type=float, default=2e-6)
    parser.add_argument("--trial-frames", type=int, default=4,
                        help="frames averaged before each strobe")
    parser.add_argument("--hold-frames", type=int, default=16,
                        help="frames averaged before the tone for the offset after calibration")
    parser.add_argument("--harmonics", type=int, default=8)
    args = parser.parse_args(argv)
    frame = 32 / args.f_lo
    level = args.vdd / 2

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    time = record.scale
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise MeasureError("too few points or time not increasing")
    output = record["v(if_p)"] - record["v(if_n)"]

    # sequence
    enable = first_rise(time, record["v(en)"], level, "en")
    done = first_rise(time, record["v(cal_done)"], level, "cal_done")
    strobes = crossings(time, record["v(strobe)"], level)
    if strobes.size != BITS:
        raise MeasureError(f"{strobes.size} strobes where the search takes {BITS}")
    if not (enable < strobes[0] and strobes[-1] < done):
        raise MeasureError("strobes fall outside the calibration")

    # Each trial is read on the frames just before its strobe, when its code has settled.
    codes = np.array([sample_code(record, "code", when, level) for when in strobes])
    trials = np.array([before(time, output, when, args.trial_frames, frame) for when in strobes])
    if np.unique(codes).size < 2:
        raise MeasureError("every trial has the same code")
    lsb = np.polyfit(codes, trials, 1)[0]
    if lsb == 0:
        raise MeasureError("the output does not move with the code")

    # hold
    trim = sample_code(record, "trim", time[-1], level)
    final = sample_code(record, "code", time[-1], level)
    if trim != final:
        raise MeasureError(f"trim {trim} differs from the final code {final}")
    hold_end = np.floor(args.tone_start / frame + 1e-9) * frame
    hold_start = hold_end - args.hold_frames * frame
    if hold_start < done:
        raise MeasureError("the hold window starts before cal_done")
    after = window_average(time, output, hold_start, hold_end)

    # Settled from the end of the last frame whose mean is over half an LSB from the hold value.
    ends, means = frame_averages(time, output, enable, hold_end, frame)
    outside = np.nonzero(np.abs(means - after) > abs(lsb) / 2)[0]
    settled = ends[outside[-1]] if outside.size else ends[0] - frame

    for index, (code, trial) in enumerate(zip(codes, trials), start=1):
        cli.report(f"trial{index}_code", code)
        cli.report(f"trial{index}_mv", 1e3 * trial)
    cli.report("trim_code", trim)
    cli.report("lsb_mv", 1e3 * lsb)
    cli.report("offset_before_mv", 1e3 * trials[0])
    cli.report("offset_after_mv", 1e3 * after)
    cli.report("offset_after_lsb", after / lsb)
    cli.report("cal_time_us", 1e6 * (done - enable))
    cli.report("settle_time_us", 1e6 * (settled - enable))

    # tone
    start = args.tone_start + args.tone_settle
    stop = start + args.tone_window
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.4g} us, before the tone window ends "
                           f"at {stop * 1e6:.4g} us")
    inside = cli.window(record, start, stop)
    rf = (record["v(rf_p)"] - record["v(rf_n)"])[inside]
    rf_fit = tones.fit(time[inside], rf, [args.f_lo + args.f_wanted, args.f_lo])
    f_frame = args.f_lo / 32
    freqs = [args.f_wanted]
    for k in range(1, args.harmonics + 1):
        freqs += [k * f_frame - args.f_wanted, k * f_frame, k * f_frame + args.f_wanted]
    output_fit = tones.fit(time[inside], output[inside], freqs)
    wanted_in = rf_fit.at(args.f_lo + args.f_wanted)
    wanted_out = output_fit.at(args.f_wanted)
    if wanted_in <= 0:
        raise MeasureError("no tone at the RF input")
    cli.report("rf_amplitude_mv", 1e3 * wanted_in)
    cli.report("if_amplitude_mv", 1e3 * wanted_out)
    cli.report("gain_db", 20 * np.log10(wanted_out / wanted_in))


if __name__ == "__main__":
    cli.run("cosim", main)
