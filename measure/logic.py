# =============================================================================
# measure/logic.py  Decimator bench and reset test in Icarus
# =============================================================================
"""Runs the decimator's self-checking bench around the VCO model and its reset
test, and prints their figures (failures, unknown_outputs) with the CPU time
and peak memory of the simulations. Every step that cannot run, and every
figure line that is missing or garbled, ends the command with status 1.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import MeasureError

KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
DECIMATOR = "rtl/decimator.sv"
ISOLATION = "rtl/decimator_out.sv"
BENCH = "tb/decimator_tb.sv"
RESET = "tb/decimator_reset_tb.sv"
MODEL = "model/vco_model.sv"


def kit_models(pdk_root):
    """The kit's Verilog cell models under PDK_ROOT."""
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"no kit cell models at {model}")
    return models


def figure(text, name):
    """The one integer that a simulation printed as `name = N`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasureError(f"garbled {name}: '{found[0]}'")
    return int(found[0])


def simulate(top, sources, folder, libraries=()):
    """Compile and run one Icarus simulation and return what it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{top}: no source {source}")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    for library in libraries:
        command += ["-l", str(library)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        log.write_text(built.stdout + built.stderr)
        # the kit's models draw a harmless warning on every edge-sensitive ifnone path
        errors = [line for line in built.stderr.splitlines() if "sorry: ifnone" not in line]
        raise MeasureError(f"{top}: iverilog failed: {' '.join(errors[-3:])}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{top}: vvp exited with {ran.returncode}, see {log}")
    return ran.stdout


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", default=MODEL, help="VCO model source")
    parser.add_argument("--decimator", default=DECIMATOR, help="decimator source or netlist")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/rtl"))
    arguments = parser.parse_args(argv[1:])

    design = [arguments.decimator, ISOLATION]
    status = 0
    try:
        libraries = kit_models(os.environ.get("PDK_ROOT"))
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # reset test
    try:
        text = simulate("decimator_reset_tb", [RESET, *design], arguments.out, libraries)
        print(f"unknown_outputs = {figure(text, 'unknown_outputs')}")
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        status = 1

    # bench around the model
    try:
        text = simulate("decimator_tb", [BENCH, arguments.model, *design], arguments.out, libraries)
        for line in text.splitlines():
            if line.startswith(("check failed", "first valid")) or line.endswith("words checked"):
                print(line)
        print(f"failures = {figure(text, 'failures')}")
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        status = 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
