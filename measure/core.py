"""G_H, the history and buffer poles and the zero-input mean on B of the core, from its bench."""

import math

import numpy as np

from measure import MeasureError, cli, wrdata

SLOT = 8 / 900e6


def samples(time, value, start, stop, period, cycle, phase=0.5):
    """Value at the same phase of each whole period after start, up to stop, averaged over cycle periods."""
    # Every switch and phase line leaves its own charge on the node, which repeats with the
    # rotation. A moving average over one rotation removes it and keeps the series geometric.
    first = math.floor(start / period) + 1
    last = math.floor(stop / period) - 1
    if last - first + 1 < cycle + 5:
        raise MeasureError(f"fewer than {cycle + 5} periods of {period:g} s between {start:g} s and {stop:g} s")
    moments = (np.arange(first, last + 1) + phase) * period
    return np.convolve(np.interp(moments, time, value), np.ones(cycle) / cycle, mode="valid")


def geometric(series):
    """Ratio a and final value of y_k = final + c a^k, by least squares on the differences."""
    # A node settles in charge packets, so we read it once per period of its own sharing, at
    # the same phase. Those reads form this series, and the pole is -ln(a) / (2 pi period).
    steps = np.diff(series)
    ratio = float(np.dot(steps[:-1], steps[1:]) / np.dot(steps[:-1], steps[:-1]))
    if not 0 < ratio < 1:
        raise MeasureError(f"the samples do not settle (ratio {ratio:.4g} per period)")
    powers = ratio ** np.arange(series.size)
    final, _ = np.linalg.lstsq(np.column_stack([np.ones_like(powers), powers]), series, rcond=None)[0]
    return ratio, float(final)


def pole_hz(ratio, period):
    return -math.log(ratio) / (2 * math.pi * period)


def rotation_mean(time, value, settle, rotation):
    """Time average of value over the whole rotations that start after settle."""
    first = math.ceil(settle / rotation)
    last = math.floor(time[-1] / rotation * (1 + 1e-9))
    if last - first < 2:
        raise MeasureError(f"fewer than 2 whole rotations of {rotation:g} s after {settle:g} s")
    start, stop = first * rotation, last * rotation
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return cli.time_average(moments, values)


def main(argv=None):
    parser = cli.parser("G_H and the history and buffer poles of the core.")
    parser.add_argument("--file", default="core.txt")
    parser.add_argument("--current", type=float, default=1e-6, help="step into each node, amperes")
    parser.add_argument("--buffer-step", type=float, default=10e-9)
    parser.add_argument("--history-step", type=float, default=300e-9)
    parser.add_argument("--slot", type=float, default=SLOT)
    parser.add_argument("--zero-file", default="core_zero.txt")
    parser.add_argument("--settle", type=float, default=350e-9,
                        help="time after which the zero-input run counts, seconds")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    time = record.scale
    if not args.buffer_step < args.history_step < time[-1]:
        raise MeasureError("the steps must fall in order inside the record")
    history = record["v(h_p)"] - record["v(h_n)"]
    buffer = record["v(b_p)"] - record["v(b_n)"]

    # buffer: one share per frame of four slots, banks A and B in turn; read in the last slot,
    # away from the share in slot 1
    frame = 4 * args.slot
    series = samples(time, buffer, args.buffer_step, args.history_step, frame, 2, phase=3.5 / 4)
    ratio, final = geometric(series)
    if final <= series[0]:
        raise MeasureError("the buffer node moved against the current step")
    buffer_pole = pole_hz(ratio, frame)

    # history: one rotating capacitor per slot, eight in turn
    series = samples(time, history, args.history_step, time[-1], args.slot, 8)
    ratio, final = geometric(series)
    before = math.floor(args.history_step / args.slot) - 8
    if before < 0:
        raise MeasureError("the history step comes before one whole rotation")
    settled = np.mean(np.interp((np.arange(before, before + 8) + 0.5) * args.slot, time, history))
    rise = final - settled
    if rise <= 0:
        raise MeasureError(f"the history node moved {rise:.3g} V against the current step")
    history_pole = pole_hz(ratio, args.slot)

    cli.report("g_h_us", 1e6 * 2 * args.current / rise)
    cli.report("f_h_mhz", 1e-6 * history_pole)
    cli.report("f_b_mhz", 1e-6 * buffer_pole)

    # zero input: the mean of B over whole rotations, as the spur repeats once per rotation
    zero = wrdata.read(cli.folder(args) / args.zero_file, scale="time")
    offset = rotation_mean(zero.scale, zero["v(b_p)"] - zero["v(b_n)"], args.settle, 8 * args.slot)
    cli.report("b_zero_mv", 1e3 * offset)


if __name__ == "__main__":
    cli.run("core", main)
