# =============================================================================
# measure/results.py  Datasheet results table from a sign-off's values
# =============================================================================
"""Each row's worst figure at each corner, with its limit and margin.

Run as `python3 -m measure.results [--markdown] VALUES_CSV LIMITS_TOML "RUN NAME"`,
with the values.csv that `signoff run` leaves in build/signoff/NAME/spec.
The table is written as reStructuredText for the datasheet, or with
--markdown as the README's table.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

from . import MeasureError

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def limits(path):
    """Corner names and rows of a limits file, each row as name to (min, max, unit, stretch)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such limits file")
    content = tomllib.loads(path.read_text())
    corners = [corner["name"] for corner in content.get("corner", [])]
    rows = {}
    for spec in content.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise MeasureError(f"{path}: row {spec.get('name')} has no bound")
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), bool(spec.get("stretch")))
    if not rows or not corners:
        raise MeasureError(f"{path}: no rows or no corners")
    return corners, rows


def values(path):
    """Figures of values.csv: (row, corner) to the list of values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table (row, where, value)")
        for number, line in enumerate(reader, start=2):
            where = (line["where"] or "").split(",")[0].split()
            corner = where[0] if where else ""
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not corner or not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: no corner or no finite value")
            found.setdefault((line["row"], corner), []).append(value)
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


# -----------------------------------------------------------------------------
# Worst figure and margin
# -----------------------------------------------------------------------------

def margin(value, low, high):
    """Distance to the nearer bound, negative where the figure misses it."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(figures, low, high):
    """The figure with the least margin, and that margin."""
    chosen = min(figures, key=lambda value: margin(value, low, high))
    return chosen, margin(chosen, low, high)


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def summary(found, corners, rows):
    """Each row's name, bound, cells (worst figure and margin, or '') and status."""
    lines = []
    for name, (low, high, unit, stretch) in rows.items():
        cells, met = [], True
        for corner in corners:
            figures = found.get((name, corner))
            if not figures:
                cells.append("")
                continue
            value, left = worst(figures, low, high)
            met = met and left >= 0
            cells.append(f"{value:.4g} ({left:+.3g})")
        if not any(cells):
            status = "no figure in this run"
        elif stretch:
            status = "stretch, met" if met else "stretch, missed"
        else:
            status = "met" if met else "missed"
        lines.append((name, f"{bound_text(low, high)} {unit}".rstrip(), cells, status))
    return lines


def introduction(run):
    return [
        f"The following table gives each row's worst figure at each corner in {run}, with the",
        "least margin to its limit in brackets (negative where it is missed).",
        "",
    ]


def table(found, corners, rows, run):
    lines = introduction(run) + [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ] + [f"     - {corner}" for corner in corners] + ["     - Status"]
    for name, bound, cells, status in summary(found, corners, rows):
        lines += [f"   * - {name}", f"     - {bound}"]
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines.append(f"     - {status}")
    return "\n".join(lines) + "\n"


def markdown(found, corners, rows, run):
    lines = introduction(run) + [
        "| Row | Limit | " + " | ".join(corners) + " | Status |",
        "|---" * (len(corners) + 3) + "|",
    ]
    for name, bound, cells, status in summary(found, corners, rows):
        lines.append(f"| {name} | {bound} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = argv[1:]
    form = table
    if arguments[:1] == ["--markdown"]:
        form, arguments = markdown, arguments[1:]
    if len(arguments) != 3:
        print('usage: python3 -m measure.results [--markdown] VALUES_CSV LIMITS_TOML "RUN NAME"', file=sys.stderr)
        return 2
    try:
        text = form(values(arguments[0]), *limits(arguments[1]), arguments[2])
    except MeasureError as error:
        print(f"measure.results: {error}", file=sys.stderr)
        return 1
    if form is table:
        print(".. Generated by `python3 -m measure.results`; do not edit by hand.\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
