"""Shared command-line handling of the measurement scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the wrdata files (default $SIGNOFF_DIR)")
    return result


def folder(args):
    if not args.dir:
        raise MeasureError("no folder: set SIGNOFF_DIR or give --dir")
    path = Path(args.dir)
    if not path.is_dir():
        raise MeasureError(f"missing folder {path}")
    return path


def window(record, start, stop):
    """Index mask of the record's points from start to stop, which must lie inside the record."""
    time = record.scale
    if not start < stop:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s) in {record.path.name}")
    return (time >= start) & (time <= stop)


def time_average(time, value):
    """Mean over continuous time of a sampled waveform (trapezoidal)."""
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("too few points to average")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def run(name, main, argv=None):
    """Run a main, turning a MeasureError into a short message and exit code 1."""
    try:
        main(argv)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
