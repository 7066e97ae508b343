# =============================================================================
# measure/post.py  Figures of the transistor benches
# =============================================================================
"""Post-processing of the convert, tuning, offset, supply and stability benches.

Run as `python3 -m measure.post BENCH [FOLDER]`; FOLDER defaults to
$SIGNOFF_DIR. Figures are printed as `name = value`.
"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import MeasureError
from .figures import average_power, inl_endpoint, moving_average, phase_margin, settle_time
from .flags import clock_edges, missed, sample
from .ring import STAGES, crossings, differential_settle, frequency, transitions
from .wave import read

RAIL = 0.85
THRESHOLD = RAIL / 2
HYSTERESIS = RAIL / 10
WAKE = 1.2e-6
WAKE_LIMIT = 1.0e-6
SETTLED_SPAN = 500e-9
SENSE_OHMS = 10e3
LOADS = ("plus", "minus", "held")
RUNNING_TOLERANCE = 0.01
DECIMATOR_POWER = Path("flow/decimator_power.toml")
VDD_RANGE = (1.0799, 1.3201)

# convert bench
# The counts at -FS open after the settling of a full-scale step measured at
# slow_cold, and the rings' settled stage delays are read from the wake-up
# limit to the end of the +FS plateau. The rings' frequency is averaged over
# one clock period, because the clock kicks back into the taps and the
# simulator's time steps move single stage delays by a few percent.
STAGE_SPAN = 3
CLOCK_PERIOD = 100e-9
STEP_SETTLE = 0.8e-6
POWER_SETTLE = 150e-9
FEW_SAMPLES = 5


# DC windows
# Each window opens once ring A minus ring B is within 0.1% of span at the
# corners measured (measure.settling on the benches' own records) and runs to
# the end of its input plateau. The deck parameter late stretches every
# opening alike, and signoff hands it to this script as SIGNOFF_LATE.
WAKE_OPEN = 1.2e-6
MID_WAKE_OPEN = 0.9e-6
STEP_OPEN = 0.7e-6
FULL_STEP_OPEN = 0.9e-6

# The offset bench's +FS window only scales the offset, so an error of 1% of
# span there moves the figure by 2% of its own value.
SCALE_OPEN = 0.55e-6

# register input lags the tap by its inverter and level shifter
DETECT_LATENCY = 3e-9
DETECT_GUARD = 10e-9
FLAG_DELAY = 50e-9


# -----------------------------------------------------------------------------
# Record helpers
# -----------------------------------------------------------------------------

def tap_names(ring):
    return [f"v(xdut.tap{ring}{k})" for k in range(STAGES)]


def enable_time(table):
    vdd = np.median(table["v(vdd)"])
    times, directions = crossings(table.x, table["v(en)"], vdd / 2, vdd / 10)
    rising = times[directions > 0]
    if rising.size != 1:
        raise MeasureError(f"expected one rising enable edge, found {rising.size}")
    return rising[0]


def plateaus(table, shortest=100e-9):
    """Intervals of constant differential input, as (start, stop, millivolts)."""
    time = table.x
    vid = 1e3 * (table["v(sp)"] - table["v(sn)"])
    moving = np.abs(np.gradient(vid, time)) > 1e6
    result, start = [], None
    for k in range(time.size):
        if not moving[k] and start is None:
            start = k
        if (moving[k] or k == time.size - 1) and start is not None:
            stop = k if not moving[k] else k - 1
            if time[stop] - time[start] >= shortest:
                result.append((time[start], time[stop], round(float(np.median(vid[start:stop + 1])), 1)))
            start = None
    if not result:
        raise MeasureError("no input plateau found")
    return result


def ring_events(table, ring, start):
    keep = table.x >= start
    waves = [table[name][keep] for name in tap_names(ring)]
    return transitions(table.x[keep], waves, THRESHOLD, HYSTERESIS)


def lateness():
    text = os.environ.get("SIGNOFF_LATE", "1")
    try:
        late = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LATE is not a number: {text!r}") from None
    if late < 1:
        raise MeasureError(f"SIGNOFF_LATE of {late} would open windows before the input settles")
    return late


def dc_windows(table, wake, step=None, late=None):
    """One window per input plateau, to the plateau's end.

    The first window opens wake after the enable, every later one step after
    its own input step, both stretched by late.
    """
    late = lateness() if late is None else late
    woken = enable_time(table)
    windows = []
    for start, stop, vid in plateaus(table):
        if stop <= woken:
            continue
        if not windows:
            begin = woken + late * wake
        elif step is None:
            raise MeasureError("this bench expects one input plateau after the enable")
        else:
            begin = start + late * step
        if begin >= stop:
            raise MeasureError(f"the plateau at {vid:+.0f} mV ends {1e6 * (begin - stop):.3f} us before its window opens")
        windows.append((begin, stop, vid))
    return windows


def ring_frequencies(table, windows):
    woken = windows[0][0]
    events = {ring: ring_events(table, ring, woken) for ring in "ab"}
    return [(vid, frequency(events["a"], begin, stop), frequency(events["b"], begin, stop))
            for begin, stop, vid in windows]


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def tuning(folder):
    table = read(folder / "tuning.txt")
    points = ring_frequencies(table, dc_windows(table, WAKE_OPEN, STEP_OPEN))
    inputs = [vid for vid, _, _ in points]
    if inputs != sorted(inputs) or len(inputs) != 9 or inputs[0] != -200 or inputs[-1] != 200:
        raise MeasureError(f"tuning inputs are not nine steps from -200 to +200 mV: {inputs}")
    for vid, fa, fb in points:
        note(f"vid {vid:+7.1f} mV   ring a {fa / 1e6:.4f} MHz   ring b {fb / 1e6:.4f} MHz")
    difference = np.array([fa - fb for _, fa, fb in points])
    every = [f for _, fa, fb in points for f in (fa, fb)]
    report("inl_pct", inl_endpoint(inputs, difference))
    report("fmin_mhz", min(every) / 1e6)
    report("fmax_mhz", max(every) / 1e6)
    report("offset_pct", 100 * difference[4] / (difference[-1] - difference[0]))


def offset(folder):
    table = read(folder / "offset.txt")
    points = ring_frequencies(table, dc_windows(table, MID_WAKE_OPEN, SCALE_OPEN))
    if [vid for vid, _, _ in points] != [0.0, 200.0]:
        raise MeasureError("offset bench needs a mid-scale window then a +FS window")
    middle = points[0][1] - points[0][2]
    full = points[1][1] - points[1][2]
    note(f"differential frequency {middle / 1e3:.3f} kHz at mid-scale, {full / 1e3:.3f} kHz at +FS")
    report("offset_pct", 100 * middle / (2 * (full - middle)))


def supply(folder):
    table = read(folder / "supply.txt")
    windows = dc_windows(table, WAKE_OPEN, FULL_STEP_OPEN)
    points = ring_frequencies(table, windows)
    if [vid for vid, _, _ in points] != [200.0, -200.0] * 3:
        raise MeasureError("supply bench needs three pairs of +FS and -FS windows")
    levels = []
    for begin, stop, _ in windows:
        inside = (table.x >= begin) & (table.x <= stop)
        level = float(np.median(table["v(vdd)"][inside]))
        if not VDD_RANGE[0] <= level <= VDD_RANGE[1]:
            raise MeasureError(f"supply {level:.3f} V lies outside its range")
        levels.append(level)
    output = [fa - fb for _, fa, fb in points]
    span = output[0] - output[1]
    worst = 0.0
    for pair in (1, 2):
        for side in (0, 1):
            shift = 100 * abs(output[2 * pair + side] - output[side]) / span
            note(f"vdd {levels[0]:.3f} to {levels[2 * pair]:.3f} V, {'+' if side == 0 else '-'}FS: {shift:.3f} % of span")
            worst = max(worst, shift)
    report("shift_pct", worst)


def convert(folder, later=1):
    """Figures of the whole-converter record; later > 1 opens every window that much later."""
    table = read(folder / "convert.txt")
    time = table.x
    vdd = float(np.median(table["v(vdd)"]))
    start = enable_time(table)
    steps = plateaus(table)
    if [vid for _, _, vid in steps] not in ([200.0, -200.0], [200.0, -200.0, 0.0]):
        raise MeasureError("convert bench needs +FS and -FS plateaus, then mid-scale or nothing")
    woken = start + later * WAKE_LIMIT
    high_end = steps[0][1]
    if high_end - SETTLED_SPAN < woken:
        raise MeasureError("the +FS plateau ends too soon after the wake-up limit")

    # wake-up of rail, sensed differential current and ring frequencies at +FS
    settled = (time >= high_end - SETTLED_SPAN) & (time <= high_end)
    rail = table["v(xdut.rail)"]
    tune_a = table["v(xdut.xcore.itune_a)"] - table["v(xdut.xcore.tune_a)"]
    tune_b = table["v(xdut.xcore.itune_b)"] - table["v(xdut.xcore.tune_b)"]
    difference = (tune_a - tune_b) / SENSE_OHMS
    # The rings' edges put ripple of about 1% on the rail and on the sensed
    # current at fast_hot, so both are judged on their mean over one clock
    # period, as the rings' frequency is.
    before = time <= high_end
    rail_final = float(rail[settled].mean())
    rail_time = settle_time(*moving_average(time[before], rail[before], CLOCK_PERIOD), start, rail_final)
    tune_time = settle_time(*moving_average(time[before], difference[before], CLOCK_PERIOD), start,
                            float(difference[settled].mean()))

    # The odd taps are preset to the rail while it ramps and cross the
    # threshold together, so ring edges are read once the rail is at 90%.
    rail_up = time[(time >= start) & (rail >= 0.9 * rail_final)]
    if rail_up.size == 0:
        raise MeasureError("the rail never reaches 90% of its settled value")
    events = {ring: ring_events(table, ring, rail_up[0]) for ring in "ab"}
    ring_time = differential_settle(events["a"], events["b"], start, (woken, high_end), STAGE_SPAN, CLOCK_PERIOD)
    note(f"within 1% of settled after: rail {rail_time * 1e6:.3f} us, sensed current {tune_time * 1e6:.3f} us, "
         f"ring frequency {ring_time * 1e6:.3f} us")
    report("settle_us", 1e6 * max(rail_time, tune_time, ring_time))

    # flags per sample and lost transitions
    # The first clock edge after the reset release compares against cleared
    # registers, so counting starts with the edge after it.
    edges = clock_edges(time, table["v(clk)"], vdd)
    edges = edges[edges + FLAG_DELAY < time[-1]]
    released, directions = crossings(time, table["v(rst_n)"], vdd / 2, vdd / 10)
    if released.size != 1 or directions[0] != 1:
        raise MeasureError(f"expected one rising edge of rst_n, found {released.size} edges")
    edges = edges[edges > released[0]]
    if edges.size == 0:
        raise MeasureError("no clock edge after the reset release")
    flags = {ring: sample(time, [table[f"v(x{ring}{k})"] for k in range(STAGES)], edges, vdd, FLAG_DELAY)
             for ring in "ab"}
    taps = {ring: [crossings(time, table[name], THRESHOLD, HYSTERESIS)[0] for name in tap_names(ring)]
            for ring in "ab"}
    lost, means = 0, []
    for begin, stop, vid in ((woken, high_end, 200.0), (steps[1][0] + later * STEP_SETTLE, steps[1][1], -200.0)):
        inside = np.nonzero((edges >= begin) & (edges <= stop))[0]
        if inside.size < 2:
            raise MeasureError(f"no samples at {vid:+.0f} mV")
        first, last = int(inside[0]) + 1, int(inside[-1])
        if last - first + 1 < FEW_SAMPLES:
            raise MeasureError(f"fewer than {FEW_SAMPLES} samples at {vid:+.0f} mV")
        for ring in "ab":
            lost += missed(flags[ring], taps[ring], edges, first, last, DETECT_LATENCY, DETECT_GUARD)
        counts = flags["a"][first:last + 1].sum(axis=1) - flags["b"][first:last + 1].sum(axis=1)
        means.append(counts.mean())
        note(f"{vid:+.0f} mV: {last - first + 1} samples, mean differential count {counts.mean():+.3f}")
    report("missed", lost)
    report("span_lsb", means[0] - means[1])

    # mid-scale power over whole clock periods
    # Supply power is a row at typ only, so the other corners' decks end at -FS.
    if len(steps) < 3:
        note("no mid-scale plateau, so no supply power")
        return
    begin, stop, _ = steps[2]
    converter = 1e6 * average_power(time, -table["i(vdd)"], table["v(vdd)"], edges, begin + later * POWER_SETTLE,
                                    stop)
    decimator = decimator_power()
    note(f"converter {converter:.2f} uW from transistors; decimator {decimator:.1f} uW, the routed "
         f"netlist's gate-level power at typ ({DECIMATOR_POWER}, made by make netlist)")
    report("supply_uw", converter + decimator)


def decimator_power(path=None):
    """The routed decimator's power at typ, as the flow wrote it."""
    path = Path(path or DECIMATOR_POWER)
    if not path.is_file():
        raise MeasureError(f"{path}: no decimator power (make netlist writes it)")
    try:
        power = tomllib.loads(path.read_text())["power_uw"]
    except (tomllib.TOMLDecodeError, KeyError):
        raise MeasureError(f"{path}: no power_uw in it") from None
    if not isinstance(power, (int, float)) or not 0 < power < 1e4:
        raise MeasureError(f"{path}: power_uw = {power!r} is not a power in uW")
    return float(power)


def convert_late(folder):
    convert(folder, later=2)


def printed_values(path):
    """Scalars that ngspice's print wrote to a file, one `name = value` a line."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text!r} is not a number") from None
    return values


def running_point(path, load):
    """The AC operating point must be the running one: en up, rings held, rail and load at target."""
    values = printed_values(path)
    names = ("v(vdd)", "v(vref)", "v(en)", "v(ring_en)", "v(rail_out)", "carried_ua", "target_ua")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    vdd, reference = values["v(vdd)"], values["v(vref)"]
    rail, carried, target = values["v(rail_out)"], values["carried_ua"], values["target_ua"]
    if values["v(en)"] < (1 - RUNNING_TOLERANCE) * vdd or values["v(ring_en)"] > RUNNING_TOLERANCE * vdd:
        raise MeasureError(f"{load}: the AC point has en at {values['v(en)']:.3f} V and ring_en at "
                           f"{values['v(ring_en)']:.3f} V, not en up with the rings held")
    if abs(rail - reference) > RUNNING_TOLERANCE * reference:
        raise MeasureError(f"{load}: the AC point's rail is {rail:.4f} V against vref {reference:.4f} V")
    if abs(carried - target) > RUNNING_TOLERANCE * abs(target):
        raise MeasureError(f"{load}: the AC point's load carries {carried:.3f} uA against {target:.3f} uA")
    report(f"ac_rail_{load}_v", rail)
    report(f"ac_load_{load}_ua", carried)


def stability(folder):
    table = read(folder / "stability.txt")
    start = enable_time(table)
    rail = table["v(rail)"]
    settled = (table.x >= start + WAKE) & (table.x <= 2.2e-6)
    wake = settle_time(table.x, rail, start, float(rail[settled].mean()))
    note(f"rail settled to {float(rail[settled].mean()):.4f} V")
    report("rail_wake_us", 1e6 * wake)

    margins = []
    for load in LOADS:
        running_point(folder / f"stability_{load}_op.txt", load)
        gain = read(folder / f"stability_{load}.txt")
        margin = phase_margin(gain.x, gain["loop_real"] + 1j * gain["loop_imag"])
        report(f"phase_margin_{load}_deg", margin)
        margins.append(margin)
    report("phase_margin_deg", min(margins))


BENCHES = {"stability": stability, "convert": convert, "convert_late": convert_late, "tuning": tuning,
           "offset": offset, "supply": supply}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("measure.post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
