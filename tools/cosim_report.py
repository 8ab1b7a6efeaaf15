#!/usr/bin/env python3
"""Writes the markdown record of the co-simulation from its log, CPU time and waveforms."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that make a run worthless, and the warnings of d_cosim and the Icarus shim
TROUBLE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to find definition|cannot open|failed to load|"
                     r"impossible delay|time reversal|queue overflow|in the past|"
                     r"warning: .*(unknown|undefined)", re.I)

FIGURE = re.compile(r"^(\w+) = (\S+)$")

ROWS = [
    ("trim_code", "Trim code found", "{:.0f}"),
    ("offset_before_mv", "Output offset before calibration (code 32 with the half unit, muted)", "{:.2f} mV"),
    ("offset_after_mv", "Output offset after calibration (unmuted, code held)", "{:.2f} mV"),
    ("offset_after_lsb", "Output offset after calibration, in DAC steps", "{:.2f} LSB"),
    ("lsb_mv", "DAC step at the output (fit over the six trials)", "{:.3f} mV"),
    ("cal_time_us", "en to cal_done", "{:.3f} us"),
    ("settle_time_us", "en to the output within half an LSB of its held value", "{:.3f} us"),
    ("gain_db", "Conversion gain at f_LO + 0.5 MHz", "{:.2f} dB"),
]


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cpu_seconds(folder):
    path = folder / "cpu.txt"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    words = path.read_text().split()
    try:
        user, system = float(words[-2]), float(words[-1])
    except (IndexError, ValueError):
        raise SystemExit(f"{path}: no user and system seconds") from None
    return user + system


def log_trouble(folder):
    path = folder / "ngspice.log"
    if not path.is_file():
        return [f"missing {path.name}"]
    return [line.strip()[:160] for line in path.read_text(errors="replace").splitlines() if TROUBLE.search(line)]


def remark(figures):
    """A sentence on a held offset over half an LSB, which the search should not leave."""
    lsb = figures["lsb_mv"]
    first = figures["trial1_mv"] / lsb
    if abs(first) >= 0.1:
        return ["The held offset is over half an LSB, which the search should not leave."]
    text = (f"The held offset is over half an LSB. Without mismatch the chain's own offset is near zero, "
            f"and code 32 with the half unit lies midway between codes 31 and 32. The first trial read "
            f"{first:.3f} LSB there, so the search had to end on one of two codes that are each about "
            f"half an LSB away.")
    held = [index for index in range(1, 7) if figures.get(f"trial{index}_code") == figures["trim_code"]]
    if held:
        # The half unit lowers a trial by half an LSB, so the held code alone reads that much higher.
        shift = (figures["offset_after_mv"] - figures[f"trial{held[-1]}_mv"]) / lsb - 0.5
        text += (f" The unmuted hold reads {shift:+.2f} LSB from the muted trial of the same code "
                 f"without the half unit.")
    return [text]


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sys.exit("cosim_report: cannot read the commit")
    return done.stdout.strip()


def write(out, figures, trouble, failure, cpu):
    lines = [
        "# Calibration co-simulation at tt",
        "",
        "The whole transistor circuit at tt (kit models without mismatch, 1.8 V, 27 C) was run with the calibration "
        "state machine (rtl/seltap_ctrl.sv) in ngspice's d_cosim, with Icarus Verilog through ivlng. "
        "en rises at 50 ns and the state machine runs one calibration. The code is then held, and a "
        "1 mV differential tone at f_LO + 0.5 MHz from a 100 ohm differential source starts at 6 us. "
        "Offsets are means of if_p - if_n over whole frames (the trial before the first strobe, and the "
        "16 frames before the tone), and the gain is fitted over 6.1 to 8.1 us.",
        "",
        f"Run at commit {commit()} on the schematic: the deck includes cells/*.spice itself, so the core "
        "is its schematic, drawn units without wiring capacitance.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, label, form in ROWS:
        value = form.format(figures[name]) if name in figures else "not measured"
        lines.append(f"| {label} | {value} |")
    lines.append(f"| CPU time, one ngspice thread | {cpu / 60:.1f} min |")

    trials = [index for index in range(1, 7) if f"trial{index}_code" in figures]
    if trials:
        lines += ["", "The search tried these codes, each read over the four frames before its strobe:", "",
                  "| Trial | Code | Output |", "|---|---|---|"]
        lines += [f"| {index} | {figures[f'trial{index}_code']:.0f} | {figures[f'trial{index}_mv']:.2f} mV |"
                  for index in trials]

    if abs(figures.get("offset_after_lsb", 0)) > 0.5:
        lines += ["", *remark(figures)]

    if failure or trouble:
        lines += ["", "## Problems", ""]
        if failure:
            lines.append(f"The measurement stopped: {failure}")
        if trouble:
            lines += ["The ngspice log holds these lines:", ""]
            lines += [f"    {line}" for line in trouble[:10]]

    lines += ["", "## Command", "", "    make cosim", "",
              "It compiles the state machine with `iverilog -g2012` and runs "
              "`ngspice -b cosim/calibration_tt.sp` in build/cosim, then this record with "
              "`python3 tools/cosim_report.py --dir build/cosim --out runs/cosim_tt.md`.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, required=True, help="run folder of the co-simulation")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    cpu = cpu_seconds(args.dir)
    trouble = log_trouble(args.dir)
    done = subprocess.run([sys.executable, "-m", "measure.cosim", "--dir", str(args.dir)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    figures = figures_of(done.stdout)
    failure = done.stderr.strip().splitlines()[-1] if done.returncode else ""
    write(args.out, figures, trouble, failure, cpu)
    if failure or trouble:
        sys.exit(f"co-simulation record written with problems: {failure or trouble[0]}")


if __name__ == "__main__":
    main()
