# =============================================================================
# measure/wave.py  Reader for ngspice wrdata tables
# =============================================================================
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


class Table:
    """Columns of one wrdata table, keyed by vector name."""

    def __init__(self, names, data, source="table"):
        self.names = list(names)
        self.data = data
        self.source = source

    def __contains__(self, name):
        return name.lower() in self._index()

    def _index(self):
        return {name.lower(): column for column, name in enumerate(self.names)}

    def __getitem__(self, name):
        index = self._index()
        if name.lower() not in index:
            raise MeasureError(f"{self.source}: no vector {name!r} (has {', '.join(self.names)})")
        return self.data[:, index[name.lower()]]

    @property
    def x(self):
        return self.data[:, 0]


def read(path):
    """Read a wrdata table; any missing, short or garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty table")
    names = lines[0].split()
    if len(names) < 2 or not _is_name(names[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: scale column {names[0]} is not monotonic")
    return Table(names, data, source=str(path))


def _is_name(text):
    try:
        float(text)
    except ValueError:
        return True
    return False
