# =============================================================================
# measure/moved.py  Figure moves between two records of the same rows
# =============================================================================
"""Each figure of a record against the same figure of a base record.

Run as `python3 -m measure.moved BASE LATER LIMITS [LIMITS ...]`, where BASE
and LATER are signoff output folders (their spec/values.csv) and LIMITS the
limits files of their rows. A move larger than a tenth of its row's limit
exits with 1.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

from . import MeasureError

SHARE = 0.1

# the parameter that tells the records apart
SWEPT = re.compile(r"\s*\blate=[0-9.]+")


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table (needs row, where and value)")
        for line in reader:
            key = (line["row"], SWEPT.sub("", line["where"]).strip())

            # a statistic row gives its lower and upper figure under one place
            if key in values:
                key = (key[0], f"{key[1]} (upper)")
            try:
                values[key] = float(line["value"])
            except ValueError:
                raise MeasureError(f"{path}: value {line['value']!r} of {key[0]} is not a number") from None
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def tenths(paths):
    """A tenth of each row's limit, the larger bound where a row has two."""
    bounds = {}
    for path in paths:
        with Path(path).open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                limits = [abs(spec[key]) for key in ("min", "max") if key in spec]
                if limits:
                    bounds[spec["name"]] = SHARE * max(limits)
    return bounds


def compare(base, later, bounds):
    """Rows of (row, where, base, later, move, allowed), in the base record's order."""
    rows = []
    for key, value in base.items():
        if key not in later:
            raise MeasureError(f"{key[0]} at {key[1]} is missing from the later record")
        if key[0] not in bounds:
            raise MeasureError(f"no limit for row {key[0]}")
        rows.append((*key, value, later[key], later[key] - value, bounds[key[0]]))
    extra = set(later) - set(base)
    if extra:
        raise MeasureError(f"the later record has figures the base lacks: {sorted(extra)}")
    return rows


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m measure.moved BASE LATER LIMITS [LIMITS ...]", file=sys.stderr)
        return 2
    try:
        rows = compare(read_values(argv[1]), read_values(argv[2]), tenths(argv[3:]))
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"measure.moved: {error}", file=sys.stderr)
        return 1
    print(f"{'row':<16}{'where':<34}{'base':>11}{'later':>11}{'move':>11}{'tenth':>9}")
    over = 0
    for row, where, value, moved, move, allowed in rows:
        flag = "" if abs(move) <= allowed else "  over"
        over += bool(flag)
        print(f"{row:<16}{where:<34}{value:>11.5g}{moved:>11.5g}{move:>+11.4f}{allowed:>9.3g}{flag}")
    worst = max(abs(move) / allowed for *_, move, allowed in rows)
    print(f"# largest move {100 * worst:.1f}% of a tenth of its limit; {over} over")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
