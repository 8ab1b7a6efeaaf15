#!/usr/bin/env python3
"""Writes runs/compression.md from the runs of make compression."""

import argparse
import math
import re
import subprocess
from pathlib import Path

from linearity_report import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (.*)$")
NEEDED = ("gain_db", "tone_source_mv", "tone_pin_mv", "blocker_source_mv", "blocker_pin_mv",
          "if_amplitude_mv", "if_blocker_mv", "if_lowest_v", "if_common_v", "history_lowest_v")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6}
ONE_DB = 10 ** (-1 / 20)
MAX_LOSS_DB = 3.0
SOURCE_OHMS = 100.0


class RunError(SystemExit):
    pass


# reading the runs

def amplitude_of(text):
    """A SPICE amplitude such as 4.48m in volts."""
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([mu]?)", text)
    if not match:
        raise RunError(f"amplitude {text!r} is not a number")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def figures_of(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in NEEDED:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def read_run(folder, name):
    """Figures and CPU seconds of one run, which must have exited 0."""
    status = folder / f"{name}.status"
    if not status.is_file():
        raise RunError(f"missing {status}")
    if status.read_text().strip() != "0":
        raise RunError(f"{folder / name} exited with {status.read_text().strip()!r}; see {folder / name}.log")
    posts = sorted((folder / name / "spec" / "compression").glob("*/post.log"))
    if len(posts) != 1:
        raise RunError(f"{folder / name}: {len(posts)} post.log files, 1 expected")
    return figures_of(posts[0]), cpu_seconds(folder / f"{name}.cpu")


# levels and the 1 dB point

def available_mw(amplitude):
    """Available power of the 100 ohm differential source at this open-circuit amplitude."""
    return amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3


def available_dbm(amplitude):
    return 10 * math.log10(available_mw(amplitude))


def one_db_point(powers, gains_db):
    """Index of the first point 1 dB below the first one's gain, and the input power there.

    The points must be in rising power, the first being the small-signal reference. Between
    the two points around the crossing the gain's linear ratio is taken as a straight line in
    power, which is exact for a cubic. The power is None where the point past the crossing has
    lost more than MAX_LOSS_DB, because a straight line across so sharp a knee can be far off,
    and the whole answer is None where the gain never falls 1 dB.
    """
    if len(powers) != len(gains_db) or len(powers) < 2:
        raise RunError("a sweep needs its reference and at least one more level")
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise RunError("the levels of a sweep are not in rising order")
    ratios = [10 ** ((gain - gains_db[0]) / 20) for gain in gains_db]
    for index in range(1, len(ratios)):
        if ratios[index] <= ONE_DB:
            if gains_db[0] - gains_db[index] > MAX_LOSS_DB:
                return index, None
            share = (ratios[index - 1] - ONE_DB) / (ratios[index - 1] - ratios[index])
            return index, powers[index - 1] + share * (powers[index] - powers[index - 1])
    return None


def sweep(reference, runs, kind):
    """Levels in dBm of a sweep and its 1 dB point, as text and in dBm and mV at the pin.

    Every level is the pin amplitude taken back to the source by the pin/source ratio of the
    smallest run of the sweep, as make linearity does. The desense sweep's reference has no
    blocker, so it stands at zero power.
    """
    source, pin = f"{kind}_source_mv", f"{kind}_pin_mv"
    ratio = runs[0][0][pin] / runs[0][0][source]
    levels = [available_dbm(1e-3 * figures[pin] / ratio) for figures, _ in runs]
    powers = [available_mw(1e-3 * figures[pin] / ratio) for figures, _ in runs]
    gains = [figures["gain_db"] for figures, _ in runs]
    if reference is not None:
        powers = [0.0] + powers
        gains = [reference["gain_db"]] + gains
        named = [None] + levels
    else:
        named = levels
    result = {"levels": levels, "ratio": ratio, "dbm": None, "pin_mv": None}

    found = one_db_point(powers, gains)
    if found is None:
        result["text"] = f"not reached up to {levels[-1]:.1f} dBm"
        return result
    index, point = found
    if point is None:
        low = named[index - 1]
        result["text"] = (f"below {named[index]:.1f} dBm" if low is None
                          else f"between {low:.1f} and {named[index]:.1f} dBm")
        return result
    result["dbm"] = 10 * math.log10(point)
    result["pin_mv"] = ratio * math.sqrt(8 * SOURCE_OHMS * point * 1e-3) * 1e3
    result["text"] = f"{result['dbm']:.1f} dBm"
    return result


def check_levels(runs, names, kind):
    """Each run's measured source amplitude must be the one its name asks for."""
    for (figures, _), name in zip(runs, names):
        wanted = amplitude_of(name.split("_", 1)[1])
        measured = 1e-3 * figures[f"{kind}_source_mv"]
        if not math.isclose(measured, wanted, rel_tol=0.01):
            raise RunError(f"{name}: {kind} of {measured * 1e3:.4g} mV at the source, "
                           f"{wanted * 1e3:.4g} mV asked for")


def corner_results(folder, tones, blockers):
    tone_names = [f"tone_{amplitude}" for amplitude in sorted(tones, key=amplitude_of)]
    blocker_names = [f"blocker_{amplitude}" for amplitude in sorted(blockers, key=amplitude_of)]
    tone_runs = [read_run(folder, name) for name in tone_names]
    blocker_runs = [read_run(folder, name) for name in blocker_names]
    check_levels(tone_runs, tone_names, "tone")
    check_levels(blocker_runs, blocker_names, "blocker")

    reference = tone_runs[0][0]
    for (figures, _), name in zip(tone_runs, tone_names):
        if figures["blocker_source_mv"] > 0.01 * figures["tone_source_mv"]:
            raise RunError(f"{name}: a blocker of {figures['blocker_source_mv']:.3g} mV in an in-band run")
    for (figures, _), name in zip(blocker_runs, blocker_names):
        if not math.isclose(figures["tone_source_mv"], reference["tone_source_mv"], rel_tol=0.01):
            raise RunError(f"{name}: tone of {figures['tone_source_mv']:.4g} mV, "
                           f"the reference has {reference['tone_source_mv']:.4g} mV")

    return {
        "tone": dict(sweep(None, tone_runs, "tone"), runs=tone_runs),
        "blocker": dict(sweep(reference, blocker_runs, "blocker"), runs=blocker_runs),
        "reference": reference,
        "cpu": sum(cpu for _, cpu in tone_runs + blocker_runs),
        "count": len(tone_runs) + len(blocker_runs),
    }


# the record

def commit():
    """Last commit that changed the benches, cells or measurement."""
    inputs = ["benches", "measure", "cells", "signoff", "layout", "Makefile"]

    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    last = git("log", "-1", "--format=%h", "--", *inputs)
    changed = git("status", "--porcelain", "--", *inputs)
    return last + (" with uncommitted changes to the benches or cells" if changed else "")


def corner_section(corner, result):
    tone, blocker, reference = result["tone"], result["blocker"], result["reference"]
    small = reference["tone_source_mv"]
    if tone["dbm"] is not None:
        in_band = f"In band the gain falls 1 dB at {tone['text']} ({tone['pin_mv']:.2f} mV at the pin)"
    elif tone["text"].startswith("not"):
        in_band = f"In band the gain stays within 1 dB up to {tone['levels'][-1]:.1f} dBm"
    else:
        in_band = f"In band the gain falls 1 dB {tone['text']}, too steeply there to interpolate"
    if blocker["dbm"] is not None:
        beside = (f"the {small:.2g} mV tone loses 1 dB beside a blocker of {blocker['text']} "
                  f"({blocker['pin_mv']:.0f} mV at the pin)")
    elif blocker["text"].startswith("not"):
        beside = (f"the {small:.2g} mV tone loses less than 1 dB beside a blocker of up to "
                  f"{blocker['levels'][-1]:.1f} dBm")
    else:
        beside = (f"the {small:.2g} mV tone loses 1 dB beside a blocker {blocker['text']}, "
                  "where its gain falls too steeply to interpolate")
    lines = [
        f"### {corner}",
        "",
        f"{in_band}, and {beside}. The pin/source ratio is {tone['ratio']:.3f} for the tone and "
        f"{blocker['ratio']:.3f} for the blocker.",
        "",
        "| Tone (dBm) | Tone at the pin (mV) | IF (mV) | Gain (dB) | Change (dB) | Lowest IF side (V) "
        "| Lowest history node (V) | CPU time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (figures, cpu), level in zip(tone["runs"], tone["levels"]):
        lines.append(f"| {level:.1f} | {figures['tone_pin_mv']:.3f} | {figures['if_amplitude_mv']:.1f} | "
                     f"{figures['gain_db']:.2f} | {figures['gain_db'] - reference['gain_db']:+.2f} | "
                     f"{figures['if_lowest_v']:.3f} | {figures['history_lowest_v']:.3f} | {cpu:.0f} s |")
    lines += [
        "",
        "| Blocker (dBm) | Blocker at the pin (mV) | Tone's gain (dB) | Change (dB) | Blocker at the IF (mV) "
        "| IF common mode (V) | Lowest history node (V) | CPU time |",
        "|---|---|---|---|---|---|---|---|",
        f"| none | 0 | {reference['gain_db']:.2f} | +0.00 | {reference['if_blocker_mv']:.1f} | "
        f"{reference['if_common_v']:.3f} | {reference['history_lowest_v']:.3f} | as above |",
    ]
    for (figures, cpu), level in zip(blocker["runs"], blocker["levels"]):
        lines.append(f"| {level:.1f} | {figures['blocker_pin_mv']:.1f} | {figures['gain_db']:.2f} | "
                     f"{figures['gain_db'] - reference['gain_db']:+.2f} | {figures['if_blocker_mv']:.1f} | "
                     f"{figures['if_common_v']:.3f} | {figures['history_lowest_v']:.3f} | {cpu:.0f} s |")
    return lines + [""]


def summary_row(corner, result):
    return (f"| {corner} | {result['reference']['gain_db']:.2f} | {result['tone']['text']} | "
            f"{result['blocker']['text']} | {result['cpu'] / 60:.1f} min |")


def record(corners, results):
    small = results[corners[0]]["reference"]["tone_source_mv"]
    runs = sum(results[corner]["count"] for corner in corners)
    cpu = sum(results[corner]["cpu"] for corner in corners) / 60
    lines = [
        "# Compression and blocker desense of the receive chain",
        "",
        "Two parts of the chain can limit its large-signal range. A tone in band reaches the IF output "
        "with about 39 dB of gain, and if_p and if_n sit at V_cm = 0.3 V with an OTA whose NMOS driver "
        "cannot pull either side below vss, so each side can swing only about 0.25 V down. A blocker at "
        "f_LO + 20 MHz is rejected by the sampling filters only after the mixer has put it on the history "
        "capacitors, so it meets the TA's limit and the headroom of the mixer and history nodes, which also "
        "sit at V_cm, before it reaches the output. A small tone beside it then loses gain (desense). We "
        "measure both on the whole chain and state them separately.",
        "",
        "## Bench and method",
        "",
        "benches/compression.sp is the conversion deck with the tone amplitude (arf) and the blocker "
        "amplitude (ablocker) as parameters, and each level is its own run (`signoff sim ... --at arf=5.03m`). "
        "The tone is at f_LO + 0.5 MHz and the blocker at f_LO + 20 MHz, with f_LO = 900 MHz. "
        "measure/compression.py fits the tones at the source, the pin and the IF output over one 0.5 MHz "
        "period from 0.6 us to 2.6 us, as the conversion bench does, and adds the tone's second and third "
        "harmonics to the output fit because clipping makes them. The gain is the IF amplitude over the "
        "tone's amplitude at the pin, as in the conversion gain row.",
        "",
        f"The in-band sweep runs one tone at {len(results[corners[0]]['tone']['runs'])} levels, the smallest of them "
        f"{small:.2g} mV ({available_dbm(small * 1e-3):.0f} dBm), which is the small-signal reference. The desense "
        f"sweep keeps the {small:.2g} mV tone and adds the blocker at {len(results[corners[0]]['blocker']['runs'])} "
        f"levels, and its reference is the same {small:.2g} mV run without a blocker. Each 1 dB point is interpolated "
        "between the two levels around it, with the gain's linear ratio taken as a straight line in input "
        "power. That is exact for a cubic and within 0.2 dB of a hard clip at 3 dB steps. A sweep that "
        "never loses 1 dB says so, with its highest level.",
        "",
        "The lowest IF side shows an output reaching vss. The IF common mode and the lowest history node "
        "show a blocker driving the history nodes below vss, which pulls the common mode of the core and the "
        "outputs down, while the TA's own compression takes gain with neither.",
        "",
        "Levels follow the convention of `make linearity`. Pin amplitudes are differential and are taken "
        "back to the 100 ohm differential source by the pin/source ratio of the smallest run of each "
        "sweep, and a level is that source's available power, so 0 dBm is a differential open-circuit "
        "amplitude of 894 mV.",
        "",
        "## Results",
        "",
        f"`make compression` at commit {commit()}, on the whole chain with the drawn core extracted "
        "(capacitance only) and the other cells as schematics. "
        f"The {runs} runs took {cpu:.0f} CPU-minutes in all.",
        "",
        "| Corner | Small-signal gain (dB) | In-band 1 dB compression | Blocker for 1 dB desense | CPU time |",
        "|---|---|---|---|---|",
    ]
    lines += [summary_row(corner, results[corner]) for corner in corners]
    lines.append("")
    for corner in corners:
        lines += corner_section(corner, results[corner])
    lines += [
        "## Command",
        "",
        "    make compression",
        "",
        "It writes build/compression.toml (signoff/seltap.toml with the compression bench), runs every "
        "level at each corner of COMPRESSION_CORNERS two at a time, and then "
        "`python3 tools/compression_report.py`, which writes this file. The levels are "
        "COMPRESSION_TONES and COMPRESSION_BLOCKERS in the Makefile.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--tones", nargs="+", required=True, help="tone amplitudes, the smallest the reference")
    parser.add_argument("--blockers", nargs="+", required=True, help="blocker amplitudes beside the smallest tone")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "compression")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if len(args.tones) < 2:
        raise RunError("the in-band sweep needs its reference and at least one more tone")

    results = {corner: corner_results(args.runs / corner, args.tones, args.blockers) for corner in args.corners}
    text = record(args.corners, results)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
