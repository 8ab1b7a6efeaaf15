"""Settling time of the self-biased nodes after enable."""

import numpy as np

from measure import MeasureError, cli, wrdata


def moving_average(time, value, width):
    """Centred average over width seconds, at the points whose whole window lies in the record."""
    if width <= 0:
        return time, value
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    inside = (time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"record shorter than the {width:g} s average")
    centre = time[inside]
    average = (np.interp(centre + width / 2, time, integral) - np.interp(centre - width / 2, time, integral)) / width
    return centre, average


def last_excursion(time, value, tolerance):
    """Time at which value last leaves +-tolerance of its final value, or None if it never does."""
    distance = np.abs(value - value[-1]) - tolerance
    outside = np.nonzero(distance > 0)[0]
    if outside.size == 0:
        return None
    index = outside[-1]
    share = distance[index] / (distance[index] - distance[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def main(argv=None):
    parser = cli.parser("Settling time of the self-biased nodes after enable.")
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--t-enable", type=float, default=0.0)
    parser.add_argument("--tolerance", type=float, default=5e-3, help="volts")
    parser.add_argument("--average", type=float, default=35.56e-9,
                        help="moving average width in seconds, one frame by default; 0 for none")
    parser.add_argument("--nodes", default=None, help="comma-separated columns (default every column)")
    args = parser.parse_args(argv)

    record = wrdata.read(cli.folder(args) / args.file, scale="time")
    nodes = [node.strip() for node in args.nodes.split(",")] if args.nodes else record.names()
    time = record.scale
    if time.size < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("too few points or time not increasing")
    if not time[0] <= args.t_enable < time[-1]:
        raise MeasureError(f"enable at {args.t_enable:g} s lies outside the record")

    # A node that moves in the last tenth of the record may not have settled at all, and
    # its final value is then wrong too, so we also refuse a drift of half the tolerance there.
    tail = time[-1] - 0.1 * (time[-1] - time[0])
    settle = {}
    for node in nodes:
        centre, average = moving_average(time, record[node], args.average)
        leaves = last_excursion(centre, average, args.tolerance)
        settle[node] = args.t_enable if leaves is None else max(leaves, args.t_enable)
        end = average[centre >= tail]
        if end.size and np.ptp(end) > args.tolerance / 2:
            raise MeasureError(f"{node} still drifts by {np.ptp(end) * 1e3:.3g} mV in the last 10% of the record")
    worst = max(settle, key=settle.get)
    if settle[worst] > tail:
        raise MeasureError(f"{worst} settles at {settle[worst]:g} s, in the last 10% of the record")
    cli.report("settle_us", 1e6 * (settle[worst] - args.t_enable))
    print(f"worst node: {worst}")


if __name__ == "__main__":
    cli.run("startup", main)
