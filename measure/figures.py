# =============================================================================
# measure/figures.py  Linearity, settling, loop margin and power
# =============================================================================
"""Figures taken from measured curves."""

import numpy as np

from . import MeasureError


def inl_endpoint(inputs, outputs):
    """Largest deviation from the line through both end points, in % of span."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.shape != outputs.shape:
        raise MeasureError("INL needs at least three matching input and output points")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    span = outputs[-1] - outputs[0]
    if span == 0:
        raise MeasureError("output does not move over the input range")
    line = outputs[0] + span * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return 100.0 * np.max(np.abs(outputs - line)) / abs(span)


def settle_time(time, value, start, final, tolerance=0.01):
    """Time from start until value enters and stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0:
        raise MeasureError("settled value is zero, a relative band is undefined")
    outside = np.abs(value - final) > tolerance * abs(final)
    after = time >= start
    if not after.any():
        raise MeasureError("no samples after the start instant")
    if outside[after][-1]:
        raise MeasureError("value is not within its band at the end of the record")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    span = value[k + 1] - value[k]
    edge = final + np.sign(value[k] - final) * tolerance * abs(final)
    fraction = 0.0 if span == 0 else (edge - value[k]) / span
    return max(time[k] + fraction * (time[k + 1] - time[k]) - start, 0.0)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the lowest-margin unity crossing of the return ratio.

    loop_gain is the complex return ratio, positive real at low frequency for a
    stable negative-feedback loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("return ratio is below unity at the lowest frequency")
    angle = np.degrees(np.unwrap(np.angle(loop_gain)))
    down = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if down.size == 0:
        raise MeasureError("return ratio never falls through unity")
    margins = []
    for k in down:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        margins.append(180.0 + angle[k] + share * (angle[k + 1] - angle[k]))
    return min(margins)


def average_power(time, current, voltage, edges, start, stop):
    """Mean of voltage times current over the whole clock periods inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError("no whole clock period inside the power window")
    time = np.asarray(time, dtype=float)
    power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    return np.trapezoid(np.interp(grid, time, power), grid) / (edges[-1] - edges[0])


def moving_average(time, value, width, points=200):
    """value averaged over a sliding window of length width, on an even grid, dated at each window's middle."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] - time[0] <= width:
        raise MeasureError("the record is shorter than one averaging window")
    step = width / points
    grid = np.arange(time[0], time[-1], step)
    smooth = np.convolve(np.interp(grid, time, value), np.ones(points) / points, mode="valid")
    return grid[:smooth.size] + 0.5 * (points - 1) * step, smooth
