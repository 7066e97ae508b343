# =============================================================================
# tests/test_flags.py  Flag sampling and lost transitions
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.flags import clock_edges, missed, sample
from ringwave import transition_times

VDD = 1.2
PERIOD = 100e-9
TIME = np.linspace(0, 3e-6, 30001)


def clock():
    phase = (TIME % PERIOD) / PERIOD
    return np.where(phase < 0.5, VDD, 0.0)


def ideal_flags(edges, tap_events, latency):
    """Flag waveforms of a perfect detector: high after edge n for a change in (n-1, n]."""
    rows = np.zeros((len(edges), 15), dtype=int)
    for tap, events in enumerate(tap_events):
        arrived = np.asarray(events) + latency
        for n in range(1, len(edges)):
            rows[n, tap] = ((arrived > edges[n - 1]) & (arrived <= edges[n])).sum() % 2
    waves = []
    for tap in range(15):
        levels = np.zeros_like(TIME)
        for n, edge in enumerate(edges):
            levels[(TIME >= edge + 1e-9) & (TIME < edge + PERIOD)] = rows[n, tap] * VDD
        waves.append(levels)
    return waves


def setup(frequency=1.8e6):
    events, taps = transition_times(frequency, 30e-9, 2.9e-6)
    tap_events = [events[taps == tap] for tap in range(15)]
    edges = clock_edges(TIME, clock(), VDD)
    return edges, tap_events


def test_clock_edges():
    edges = clock_edges(TIME, clock(), VDD)
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)
    assert edges[0] == pytest.approx(PERIOD, abs=0.2e-9)


def test_perfect_detector_misses_nothing():
    edges, tap_events = setup()
    levels = sample(TIME, ideal_flags(edges, tap_events, 2e-9), edges[:-1], VDD, PERIOD / 2)
    assert missed(levels, tap_events, edges, 2, 25, 2e-9, 1e-9) == 0
    assert levels[2:26].sum() == pytest.approx(30 * 1.8e6 * 24 * PERIOD, abs=1)


@pytest.mark.parametrize("change", [-1, +1])
def test_lost_or_doubled_flag_counts_once(change):
    edges, tap_events = setup()
    levels = sample(TIME, ideal_flags(edges, tap_events, 2e-9), edges[:-1], VDD, PERIOD / 2)
    n, tap = (np.argwhere(levels[5:20] == 1)[0] + [5, 0]) if change < 0 else (
        np.argwhere(levels[5:20] == 0)[0] + [5, 0])
    levels[n, tap] += change
    assert missed(levels, tap_events, edges, 2, 25, 2e-9, 1e-9) == 1


def test_ring_too_fast_loses_transitions():
    edges, tap_events = setup(6e6)
    levels = sample(TIME, ideal_flags(edges, tap_events, 2e-9), edges[:-1], VDD, PERIOD / 2)
    assert missed(levels, tap_events, edges, 2, 25, 2e-9, 1e-9) > 0


def test_undecided_flag_fails():
    edges, tap_events = setup()
    waves = ideal_flags(edges, tap_events, 2e-9)
    waves[3] = np.full_like(TIME, VDD / 2)
    with pytest.raises(MeasureError, match="neither high nor low"):
        sample(TIME, waves, edges[:-1], VDD, PERIOD / 2)
