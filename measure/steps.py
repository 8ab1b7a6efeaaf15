"""DAC step, the half unit's step and the history node's conductance, from the steps testbench."""

import numpy as np

from measure import MeasureError, cli, wrdata


def settled(record, value, end, span):
    """Mean of a waveform over the span that ends at end; a span of whole frames removes the clock ripple.

    The span's ends are interpolated, so that the ripple cancels however the time points fall."""
    start = end - span
    inside = cli.window(record, start, end)
    time = np.concatenate(([start], record.scale[inside], [end]))
    edges = np.interp([start, end], record.scale, value)
    return cli.time_average(time, np.concatenate(([edges[0]], value[inside], [edges[1]])))


def main(argv=None):
    parser = cli.parser("Output step for one code up, the half unit's step, and G_H.")
    parser.add_argument("--file", default="steps.txt")
    parser.add_argument("--code-step", type=float, default=0.6e-6, help="code one LSB up")
    parser.add_argument("--half", type=float, default=1.2e-6, help="half unit on")
    parser.add_argument("--inject", type=float, default=1.8e-6, help="current step into the history nodes")
    parser.add_argument("--stop", type=float, default=2.4e-6)
    parser.add_argument("--span", type=float, default=2 / 28.125e6, help="averaging span, whole frames")
    parser.add_argument("--current", type=float, default=2e-6, help="current step into each history node")
    args = parser.parse_args(argv)
    if not args.code_step < args.half < args.inject < args.stop:
        raise MeasureError("the events must follow each other: code step, half, inject, stop")

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    out = record["v(if_p)"] - record["v(if_n)"]
    history = record["v(xdut.h_p)"] - record["v(xdut.h_n)"]

    # each step is read over the span that ends at the next event
    code = settled(record, out, args.half, args.span) - settled(record, out, args.code_step, args.span)
    half = settled(record, out, args.inject, args.span) - settled(record, out, args.half, args.span)
    if code == 0:
        raise MeasureError("the code step is zero")

    # +current into h_p and -current into h_n move h_p - h_n by 2 I / G_H
    moved = settled(record, history, args.stop, args.span) - settled(record, history, args.inject, args.span)
    if moved <= 0:
        raise MeasureError(f"the history nodes moved by {moved:g} V against the injected current")

    cli.report("code_step_mv", 1e3 * code)
    cli.report("half_step_mv", 1e3 * half)
    cli.report("half_ratio", half / code)
    cli.report("gh_us", 1e6 * 2 * args.current / moved)


if __name__ == "__main__":
    cli.run("steps", main)
