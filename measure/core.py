# =============================================================================
# measure/core.py  Lowest ring frequency of the drawn core
# =============================================================================
"""Figure of the core bench: `python3 -m measure.core [FOLDER]`."""

import os
import sys
from pathlib import Path

from . import MeasureError
from .post import WAKE_OPEN, dc_windows, note, report, ring_frequencies
from .wave import read

RUNS = (("core_plus.txt", 200.0), ("core_minus.txt", -200.0))


def lowest_frequency(folder):
    every = []
    for name, wanted in RUNS:
        table = read(Path(folder) / name)
        points = ring_frequencies(table, dc_windows(table, WAKE_OPEN))
        if [vid for vid, _, _ in points] != [wanted]:
            raise MeasureError(f"{name} needs one window at {wanted:+.0f} mV, found {points}")
        vid, fa, fb = points[0]
        note(f"vid {vid:+7.1f} mV   ring a {fa / 1e6:.4f} MHz   ring b {fb / 1e6:.4f} MHz")
        every += [fa, fb]
    return min(every)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("measure.core: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        report("fmin_mhz", lowest_frequency(folder) / 1e6)
    except MeasureError as error:
        print(f"measure.core: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
