# =============================================================================
# tests/ringwave.py  Synthetic ring and detector waveforms
# =============================================================================
"""Tap waveforms of an ideal ring with known transition times."""

import numpy as np

STAGES = 15
RAIL = 0.85


def transition_times(frequency, start, stop, skew=None):
    """Transition instants and their taps; skew adds a fixed delay per stage."""
    stage_delay = 1.0 / (2 * STAGES * frequency)
    count = int((stop - start) / stage_delay)
    times = start + stage_delay * np.arange(count)
    taps = np.arange(count) % STAGES
    if skew is not None:
        times = times + np.asarray(skew)[taps]
    return times, taps


def tap_waves(time, events, taps, ramp=10e-9, level=RAIL, order=None):
    """Trapezoid waveforms that step at each event of their own tap."""
    waves = []
    for tap in range(STAGES):
        own = events[taps == tap]
        high = tap % 2 == 1
        wave = np.full(time.shape, level if high else 0.0)
        for instant in own:
            target = 0.0 if high else level
            start = level if high else 0.0
            rise = np.clip((time - (instant - ramp / 2)) / ramp, 0, 1)
            wave = np.where(time >= instant - ramp / 2, start + (target - start) * rise, wave)
            high = not high
        waves.append(wave)
    if order is not None:
        waves = [waves[k] for k in order]
    return waves


def events_of(frequency_at, start, stop, step=0.1e-9):
    """Transition instants of a ring whose frequency follows frequency_at(time)."""
    grid = np.arange(start, stop, step)
    phase = np.concatenate(([0.0], np.cumsum(2 * STAGES * frequency_at(grid[:-1]) * step)))
    count = int(phase[-1])
    times = np.interp(np.arange(1, count + 1), phase, grid)
    return times, np.arange(count) % STAGES


def write_table(path, names, columns):
    """A table in the form ngspice's wrdata writes it."""
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "  ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
