# =============================================================================
# measure/runtime.py  CPU time and memory of each bench after a sign-off
# =============================================================================
"""CPU time, longest wall time and peak memory per bench, from the run folders.

Every deck prints `rusage everything` at its end and before each reset, since
a reset starts the analysis clock again. Its netlist times and the sum of its
analysis times are ngspice's own CPU time (user and system), and its largest
program size is the peak resident memory. The whole-converter command prints the user time and
peak memory of all its ngspice processes as cpu_minutes and peak_memory_mb.
Each run's command file is written when the run starts and its log when it
ends, so their times give the run's wall time. Only simulation runs are read,
the logs in spec/BENCH/CORNER/ folders, not the DRC or LVS logs of a layout
fault. A log without these lines is an
error, so that a bench whose cost went unrecorded cannot pass unseen.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from . import MeasureError

NETLIST_TIMES = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
ANALYSIS_TIME = "Total analysis time (seconds)"
VALUE = r"\s*=\s*([0-9.eE+-]+)"


def deck_usage(text):
    """CPU seconds and peak MB of one deck run from its rusage lines."""
    seconds = 0.0
    for name in NETLIST_TIMES:
        found = re.findall(re.escape(name) + VALUE, text)
        if not found:
            raise MeasureError(f"no '{name}' line")
        seconds += float(found[-1])
    analyses = re.findall(re.escape(ANALYSIS_TIME) + VALUE, text)
    if not analyses:
        raise MeasureError(f"no '{ANALYSIS_TIME}' line")
    seconds += sum(float(value) for value in analyses)
    peak = re.findall(r"Maximum ngspice program size" + VALUE, text)
    if not peak:
        raise MeasureError("no 'Maximum ngspice program size' line")
    return seconds, max(float(value) for value in peak)


def command_usage(text):
    """CPU seconds and peak MB that a command bench printed."""
    minutes = re.findall(r"^cpu_minutes" + VALUE, text, re.M)
    peak = re.findall(r"^peak_memory_mb" + VALUE, text, re.M)
    if not minutes or not peak:
        raise MeasureError("no cpu_minutes and peak_memory_mb lines")
    return 60 * float(minutes[-1]), float(peak[-1])


def bench_name(log, root):
    """The bench of a run folder, with the fault's name for a planted-fault run."""
    parts = log.relative_to(root).parts
    bench = parts[parts.index("spec") + 1]
    if "faults" not in parts:
        return bench
    return f"{bench} ({parts[parts.index('faults') + 1]})"


def gather(root):
    """Per bench: runs, CPU seconds, longest wall seconds and peak MB."""
    root = Path(root)
    table = defaultdict(lambda: [0, 0.0, 0.0, 0.0])
    logs = [*root.rglob("spec/*/*/run.log"), *root.rglob("spec/*/*/command.log")]
    for log in sorted(logs):
        command = log.with_name(log.name + ".cmd")
        if not command.is_file():
            continue
        text = log.read_text(errors="replace")
        try:
            seconds, peak = deck_usage(text) if log.name == "run.log" else command_usage(text)
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}") from None
        row = table[bench_name(log, root)]
        row[0] += 1
        row[1] += seconds
        row[2] = max(row[2], log.stat().st_mtime - command.stat().st_mtime)
        row[3] = max(row[3], peak)
    if not table:
        raise MeasureError(f"no run folders under {root}")
    return dict(table)


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    try:
        table = gather(root)
    except MeasureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<28} {'runs':>5} {'CPU min':>9} {'longest run min':>16} {'peak MB':>8}")
    for bench in sorted(table):
        runs, seconds, longest, peak = table[bench]
        print(f"{bench:<28} {runs:>5} {seconds / 60:>9.1f} {longest / 60:>16.1f} {peak:>8.0f}")
    total = sum(row[1] for row in table.values())
    print(f"{'total':<28} {sum(row[0] for row in table.values()):>5} {total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
