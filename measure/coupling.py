# =============================================================================
# measure/coupling.py  Pull between the two rings
# =============================================================================
"""Pull between the two rings, from the drift of their phase difference.

Run as `python3 -m measure.coupling [FOLDER]`; FOLDER defaults to
$SIGNOFF_DIR. Figures are printed as `name = value`.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .post import HYSTERESIS, THRESHOLD, WAKE_LIMIT, enable_time, note, plateaus, report, tap_names
from .ring import PER_PERIOD, STAGES, crossings, transitions
from .wave import read

SETTLE = 500e-9
HOLD_SETTLE = 1.5e-6
SHORTEST = 1e-6
GRID = 10e-9
HOLD_LIMIT_MV = 5.0
SPREAD = 1.0
LOCKED = 0.5


# -----------------------------------------------------------------------------
# Ring phase
# -----------------------------------------------------------------------------

def cycle_position(tap, direction, step):
    """Place of a transition in the 30-transition cycle that starts with tap 0 rising.

    The edge moves one tap a transition and flips its direction each time, so
    position p is tap step*p (mod 15) with direction (-1)**p.
    """
    base = tap if step == 1 else (-tap) % STAGES
    return base if (-1) ** base == direction else base + STAGES


def ring_phase(table, ring, start):
    """Transitions of a ring after start and the cycle position of the first."""
    keep = table.x >= start
    time = table.x[keep]
    waves = [table[name][keep] for name in tap_names(ring)]
    events = transitions(time, waves, THRESHOLD, HYSTERESIS)

    first = []
    for tap, wave in enumerate(waves):
        times, directions = crossings(time, wave, THRESHOLD, HYSTERESIS)
        if times.size:
            first.append((times[0], tap, int(directions[0])))
    first.sort()
    _, tap, direction = first[0]
    step = (first[1][1] - tap) % STAGES
    return events, cycle_position(tap, direction, step)


def phase_cycles(events, position, grid):
    """Ring phase in cycles on a time grid inside the transitions seen."""
    if grid[0] < events[0] or grid[-1] > events[-1]:
        raise MeasureError("window reaches past the ring transitions seen")
    return (position + np.interp(grid, events, np.arange(events.size))) / PER_PERIOD


def period_frequency(events, begin, stop):
    """Ring frequency over each whole period inside [begin, stop], at its middle."""
    events = events[(events >= begin) & (events <= stop)]
    if events.size < PER_PERIOD + 2:
        raise MeasureError(f"fewer than two whole periods between {begin:.4e} and {stop:.4e} s")
    periods = events[PER_PERIOD:] - events[:-PER_PERIOD]
    return (events[PER_PERIOD:] + events[:-PER_PERIOD]) / 2, 1.0 / periods


# -----------------------------------------------------------------------------
# Windows
# -----------------------------------------------------------------------------

@dataclass
class Window:
    begin: float
    stop: float
    vid: float
    rate: float
    sine: float
    phase_start: float
    phase_stop: float
    departure: float
    grid: np.ndarray
    phase: np.ndarray

    @property
    def hold(self):
        return abs(self.vid) <= HOLD_LIMIT_MV


def windows_of(table):
    woken = enable_time(table) + WAKE_LIMIT
    events = {ring: ring_phase(table, ring, woken) for ring in "ab"}

    # windows keep inside the whole periods seen by both rings
    earliest = max(times[:PER_PERIOD + 1].mean() for times, _ in events.values())
    latest = min(times[-PER_PERIOD - 1:].mean() for times, _ in events.values())
    spans = []
    for start, stop, vid in plateaus(table):
        begin = max(start + (HOLD_SETTLE if abs(vid) <= HOLD_LIMIT_MV else SETTLE), earliest)
        stop = min(stop, latest)
        if stop - begin >= SHORTEST:
            spans.append((begin, stop, vid))
    if not spans:
        raise MeasureError("no input plateau lasts past its settling time")

    first = np.array([spans[0][0]])
    offset = np.round(phase_cycles(*events["a"], first) - phase_cycles(*events["b"], first))[0]

    windows = []
    for begin, stop, vid in spans:
        grid = np.arange(begin, stop, GRID)
        phase = phase_cycles(*events["a"], grid) - phase_cycles(*events["b"], grid) - offset
        elapsed = grid - begin
        slope, intercept = np.polyfit(elapsed, phase, 1)
        line = intercept + slope * elapsed

        # The fitted slope weighs the phase rate by t*(T - t) over the window,
        # so the mean pull is weighed alike to keep the two in step.
        weight = elapsed * (elapsed[-1] - elapsed)
        sine = float(np.sum(weight * np.sin(2 * np.pi * phase)) / np.sum(weight))
        windows.append(Window(begin, stop, vid, slope, sine, float(phase[0]), float(phase[-1]),
                              float(np.max(np.abs(phase - line))), grid, phase))
    return windows, events


# -----------------------------------------------------------------------------
# Pull
# -----------------------------------------------------------------------------

def straight_line(inputs, rates):
    """Intercept and slope of rates against inputs."""
    slope, intercept = np.polyfit(inputs, rates, 1)
    return intercept, slope


def coupling(table):
    """Slope, input offset and pull of the two rings from the coupling bench.

    A window's differential frequency is taken as f(vid) - K*sin(2*pi*phi),
    with phi the phase difference in cycles (0 in phase) and K the fundamental
    pull. The kicks give the slope of f. The holds sit at one input on both
    sides of the in-phase point, so their difference gives K whatever the
    offset, and the drift of each hold sweeps the higher harmonics of the pull.
    """
    windows, events = windows_of(table)
    holds = [window for window in windows if window.hold]
    kicks = [window for window in windows if not window.hold]
    if len(holds) < 2 or len({window.vid for window in kicks}) < 2:
        raise MeasureError("coupling needs kicks at two inputs and at least two holds")
    spread = max(window.sine for window in holds) - min(window.sine for window in holds)
    if spread < SPREAD:
        raise MeasureError(f"holds span only {spread:.2f} in sin(2 pi phase): the kicks did not "
                           "move the rings apart")

    # fundamental pull from the holds, slope from the kicks
    kick_inputs = np.array([window.vid for window in kicks])
    kick_rates = np.array([window.rate for window in kicks])
    hold_inputs = np.array([window.vid for window in holds])
    hold_rates = np.array([window.rate for window in holds])
    hold_sines = np.array([window.sine for window in holds])
    _, slope = straight_line(kick_inputs, kick_rates)
    for _ in range(2):
        design = np.column_stack([np.ones(len(holds)), -hold_sines])
        (zero, pull), *_ = np.linalg.lstsq(design, hold_rates - slope * hold_inputs, rcond=None)
        corrected = kick_rates + pull * np.array([window.sine for window in kicks])
        intercept, slope = straight_line(kick_inputs, corrected)
        if slope <= 0:
            raise MeasureError("differential frequency falls as the input rises (rings swapped?)")

    # ripple of the higher harmonics, with the fundamental pull taken out
    # A settling tail left in a hold reads as ripple too, so the figure
    # errs on the high side.
    ripples = []
    for window in holds:
        middle_a, frequency_a = period_frequency(events["a"][0], window.begin, window.stop)
        middle_b, frequency_b = period_frequency(events["b"][0], window.begin, window.stop)
        keep = ((window.grid >= max(middle_a[0], middle_b[0]))
                & (window.grid <= min(middle_a[-1], middle_b[-1])))
        grid = window.grid[keep]
        difference = np.interp(grid, middle_a, frequency_a) - np.interp(grid, middle_b, frequency_b)
        residual = difference + pull * np.sin(2 * np.pi * window.phase[keep])
        ripples.append((residual.max() - residual.min()) / 2)

    # lock in the holds
    # The line through the kicks misses the holds by about a kilohertz of
    # bend and asymmetry, which is far below a lock's slowing.
    level = float(hold_inputs.mean())
    measured = zero + slope * level
    predicted = intercept + slope * level
    locked = abs(measured) < LOCKED * abs(predicted)
    harmonic = max(ripples)
    if locked:
        harmonic = max(harmonic, abs(predicted))
    total = abs(pull) + harmonic

    return {
        "windows": windows,
        "ripples": ripples,
        "slope": slope,
        "offset_mv": zero / slope,
        "measured": measured,
        "predicted": predicted,
        "pull": pull,
        "ripple": max(ripples),
        "locked": locked,
        "coupling": total,
        # the rings lock within +/- coupling/slope of the offset point
        "lock_range_mv": 2 * total / slope,
    }


def print_figures(result):
    for window in result["windows"]:
        note(f"{window.begin * 1e6:6.2f} to {window.stop * 1e6:6.2f} us at {window.vid:+6.1f} mV: "
             f"{window.rate / 1e3:9.3f} kHz, phase {window.phase_start:+.4f} to {window.phase_stop:+.4f} "
             f"cycles, departure from a line {window.departure:.2e} cycles")
    if result["locked"]:
        note("the rings locked in a hold; the lock range is at least the hold's distance from the offset point")
    report("slope_khz_per_mv", result["slope"] / 1e3)
    report("offset_mv", result["offset_mv"])
    report("differential_khz", result["measured"] / 1e3)
    report("predicted_khz", result["predicted"] / 1e3)
    report("pull_khz", result["pull"] / 1e3)
    report("ripple_khz", result["ripple"] / 1e3)
    report("locked", int(result["locked"]))
    report("coupling_khz", result["coupling"] / 1e3)
    report("lock_range_mv", result["lock_range_mv"])


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m measure.coupling [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print("measure.coupling: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        print_figures(coupling(read(Path(folder) / "coupling.txt")))
    except MeasureError as error:
        print(f"measure.coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
