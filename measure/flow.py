# =============================================================================
# measure/flow.py  Slack, violations, power and netlist of the routed decimator
# =============================================================================
"""Figures read from the OpenROAD reports, and the gate netlist as SPICE."""

import json
import re

from . import MeasureError

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def worst_slack(text, check):
    """Worst slack in ns of 'max' (setup) or 'min' (hold) paths from report_worst_slack."""
    if check not in ("max", "min"):
        raise MeasureError(f"unknown check '{check}'")
    found = re.findall(rf"^worst slack {check} {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one 'worst slack {check}' line, found {len(found)}")
    return float(found[0])


def worst_of(slacks):
    """Least slack over corners, given as a mapping of corner to slack."""
    if not slacks:
        raise MeasureError("no corner to take the worst of")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def route_violations(log, drc_report):
    """Detailed router's violations, from its log and its DRC report, which must agree."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasureError("the router's log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if int(counts[-1]) != listed:
        raise MeasureError(f"router log gives {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise MeasureError("expected one net and one pin count from check_antennas")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise MeasureError("antenna net and pin counts disagree")
    return int(nets[0])


def activity_annotation(text):
    """Pins whose activity a VCD gave, from report_activity_annotation; none may lack one."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise MeasureError("expected one vcd and one unannotated count")
    if int(annotated[0]) == 0 or int(missing[0]) != 0:
        raise MeasureError(f"{missing[0]} pins lack a simulated activity, {annotated[0]} have one")
    return int(annotated[0])


def total_power_uw(text):
    """Total power in uW from report_power's Total row (columns in W)."""
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[0-9.]+%", text, re.M)
    if len(rows) != 1:
        raise MeasureError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasureError("power report's Total row does not add up")
    return 1e6 * total


# -----------------------------------------------------------------------------
# Gate netlist
# -----------------------------------------------------------------------------

def kit_ports(text):
    """Port order of every .subckt in a SPICE library."""
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise MeasureError("no .subckt in the cell library")
    return ports


def _bit_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def _direction(modules, kind, pin):
    return modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")


def _wrap(words, lead, width=88):
    lines, line = [], lead
    for word in words:
        if len(line) + 1 + len(word) > width and line.strip() not in ("", "+"):
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def subckt(netlist, module, cells, order, supplies=("vdd", "vss")):
    """One module of a Yosys JSON netlist as a SPICE subcircuit of kit cells.

    Bus ports become one port a bit (xa[3] is xa3), in the given order of port
    names, which must name every port once, followed by the supplies. Inner nets are named by Yosys bit number, the
    constants 0 and 1 go to the supplies, and an open output (a clock tree's
    dummy load) gets a node of its own.
    """
    try:
        modules = (json.loads(netlist) if isinstance(netlist, str) else netlist)["modules"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"unreadable netlist: {error}") from error
    if module not in modules:
        raise MeasureError(f"module {module} is not in the netlist")
    body = modules[module]
    power, ground = supplies

    if sorted(order) != sorted(body["ports"]):
        raise MeasureError(f"ports of {module} are {sorted(body['ports'])}, not {sorted(order)}")
    names, ports = {}, []
    for port in order:
        bits = body["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            name = _bit_name(port, index, len(bits))
            if bit in names:
                raise MeasureError(f"port bit {name} is tied to {names[bit]}")
            names[bit] = name
            ports.append(name)
    names.update({"0": ground, "1": power})
    if not ports:
        raise MeasureError(f"module {module} has no ports")

    def net(bit):
        return names.get(bit, f"n{bit}")

    lines = [_wrap(ports + [power, ground], f".subckt {module}")]
    used = set()
    for instance, cell in sorted(body["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise MeasureError(f"cell {kind} of {instance} is not in the kit's SPICE library")
        nodes = []
        for pin in cells[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"] and len(cell["connections"][pin]) == 1:
                nodes.append(net(cell["connections"][pin][0]))
            elif pin not in cell["connections"] and _direction(modules, kind, pin) == "output":
                nodes.append(f"open_{len(used)}_{pin}")
            else:
                raise MeasureError(f"pin {pin} of {instance} ({kind}) is not connected once")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        while label.lower() in used:
            label += "_"
        used.add(label.lower())
        lines.append(_wrap(nodes + [kind], label))
    if len(lines) == 1:
        raise MeasureError(f"module {module} holds no cells")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"
