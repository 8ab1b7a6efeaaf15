"""Phase margin and crossover of the OTA and TA loop gains."""

import numpy as np

from measure import MeasureError, cli, wrdata


def loop_column(record, name):
    if name:
        return record[name]
    complex_columns = [key for key, value in record.columns.items() if np.iscomplexobj(value)]
    if len(complex_columns) != 1:
        raise MeasureError(f"{record.path.name}: expected one complex loop gain column, "
                           f"found {len(complex_columns)}; name it with --column")
    return record[complex_columns[0]]


def margin(freq, loop):
    """(crossover frequency, phase margin in degrees) where |L| first falls through 1."""
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|L| is {magnitude[0]:.3g} at {freq[0]:g} Hz, already below 1")
    if loop[0].real <= 0:
        raise MeasureError(f"L is not positive real at {freq[0]:g} Hz "
                           f"(phase {np.angle(loop[0], deg=True):.1f} deg); check the sign of the loop")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"|L| never falls below 1 up to {freq[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1

    # log interpolation of |L| and linear-in-log interpolation of the phase
    phase = np.unwrap(np.angle(loop))
    log_freq = np.log(freq)
    log_magnitude = np.log(magnitude)
    share = log_magnitude[lower] / (log_magnitude[lower] - log_magnitude[upper])
    crossover = np.exp(log_freq[lower] + share * (log_freq[upper] - log_freq[lower]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return crossover, 180 + np.degrees(phase_at)


def main(argv=None):
    parser = cli.parser("Phase margin and crossover of the loop gains.")
    parser.add_argument("--loops", default="ota,ta",
                        help="comma-separated loop names; each reads NAME_loop.txt")
    parser.add_argument("--column", default=None, help="loop gain column (default the only complex one)")
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.loops.split(",") if name.strip()]
    if not names:
        raise MeasureError("no loop named")

    # every loop is measured before anything is printed
    folder = cli.folder(args)
    results = []
    for name in names:
        record = wrdata.read(folder / f"{name}_loop.txt", scale="frequency")
        try:
            results.append((name, *margin(record.scale, loop_column(record, args.column))))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    for name, crossover, phase_margin in results:
        cli.report(f"{name}_phase_margin_deg", phase_margin)
        cli.report(f"{name}_crossover_mhz", crossover / 1e6)


if __name__ == "__main__":
    cli.run("stability", main)
