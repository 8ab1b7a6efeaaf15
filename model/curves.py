"""Gain against IF and rejection against blocker offset from the model, and one transistor check."""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.signal.windows import flattop

from measure import MeasureError
from model import agreement, simulate
from model.simulate import F_LO

AMPLITUDE = 0.4e-3
START = 1e-6
IF_POINTS = [0.1e6, 0.2e6, 0.3e6, 0.5e6, 0.7e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 7e6, 10e6]
BLOCKER_OFFSETS = [2e6, 5e6, 10e6, 15e6, 20e6, 30e6, 40e6, 60e6, 80e6, 100e6, 150e6, 200e6]
BLOCKER_RECORD = 8e-6
IF_LIMIT = F_LO / 8

# IF of the transistor check, well above both poles
F_CHECK = 8e6


def largest_line(time, output, below):
    """Amplitude and frequency of the largest spectral line under 'below' (flat-top window)."""
    step = np.diff(time)
    if time.size < 64 or np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("the model's record is not uniformly sampled")
    window = flattop(time.size, sym=False)
    spectrum = np.abs(np.fft.rfft((output - output.mean()) * window)) * 2 / window.sum()
    freqs = np.fft.rfftfreq(time.size, step.mean())
    band = (freqs > 2 / (time[-1] - time[0])) & (freqs < below)
    if not band.any():
        raise MeasureError("no spectral line in the band")
    index = np.flatnonzero(band)[np.argmax(spectrum[band])]
    return spectrum[index], freqs[index]


def mhz_name(freq):
    return f"{freq / 1e6:g}".replace(".", "p") + "mhz"


def main(argv=None):
    parser = simulate.bench_parser(__doc__)
    parser.add_argument("--check", action="store_true", help="also one transistor run at f_LO + 8 MHz")
    args = parser.parse_args(argv)
    work, params = simulate.prepare(args)
    params_file = work / "params.txt"
    simulate.write_params(params_file, params)
    binary = simulate.compile_bench("tb_conversion", work)

    # Gain against IF over a whole number of IF periods
    rows = []
    for f_if in IF_POINTS:
        periods = max(1, math.ceil(2e-6 * f_if))
        stop = START + periods / f_if
        gain = agreement.model_gain(binary, params_file, work, f_if, AMPLITUDE, START, stop, f"if_{f_if:g}")
        rows.append((f_if, 20 * np.log10(gain)))
    main_gain = dict(rows)[0.5e6]

    # Rejection: the largest output line below f_LO/8 for a blocker alone, against the 0.5 MHz gain
    rejections = []
    for offset in BLOCKER_OFFSETS:
        trace = work / f"blocker_{offset:g}.txt"
        simulate.simulate(binary, work, [f"+params={params_file}", f"+f_if={offset}", f"+amplitude={AMPLITUDE}",
                                         f"+stop={1e9 * (START + BLOCKER_RECORD) + 2}", f"+trace={trace}"])
        time, output = agreement.read_model_record(trace)
        window = agreement.inside(time, START, START + BLOCKER_RECORD)
        line, freq = largest_line(time[window], output[window], IF_LIMIT)
        rejections.append((offset, main_gain - 20 * np.log10(line / AMPLITUDE), freq))

    with open(work / "gain_if.csv", "w") as out:
        out.write("if_mhz,gain_db\n")
        for f_if, gain in rows:
            out.write(f"{f_if / 1e6:g},{gain:.3f}\n")
    with open(work / "rejection.csv", "w") as out:
        out.write("offset_mhz,rejection_db,line_mhz\n")
        for offset, rejection, freq in rejections:
            out.write(f"{offset / 1e6:g},{rejection:.2f},{freq / 1e6:.3f}\n")

    for f_if, gain in rows:
        print(f"gain_{mhz_name(f_if)}_db = {gain:.4f}")
    for offset, rejection, _ in rejections:
        print(f"rejection_{mhz_name(offset)}_db = {rejection:.3f}")

    # One transistor run well above the poles, on the model bench's tone and fit
    if args.check:
        model = agreement.model_gain(binary, params_file, work, F_CHECK, AMPLITUDE, agreement.START,
                                     agreement.STOP, "check")
        transistor, _ = agreement.transistor_gain(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                  f_if=F_CHECK)
        print(f"check_model_db = {20 * np.log10(model):.4f}")
        print(f"check_transistor_db = {20 * np.log10(transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"curves: {error}")
