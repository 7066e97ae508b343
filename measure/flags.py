# =============================================================================
# measure/flags.py  Transition flags sampled per clock
# =============================================================================
"""Flag counts per sample and the check of lost or doubled transitions."""

import numpy as np

from . import MeasureError
from .ring import crossings


def clock_edges(time, clock, vdd):
    """Rising clock edges, at half the supply."""
    times, directions = crossings(time, clock, vdd / 2, vdd / 10)
    edges = times[directions > 0]
    if edges.size < 2:
        raise MeasureError("fewer than two rising clock edges")
    return edges


def sample(time, flags, edges, vdd, delay):
    """Flag levels (0 or 1) sampled delay after each edge, one row per edge."""
    instants = np.asarray(edges) + delay
    if instants[-1] > time[-1]:
        raise MeasureError("last sampling instant lies beyond the waveform")
    rows = []
    for wave in flags:
        levels = np.interp(instants, time, wave)
        undecided = np.abs(levels - vdd / 2) < vdd / 4
        if undecided.any():
            at = instants[np.argmax(undecided)]
            raise MeasureError(f"flag neither high nor low at {at:.4e} s")
        rows.append(levels > vdd / 2)
    return np.array(rows, dtype=int).T


def missed(levels, tap_events, edges, first, last, latency, guard):
    """Transitions lost or doubled by the detectors between edge first and edge last.

    levels[n, i] is flag i after edge n, which marks a change of tap i between
    edges n-1 and n. tap_events[i] holds the crossing times of tap i; latency is
    the delay from a tap crossing to its register input. A crossing within guard
    of either boundary may fall in either interval, so it is not held against the
    count.
    """
    edges = np.asarray(edges)
    if not 0 < first < last < len(edges):
        raise MeasureError("sample window outside the clock edges")
    lower = edges[first - 1] - latency
    upper = edges[last] - latency
    total = 0
    for tap, events in enumerate(tap_events):
        events = np.asarray(events)
        counted = int(levels[first:last + 1, tap].sum())
        inside = int(((events > lower) & (events <= upper)).sum())
        loose = int((np.abs(events - lower) < guard).sum() + (np.abs(events - upper) < guard).sum())
        total += max(0, abs(counted - inside) - loose)
    return total
