"""Wall time of each simulation run in a signoff build folder, as a markdown table.

A run's time is from its deck's creation to the last file it wrote; runs that shared the
machine with others took longer than they would alone.
"""

import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    files = [path for path in folder.iterdir() if path.is_file()]
    deck = folder / "run.sp"
    if not deck.exists() or len(files) < 2:
        raise SystemExit(f"run_times: {folder} holds no finished run")
    return (max(path.stat().st_mtime for path in files) - deck.stat().st_mtime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/seltap/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        raise SystemExit(f"run_times: no folder {args.spec}")

    total = 0.0
    print("| Bench | Runs | Minutes, each | Minutes, all |")
    print("|---|---|---|---|")
    for bench in sorted(path for path in args.spec.iterdir() if path.is_dir()):
        minutes = [run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not minutes:
            raise SystemExit(f"run_times: {bench} has no runs")
        total += sum(minutes)
        print(f"| {bench.name} | {len(minutes)} | {min(minutes):.1f} to {max(minutes):.1f} | {sum(minutes):.1f} |")
    print(f"| all | | | {total:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
