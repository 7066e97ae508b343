# =============================================================================
# measure/margins.py  Saturation margins of the mirror devices
# =============================================================================
"""Headroom of the analog path in operating points at full scale.

Every mirror device of stage A and ring A must sit at least 50 mV above its
saturation voltage (PSP's vdss), the pair's drains at least 0.1 V above their
sources, and the lowest source at least 0.2 V above vss. The pair's own
margin is listed with the mirrors. The two hardest cases are taken at the
corner of the run: vcm 0.83 V at +FS and vcm 0.77 V at -FS. Diodes are left
out, because their drain is their gate, and of the ring's NMOS copy only the
row at its drain is held, because the rows below it work in triode.

Run as `python3 -m measure.margins` in a signoff command bench; it writes
margins.txt in $SIGNOFF_DIR and prints margin_mv, pair_vds_mv and source_mv,
each the least over both cases.
"""

import re
from pathlib import Path

from . import MeasureError
from .budget import analog_path, devices, open_ring, preamble, printed, run_main, signoff_inputs, simulate

CASES = ((0.83, 0.2), (0.77, -0.2))
MIRRORS = r"\.(xpair_[pn]|xtail_[pn]|xsink_[pn]|xref_copy\d+|xref_cas|xdrive|xmirror_(?:in|out)_[pn]\d+|xbias_n1)$"
NODES = ("v(xdut.xcore.xv2ia.source_p)", "v(xdut.xcore.xv2ia.source_n)",
         "v(xdut.xcore.xv2ia.drain_p)", "v(xdut.xcore.xv2ia.drain_n)")


def deck(header, cells, path, vcm, vid, probed):
    lines = preamble("saturation margins", header, cells, path, vid) + [
        f".param vcm={vcm}", ".control", "op", f"print {' '.join(NODES)}",
    ]
    for device in probed:
        lines.append(f"print {device.probe}[vds] {device.probe}[vdss]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, probed):
    """Node voltages and (vds, vdss) of each device from an ngspice log."""
    nodes = printed(output, NODES)
    values = {}
    for match in re.finditer(r"@n\.(\S+)\.nsg13_lv_\w+\[(vds|vdss)\] = (\S+)", output):
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    margins = {}
    for device in probed:
        value = values.get(device.path, {})
        if set(value) != {"vds", "vdss"}:
            raise MeasureError(f"operating point printed no vds and vdss for {device.path}")
        margins[device.path] = abs(value["vds"]) - abs(value["vdss"])
    return nodes, margins


def margins(folder, header, cells_text):
    folder = Path(folder).resolve()
    cells = folder / "margins_cells.spice"
    cells.write_text(open_ring(cells_text))
    path = analog_path(folder)
    probed = [device for device in devices(cells_text, "v2i", "xdut.xcore.xv2ia") + devices(cells_text, "ring", "xdut.xcore.xringa")
              if re.search(MIRRORS, device.path)]
    if not probed:
        raise MeasureError("no mirror devices found")
    lines, least, pair, source = [], None, None, None
    for vcm, vid in CASES:
        output = simulate(folder, f"margins_{vcm:.2f}_{vid:+.1f}.sp", deck(header, cells, path, vcm, vid, probed))
        nodes, found = parse(output, probed)
        high = "p" if vid > 0 else "n"
        low = "n" if vid > 0 else "p"
        drain_gap = nodes[f"v(xdut.xcore.xv2ia.drain_{high})"] - nodes[f"v(xdut.xcore.xv2ia.source_{high})"]
        lowest = nodes[f"v(xdut.xcore.xv2ia.source_{low})"]
        lines.append(f"vcm {vcm:.2f} V, vid {vid * 1e3:+.0f} mV: pair drain above source {drain_gap * 1e3:.0f} mV, "
                     f"lowest source {lowest * 1e3:.0f} mV")
        for device, margin in sorted(found.items(), key=lambda item: item[1]):
            lines.append(f"  {device:40s} {margin * 1e3:7.1f} mV")
        smallest = min(found.values())
        least = smallest if least is None else min(least, smallest)
        pair = drain_gap if pair is None else min(pair, drain_gap)
        source = lowest if source is None else min(source, lowest)
    (folder / "margins.txt").write_text("\n".join(lines) + "\n")
    return least, pair, source, lines


def main():
    folder, header, cells_text = signoff_inputs()
    least, pair, source, lines = margins(folder, header, cells_text)
    for line in lines:
        print(f"# {line}")
    print(f"margin_mv = {least * 1e3:.1f}")
    print(f"pair_vds_mv = {pair * 1e3:.1f}")
    print(f"source_mv = {source * 1e3:.1f}")


if __name__ == "__main__":
    run_main("margins", main)
