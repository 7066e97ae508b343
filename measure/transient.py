# =============================================================================
# measure/transient.py  Transient in segments, restarted after a stop
# =============================================================================
"""A long transient that continues from its last accepted point after a stop.

The kit's PSP and rppd models have no Newton limiting, and ngspice retries a
rejected step from the diverged iterate, so one diverging step ends a run. The
models are quasi-static, so the node voltages at an accepted time point are the
whole state of the circuit. A new run that holds every node at those voltages
with .ic (without uic, so that the operating point solves the models' internal
nodes) and whose sources are shifted in time continues the old one. After a
stop the run goes back BACKOFF, so that the finer step also covers the start of
the event that stopped it, and restarts there with a finer maximum step for a
few nanoseconds, then once more at its own step. A restart that stops again within its finer
steps fails the run, and so does a count of restarts above MOST_RESTARTS.

A segment keeps every node of every accepted point in memory, so segments are
cut at a bounded length and the next one starts from the last point as after a
stop. Nodes that a voltage source of the deck drives get no .ic, because KLU
cannot add an element to such a node.

Run as `python3 -m measure.transient DECK TABLE [SEGMENT]`, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST naming the models and the cells, in
$SIGNOFF_DIR.
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError

FINE_STEP = 10e-12
FINE_SPAN = 4e-9
BACKOFF = 2e-9
MOST_RESTARTS = 30
END_TOLERANCE = 1e-12
SEGMENT = 700e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted", re.I)


# -----------------------------------------------------------------------------
# Numbers and deck lines
# -----------------------------------------------------------------------------

def number(text):
    """A SPICE number with its scale suffix (100n, 2.5u, 1e-9)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a plain SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def joined(text):
    """Deck lines with continuations folded in and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+\$\s.*$", "", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("deck starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _value(text):
    """A source value as an expression without braces."""
    text = text.strip()
    return text[1:-1] if text.startswith("{") and text.endswith("}") else text


def _between(first, second, fraction):
    if first == second or fraction == 0:
        return f"{{{first}}}"
    return f"{{({first}) + (({second}) - ({first})) * {fraction:.12g}}}"


def pulse_points(arguments, stop):
    """PULSE(v1 v2 td tr tf pw per) as PWL points up to stop."""
    if len(arguments) != 7:
        raise MeasureError(f"pulse needs all seven arguments, got {len(arguments)}")
    low, high = _value(arguments[0]), _value(arguments[1])
    delay, rise, fall, width, period = (number(word) for word in arguments[2:])
    if min(rise, fall) <= 0 or period <= rise + width + fall:
        raise MeasureError("pulse needs edges of some length inside its period")
    points, start = [(0.0, low)], delay
    while start < stop:
        points += [(start, low), (start + rise, high), (start + rise + width, high),
                   (start + rise + width + fall, low)]
        start += period
    return points


def pwl_points(arguments, repeat=None, stop=0.0):
    """PWL points, with the part from time repeat on repeated up to stop."""
    if len(arguments) % 2 or not arguments:
        raise MeasureError("pwl needs pairs of time and value")
    points = [(number(arguments[k]), _value(arguments[k + 1])) for k in range(0, len(arguments), 2)]
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("pwl times must not fall")
    if repeat is None:
        return points
    cycle = [(time, value) for time, value in points if time >= repeat]
    if not cycle or cycle[0][0] != repeat or cycle[0][1] != points[-1][1]:
        raise MeasureError("a repeated pwl needs a point at its repeat time with the value of its last point")
    period = points[-1][0] - repeat
    if period <= 0:
        raise MeasureError("a repeated pwl needs points after its repeat time")
    end = points[-1][0]
    while end < stop:
        points += [(end + time - repeat, value) for time, value in cycle[1:]]
        end += period
    return points


def shifted(points, start):
    """PWL points of a source seen from a run that begins at time start."""
    before = [(time, value) for time, value in points if time <= start]
    after = [(time - start, value) for time, value in points if time > start]
    if not before:
        return [(0.0, f"{{{points[0][1]}}}")] + after
    (time_a, value_a) = before[-1]
    if not after:
        return [(0.0, f"{{{value_a}}}")]
    time_b, value_b = after[0][0] + start, after[0][1]
    fraction = (start - time_a) / (time_b - time_a)
    return [(0.0, _between(value_a, value_b, fraction))] + [(time, f"{{{value}}}") for time, value in after]


SOURCE = re.compile(r"^(v\w*)\s+(\S+)\s+(\S+)\s+(pwl|pulse)\s*\((.*)\)\s*(?:r\s*=\s*(\S+))?\s*$", re.I)
VOLTAGE_SOURCE = re.compile(r"^v\w*\s+(\S+)\s+(\S+)", re.I)


def shift_sources(lines, start, stop):
    """Independent pwl and pulse sources rewritten to begin at time start."""
    result = []
    for line in lines:
        match = SOURCE.match(line)
        if not match:
            if re.match(r"^[vi]\w*\s.*\b(sin|exp|sffm|am|trrandom|trnoise)\s*\(", line, re.I):
                raise MeasureError(f"cannot shift this source in time: {line}")
            result.append(line)
            continue
        name, plus, minus, kind, body, repeat = match.groups()
        arguments = body.replace(",", " ").split()
        if kind.lower() == "pulse":
            if repeat is not None:
                raise MeasureError(f"a pulse takes no repeat: {line}")
            points = pulse_points(arguments, stop)
        else:
            points = pwl_points(arguments, None if repeat is None else number(repeat), stop)
        text = " ".join(f"{time:.12g} {value}" for time, value in shifted(points, start))
        result.append(f"{name} {plus} {minus} pwl({text})")
    return result


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

@dataclass
class Raw:
    names: list
    data: np.ndarray

    def column(self, name):
        key = name.lower()
        lowered = [each.lower() for each in self.names]
        if key in lowered:
            return self.data[:, lowered.index(key)]
        raise MeasureError(f"raw file has no vector {name}")


def read_raw(path):
    """An ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:mark].decode("ascii", "replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise MeasureError(f"{path}: raw header lacks its sizes or is not real")
    count, points = int(count[1]), int(points[1])
    if "\nVariables:\n" not in header:
        raise MeasureError(f"{path}: raw header has no variable list")
    listing = header.split("\nVariables:\n", 1)[1].strip().splitlines()
    names = [line.split()[1] for line in listing]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise MeasureError(f"{path}: data ends early")
    data = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    if points < 2 or names[0] != "time":
        raise MeasureError(f"{path}: no transient in the raw file")
    return Raw(names, data)


def driven_nodes(lines):
    """Nodes of the deck's top level that a voltage source drives."""
    nodes, depth = set(), 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            match = VOLTAGE_SOURCE.match(line)
            if match:
                nodes.update(node.lower() for node in match.groups())
    return nodes - {"0", "gnd"}


def initial_conditions(raw, row=-1, driven=frozenset()):
    """.ic lines holding every circuit node but the driven ones at its voltage in one row."""
    lines = []
    for index, name in enumerate(raw.names):
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        if not match or "#" in name or match[1].lower() in driven:
            continue
        value = raw.data[row, index]
        if not np.isfinite(value):
            raise MeasureError(f"node {name} is not finite at the restart point")
        lines.append(f".ic v({match[1]})={value:.9g}")
    if not lines:
        raise MeasureError("no node voltages to restart from")
    return lines


# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------

@dataclass
class Plan:
    """The circuit part of a deck and the transient that it asks for."""

    circuit: list
    step: float
    stop: float
    maximum: float
    vectors: list = field(default_factory=list)


INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+\.inc)[\"']?\s*$", re.I)
DEEPEST = 4


def expanded(text, root=Path("."), depth=0):
    """Deck text with its own parts (.include of a .inc file) read in place.

    A bench's shared sources and control lines sit in .inc files, so they must
    be shifted and read with the deck's own. Cell netlists (.spice) stay
    includes, since the sign-off supplies their models.
    """
    if depth > DEEPEST:
        raise MeasureError(f"bench parts nested more than {DEEPEST} deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        path = Path(root) / match[1]
        if not path.is_file():
            raise MeasureError(f"{path}: included bench part not found")
        lines += expanded(path.read_text(), root, depth + 1).splitlines()
    return "\n".join(lines)


def plan(text, root=Path(".")):
    """Circuit lines, tran arguments and the vectors written by wrdata."""
    lines = joined(expanded(text, root))
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    tran = [line.split()[1:] for line in control if line.split()[0].lower() == "tran"]
    if len(tran) != 1 or len(tran[0]) != 4 or number(tran[0][2]) != 0:
        raise MeasureError("the deck needs one 'tran step stop 0 maximum' in its control block")
    wrdata = [line.split()[2:] for line in control if line.split()[0].lower() == "wrdata"]
    if len(wrdata) != 1:
        raise MeasureError("the deck needs one wrdata line naming its vectors")
    step, stop, _, maximum = (number(word) for word in tran[0])
    return Plan(circuit, step, stop, maximum, wrdata[0])


def deck_text(plan_, header, netlist, start, stop, maximum, conditions):
    body = shift_sources(plan_.circuit, start, plan_.stop) if start > 0 else list(plan_.circuit)
    return "\n".join([
        f"* segment from {start * 1e9:.4f} ns",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *body,
        *conditions,
        ".control",
        "set filetype=binary",
        "save all",
        f"tran {plan_.step:.6g} {stop - start:.12g} 0 {maximum:.6g}",
        "write segment.raw",
        "rusage totiter traniter tranpoints accept rejected time",
        ".endc",
        ".end",
    ]) + "\n"


def run_segment(folder, index, text):
    """Run one segment; returns its raw data and whether it stopped early."""
    deck = folder / f"segment{index}.sp"
    deck.write_text(text)
    raw_path = folder / "segment.raw"
    raw_path.unlink(missing_ok=True)
    with open(folder / f"segment{index}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text_log = (folder / f"segment{index}.log").read_text(errors="replace")
    if not raw_path.is_file():
        raise MeasureError(f"segment {index} wrote no raw file (ngspice exit {done.returncode}); see segment{index}.log")
    raw = read_raw(raw_path)
    raw_path.unlink()
    return raw, bool(STOPPED.search(text_log))


def run(deck, table, folder, header, netlist, segment=SEGMENT):
    """Run the deck's transient in segments; returns the restart times and the segment count."""
    plan_ = plan(Path(deck).read_text())
    driven = driven_nodes(plan_.circuit)
    folder = Path(folder)
    pieces, restarts = [], []
    start, conditions, fine_until, index = 0.0, [], 0.0, 0
    while True:
        fine = start < fine_until
        stop = min(fine_until if fine else start + segment, plan_.stop)
        maximum = FINE_STEP if fine else plan_.maximum
        text = deck_text(plan_, header, netlist, start, stop, maximum, conditions)
        raw, stopped = run_segment(folder, index, text)
        index += 1
        times = raw.data[:, 0] + start
        reached = float(times[-1])
        keep = slice(None) if not pieces else slice(1, None)
        pieces.append(np.column_stack([times[keep]] + [raw.column(vector)[keep] for vector in plan_.vectors]))
        if reached >= stop - END_TOLERANCE and not stopped:
            if stop >= plan_.stop - END_TOLERANCE:
                break
            start, conditions, fine_until = reached, initial_conditions(raw, driven=driven), 0.0
            continue
        if not stopped:
            raise MeasureError(f"segment {index - 1} ended at {reached * 1e9:.3f} ns without a stop message")
        if fine:
            raise MeasureError(f"the restart at the finer step stopped again at {reached * 1e9:.3f} ns")
        if len(restarts) == MOST_RESTARTS:
            raise MeasureError(f"stopped at {reached * 1e9:.3f} ns after {MOST_RESTARTS} restarts")
        if reached <= start:
            raise MeasureError(f"segment from {start * 1e9:.3f} ns stopped without an accepted point")
        row = max(int(np.searchsorted(times, reached - BACKOFF, side="right")) - 1, 0)
        restarts.append(reached)
        pieces[-1] = pieces[-1][pieces[-1][:, 0] <= times[row]]
        start = float(times[row])
        conditions, fine_until = initial_conditions(raw, row, driven), start + FINE_SPAN
    data = np.concatenate(pieces)
    header_line = " ".join(["time"] + plan_.vectors)
    np.savetxt(table, data, fmt="%.9e", header=header_line, comments="")
    return restarts, index


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m measure.transient DECK TABLE [SEGMENT]", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"measure.transient: {missing} is not set", file=sys.stderr)
        return 2
    try:
        segment = number(argv[3]) if len(argv) == 4 else SEGMENT
        restarts, segments = run(argv[1], folder / argv[2], folder, header, netlist, segment)
    except (MeasureError, OSError) as error:
        print(f"measure.transient: {error}", file=sys.stderr)
        return 1
    for moment in restarts:
        print(f"# stopped at {moment * 1e9:.3f} ns, restarted {BACKOFF * 1e9:.0f} ns earlier with "
              f"{FINE_STEP * 1e12:.0f} ps steps for {FINE_SPAN * 1e9:.0f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"restarts = {len(restarts)}")
    print(f"segments = {segments}")
    print(f"cpu_minutes = {usage.ru_utime / 60:.2f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
