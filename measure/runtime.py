# =============================================================================
# measure/runtime.py  Run time of each bench after a sign-off
# =============================================================================
"""Seconds of ngspice time per bench, from the run folders of a sign-off.

Each run's command file is written when the run starts and its log (run.log
of a deck, command.log of a command bench) when it ends, so the difference of
their times is the run's wall time. Every run uses
one ngspice thread, so this is its CPU time as long as the machine has a core
for each run.
"""

import sys
from collections import defaultdict
from pathlib import Path


def bench_seconds(root):
    totals, counts = defaultdict(float), defaultdict(int)
    for command in [*Path(root).glob("*/spec/*/*/run.log.cmd"), *Path(root).glob("*/spec/*/*/command.log.cmd")]:
        log = command.with_suffix("")
        if not log.is_file():
            continue
        bench = command.parent.parent.name
        totals[bench] += log.stat().st_mtime - command.stat().st_mtime
        counts[bench] += 1
    return totals, counts


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    totals, counts = bench_seconds(root)
    if not totals:
        print(f"runtime: no run folders under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'CPU minutes':>12}")
    for bench in sorted(totals):
        print(f"{bench:<12} {counts[bench]:>5} {totals[bench] / 60:>12.1f}")
    print(f"{'total':<12} {sum(counts.values()):>5} {sum(totals.values()) / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
