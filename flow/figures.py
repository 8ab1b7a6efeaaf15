"""Sign-off figures of the OpenROAD flow, read from its final report and metrics."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNER_SECTION = "finish worst slack by corner"
CORNER_LINE = re.compile(r"(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# OpenSTA prints about 1e30 for a corner without a constrained path
NO_PATH = 1e6

# The corner lines carry four decimals and the metrics their own rounding.
METRIC_TOLERANCE = 2e-4


class FlowError(Exception):
    pass


def section(report, title):
    """Lines of one '===' section of an ORFS report, without its title and rule."""
    blocks = re.split(r"^=+\s*$", report, flags=re.MULTILINE)
    found = [block for block in blocks if block.strip().splitlines()[:1] == [title]]
    if len(found) != 1:
        raise FlowError(f"the final report has {len(found)} sections '{title}'")
    lines = found[0].strip().splitlines()[1:]
    if not lines or not re.fullmatch(r"-+", lines[0].strip()):
        raise FlowError(f"section '{title}' has no rule under its title")
    return [line.strip() for line in lines[1:] if line.strip()]


def corner_slacks(report):
    """{corner: (setup, hold)} in ns from the section that corner_slack.tcl appends."""
    slacks = {}
    for line in section(report, CORNER_SECTION):
        match = CORNER_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"unreadable corner line '{line}'")
        corner, setup, hold = match.group(1), float(match.group(2)), float(match.group(3))
        if corner in slacks:
            raise FlowError(f"corner {corner} is reported twice")
        if abs(setup) > NO_PATH or abs(hold) > NO_PATH:
            raise FlowError(f"corner {corner} has no constrained path")
        slacks[corner] = (setup, hold)
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"corners {sorted(slacks)} reported, {sorted(CORNERS)} expected")
    return slacks


def report_counts(report):
    """Violation counts of the final report's electrical and timing checks."""
    counts = {}
    for name in COUNTS:
        title = f"finish {name.replace(' ', '_')}_violation_count"
        lines = section(report, title)
        match = re.fullmatch(rf"{name} violation count (\d+)", lines[0]) if len(lines) == 1 else None
        if not match:
            raise FlowError(f"section '{title}' holds no count")
        counts[name] = int(match.group(1))
    return counts


def metric(metrics, key, kind):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise FlowError(f"metric {key} is missing or not a {kind.__name__}: {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise FlowError(f"metric {key} is {value}")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def figures(report_path, route_path, final_path):
    """Violations and the worst setup and hold slack over both corners."""
    try:
        report = Path(report_path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {report_path}: {error}") from error
    route = read_json(route_path)
    final = read_json(final_path)

    slacks = corner_slacks(report)
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())

    # The worst of the corners must match the flow's metric, which covers both.
    for name, value in (("setup", setup), ("hold", hold)):
        worst = float(metric(final, f"finish__timing__{name}__ws", (int, float)))
        if abs(worst - value) > METRIC_TOLERANCE:
            raise FlowError(f"{name} slack {value} of the corners differs from the metric {worst}")

    counts = report_counts(report)
    for key in ROUTE_COUNTS:
        counts[key] = metric(route, key, int)
    if any(count < 0 for count in counts.values()):
        raise FlowError(f"negative violation count in {counts}")

    return {
        "violations": sum(counts.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def flow_files(work, platform="sky130hd", design="seltap_ctrl", variant="base"):
    tail = Path(platform) / design / variant
    logs = Path(work) / "logs" / tail
    return (Path(work) / "reports" / tail / "6_finish.rpt",
            logs / "5_2_route.json",
            logs / "6_report.json")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        found = figures(*flow_files(args.work))
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
