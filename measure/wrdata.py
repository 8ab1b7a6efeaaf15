"""Reader for the text files that ngspice's wrdata writes."""

import re
import warnings
from pathlib import Path

import numpy as np

from measure import MeasureError

# A vector from a plot other than the current one is named with its plot (noise1.onoise_spectrum).
PLOT_PREFIX = re.compile(r"^[a-z]+\d+\.")


class Record:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def names(self):
        return list(self.columns)

    def has(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise MeasureError(f"{self.path.name}: no column {name!r} (it has {', '.join(self.columns)})")
        return self.columns[key]

    def _key(self, name):
        wanted = name.strip().lower()
        if wanted in self.columns:
            return wanted
        bare = [key for key in self.columns if PLOT_PREFIX.sub("", key) == PLOT_PREFIX.sub("", wanted)]
        return bare[0] if len(bare) == 1 else None


def read(path, scale=None):
    """Scale and columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name (real, then imaginary) and is
    returned as one complex array. Names are in lower case, as ngspice ignores case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    lines = path.read_text(errors="replace").splitlines()
    written = lines[0].split() if lines else []
    header = [word.lower() for word in written]

    # header
    if len(header) < 2:
        raise MeasureError(f"{path.name}: no header line of vector names")
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path.name}: header holds numbers (wrdata needs wr_vecnames)")
    scale_name = header[0]
    if scale is not None and scale_name != scale.lower():
        raise MeasureError(f"{path.name}: scale is {scale_name!r}, expected {scale!r}")
    if scale_name in header[1:]:
        raise MeasureError(f"{path.name}: scale written per vector (wrdata needs wr_singlescale)")

    # With appendwrite set, every wrdata repeats the header line: drop the repeats.
    body = [line for line in lines[1:] if line.split() != written]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable data ({error})") from None

    # data
    if table.size == 0:
        raise MeasureError(f"{path.name}: no data rows")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path.name}: {table.shape[1]} data columns under {len(header)} names")
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path.name}: {table[row, column]} in {header[column]} at data row {row + 1}")

    # pair up complex vectors
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path.name}: vector {name!r} appears twice apart")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return Record(path, scale_name, table[:, 0], columns)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
