# =============================================================================
# tests/test_figures.py  INL, settling, phase margin and power
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.figures import average_power, inl_endpoint, phase_margin, settle_time

INPUTS = np.linspace(-0.2, 0.2, 9)


def test_inl_of_a_cubic():
    # y = x + a*x^3 about an endpoint line; deviation peaks at x = 0.2/sqrt(3)
    a = 2.0
    outputs = INPUTS + a * INPUTS**3
    span = outputs[-1] - outputs[0]
    dense = np.linspace(-0.2, 0.2, 10001)
    line = dense * span / 0.4
    expected = 100 * np.max(np.abs(dense + a * dense**3 - line)[np.isin(dense.round(6), INPUTS.round(6))]) / span
    assert inl_endpoint(INPUTS, outputs) == pytest.approx(expected, rel=1e-9)
    assert inl_endpoint(INPUTS[::-1], outputs[::-1]) == pytest.approx(expected, rel=1e-9)
    assert inl_endpoint(INPUTS, -outputs) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bulges", [(0.004, -0.002), (-0.002, 0.004)])
def test_inl_picks_the_larger_bulge_in_either_order(bulges):
    outputs = INPUTS.copy()
    outputs[2] += bulges[0]
    outputs[6] += bulges[1]
    assert inl_endpoint(INPUTS, outputs) == pytest.approx(100 * 0.004 / 0.4)


def test_inl_flat_output_fails():
    with pytest.raises(MeasureError):
        inl_endpoint(INPUTS, np.zeros_like(INPUTS))


def test_settle_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    tau = 0.2e-6
    start = 0.5e-6
    value = np.where(time < start, 0.0, 0.85 * (1 - np.exp(-(time - start) / tau)))
    assert settle_time(time, value, start, 0.85) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert settle_time(time, -value, start, -0.85) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_counts_a_late_excursion():
    time = np.linspace(0, 3e-6, 30001)
    value = np.full_like(time, 1.0)
    value[(time > 1.5e-6) & (time < 1.6e-6)] = 1.05
    assert settle_time(time, value, 0.5e-6, 1.0) == pytest.approx(1.1e-6, abs=2e-10)


def test_settle_never_reached_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not within"):
        settle_time(time, time, 0.0, 0.5)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 2001)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    # unity gain near 786 kHz; margin = 180 - atan(fc/1k) - atan(fc/1M)
    unity = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < phase_margin(frequency, loop) < 60


@pytest.mark.parametrize("lags", [(100, 160), (160, 100)])
def test_phase_margin_takes_the_worst_crossing(lags):
    # magnitude falls through unity at 1 kHz, peaks again and falls at 1 MHz
    frequency = np.logspace(1, 8, 7001)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [1, 3, 4.5, 6, 8], [2, 0, 1, 0, -2])
    lag = np.interp(decade, [1, 3, 4.5, 6, 8], [90, lags[0], 120, lags[1], 170])
    loop = magnitude * np.exp(-1j * np.radians(lag))
    assert phase_margin(frequency, loop) == pytest.approx(20, abs=1)


def test_phase_margin_needs_gain_above_unity():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_average_power_over_whole_periods():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where((time % 100e-9) < 10e-9, 100e-6, 10e-6)
    edges = np.arange(0, 1e-6 + 1e-12, 100e-9)
    power = average_power(time, current, np.full_like(time, 1.2), edges, 0.15e-6, 0.95e-6)
    assert power == pytest.approx(1.2 * (0.1 * 100e-6 + 0.9 * 10e-6), rel=1e-3)
    with pytest.raises(MeasureError):
        average_power(time, current, np.full_like(time, 1.2), edges, 0.21e-6, 0.29e-6)


def test_moving_average_removes_a_clock_ripple_but_keeps_a_settling():
    from measure.figures import moving_average
    time = np.arange(0, 3e-6, 0.1e-9)
    settling = 1 - np.exp(-time / 0.1e-6)
    ripple = 0.015 * np.sin(2 * np.pi * 10e6 * time)
    middles, smooth = moving_average(time, settling + ripple, 100e-9)
    plain = settle_time(time, settling, 0.0, 1.0)
    assert settle_time(middles, smooth, 0.0, 1.0) == pytest.approx(plain, abs=10e-9)
    assert settle_time(time, settling + ripple, 0.0, 1.0) > 2.9e-6


def test_moving_average_of_a_short_record_fails():
    from measure.figures import moving_average
    with pytest.raises(MeasureError, match="shorter than one averaging window"):
        moving_average(np.linspace(0, 50e-9, 11), np.ones(11), 100e-9)
