# =============================================================================
# tests/test_ring.py  Crossings, ring frequency and phase
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.ring import crossings, frequency, phase, transitions
from ringwave import RAIL, tap_waves, transition_times

TIME = np.linspace(0, 3e-6, 60001)


def ring(frequency_hz, skew=None, order=None):
    events, taps = transition_times(frequency_hz, 50e-9, 2.9e-6, skew)
    waves = tap_waves(TIME, events, taps, order=order)
    return transitions(TIME, waves, RAIL / 2, RAIL / 10)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 100001)
    value = 0.5 + 0.4 * np.sin(2 * np.pi * 2e6 * time)
    times, directions = crossings(time, value, 0.5, 0.05)
    assert np.allclose(times, [2.5e-7, 5e-7, 7.5e-7], atol=1e-11)
    assert list(directions) == [-1, 1, -1]


def test_ripple_inside_hysteresis_gives_no_edge():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.5 + 0.02 * np.sin(2 * np.pi * 50e6 * time)
    times, _ = crossings(time, value, 0.5, 0.05)
    assert times.size == 0


@pytest.mark.parametrize("target", [0.9e6, 1.8e6, 3.6e6])
def test_frequency_known(target):
    assert frequency(ring(target)) == pytest.approx(target, rel=1e-4)


def test_stage_mismatch_cancels_over_whole_periods():
    skew = np.random.default_rng(7).normal(0, 2e-9, 15)
    assert frequency(ring(1.8e6, skew)) == pytest.approx(1.8e6, rel=1e-4)


def test_taps_numbered_against_the_edge():
    assert frequency(ring(1.8e6, order=list(range(14, -1, -1)))) == pytest.approx(1.8e6, rel=1e-4)


def test_window_shorter_than_a_period_fails():
    events = ring(1.8e6)
    with pytest.raises(MeasureError, match="one whole period"):
        frequency(events, start=1e-6, stop=1.4e-6)


def test_three_edges_fail():
    events = np.concatenate([transition_times(1.8e6, start, 2.9e-6)[0] for start in (50e-9, 235e-9, 420e-9)])
    taps = np.concatenate([transition_times(1.8e6, start, 2.9e-6)[1] for start in (50e-9, 235e-9, 420e-9)])
    order = np.argsort(events)
    waves = tap_waves(TIME, events[order], taps[order])
    with pytest.raises(MeasureError):
        transitions(TIME, waves, RAIL / 2, RAIL / 10)


def test_lost_tap_fails():
    events, taps = transition_times(1.8e6, 50e-9, 2.9e-6)
    waves = tap_waves(TIME, events, taps)
    waves[6] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="broken"):
        transitions(TIME, waves, RAIL / 2, RAIL / 10)


def test_phase_counts_transitions():
    events = ring(1.8e6)
    stage_delay = 1 / (30 * 1.8e6)
    counted = phase(events, 2e-6) - phase(events, 1e-6)
    assert counted == pytest.approx(1e-6 / stage_delay, rel=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        phase(events, 2.95e-6)


def preset_burst(time):
    """Odd taps rising together at the rail's ramp, then the ring's release at 0.3 us."""
    events, taps = transition_times(1.8e6, 0.3e-6, 2.9e-6)
    waves = tap_waves(TIME, events, taps)
    for tap in range(1, 15, 2):
        waves[tap] = np.where(time < 0.2e-6 + tap * 1e-10, 0.0, waves[tap])
    return waves


def test_start_up_burst_is_dropped():
    waves = preset_burst(TIME)
    with pytest.raises(MeasureError):
        transitions(TIME, waves, RAIL / 2, RAIL / 10)
    events = transitions(TIME, waves, RAIL / 2, RAIL / 10, start_up=True)
    assert events[0] == pytest.approx(0.3e-6, abs=1e-9)
    assert frequency(events) == pytest.approx(1.8e6, rel=1e-4)


def test_break_after_a_running_period_still_fails():
    waves = preset_burst(TIME)
    waves[6] = np.where(TIME > 1.5e-6, 0.0, waves[6])
    with pytest.raises(MeasureError):
        transitions(TIME, waves, RAIL / 2, RAIL / 10, start_up=True)
