#!/usr/bin/env python3
# =============================================================================
# run.py  OpenROAD flow of the decimator, its slack, power and netlist
# =============================================================================
"""Run the stock flow on rtl/decimator.sv and print its figures.

usage: python3 flow/run.py [WORK_FOLDER]

The work folder defaults to $SIGNOFF_DIR/flow under signoff, else build/flow.
"""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import flow  # noqa: E402

FLOW_DIR = ROOT / "flow"
RTL = ROOT / "rtl" / "decimator.sv"
OUTPUT_RTL = ROOT / "rtl" / "decimator_out.sv"
GENERATOR = "make netlist (flow/run.py)"

# subcircuit ports, ahead of vdd and vss
PORTS = {
    "decimator":     ["clk", "rst_n", "xa", "xb", "dout", "valid"],
    "decimator_out": ["en", "word", "strobe", "dout", "valid"],
}

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Liberty and a scale on the extracted R and C. The kit's rules give one
# extraction corner, so the slow and fast corners take it 11% high and low.
TIMING = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
TYPICAL = ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.00)

# Power takes every pin's activity from a gate-level simulation of the routed
# netlist at mid-scale (activity_tb.sv).
ACTIVITY = "routed netlist in Icarus, both rings at 1.8 MHz, 64 us from 30 us after reset"


def run(command, log, env=None, cwd=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise MeasureError(f"{command[0]} failed ({status}), see {log}:\n" + "\n".join(tail))


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 2:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        figures = flow_figures(work)
    except (MeasureError, KeyError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
    return 0


def flow_figures(work):
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"
    kit_spice = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                 / "spice" / "sg13g2_stdcell.spice")
    for source in (RTL, OUTPUT_RTL):
        if not source.is_file():
            raise MeasureError(f"{source} is missing")

    # clean start
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # synthesis to routed layout
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish"], work / "flow.log")
    stage = "ihp-sg13g2/decimator/base"
    results = work / "results" / stage
    reports = work / "reports" / stage
    logs = work / "logs" / stage

    # slack at each corner, power at typical
    slack = {"max": {}, "min": {}}
    corners = dict(TIMING, typ=TYPICAL)
    for corner, (liberty, factor) in corners.items():
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
                   FLOW_REPORT=str(work / f"{corner}.rpt"), FLOW_LIBERTY=str(platform / "lib" / liberty),
                   FLOW_SDC=str(FLOW_DIR / "decimator.sdc"), FLOW_RC_FACTOR=str(factor),
                   RCX_RULES=str(platform / "rcx_patterns.rules"))
        if corner == "typ":
            env.update(FLOW_VCD=str(simulate(work, results)))
        run(["openroad", "-no_init", "-threads", "2", "-exit", str(FLOW_DIR / "report.tcl")],
            work / f"{corner}.log", env)
        report = (work / f"{corner}.rpt").read_text()
        if corner in TIMING:
            for check in slack:
                slack[check][corner] = flow.worst_slack(report, check)
    pins = flow.activity_annotation((work / "typ.rpt").read_text())
    power = flow.total_power_uw((work / "typ.rpt").read_text())

    # router and antenna violations
    drc = flow.route_violations((logs / "5_2_route.log").read_text(),
                                (reports / "5_route_drc.rpt").read_text())
    antennas = flow.antenna_violations((work / "typ.log").read_text())

    write_netlist(work, results, platform / "lib" / TYPICAL[0], kit_spice)
    write_power(work, power)

    setup_corner, setup = flow.worst_of(slack["max"])
    hold_corner, hold = flow.worst_of(slack["min"])
    print(f"# setup slack {setup:.4g} ns at {setup_corner}, hold slack {hold:.4g} ns at {hold_corner}")
    print(f"# router violations {drc}, antenna violations {antennas}")
    print(f"# power at typ, activity of {pins} pins from the {ACTIVITY}")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "violations": drc + antennas, "power_uw": power}


def simulate(work, results):
    """Switching activity of the routed netlist as a VCD."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    run(["iverilog", "-g2012", "-s", "activity_tb", "-o", str(work / "activity.vvp"),
         str(FLOW_DIR / "activity_tb.sv"), str(results / "6_final.v"),
         str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")], work / "iverilog.log")
    vcd = work / "activity.vcd"
    vcd.unlink(missing_ok=True)
    run(["vvp", "-n", str(work / "activity.vvp")], work / "vvp.log", cwd=work)
    if not vcd.is_file():
        raise MeasureError("the activity simulation wrote no VCD")
    return vcd


def write_netlist(work, results, liberty, kit_spice):
    """Routed decimator and the output gates as subcircuits of kit cells."""
    script = (f"read_liberty -lib {liberty}; "
              f"read_verilog {results / '6_final.v'}; hierarchy -top decimator; "
              f"write_json {work / 'decimator.json'}; design -reset; "
              f"read_liberty -lib {liberty}; "
              f"read_slang --top decimator_out {OUTPUT_RTL}; hierarchy -top decimator_out; flatten; "
              f"write_json {work / 'decimator_out.json'}")
    run(["yosys", "-q", "-p", script], work / "netlist.log")
    cells = flow.kit_ports(kit_spice.read_text())
    text = [f"* Generated by {GENERATOR} from the routed decimator; do not edit.",
            "*" + "=" * 78,
            "* decimator.spice  Routed decimator and its output gates",
            "*" + "=" * 78, ""]
    for module, order in PORTS.items():
        text.append(flow.subckt((work / f"{module}.json").read_text(), module, cells, order))
    (work / "decimator.spice").write_text("\n".join(text))


def write_power(work, power):
    (work / "decimator_power.toml").write_text(
        f"# Generated by {GENERATOR}; do not edit.\n"
        "# Routed decimator at typ (1.20 V, 25 C Liberty), 10 MHz clock, mid-scale\n"
        f"power_uw = {power:.4g}\n"
        f'activity = "{ACTIVITY}"\n')


if __name__ == "__main__":
    sys.exit(main(sys.argv))
