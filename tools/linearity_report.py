#!/usr/bin/env python3
"""Writes runs/linearity.md from the ta_transfer runs of make linearity."""

import argparse
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("g1_ms", "g3", "g5", "fit_points", "pin_ratio", "p1db_pin_mv", "p1db_dbm", "iip3_pin_mv", "iip3_dbm")


def figures_of(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def cpu_seconds(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    words = path.read_text().split()
    try:
        return float(words[-2]) + float(words[-1])
    except (IndexError, ValueError):
        raise SystemExit(f"{path}: no user and system seconds") from None


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "benches", "measure", "cells", "signoff", "Makefile")
    return head + (" with uncommitted changes to the benches or cells" if changed else "")


def spoken(time):
    """A SPICE time such as 1u as 1 us."""
    return re.sub(r"^([\d.]+)([munp])$", r"\1 \2s", time)


def row(corner, figures, cpu):
    return (f"| {corner} | {figures['g1_ms']:.2f} | {figures['g3']:.4f} | {figures['p1db_pin_mv']:.0f} | "
            f"{figures['p1db_dbm']:.1f} | {figures['iip3_pin_mv']:.0f} | {figures['iip3_dbm']:.1f} | {cpu:.0f} s |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--runs", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    results = {}
    for corner in args.corners:
        post = args.runs / "signoff" / f"ta_transfer_{corner}" / "spec" / "ta_transfer" / corner / "post.log"
        results[corner] = (figures_of(post), cpu_seconds(args.runs / f"ta_transfer_{corner}.cpu"))

    tt = results["tt"][0] if "tt" in results else None
    lines = [
        "# Linearity of the receive chain from the TA's transfer curve",
        "",
        "We estimate the chain's 1 dB compression point and IIP3 from the TA's transfer curve alone, "
        "taking the switches, capacitors and OTAs after the TA as linear.",
        "",
        "benches/ta_transfer.sp drives both TAs with the bias block and a 50 ohm source per side at 0.9 V, "
        "with each mixer node held at V_cm = 0.3 V by a 0 V-referenced source. A differential tone at "
        "900.5 MHz is swept over 20 amplitudes from 1 to 300 mV per side at the source. Every amplitude is "
        "a transient from the operating point that keeps 6 periods after 1 us of settling, by which the "
        "TA's bias nodes have settled under the tone (with 4 ns, g3 read about a sixth low at tt). "
        "measure/ta_transfer.py fits the fundamentals of the differential held-node current (I1) and of the "
        "differential pin voltage (A), then fits I1 = g1 A + 3/4 g3 A^3 + 5/8 g5 A^5 to the points whose gain "
        "is within 0.5 dB of the small-signal one. The quintic term is needed because the cubic fit's g3 "
        "moves by a quarter between a 0.2 dB and a 1 dB fit range at tt. P1dB is read from the measured curve, "
        "where I1 falls 1 dB below g1 A, and IIP3 is sqrt(4/3 |g1/g3|).",
        "",
        "Pin amplitudes are differential. They are referred to the available power of the 100 ohm "
        "differential source through the pin/source ratio at the smallest amplitude"
        + (f" ({tt['pin_ratio']:.3f} at tt)" if tt else "") + ". 0 dBm is a differential open-circuit "
        "amplitude of 894 mV at the source.",
        "",
        "## Results",
        "",
        f"`make linearity` at commit {commit()}, schematic of the TA and bias cells. Every figure is an "
        "estimate of the chain from the TA's transfer curve on the schematic.",
        "",
        "| Corner | g1 (mS) | g3 (A/V^3) | P1dB at the pin (mV) | P1dB (dBm) | IIP3 at the pin (mV) "
        "| IIP3 (dBm) | CPU time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(corner, *results[corner]) for corner in args.corners]

    lines += [
        "",
        "## Command",
        "",
        "    make linearity",
        "",
        "It writes build/ta_transfer.toml (signoff/seltap.toml with the ta_transfer bench) and runs "
        "`signoff sim build/ta_transfer.toml ta_transfer --corner CORNER` at each corner"
        + ", then "
        "`python3 tools/linearity_report.py`.",
        "",
    ]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
