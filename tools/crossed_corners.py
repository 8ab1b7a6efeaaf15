#!/usr/bin/env python3
"""Tables of the figures that `make crossed` printed, judged against the configuration's rows."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# devices that must stay saturated; switches and the comparator's latch are left out
SATURATED = [
    "ta_mp", "ta_mn", "ta_mpc", "ta_mnc",
    "bias_mn0", "bias_mn1", "bias_mp0", "bias_mn2", "bias_mpt", "bias_mptc", "bias_mntc", "bias_mnt",
    "bias_mns", "bias_mnsc", "bias_mpa", "bias_mpc1", "bias_mnc1", "bias_mpcm", "bias_mpst",
    "ota_ref_p", "ota_ref_n", "ota_sink", "ota_diode", "ota_tail", "ota_inp", "ota_inn",
    "ota_load_d", "ota_load", "ota_drive", "ota_source",
]
BLOCKS = {"op.saturation_margin_v": "", "op.ta_margin_v": "ta_", "op.bias_margin_v": "bias_",
          "op.ota_margin_v": "ota_"}


class CollectError(Exception):
    pass


def read_config(path):
    path = Path(path)
    config = tomllib.loads(path.read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        config.setdefault("spec", []).extend(tomllib.loads(Path(name).read_text()).get("spec", []))
    return config


def rows_of(config):
    """Rows judged here: no mismatch samples, since the runs have --samples 0."""
    return [row for row in config.get("spec", []) if "samples" not in row]


def figures_in(folder):
    """Every 'name = number' of a run's deck and post script, as {name: [values]}."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise CollectError(f"missing {logs[0]}")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1), []).append(value)
    if not found:
        raise CollectError(f"no figures in {folder}")
    return found


def figures_of_runs(folder, corner):
    """Figures of the corner's run, or of all its runs where a row's `at` made several (CORNER_vdd_1.62)."""
    runs = sorted(path for path in folder.glob(f"{corner}_*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        return figures_in(folder / corner)
    merged = {}
    for run in runs:
        for name, values in figures_in(run).items():
            merged.setdefault(name, []).extend(values)
    return merged


def smallest_margin(figures, block=""):
    """Smallest V_DS - V_DSAT of the saturated devices (of one block), with the device."""
    margins = []
    for device in [device for device in SATURATED if device.startswith(block)]:
        values = figures.get(f"{device}_vmargin")
        if not values:
            raise CollectError(f"op printed no margin for {device}")
        margins.append((min(values), device))
    return min(margins)


def judge(value, row):
    if math.isnan(value):
        return "nan"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def status_of(path):
    if not path.is_file():
        raise CollectError(f"missing {path}")
    try:
        return int(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise CollectError(f"{path}: no exit status") from None


def collect(config_path, runs, corners, benches):
    """{(corner, bench): figures}, the summary lines, and the problems that void the collection."""
    rows = rows_of(read_config(config_path))
    results, problems = {}, []
    for corner in corners:
        for bench in benches:
            try:
                results[corner, bench] = figures_of_runs(Path(runs) / corner / bench / "spec" / bench, corner)
            except CollectError as error:
                problems.append(str(error))

    summary = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        cells, missed = [], set()
        for corner in corners:
            values = results.get((corner, bench), {}).get(name)
            if (corner, bench) in results and not values:
                problems.append(f"{corner}: {bench} printed no {name} for row {row['name']}")
            if not values:
                cells.append("missing")
                continue
            verdicts = [judge(value, row) for value in values]
            worst = "nan" if "nan" in verdicts else "missed" if "missed" in verdicts else "met"
            if worst == "nan":
                problems.append(f"{corner}: {bench}.{name} is nan")
            if worst != "met" and not row.get("stretch"):
                missed.add(corner)
            shown = "..".join(f"{value:.4g}" for value in sorted({min(values), max(values)}))
            cells.append(shown if worst == "met" else f"**{shown} {worst}**")
        summary.append((row["name"], row["figure"], limit_text(row), cells, missed))

    for figure, block in BLOCKS.items() if "op" in benches else []:
        cells, missed = [], set()
        for corner in corners:
            if (corner, "op") not in results:
                cells.append("missing")
                continue
            try:
                margin, device = smallest_margin(results[corner, "op"], block)
            except CollectError as error:
                if not block:
                    problems.append(f"{corner}: {error}")
                cells.append("missing")
                continue
            if margin <= 0:
                missed.add(corner)
            text = f"{margin:.3f} {device}"
            cells.append(text if margin > 0 else f"**{text} triode**")
        summary.append(("(no row)", figure, "> 0 V (saturated)", cells, missed))

    for corner in corners:
        for bench in benches:
            if (corner, bench) not in results:
                continue
            try:
                status = status_of(Path(runs) / corner / f"{bench}.status")
            except CollectError as error:
                problems.append(str(error))
                continue
            judged = [line for line in summary if line[1].split(".")[0] == bench and line[1] not in BLOCKS]
            if status != 0 and not any(corner in line[4] for line in judged):
                problems.append(f"{corner}: signoff sim {bench} exited {status} with every row met here")
    return results, summary, problems


def tables(results, summary, corners, benches):
    lines = ["| Row | Figure | Limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for name, figure, limit, cells, _ in summary:
        lines.append(f"| {name} | {figure} | {limit} | " + " | ".join(cells) + " |")
    lines += ["", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in results.get((corner, bench), {}) if name not in names]
        for name in names:
            cells = []
            for corner in corners:
                values = results.get((corner, bench), {}).get(name)
                cells.append("missing" if not values else
                             "..".join(f"{value:.4g}" for value in sorted({min(values), max(values)})))
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args(argv)

    results, summary, problems = collect(args.config, args.runs, args.corners, args.benches)
    sys.stdout.write(tables(results, summary, args.corners, args.benches))
    for problem in problems:
        print(f"crossed_corners: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
