# =============================================================================
# measure/ring.py  Ring transitions, frequency and phase
# =============================================================================
"""Transitions of a ring oscillator read from all of its taps."""

import numpy as np

from . import MeasureError
from .figures import moving_average

STAGES = 15
PER_PERIOD = 2 * STAGES


def crossings(time, value, level, hysteresis):
    """Times and directions (+1 rising, -1 falling) at which value crosses level.

    A crossing counts only once the value has passed level +/- hysteresis on the
    far side, so ripple near the threshold gives no extra edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal vectors of at least two points")

    state = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
    known = np.nonzero(state)[0]
    if known.size == 0:
        return np.empty(0), np.empty(0, dtype=int)
    filled = state[known][np.searchsorted(known, np.arange(state.size), side="right") - 1]
    filled[: known[0]] = state[known[0]]
    flips = np.nonzero(np.diff(filled))[0] + 1

    times, directions = [], []
    above = value - level
    for index in flips:
        k = index - 1
        while k > 0 and np.sign(above[k]) == np.sign(above[index]) and above[k] != 0:
            k -= 1
        span = above[k + 1] - above[k]
        fraction = 0.0 if span == 0 else -above[k] / span
        times.append(time[k] + fraction * (time[k + 1] - time[k]))
        directions.append(int(filled[index]))
    return np.array(times), np.array(directions, dtype=int)


def transitions(time, taps, level, hysteresis, start_up=False):
    """Merged, time-ordered transitions of a single-edge ring.

    taps holds one waveform per stage in ring order. The edge must walk the taps
    one stage at a time with alternating direction; anything else (a lost or
    doubled edge, or several edges circulating) raises MeasureError. With
    start_up, the burst of preset taps before the ring's release is dropped,
    as long as it ends before the ring has run one whole period.
    """
    if len(taps) != STAGES:
        raise MeasureError(f"a ring has {STAGES} taps, got {len(taps)}")
    events = []
    for tap, wave in enumerate(taps):
        times, directions = crossings(time, wave, level, hysteresis)
        events.extend(zip(times, [tap] * len(times), directions))
    if len(events) < 2:
        raise MeasureError("ring shows fewer than two transitions")
    events.sort()
    times = np.array([event[0] for event in events])
    stage = np.array([event[1] for event in events])
    direction = np.array([event[2] for event in events])

    if start_up:
        walks = (np.diff(stage) % STAGES == 1) | (np.diff(stage) % STAGES == STAGES - 1)
        breaks = np.nonzero(~walks | (direction[1:] == direction[:-1]))[0]
        if breaks.size and (np.diff(np.concatenate(([-1], breaks))) <= PER_PERIOD).all():
            first = breaks[-1] + 1
            times, stage, direction = times[first:], stage[first:], direction[first:]
        if times.size < 2:
            raise MeasureError("ring shows fewer than two transitions after its start")

    step = (stage[1] - stage[0]) % STAGES
    if step not in (1, STAGES - 1):
        raise MeasureError(f"ring edge jumps from tap {stage[0]} to tap {stage[1]}")
    broken = np.nonzero((np.diff(stage) % STAGES != step) | (direction[1:] == direction[:-1]))[0]
    if broken.size:
        k = broken[0]
        raise MeasureError(
            f"ring sequence broken at {times[k + 1]:.4e} s: tap {stage[k]} then tap {stage[k + 1]}"
            " (lost, doubled or multiple edges)")
    return times


def frequency(events, start=None, stop=None):
    """Ring frequency from whole periods of transitions inside [start, stop].

    Every period spans all 30 tap crossings, so stage mismatch cancels. Each
    transition that has a partner one period later adds one period estimate.
    """
    events = _window(events, start, stop)
    if events.size < PER_PERIOD + 1:
        raise MeasureError(
            f"window holds {events.size} transitions, one whole period needs {PER_PERIOD + 1}")
    periods = events[PER_PERIOD:] - events[:-PER_PERIOD]
    return 1.0 / periods.mean()


def phase(events, instant):
    """Ring phase in transitions at an instant, interpolated between transitions."""
    events = np.asarray(events, dtype=float)
    if not events[0] <= instant <= events[-1]:
        raise MeasureError(f"instant {instant:.4e} s lies outside the transitions seen")
    k = min(np.searchsorted(events, instant, side="right") - 1, events.size - 2)
    return k + (instant - events[k]) / (events[k + 1] - events[k])


def _window(events, start, stop):
    events = np.asarray(events, dtype=float)
    if start is not None:
        events = events[events >= start]
    if stop is not None:
        events = events[events <= stop]
    return events


def stage_frequency(events, start, stop, span):
    """Ring frequency at each run of span transitions, as (times, hertz).

    Stage delays differ a little, so each run is compared with the mean of the
    runs that start at the same tap and edge inside the settled window [start,
    stop], and scaled by the ring's whole-period frequency there. A run is
    dated at its middle.
    """
    events = np.asarray(events, dtype=float)
    if not 0 < span < PER_PERIOD:
        raise MeasureError(f"a run spans 1 to {PER_PERIOD - 1} transitions, not {span}")
    settled = frequency(events, start, stop)
    lengths = events[span:] - events[:-span]
    middles = 0.5 * (events[span:] + events[:-span])
    position = np.arange(lengths.size) % PER_PERIOD
    inside = (events[:-span] >= start) & (events[span:] <= stop)
    reference = np.zeros(PER_PERIOD)
    for k in range(PER_PERIOD):
        chosen = inside & (position == k)
        if not chosen.any():
            raise MeasureError("the settled window does not hold every tap and edge once")
        reference[k] = lengths[chosen].mean()
    return middles, settled * reference[position] / lengths


def differential_settle(events_a, events_b, start, settled, span, average, tolerance=0.01):
    """Time from start until ring A less ring B stays within tolerance of its settled value.

    settled is the window (begin, end) in which both rings run settled. The
    difference of the two rings' run frequencies is averaged over a sliding
    window of length average, dated at its middle. The differential frequency
    exists only once both rings run, so the answer is never earlier than the
    first run of each ring.
    """
    events_a = np.asarray(events_a, dtype=float)
    events_b = np.asarray(events_b, dtype=float)
    events_a, events_b = events_a[events_a <= settled[1]], events_b[events_b <= settled[1]]
    times_a, hertz_a = stage_frequency(events_a, *settled, span)
    times_b, hertz_b = stage_frequency(events_b, *settled, span)
    final = frequency(events_a, *settled) - frequency(events_b, *settled)
    if final == 0:
        raise MeasureError("the rings run at one frequency, a relative band is undefined")
    first = max(times_a[0], times_b[0])
    last = min(times_a[-1], times_b[-1])
    grid = np.union1d(times_a, times_b)
    grid = grid[(grid >= first) & (grid <= last)]
    difference = np.interp(grid, times_a, hertz_a) - np.interp(grid, times_b, hertz_b)
    middles, smooth = moving_average(grid, difference, average, points=100)
    step = average / 100
    outside = np.nonzero(np.abs(smooth - final) > tolerance * abs(final))[0]
    if outside.size and outside[-1] == smooth.size - 1:
        raise MeasureError("the differential frequency is outside its band at the end of the window")
    if not outside.size:
        return max(middles[0] - start, 0.0)
    k = outside[-1]
    edge = final + np.sign(smooth[k] - final) * tolerance * abs(final)
    slope = smooth[k + 1] - smooth[k]
    fraction = 0.0 if slope == 0 else (edge - smooth[k]) / slope
    return max(middles[k] + fraction * step - start, middles[0] - start)
