#!/usr/bin/env python3
"""Image rejection of the quadrature model against IF, from make image_rejection."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.curves import mhz_name  # noqa: E402
from model.quadrature import CEILING_DB, Q_SEED_OFFSET, frequency_list, image_rejection_db  # noqa: E402

LIMIT_DB = 30.0
ROW_SAMPLES = 20
TRANSISTOR_IF = 0.5e6
BENCH = "image_rejection"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER}|\S+)$")
TRANSISTOR_FIGURES = ["image_rejection_db", "iq_gain_ratio_db", "iq_phase_error_deg"]


class ReportError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of one run's log. Other lines (messages) are skipped, but a line
    in that form whose value is not a finite number, or a name given twice, is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            if " = " in line:
                raise ReportError(f"{path}:{number}: cannot read '{line}'")
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None
        if not math.isfinite(value) or match.group(1) in figures:
            raise ReportError(f"{path}:{number}: {match.group(1)} is not finite or is given twice")
        figures[match.group(1)] = value
    return figures


def read_runs(folder, corner, samples, ifs):
    """Image rejection, gain ratio and phase error by IF and sample: {f_if: {sample: (dB, dB, deg)}}."""
    runs = {f_if: {} for f_if in ifs}
    for sample in range(1, samples + 1):
        log = Path(folder) / f"{corner}_sample_{sample}" / "command.log"
        figures = read_figures(log)
        for f_if in ifs:
            names = [f"image_rejection_{mhz_name(f_if)}_db", f"iq_gain_ratio_{mhz_name(f_if)}_db",
                     f"iq_phase_error_{mhz_name(f_if)}_deg"]
            missing = [name for name in names if name not in figures]
            if missing:
                raise ReportError(f"{log} has no {', '.join(missing)}")
            runs[f_if][sample] = tuple(figures[name] for name in names)
    extra = [path.name for path in Path(folder).glob(f"{corner}_sample_*")
             if not re.fullmatch(rf"{corner}_sample_([1-9]\d*)", path.name)
             or int(path.name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise ReportError(f"{folder} holds runs beyond the {samples} samples: {', '.join(sorted(extra))}")
    return runs


def worst(values):
    """Lowest image rejection of one IF and the sample that gave it."""
    sample = min(values, key=lambda key: values[key][0])
    return values[sample][0], sample


def median(values):
    return statistics.median(value[0] for value in values.values())


def read_transistor(path, row=None):
    """The transistor quadrature bench's figures at tt: from its values.csv (the row named), or
    from a log that holds them as 'name = number' or as signoff's 'name=number, ...' summary."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if Path(path).suffix == ".csv":
        if not row:
            raise ReportError(f"{path} is a values.csv, so the row of the image rejection must be named")
        values = [entry for entry in csv.DictReader(text.splitlines())
                  if entry.get("row") == row and entry.get("where") == "tt"]
        if len(values) != 1:
            raise ReportError(f"{path} has {len(values)} values of row {row} at tt where one is expected")
        try:
            value = float(values[0]["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: row {row} has no number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: row {row} is not finite")
        return {"image_rejection_db": value}

    figures = {}
    for name in TRANSISTOR_FIGURES:
        found = re.findall(rf"(?<!\w){name}\s*=\s*(\S+?)(?=,|\s|$)", text, re.MULTILINE)
        try:
            values = {float(word) for word in found}
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number") from None
        if len(values) > 1 or not all(math.isfinite(value) for value in values):
            raise ReportError(f"{path} gives {name} as {', '.join(found)}")
        if values:
            figures[name] = values.pop()
    if "image_rejection_db" not in figures:
        raise ReportError(f"{path} has no image_rejection_db")
    return figures


def cpu_seconds(paths):
    total = 0.0
    for path in paths:
        try:
            user, system = (float(word) for word in Path(path).read_text().split()[-2:])
        except (OSError, ValueError):
            raise ReportError(f"cannot read the CPU time in {path}") from None
        total += user + system
    return total


def transistor_text(args, plain):
    """The transistor figure beside the model's plain run at tt, whose two paths are alike."""
    if plain >= CEILING_DB:
        model = f"The model's plain run at tt, with both paths alike, reads the {CEILING_DB:g} dB ceiling there."
    else:
        model = f"The model's plain run at tt, with both paths alike, reads {plain:.1f} dB there."
    if not args.transistor:
        return ("The transistor figure was not given: this record was written without a run of the "
                "quadrature bench (`signoff sim signoff/seltap_iq.toml quadrature --corner tt`). " + model)
    figures = read_transistor(args.transistor, args.transistor_row)
    text = (f"The transistor run of both paths at tt without mismatch (the quadrature bench, {args.transistor}) "
            f"gives {figures['image_rejection_db']:.1f} dB at {TRANSISTOR_IF / 1e6:g} MHz")
    if "iq_gain_ratio_db" in figures and "iq_phase_error_deg" in figures:
        text += (f", with a gain ratio of {figures['iq_gain_ratio_db']:.3f} dB and a phase error of "
                 f"{figures['iq_phase_error_deg']:.2f} degrees")
    return f"{text}. {model}"


def report(args):
    results = {corner: read_runs(Path(args.dir) / f"{BENCH}_{corner}" / "spec" / BENCH, corner, args.samples, args.ifs)
               for corner in args.corners}
    plain = read_figures(Path(args.dir) / f"{BENCH}_plain" / "spec" / BENCH / "tt" / "command.log")
    name = f"image_rejection_{mhz_name(TRANSISTOR_IF)}_db"
    if name not in plain:
        raise ReportError(f"the plain run at tt has no {name}")
    transistor = transistor_text(args, plain[name])

    with open(args.csv, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "if_mhz", "worst_db", "worst_sample", "median_db", "worst_gain_ratio_db",
                      "worst_phase_error_deg"])
        for corner in args.corners:
            for f_if in args.ifs:
                value, sample = worst(results[corner][f_if])
                _, gain_ratio, phase_error = results[corner][f_if][sample]
                out.writerow([corner, f"{f_if / 1e6:g}", f"{value:.2f}", sample, f"{median(results[corner][f_if]):.2f}",
                              f"{gain_ratio:.4f}", f"{phase_error:.4f}"])

    header = "| IF (MHz) | " + " | ".join(f"{corner} worst (dB) | sample | {corner} median (dB)"
                                         for corner in args.corners) + " |"
    rows = [header, "|---|" + "---|---|---|" * len(args.corners)]
    for f_if in args.ifs:
        cells = []
        for corner in args.corners:
            value, sample = worst(results[corner][f_if])
            cells.append(f"{value:.1f} | {sample} | {median(results[corner][f_if]):.1f}")
        rows.append(f"| {f_if / 1e6:g} | " + " | ".join(cells) + " |")

    balance = ["| Corner | Gain ratio, least to greatest (dB) | Phase error, least to greatest (deg) |",
               "|---|---|---|"]
    for corner in args.corners:
        values = results[corner][TRANSISTOR_IF].values()
        gains = [value[1] for value in values]
        phases = [value[2] for value in values]
        balance.append(f"| {corner} | {min(gains):.3f} to {max(gains):.3f} | {min(phases):.3f} to {max(phases):.3f} |")

    failing = [f"{corner} at {f_if / 1e6:g} MHz" for corner in args.corners for f_if in args.ifs
               if worst(results[corner][f_if])[0] < LIMIT_DB]
    if len(failing) == len(args.corners) * len(args.ifs):
        verdict = f"The worst sample falls below the {LIMIT_DB:g} dB row at every IF and corner listed."
    elif failing:
        verdict = f"The worst sample falls below the {LIMIT_DB:g} dB row at {', '.join(failing)}."
    else:
        verdict = f"Every sample holds the {LIMIT_DB:g} dB row at every IF and corner listed."
    below = [f"{sum(value[0] < LIMIT_DB for value in results[corner][TRANSISTOR_IF].values())} of {args.samples} "
             f"samples at {corner}" for corner in args.corners]
    verdict += f" At {TRANSISTOR_IF / 1e6:g} MHz, {' and '.join(below)} are below it."
    phase = max(abs(value[2]) for corner in args.corners for value in results[corner][TRANSISTOR_IF].values())
    gain = max(abs(value[1]) for corner in args.corners for value in results[corner][TRANSISTOR_IF].values())
    verdict += (f" The largest phase error there, {phase:.2f} degrees, would alone allow "
                f"{image_rejection_db(1.0, math.radians(phase)):.0f} dB, and the largest gain ratio, {gain:.2f} dB, "
                f"{image_rejection_db(10 ** (gain / 20), 0.0):.1f} dB.")

    lines = [
        "# Image rejection of the quadrature model",
        "",
        "The model runs both paths of the quadrature receiver from the same RF pins, with Q's LO a quarter "
        "LO period behind I's. In each mismatch sample the I path takes its parameters from the block runs at "
        f"the sample's own seed and the Q path from block runs at that seed plus {Q_SEED_OFFSET}, so the two "
        "paths differ as two drawn paths would. The two TA gate lines are joined in the circuit, so the Q "
        "path's TA block run holds its gate line at the I run's level. The state machine's RTL "
        "(PATHS = 2) calibrates both, and once cal_done rises a 0.4 mV differential tone at f_LO + f_IF is put "
        "on the pins. Both IF outputs are fitted over whole IF periods, at least 2 us, from 1 us after the "
        "calibration, with the tone's aliases about the frame harmonics. With g = |Q|/|I| and p the phase of Q "
        "against I less 90 degrees, the rejection of the image at f_LO - f_IF is "
        "10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)).",
        "",
        "## Results",
        "",
        f"`make image_rejection` at commit {args.commit}, model with its block runs (schematic cells, extracted "
        f"core), {args.samples} mismatch samples at each corner. The row image_rejection of signoff/seltap_iq.toml (design review R25) is at least "
        f"{LIMIT_DB:g} dB at {TRANSISTOR_IF / 1e6:g} MHz, worst of {ROW_SAMPLES} samples at tt. Figures above "
        f"{CEILING_DB:g} dB read as {CEILING_DB:g} dB.",
        "",
        *rows,
        "",
        verdict,
        "",
        f"Gain ratio and phase error over the samples at {TRANSISTOR_IF / 1e6:g} MHz:",
        "",
        *balance,
        "",
        transistor,
        "",
        f"The runs took {cpu_seconds(args.cpu) / 60:.1f} CPU-minutes with two simulations at a time.",
        "",
        "## Command",
        "",
        "    make image_rejection",
        "",
        "It writes build/image_rejection.toml (signoff/seltap.toml with the image_rejection bench, "
        "`python3 -m model.quadrature --image-if ...`) and runs `signoff sim build/image_rejection.toml "
        f"image_rejection --corner CORNER --samples {args.samples} -j 2` at {' and '.join(args.corners)}, and the "
        "same at tt without --samples for the plain run. "
        "`make image_rejection TRANSISTOR_IQ=FILE` adds the transistor figure from the quadrature bench's "
        "log or values.csv (with TRANSISTOR_IQ_ROW naming its row). This file and runs/image_rejection.csv "
        "are written by tools/image_rejection.py.",
    ]
    Path(args.out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ifs", type=frequency_list, required=True, help="IFs in Hz, commas between them")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--dir", required=True,
                        help="the folder holding image_rejection_CORNER/ of each corner and image_rejection_plain/")
    parser.add_argument("--cpu", nargs="+", required=True, help="'user system' seconds from /usr/bin/time")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--transistor", help="values.csv or log of the transistor quadrature bench at tt")
    parser.add_argument("--transistor-row", help="the row of the image rejection in that values.csv")
    parser.add_argument("--out", required=True)
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    if TRANSISTOR_IF not in args.ifs or "tt" not in args.corners:
        parser.error(f"the IFs must hold {TRANSISTOR_IF:g} Hz and the corners tt, where the transistor run is")
    report(args)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"image_rejection: {error}")
