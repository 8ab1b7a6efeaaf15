#!/usr/bin/env python3
"""Draws the datasheet's curves from the recorded model runs in runs/."""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402

CORNERS = {"tt": "tt (1.8 V, 27 C)", "ss_hot": "ss_hot (1.62 V, 85 C)"}


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def small_figure():
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def corner_curves(runs, table, columns, limit, labels, out):
    """One table per corner in runs/, drawn against a log axis with the specification's limit."""
    figure, axes = small_figure()
    for corner, label in CORNERS.items():
        rows = read_csv(runs / f"{table}_{corner}.csv")
        axes.semilogx([float(row[columns[0]]) for row in rows], [float(row[columns[1]]) for row in rows],
                      marker="o", markersize=3, label=label)
    axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(labels[2], fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def calibration_trace(runs, out):
    params = calibration.read_params(runs / "model_params_tt.txt")
    params["os_out_p_v"] += calibration.ADDED_OFFSET
    with tempfile.TemporaryDirectory() as work:
        record, _ = calibration.run_search_files(params, work)
    figure, axes = small_figure()
    time = 1e6 * (record.time - record.t_en)
    axes.plot(time, 1e3 * record.output, linewidth=1)
    for strobe_time, _, code in record.strobes:
        axes.axvline(1e6 * (strobe_time - record.t_en), color="grey", linewidth=0.5)
        axes.annotate(str(code), (1e6 * (strobe_time - record.t_en), 1e3 * record.output.max()),
                      fontsize=7, ha="right", va="top")
    axes.set_xlim(0, time[-1])
    axes.set_xlabel("Time from en (us)")
    axes.set_ylabel("if_p - if_n (mV)")
    axes.set_title("Calibration at tt with 10 mV of added offset, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def image_rejection(runs, out):
    """Worst and median of the mismatch samples at each IF, one colour per corner."""
    rows = read_csv(runs / "image_rejection.csv")
    figure, axes = small_figure()
    for corner, label in CORNERS.items():
        chosen = [row for row in rows if row["corner"] == corner]
        if not chosen:
            raise SystemExit(f"plots: {runs / 'image_rejection.csv'} has no rows at {corner}")
        freqs = [float(row["if_mhz"]) for row in chosen]
        line, = axes.semilogx(freqs, [float(row["worst_db"]) for row in chosen], marker="o", markersize=3,
                              label=f"{label}, worst")
        axes.semilogx(freqs, [float(row["median_db"]) for row in chosen], linestyle=":", color=line.get_color(),
                      label=f"{label}, median")
    axes.axhline(30, color="grey", linestyle="--", linewidth=1)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5], labels=["0.1", "0.2", "0.5", "1", "2", "5"])
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("Image rejection (dB)")
    axes.set_title("Image rejection of the mismatch samples, model", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=ROOT / "runs", type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    args = parser.parse_args()
    corner_curves(args.runs, "model_gain_if", ("if_mhz", "gain_db"), 32,
                  ("IF (MHz)", "Conversion gain (dB)", "Gain against IF, model"), args.out / "gain_if.png")
    corner_curves(args.runs, "model_rejection", ("offset_mhz", "rejection_db"), 30,
                  ("Blocker offset from f_LO (MHz)", "Rejection (dB)", "Blocker rejection, model"),
                  args.out / "rejection.png")
    calibration_trace(args.runs, args.out / "calibration.png")
    image_rejection(args.runs, args.out / "image_rejection.png")


if __name__ == "__main__":
    main()
