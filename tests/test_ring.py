# =============================================================================
# tests/test_ring.py  Crossings, ring frequency and phase
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.ring import crossings, differential_settle, frequency, phase, stage_frequency, transitions
from ringwave import RAIL, events_of, tap_waves, transition_times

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


# -----------------------------------------------------------------------------
# Settling from stage delays
# -----------------------------------------------------------------------------

SKEW = np.random.default_rng(3).normal(0, 3e-9, 15)


def waking(final, tau, start=0.3e-6, stop=4e-6, excess=0.2):
    """Events of a ring that starts at start, fast by excess, and settles with tau."""
    times, taps = events_of(lambda t: final * (1 + excess * np.exp(-(t - start) / tau)), start, stop)
    return times + SKEW[taps]


def test_stage_frequency_of_a_settled_ring_with_mismatched_stages():
    events = waking(1.5e6, 1e-9)
    times, hertz = stage_frequency(events, 1e-6, 3.9e-6, 5)
    late = times > 0.5e-6
    assert np.allclose(hertz[late], 1.5e6, rtol=2e-4)


@pytest.mark.parametrize("tau_a, tau_b", [(0.1e-6, 0.1e-6), (0.2e-6, 0.05e-6), (0.05e-6, 0.2e-6)])
def test_differential_settle_known(tau_a, tau_b):
    # both rings fast by 20% decaying: the difference 1.7 - 1.0 MHz is within
    # 1% once the slower decay has fallen to a few percent
    events_a, events_b = waking(1.7e6, tau_a), waking(1.0e6, tau_b)
    found = differential_settle(events_a, events_b, 0.1e-6, (2.4e-6, 3.9e-6), 5, 100e-9)
    grid = np.linspace(0.3e-6, 3e-6, 270001)
    error = (1.7e6 * 0.2 * np.exp(-(grid - 0.3e-6) / tau_a) - 1.0e6 * 0.2 * np.exp(-(grid - 0.3e-6) / tau_b)) / 0.7e6
    expected = grid[np.nonzero(np.abs(error) > 0.01)[0][-1]] - 0.1e-6
    assert found == pytest.approx(expected, abs=40e-9)


def test_differential_settle_reads_a_later_ring_later():
    early = differential_settle(waking(1.7e6, 0.1e-6), waking(1.0e6, 0.1e-6), 0.1e-6, (2.4e-6, 3.9e-6), 5, 100e-9)
    late = differential_settle(waking(1.7e6, 0.1e-6), waking(1.0e6, 0.1e-6, start=0.8e-6), 0.1e-6,
                               (2.4e-6, 3.9e-6), 5, 100e-9)
    assert late > early + 0.4e-6


def test_differential_settle_outside_band_at_the_end_fails():
    with pytest.raises(MeasureError, match="outside its band"):
        differential_settle(waking(1.7e6, 2e-6), waking(1.0e6, 0.1e-6), 0.1e-6, (2.4e-6, 3.9e-6), 5, 100e-9)


def test_settled_window_shorter_than_a_period_fails():
    with pytest.raises(MeasureError):
        differential_settle(waking(1.7e6, 0.1e-6), waking(1.0e6, 0.1e-6), 0.1e-6, (3.2e-6, 3.9e-6), 5, 100e-9)


def test_run_longer_than_a_period_fails():
    with pytest.raises(MeasureError, match="a run spans"):
        stage_frequency(waking(1.7e6, 0.1e-6), 2.4e-6, 3.9e-6, 30)


def test_clock_period_average_removes_a_kick_but_not_a_settling():
    # a 1% kick of one stage every 100 ns in ring A stays inside the band once
    # averaged over 100 ns, while the 0.1 us settling is still read
    events_a, events_b = waking(1.7e6, 0.1e-6), waking(1.0e6, 0.1e-6)
    kicked = events_a.copy()
    for instant in np.arange(0.35e-6, 3.9e-6, 100e-9):
        k = np.searchsorted(kicked, instant)
        kicked[k:] += 0.01 * (kicked[k] - kicked[k - 1])
    plain = differential_settle(events_a, events_b, 0.1e-6, (2.4e-6, 3.9e-6), 3, 100e-9)
    assert differential_settle(kicked, events_b, 0.1e-6, (2.4e-6, 3.9e-6), 3, 100e-9) == pytest.approx(plain, abs=20e-9)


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
