"""Conversion gain of the model against the transistor chain on the same tone and the same fit."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, tones, wrdata
from measure.conversion import wanted_aliases
from model import blocks, simulate
from model.simulate import F_LO, report

F_FRAME = F_LO / 32
HARMONICS = 8

# the tone and window of model/chain.sp
F_IF = 1e6
START = 0.3e-6
STOP = 1.3e-6

# the conversion bench's tone and window, for the model alone
F_IF_MAIN = 0.5e6
START_MAIN = 0.6e-6
STOP_MAIN = 2.6e-6


def output_amplitude(time, output, f_if):
    """IF amplitude from a fit of the tone, its aliases about the frame harmonics and the harmonics."""
    freqs = [f_if] + wanted_aliases(f_if, F_FRAME, HARMONICS) + [k * F_FRAME for k in range(1, HARMONICS + 1)]
    return tones.fit(time, output, freqs).at(f_if)


def input_amplitude(time, rf, f_if):
    """RF amplitude at the pins, with the LO's kickback as a nuisance term."""
    return tones.fit(time, rf, [F_LO + f_if, F_LO]).at(F_LO + f_if)


def inside(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    return (time >= start) & (time <= stop)


def transistor_gain(work, header, netlist, f_if=F_IF):
    deck = Path(work) / "chain_run.sp"
    text = blocks.deck_text("chain", header, netlist, simulate.ROOT, source=simulate.ROOT / "model" / "chain.sp")
    if f_if != F_IF:
        if text.count(" fif=1e6 ") != 1:
            raise MeasureError("model/chain.sp does not set fif=1e6 once")
        text = text.replace(" fif=1e6 ", f" fif={f_if:g} ")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (Path(work) / "chain_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} ({result.returncode})")
    record = wrdata.read(Path(work) / "chain.txt", scale="time")
    window = inside(record.scale, START, STOP)
    time = record.scale[window]
    rf_in = input_amplitude(time, (record["v(rf_p)"] - record["v(rf_n)"])[window], f_if)
    if_out = output_amplitude(time, (record["v(if_p)"] - record["v(if_n)"])[window], f_if)
    return if_out / rf_in, rf_in


def read_model_record(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is not a record of time and output")
    return table[:, 0] * 1e-9, table[:, 1]


def model_gain(binary, params_file, work, f_if, amplitude, start, stop, name):
    trace = Path(work) / f"conversion_{name}.txt"
    simulate.simulate(binary, work, [f"+params={params_file}", f"+f_if={f_if}", f"+amplitude={amplitude}",
                                     f"+stop={1e9 * stop + 2}", f"+trace={trace}"])
    time, output = read_model_record(trace)
    window = inside(time, start, stop)
    return output_amplitude(time[window], output[window], f_if) / amplitude


def main(argv=None):
    args = simulate.bench_parser(__doc__).parse_args(argv)
    work, params = simulate.prepare(args)
    params_file = work / "params.txt"
    simulate.write_params(params_file, params)
    binary = simulate.compile_bench("tb_conversion", work)

    if args.params:
        amplitude, transistor = 0.2e-3, None
    else:
        transistor, amplitude = transistor_gain(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    model = model_gain(binary, params_file, work, F_IF, amplitude, START, STOP, "compared")
    main_gain = model_gain(binary, params_file, work, F_IF_MAIN, amplitude, START_MAIN, STOP_MAIN, "main")
    report("model_gain_db", 20 * np.log10(model))
    report("model_gain_main_db", 20 * np.log10(main_gain))
    if transistor is not None:
        report("transistor_gain_db", 20 * np.log10(transistor))
        report("gain_error_db", abs(20 * np.log10(model / transistor)))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
