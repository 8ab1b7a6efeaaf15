#!/usr/bin/env python3
"""Held offset of the model's calibration with an in-band tone at the pins, from make calibration_tone."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.calibration import amplitude_list, tone_name  # noqa: E402

OFFSET_LIMIT_MV = 4.0
SOURCE_OHMS = 100.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


def pin_mv(dbm, pin_ratio):
    """Differential amplitude at the pins for an available source power, as runs/linearity.md refers it."""
    return 1e3 * pin_ratio * math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def combined(amplitudes_mv, compression_dbm, pin_ratio):
    """The listed amplitudes with the compression level, in the order and rounding the bench takes them."""
    chosen = {}
    for amplitude in amplitudes_mv + [pin_mv(compression_dbm, pin_ratio)]:
        chosen.setdefault(tone_name(amplitude), float(f"{amplitude:.4g}"))
    return sorted(chosen.values())


def dbm(amplitude_mv, pin_ratio):
    if amplitude_mv <= 0:
        return None
    return 10 * math.log10((1e-3 * amplitude_mv / pin_ratio) ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def read_figures(path):
    """Every 'name = number' line of one run's log; any other non-empty line is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None
        if not math.isfinite(value) or match.group(1) in figures:
            raise ReportError(f"{path}:{number}: {match.group(1)} is not finite or is given twice")
        figures[match.group(1)] = value
    return figures


def read_mute_ratio(path):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "mute_ratio":
            return float(fields[1])
    raise ReportError(f"{path} has no mute_ratio")


def read_runs(folder, corner, samples, amplitudes):
    """Held offsets (mV) by amplitude and sample, and the mute ratio of each sample."""
    offsets = {amplitude: {} for amplitude in amplitudes}
    ratios = {}
    for sample in range(1, samples + 1):
        run = Path(folder) / f"{corner}_sample_{sample}"
        figures = read_figures(run / "command.log")
        for amplitude in amplitudes:
            name = f"tone_{tone_name(amplitude)}mv_offset_mv"
            if name not in figures:
                raise ReportError(f"{run / 'command.log'} has no {name}")
            offsets[amplitude][sample] = figures[name]
        try:
            ratios[sample] = read_mute_ratio(run / "params_tone.txt")
        except (OSError, ValueError) as error:
            raise ReportError(f"cannot read the mute ratio of {run}: {error}") from None
    extra = [path.name for path in Path(folder).glob(f"{corner}_sample_*")
             if not re.fullmatch(rf"{corner}_sample_([1-9]\d*)", path.name) or int(path.name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise ReportError(f"{folder} holds runs beyond the {samples} samples: {', '.join(sorted(extra))}")
    return offsets, ratios


def worst(offsets):
    """Largest held offset of one amplitude and the sample that gave it."""
    sample = max(offsets, key=lambda key: offsets[key])
    return offsets[sample], sample


def largest_held(offsets):
    """The largest amplitude up to which every listed amplitude keeps the offset row, or None."""
    held = None
    for amplitude in sorted(offsets):
        if worst(offsets[amplitude])[0] > OFFSET_LIMIT_MV:
            break
        held = amplitude
    return held


def cpu_seconds(path):
    try:
        user, system = (float(word) for word in Path(path).read_text().split()[-2:])
    except (OSError, ValueError):
        raise ReportError(f"cannot read the CPU time in {path}") from None
    return user + system


def report(args):
    amplitudes = combined(args.mv, args.compression_dbm, args.pin_ratio)
    offsets, ratios = read_runs(args.dir, args.corner, args.samples, amplitudes)
    compression = float(f"{pin_mv(args.compression_dbm, args.pin_ratio):.4g}")
    attenuation = [-20 * math.log10(ratio) for ratio in ratios.values()]

    rows = []
    for amplitude in amplitudes:
        value, sample = worst(offsets[amplitude])
        level = dbm(amplitude, args.pin_ratio)
        over = sum(offset > OFFSET_LIMIT_MV for offset in offsets[amplitude].values())
        note = " (compression)" if amplitude == compression else ""
        rows.append(f"| {amplitude:.4g}{note} | {'' if level is None else f'{level:.1f}'} | {value:.2f} | "
                    f"{sample} | {over} |")
    held = largest_held(offsets)
    if held is None:
        verdict = "The offset row fails already without a tone."
    elif held == amplitudes[-1]:
        verdict = (f"The offset row holds at every amplitude listed, up to {held:.4g} mV "
                   f"({dbm(held, args.pin_ratio):.1f} dBm).")
    elif held == 0:
        verdict = f"The offset row holds without a tone and fails at {amplitudes[1]:.4g} mV, the smallest tone listed."
    else:
        verdict = (f"The largest tone at which the offset row still holds is {held:.4g} mV at the pins "
                   f"({dbm(held, args.pin_ratio):.1f} dBm); the next one listed fails it.")

    lines = [
        "# Calibration of the model with an in-band tone at the pins",
        "",
        "An in-band signal that the LNA passes during calibration reaches the comparator through the mute. "
        "The model's calibration bench (model/calibration.py with --tone-mv) adds a differential tone at "
        f"f_LO + {args.tone_if / 1e6:g} MHz at the pins of the model, which the model scales by the mute ratio "
        "of its own TA block run while mute is high. Each mismatch sample starts the tone at a phase drawn "
        "from its seed, and the state machine's RTL decides each step by one strobe, as in the product. "
        "Once the mixer is unmuted the tone passes at full gain, so the held offset is read from the sweep of "
        "every code at the final code, without the tone.",
        "",
        "Amplitudes are differential at the pins. They are referred to the available power of the 100 ohm "
        f"source through a pin/source ratio of {args.pin_ratio:g}, as in the linearity record. The chain's "
        f"in-band compression level at {args.corner} is taken as {args.compression_dbm:g} dBm "
        f"({compression:.4g} mV at the pins).",
        "",
        "## Results",
        "",
        f"`make calibration_tone` at commit {args.commit}, model with its block runs at {args.corner} "
        f"(schematic cells, extracted core), {args.samples} mismatch samples. The TA's mute attenuation over "
        f"the samples is {min(attenuation):.1f} to {max(attenuation):.1f} dB. The offset row allows "
        f"{OFFSET_LIMIT_MV:g} mV, worst of {args.samples} samples.",
        "",
        "| Tone at the pins (mV) | Source power (dBm) | Worst held offset (mV) | Worst sample | "
        f"Samples over {OFFSET_LIMIT_MV:g} mV |",
        "|---|---|---|---|---|",
        *rows,
        "",
        verdict,
        "",
        f"The run took {cpu_seconds(args.cpu) / 60:.1f} CPU-minutes with two simulations at a time.",
        "",
        "## Command",
        "",
        "    make calibration_tone",
        "",
        "It writes build/calibration_tone.toml (signoff/seltap.toml with the calibration_tone bench) and runs "
        f"`signoff sim build/calibration_tone.toml calibration_tone --corner {args.corner} --samples "
        f"{args.samples} -j 2`, then `python3 tools/calibration_tone.py report`, which writes this file.",
    ]
    Path(args.out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    listing = commands.add_parser("amplitudes", help="print the bench's --tone-mv list")
    report_parser = commands.add_parser("report", help="write the record from the runs")
    for sub in (listing, report_parser):
        sub.add_argument("--mv", type=amplitude_list, required=True, help="tone amplitudes at the pins (mV)")
        sub.add_argument("--compression-dbm", type=float, required=True)
        sub.add_argument("--pin-ratio", type=float, required=True)
    report_parser.add_argument("--dir", required=True, help="the bench's folder under the run's spec/")
    report_parser.add_argument("--corner", required=True)
    report_parser.add_argument("--samples", type=int, required=True)
    report_parser.add_argument("--tone-if", type=float, required=True)
    report_parser.add_argument("--cpu", required=True, help="'user system' seconds from /usr/bin/time")
    report_parser.add_argument("--commit", required=True)
    report_parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if not (math.isfinite(args.compression_dbm) and 0 < args.pin_ratio <= 1):
        parser.error("--compression-dbm must be finite and --pin-ratio within (0, 1]")
    if args.command == "amplitudes":
        print(",".join(f"{amplitude:.4g}" for amplitude in combined(args.mv, args.compression_dbm, args.pin_ratio)))
    else:
        if args.samples < 1:
            parser.error("--samples must be 1 or more")
        report(args)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"calibration_tone: {error}")
