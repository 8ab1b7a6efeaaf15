"""G_H, the history pole, and the dump OTA's offset transfer, from the history testbench."""

import numpy as np
from scipy.optimize import curve_fit

from measure import MeasureError, cli, startup, wrdata


def step_response(time, value, t_step, width):
    """Final move and time constant of a first-order step at t_step, fitted to a centred average."""
    centre, average = startup.moving_average(time, value, width)
    before = average[(centre > t_step - 3 * width) & (centre < t_step - width / 2)]
    after = (centre > t_step + width / 2)
    if before.size < 4 or np.count_nonzero(after) < 8:
        raise MeasureError("too few points before or after the step")
    base = float(np.mean(before))
    elapsed = centre[after] - t_step
    rise = average[after] - base

    # The average of an exponential is an exponential of the same time constant once its
    # window has left the step, but with another amplitude, so that is fitted apart.
    def model(t, final, amplitude, tau):
        return final - amplitude * np.exp(-t / tau)

    guess = (rise[-1], rise[-1], (elapsed[-1] - elapsed[0]) / 5)
    try:
        (final, _, tau), _ = curve_fit(model, elapsed, rise, p0=guess, maxfev=4000)
    except RuntimeError as error:
        raise MeasureError(f"step fit failed: {error}") from None
    if not (tau > 0 and final != 0):
        raise MeasureError(f"step fit gave tau {tau:g} s and move {final:g} V")
    if tau > (elapsed[-1] - elapsed[0]) / 3:
        raise MeasureError(f"time constant {tau:g} s is too long for the record after the step")
    return final, tau


def window_mean(record, column, start, stop):
    inside = cli.window(record, start, stop)
    return cli.time_average(record.scale[inside], record[column][inside])


def main(argv=None):
    parser = cli.parser("G_H, history pole and dump offset transfer.")
    parser.add_argument("--file", default="history.txt")
    parser.add_argument("--offset-file", default="offset.txt")
    parser.add_argument("--t-step", type=float, default=0.5e-6)
    parser.add_argument("--i-step", type=float, default=1e-6, help="amperes into each history node")
    parser.add_argument("--width", type=float, default=71.11e-9,
                        help="moving average, one period of both banks")
    parser.add_argument("--settled", type=float, default=0.1e-6,
                        help="length of the window before the step that counts as settled")
    parser.add_argument("--h-p", default="v(xdut.h_p)")
    parser.add_argument("--h-n", default="v(xdut.h_n)")
    parser.add_argument("--d-p", default="v(xdut.dump_p)")
    args = parser.parse_args(argv)

    folder = cli.folder(args)
    record = wrdata.read(folder / args.file, scale="time")
    history = record[args.h_p] - record[args.h_n]
    move, tau = step_response(record.scale, history, args.t_step, args.width)
    if move <= 0:
        raise MeasureError(f"history moved by {move * 1e3:.3g} mV against the current step")
    cli.report("gh_us", 1e6 * 2 * args.i_step / move)
    cli.report("history_pole_mhz", 1e-6 / (2 * np.pi * tau))

    # offset transfer: both records over the same settled window before the step
    offset = wrdata.read(folder / args.offset_file, scale="time")
    start, stop = args.t_step - args.settled, args.t_step
    means = [{column: window_mean(rec, column, start, stop) for column in (args.h_p, args.h_n, args.d_p)}
             for rec in (record, offset)]
    nominal, shifted = ([mean[args.h_p] - mean[args.h_n], mean[args.d_p] - mean[args.h_p]] for mean in means)
    dump_move = shifted[1] - nominal[1]
    if abs(dump_move) < 1e-5:
        raise MeasureError(f"the dump OTA's output moved by {dump_move * 1e3:.3g} mV: no offset applied")
    history_move = shifted[0] - nominal[0]
    cli.report("dump_offset_mv", 1e3 * dump_move)
    cli.report("offset_transfer", history_move / dump_move)


if __name__ == "__main__":
    cli.run("history", main)
