# =============================================================================
# measure/budget.py  Offset budget from the kit's mismatch coefficients
# =============================================================================
"""Offset budget of the analog path at one corner.

Each MOS device of stage A and ring A is given a threshold step and a mobility
step in turn (delvto and factuo), and an operating point gives the change of
the two rings' tuning currents. The change per step times the device's
Pelgrom sigma is its share of the untrimmed offset. Stage B and ring B are
mirror images, so every share is counted twice in the sum of variances. The
ring's starving devices carry no current in an operating point, so their share
follows from the ring's own currents: a stage's falling or rising current sets
half of that stage's delay.

Run as `python3 -m measure.budget` in a signoff command bench; it writes
budget.rst in $SIGNOFF_DIR and prints budget_sigma_pct and budget_mean_pct.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError

# -----------------------------------------------------------------------------
# Kit mismatch coefficients (sg13g2_moslv_mismatch.lib)
# -----------------------------------------------------------------------------

# threshold in mV um, current factor in % um
A_VT = {"nmos": 3.9, "pmos": 2.2}
A_BETA = {"nmos": 0.5, "pmos": 0.33}

STEP_VT = 1e-3
STEP_BETA = 0.01
FULL_SCALE = 0.2
STAGES = 15

TUNE = ("v(xdut.xcore.itune_a)", "v(xdut.xcore.tune_a)", "v(xdut.xcore.itune_b)", "v(xdut.xcore.tune_b)")
SENSE_OHMS = 10e3


class Matched:
    """Pelgrom sigmas of a device of `kind` and gate `area` (um2)."""

    @property
    def sigma_vt(self):
        """Threshold sigma in V."""
        return A_VT[self.kind] * 1e-3 / math.sqrt(self.area)

    @property
    def sigma_beta(self):
        """Current-factor sigma as a fraction."""
        return A_BETA[self.kind] * 1e-2 / math.sqrt(self.area)


@dataclass
class Device(Matched):
    path: str
    kind: str
    width: float
    length: float
    units: int = 1

    @property
    def area(self):
        return self.width * self.length * self.units * 1e12

    @property
    def probe(self):
        return f"@n.{self.path}.nsg13_lv_{self.kind}"


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

SIZE = re.compile(r"\bw=([\d.]+)u\s+l=([\d.]+)u")
UNITS = re.compile(r"\bm=(\d+)\b")


def devices(netlist, subckt, prefix):
    """MOS devices of one subcircuit as (instance path, kind, w, l)."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        kind = next((k for k in ("nmos", "pmos") if f"sg13_lv_{k}" in words), None)
        size = SIZE.search(line)
        if kind is None or size is None:
            continue
        units = UNITS.search(line)
        found.append(Device(f"{prefix}.{words[0]}".lower(), kind, float(size[1]) * 1e-6, float(size[2]) * 1e-6,
                            int(units[1]) if units else 1))
    if not found:
        raise MeasureError(f"no MOS devices in subcircuit {subckt}")
    return found


def open_ring(netlist):
    """The ring with its loop cut at stage 0, so that its DC point is unique."""
    cut, count = re.subn(r"^(x(?:invert)_[pn]0\s+tap0\s+)tap14\b", r"\1vss", netlist, flags=re.M)
    if count != 2:
        raise MeasureError(f"expected two stage-0 devices driven by tap14, found {count}")
    return cut


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

def analog_path(folder):
    """The benches' analog path with its includes made absolute."""
    root = Path.cwd()
    text = (root / "benches/analog_path.inc").read_text()
    text, count = re.subn(r"^\.include\s+(spice/\S+)", lambda match: f".include {root / match[1]}", text, flags=re.M)
    if count == 0:
        raise MeasureError("benches/analog_path.inc includes no block")
    path = Path(folder) / "analog_path.inc"
    path.write_text(text)
    return path


def preamble(title, header, cells, path, vid):
    """Models, cells and the analog path at a differential input vid."""
    return [
        title, f".include {header}", f".include {cells}", f".include {Path.cwd() / 'spice/core.spice'}",
        f".include {path}",
        "vdd vdd 0 {vdd}", "vref vref 0 {vref}", "ven en 0 {vdd}",
        f"vp sp 0 {{vcm+{vid / 2}}}", f"vn sn 0 {{vcm-{vid / 2}}}",
        "xrp sp vinp 0 rppd w=1u l=190u", "xrn sn vinn 0 rppd w=1u l=190u",
        "xdut vdd 0 en en vref vinp vinn rail rail rail analog_path",
        ".nodeset v(xdut.xbias.pgate)={vdd-0.5} v(xdut.xbias.ncas)=0.6 v(xdut.xbias.ngate)=0.2 v(rail)=0.85",
    ]


def signoff_inputs():
    """Run folder, model header and cell netlist of a signoff command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    return folder, header, Path(netlist).read_text()


def run_main(name, main):
    """Run a command bench's main, failing with its message on a MeasureError."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def deck(header, cells, path, vid, steps):
    """A control script with one operating point per step."""
    lines = preamble("offset budget", header, cells, path, vid) + [".control"]
    tune = " ".join(TUNE)
    for index, (device, parameter, value) in enumerate(steps):
        if device is not None:
            lines.append(f"alter {device.probe}[{parameter}]={value}")
        lines += ["op", f"echo step {index}", f"print {tune}"]
        if device is not None:
            lines.append(f"alter {device.probe}[{parameter}]={0 if parameter == 'delvto' else 1}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(output, count):
    """Tuning currents of rings A and B at each step of an ngspice log."""
    values = {}
    step = None
    for line in output.splitlines():
        match = re.match(r"step (\d+)$", line.strip())
        if match:
            step = int(match[1])
            values[step] = {}
            continue
        match = re.match(r"(v\([\w.]+\)) = (\S+)", line.strip())
        if match and step is not None:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"operating point {step} printed {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"operating point {step} printed {line.strip()!r}")
            values[step][match[1]] = value
    result = []
    for index in range(count):
        step = values.get(index, {})
        if not all(name in step for name in TUNE):
            raise MeasureError(f"operating point {index} gave no tuning currents")
        result.append(((step[TUNE[0]] - step[TUNE[1]]) / SENSE_OHMS,
                       (step[TUNE[2]] - step[TUNE[3]]) / SENSE_OHMS))
    return result


def printed(output, names):
    """Values that an ngspice log prints as `name = value`, each required."""
    found = {}
    for name in names:
        match = re.search(re.escape(name) + r" = (\S+)", output)
        if not match:
            raise MeasureError(f"operating point printed no {name}")
        found[name] = float(match[1])
    return found


def simulate(folder, name, text):
    """Run one deck with ngspice in the run folder; returns its output."""
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}: {run.stderr.strip()[-400:]}")
    return run.stdout


def operating_points(folder, header, cells, vid, steps):
    name = f"budget_{len(steps)}_{vid:+.3f}.sp"
    return currents(simulate(folder, name, deck(header, cells, analog_path(folder), vid, steps)), len(steps))


def device_values(folder, header, cells, devices_list):
    """Current and gm/Id of each device at mid-scale."""
    lines = preamble("device values", header, cells, analog_path(folder), 0.0) + [".control", "op"]
    for device in devices_list:
        lines.append(f"print {device.probe}[ids] {device.probe}[gm] {device.probe}[cgg]")
    lines += [".endc", ".end"]
    output = simulate(folder, "budget_devices.sp", "\n".join(lines) + "\n")
    values = {}
    for match in re.finditer(r"@n\.(\S+)\.nsg13_lv_\w+\[(\w+)\] = (\S+)", output):
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    for device in devices_list:
        if set(values.get(device.path, {})) != {"ids", "gm", "cgg"}:
            raise MeasureError(f"no operating point for {device.path}")
    return values


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

GROUPS = [
    ("pair", r"xpair_"), ("tails", r"xtail_[pn]$"), ("tail driver", r"xref_|xdrive|xtail_diode"),
    ("shift sinks", r"xsink_"), ("level shifts", r"xshift_"), ("mirror inputs", r"xmirror_in_"),
    ("mirror outputs", r"xmirror_out_"), ("switches and enable", r"xswitch_|xoff_|xenable_|xbuffer_"),
    ("ring diode", r"xring\w\.xdiode$"), ("ring NMOS copy", r"xbias_n$"), ("ring PMOS diode", r"xbias_p$"),
    ("bias outputs", r"xbias\.xmo"),
]


def group(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def offset_pct(current_a, current_b, span):
    """Differential tuning error as % of span, with frequency in proportion to current."""
    return 100.0 * ((current_a - current_b) / ((current_a + current_b) / 2)) / span


def combine(shares):
    """Root sum of squares."""
    return math.sqrt(sum(share * share for share in shares))


RING_WEIGHTS = {"xdiode": 1.0, "xbias_n": 0.5, "xbias_p": 0.5}
COMPOSITE = re.compile(r"\.(xdiode|xbias_n|xbias_p)\d+$")


@dataclass
class Composite(Matched):
    """Rows in series of parallel units, matched as one device of their whole area."""
    path: str
    kind: str
    units: list

    @property
    def area(self):
        return sum(unit.area for unit in self.units)


def composites(ring_devices):
    """The ring's diode, NMOS copy and PMOS diode, each gathered from its rows."""
    found = {}
    for device in ring_devices:
        match = COMPOSITE.search(device.path)
        if match:
            path = device.path[:match.start()] + "." + match[1]
            found.setdefault(path, Composite(path, device.kind, [])).units.append(device)
    return list(found.values())


def ring_shares(gm_id, ring_devices, span):
    """Shares of the ring's own mirror devices, from their gm/Id.

    The diode sets every starving current, the NMOS copy and the PMOS diode set
    the rising currents, which make half of each stage's delay. Each starving
    device sets half of one stage's delay, one of fifteen.
    """
    by_name = {device.path.rsplit(".", 1)[1]: device for device in ring_devices}
    missing = [name for name in RING_WEIGHTS if name not in by_name]
    if missing:
        raise MeasureError(f"ring has no {', '.join(missing)}")
    shares = {}
    for name, weight in RING_WEIGHTS.items():
        device = by_name[name]
        shares[device.path] = 100.0 * weight * math.hypot(gm_id[name] * device.sigma_vt, device.sigma_beta) / span
    for label, prefix, reference in (("ring starving NMOS", "xstarve_n", "xdiode"),
                                     ("ring starving PMOS", "xstarve_p", "xbias_p")):
        units = [device for name, device in by_name.items() if re.match(prefix + r"\d+$", name)]
        if len(units) != STAGES:
            raise MeasureError(f"ring has {len(units)} {label} devices, not {STAGES}")
        unit = units[0]
        frequency_sigma = 0.5 * math.hypot(gm_id[reference] * unit.sigma_vt, unit.sigma_beta) / math.sqrt(STAGES)
        shares[label] = (100.0 * frequency_sigma / span, sum(device.area for device in units))
    return shares


RING_NODES = ("v(xdut.xcore.tune_a)", "v(xdut.xcore.xringa.bias_p)", "v(rail)")
RING_STEP = 0.01


def ring_gm_id(folder, header, cells):
    """gm/Id of ring A's NMOS and PMOS composites from a small input step.

    The NMOS copy carries the diode's current, so both composites see the same
    relative change of current; the diode's gate is the tuning node and the
    PMOS diode's gate is bias_p, below the rail.
    """
    path = analog_path(folder)
    points = []
    for vid in (0.0, RING_STEP):
        lines = preamble("ring gm/Id", header, cells, path, vid) + [
            ".control", "op", f"print {' '.join(TUNE + RING_NODES)}", ".endc", ".end"]
        output = simulate(folder, f"budget_ring_{vid:+.3f}.sp", "\n".join(lines) + "\n")
        points.append(printed(output, TUNE + RING_NODES))
    before, after = points
    current = [(point[TUNE[0]] - point[TUNE[1]]) / SENSE_OHMS for point in points]
    relative = (current[1] - current[0]) / ((current[1] + current[0]) / 2)
    moved_n = after[RING_NODES[0]] - before[RING_NODES[0]]
    moved_p = (after[RING_NODES[2]] - after[RING_NODES[1]]) - (before[RING_NODES[2]] - before[RING_NODES[1]])
    if relative <= 0 or moved_n <= 0 or moved_p <= 0:
        raise MeasureError("a rising input step did not raise ring A's current and both gate drives")
    gm_id = {"xdiode": relative / moved_n, "xbias_p": relative / moved_p}
    gm_id["xbias_n"] = gm_id["xdiode"]
    return gm_id, current[0]


def budget(folder, header, cells_text):
    folder = Path(folder).resolve()
    cells = folder / "budget_cells.spice"
    cells.write_text(open_ring(cells_text))

    stage = devices(cells_text, "v2i", "xdut.xcore.xv2ia")
    ring_units = devices(cells_text, "ring", "xdut.xcore.xringa")
    ring_dc = composites(ring_units)
    ring = [device for device in ring_units if not COMPOSITE.search(device.path)] + ring_dc
    bias = [device for device in devices(cells_text, "bias", "xdut.xbias") if re.search(r"xmo[23]$", device.path)]
    probed = stage + ring_dc + bias
    values = device_values(folder, header, cells, stage + bias + [unit for part in ring_dc for unit in part.units])
    gm_id, current = ring_gm_id(folder, header, cells)
    for part in ring_dc:
        name = part.path.rsplit(".", 1)[1]
        values[part.path] = {"ids": current, "gm": gm_id[name] * current,
                             "cgg": sum(values[unit.path]["cgg"] for unit in part.units)}

    full = operating_points(folder, header, cells, FULL_SCALE, [(None, None, None)])[0]
    span = 4 * (full[0] - full[1]) / (full[0] + full[1])
    if not 0.05 < span < 4:
        raise MeasureError(f"span of {span:.3f} of the tuning current is not a working converter")

    # the ring's own devices carry no tuning current, so only the rest is stepped
    ring_share = ring_shares(gm_id, ring, span)
    stepped = [device for device in probed if device.path not in ring_share]
    steps = [(None, None, None)]
    for device in stepped:
        steps += [(device, "delvto", STEP_VT), (device, "factuo", 1 + STEP_BETA)]
    points = operating_points(folder, header, cells, 0.0, steps)
    base = offset_pct(*points[0], span)

    rows = []
    for device in probed:
        if device.path in ring_share:
            share = ring_share[device.path]
        else:
            index = stepped.index(device)
            moved_vt = offset_pct(*points[1 + 2 * index], span) - base
            moved_beta = offset_pct(*points[2 + 2 * index], span) - base
            share = math.hypot(moved_vt / STEP_VT * device.sigma_vt, moved_beta / STEP_BETA * device.sigma_beta)
        point = values[device.path]
        rows.append((group(device.path), device, share, abs(point["gm"] / point["ids"]) if point["ids"] else 0.0,
                     abs(point["cgg"])))

    groups = {}
    for name, device, share, gm_id, gate in rows:
        entry = groups.setdefault(name, {"shares": [], "area": 0.0, "gate": 0.0, "gm_id": []})
        entry["shares"].append(share)
        entry["area"] += device.area
        entry["gate"] += gate
        entry["gm_id"].append(gm_id)
    # stage B and ring B are mirror images of stage A and ring A
    table = []
    for name, entry in groups.items():
        sigma = math.sqrt(2) * combine(entry["shares"])
        table.append((name, sigma, entry["area"], entry["gate"], sum(entry["gm_id"]) / len(entry["gm_id"])))
    for name in ("ring starving NMOS", "ring starving PMOS"):
        sigma, area = ring_share[name]
        table.append((name, math.sqrt(2) * sigma, area, 0.0, float("nan")))
    table.sort(key=lambda row: -row[1])
    total = combine(row[1] for row in table)
    return table, total, base, span


def write_table(table, total, base, span, path):
    """The budget as a reStructuredText list-table; returns its lines."""
    lines = [
        ".. Generated by measure/budget.py (make budget); do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 18 18 18 18",
        "",
        "   * - Device group",
        "     - Sigma (% of span)",
        "     - Gate area (um2)",
        "     - Gate cap (fF)",
        "     - gm/Id (1/V)",
    ]
    for name, sigma, area, gate, gm_id in table:
        lines += [
            f"   * - {name}",
            f"     - {sigma:.3f}",
            f"     - {area:.0f}",
            f"     - {gate * 1e15:.0f}" if gate else "     - ",
            f"     - {gm_id:.1f}" if not math.isnan(gm_id) else "     - ",
        ]
    lines += [
        "   * - total",
        f"     - {total:.3f}",
        "     - ", "     - ", "     - ",
        "",
        f"Systematic offset {base:.3f}% of span; the tuning currents span {span:.4f} of I0 from -FS to +FS.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


def main():
    folder, header, cells_text = signoff_inputs()
    table, total, base, span = budget(folder, header, cells_text)
    for line in write_table(table, total, base, span, folder / "budget.rst"):
        print(line)
    print(f"budget_sigma_pct = {total:.4f}")
    print(f"budget_mean_pct = {base:.4f}")


if __name__ == "__main__":
    run_main("budget", main)
