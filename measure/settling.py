# =============================================================================
# measure/settling.py  Settling of the differential ring frequency
# =============================================================================
"""Settling of ring A minus ring B after each step of a DC bench record.

Run as `python3 -m measure.settling RECORD [RECORD ...]`. The records are tap
tables of the tuning, offset, supply or core bench; the span of the
converter is fitted over all of their plateaus together.
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .post import HYSTERESIS, THRESHOLD, enable_time, plateaus, tap_names
from .ring import PER_PERIOD, frequency, stage_frequency, transitions
from .wave import read

SPAN = 10
INPUT_RANGE = 400.0
GRID = 5e-9
TOLERANCES = (1e-2, 1e-3, 5e-4)
SUPPLY_STEP = 0.05


# -----------------------------------------------------------------------------
# Frequency of one ring from short spans
# -----------------------------------------------------------------------------

def span_rates(events, reference):
    """Frequency of one ring from each span of SPAN transitions.

    Each span is compared with the spans of the same starting tap and
    direction inside the settled reference interval (begin, end), whose
    whole-period frequency scales it (measure.ring.stage_frequency).
    """
    events = np.asarray(events, dtype=float)
    if events.size < PER_PERIOD + SPAN + 1:
        raise MeasureError(f"{events.size} transitions are too few for span rates")
    middle, rate = stage_frequency(events, *reference, SPAN)
    return events[:-SPAN], events[SPAN:], middle, rate, frequency(events, *reference)


def differential(events_a, events_b, reference, start, stop):
    """Ring A minus ring B on a common grid over spans inside (start, stop), and its settled value."""
    rates = []
    for events in (events_a, events_b):
        begin, end, middle, rate, settled = span_rates(events, reference)
        inside = (begin >= start) & (end <= stop)
        if inside.sum() < 2:
            raise MeasureError("fewer than two spans of a ring inside the interval")
        rates.append((middle[inside], rate[inside], settled))
    (time_a, rate_a, settled_a), (time_b, rate_b, settled_b) = rates
    first = max(start, time_a[0], time_b[0])
    last = min(stop, time_a[-1], time_b[-1])
    if last <= first:
        raise MeasureError("the two rings share no span inside the interval")
    grid = np.arange(first, last, GRID)
    return grid, np.interp(grid, time_a, rate_a) - np.interp(grid, time_b, rate_b), settled_a - settled_b


def settling_time(time, error, start, tolerance, latest):
    """Time from start after which |error| stays within tolerance.

    latest is the last instant that still lies before the reference
    interval; a record that is not settled by then has no answer. A record
    already within tolerance at its first estimate gives that estimate's time,
    since nothing earlier was seen.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    seen = time >= start
    if not seen.any():
        raise MeasureError("no estimate after the step")
    outside = np.nonzero((np.abs(error) > tolerance) & seen)[0]
    if outside.size == 0:
        return time[seen][0] - start
    last = time[outside[-1]]
    if last >= latest:
        raise MeasureError(f"not within {tolerance:.4g} Hz before the settled reference at {latest:.4e} s")
    return last - start


# -----------------------------------------------------------------------------
# Steps of a bench record
# -----------------------------------------------------------------------------

def running_events(table, ring, start):
    """Transitions of one ring from its release after start."""
    keep = table.x >= start
    waves = [table[name][keep] for name in tap_names(ring)]
    return transitions(table.x[keep], waves, THRESHOLD, HYSTERESIS, start_up=True)


def reference_interval(events_a, events_b, stop):
    """Last whole period of the slower ring before stop, plus one span."""
    count = PER_PERIOD + SPAN + 1
    begins = []
    for events in (events_a, events_b):
        inside = events[events <= stop]
        if inside.size < count:
            raise MeasureError("plateau too short for a settled reference interval")
        begins.append(inside[-count])
    return min(begins), stop


def steps(table):
    """Each plateau of a record with the step that starts it.

    Returns (kind, name, step time, plateau start, plateau stop, vid) per
    plateau. The first step is the enable, whose kind holds its input, and an
    input step that comes with a supply step counts as a supply step.
    """
    woken = enable_time(table)
    found = []
    previous = None
    supply = table["v(vdd)"]
    for start, stop, vid in plateaus(table):
        if stop <= woken:
            continue
        level = float(np.median(supply[(table.x >= stop - 100e-9) & (table.x <= stop)]))
        if previous is None:
            kind = name = f"wake-up at {vid:+.0f} mV"
            instant = woken
        else:
            kind, name, instant = f"{abs(vid - previous[0]):.0f} mV step", f"{previous[0]:+.0f} to {vid:+.0f} mV", start
            if abs(level - previous[1]) > SUPPLY_STEP:
                kind = "supply step"
                name += f", vdd {previous[1]:.2f} to {level:.2f} V"
        found.append((kind, name, instant, max(start, woken), stop, vid))
        previous = (vid, level)
    if not found:
        raise MeasureError("no plateau after the enable")
    return found


def record_settling(table):
    """Error of the differential frequency after each step, and its settled value."""
    woken = enable_time(table)
    events = {ring: running_events(table, ring, woken) for ring in "ab"}
    results = []
    for kind, name, instant, start, stop, vid in steps(table):
        reference = reference_interval(events["a"], events["b"], stop)
        time, difference, settled = differential(events["a"], events["b"], reference, start, stop)
        results.append({"kind": kind, "name": name, "step": instant, "vid": vid, "time": time,
                        "error": difference - settled, "settled": settled, "latest": reference[0]})
    return results


def fitted_span(results):
    """Differential frequency from -FS to +FS, from a line through the settled plateaus."""
    inputs = np.array([result["vid"] for result in results])
    settled = np.array([result["settled"] for result in results])
    if np.ptp(inputs) == 0:
        raise MeasureError("the records hold one input only, so the span is unknown")
    slope = np.polyfit(inputs, settled, 1)[0]
    return abs(slope) * INPUT_RANGE


def settling_table(results, span, tolerances=TOLERANCES):
    """Settling time of each step at each tolerance (a share of span), None where unresolved."""
    rows = []
    for result in results:
        times = []
        for share in tolerances:
            try:
                times.append(settling_time(result["time"], result["error"], result["step"],
                                           share * span, result["latest"]))
            except MeasureError:
                times.append(None)
        rows.append((result["name"], times))
    return rows


def worst_by_kind(results, span, tolerances=TOLERANCES):
    """Longest settling of each kind of step at each tolerance, None if any is unresolved."""
    worst = {}
    for result, (_, times) in zip(results, settling_table(results, span, tolerances)):
        previous = worst.setdefault(result["kind"], times)
        worst[result["kind"]] = [None if old is None or new is None else max(old, new)
                                 for old, new in zip(previous, times)]
    return worst


def _cells(times):
    return "".join(f"{1e6 * value:>10.3f}" if value is not None else f"{'>ref':>10}" for value in times)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.settling RECORD [RECORD ...]", file=sys.stderr)
        return 2
    try:
        results = []
        for path in argv[1:]:
            for result in record_settling(read(Path(path))):
                result["name"] = f"{Path(path).parent.name}/{Path(path).name}: {result['name']}"
                results.append(result)
        span = fitted_span(results)
        rows = settling_table(results, span)
        worst = worst_by_kind(results, span)
    except MeasureError as error:
        print(f"measure.settling: {error}", file=sys.stderr)
        return 1
    heading = "".join(f"{f'{100 * share:.3g}%':>10}" for share in TOLERANCES)
    print(f"# span {span / 1e3:.1f} kHz; us from each step until within a share of span")
    print(f"{'step':<64}{heading}")
    for name, times in rows:
        print(f"{name:<64}{_cells(times)}")
    print(f"\n{'worst of each kind':<64}{heading}")
    for kind, times in worst.items():
        print(f"{kind:<64}{_cells(times)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
