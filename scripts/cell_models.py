#!/usr/bin/env python3
# Kit cell models at every corner

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM")

# Corners of the specification's range: process, supply, temperature
CORNERS = (
    ("tt", 1.8, 27),
    ("ss", 1.7, -20),
    ("ss", 1.7, 85),
    ("ff", 1.9, 85),
)

# The simulation end that ngspice prints after a finished transient
FINISHED = "Simulation executed from .control section"


class CheckError(Exception):
    pass


# Read the cells that a gate netlist instantiates
def netlist_cells(text):
    cells = sorted(set(re.findall(r"\b" + PREFIX + r"(\w+)\s", text)))
    if not cells:
        raise CheckError(f"no {PREFIX} cell found in the netlist")
    return cells


# Read the kit subcircuit pin orders
def kit_pins(text):
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].startswith(PREFIX):
            pins[words[1][len(PREFIX):]] = words[2:]
    if not pins:
        raise CheckError("no kit cell found in the cell library")
    return pins


# Write a deck that toggles every input of one cell
def deck(cell, pins, corner, models, cells_path):
    process, supply, temperature = corner
    lines = [
        f"* {cell} at {process}, {supply} V, {temperature} C",
        f".lib {models} {process}",
        f".include {cells_path}",
        f".temp {temperature}",
        f"Vsupply supply 0 {supply}",
    ]
    nodes = []
    for index, pin in enumerate(pins, start=1):
        if pin in POWER_PINS:
            nodes.append("supply")
        elif pin in GROUND_PINS:
            nodes.append("0")
        elif pin in OUTPUT_PINS:
            nodes.append(pin.lower())
        else:
            nodes.append(pin.lower())
            lines.append(f"V{pin.lower()} {pin.lower()} 0 pulse(0 {supply} {10 * index}n 1n 1n "
                         f"{10 * index}n {20 * index}n)")
    lines += [
        f"Xcell {' '.join(nodes)} {PREFIX}{cell}",
        ".control",
        "set num_threads=1",
        "tran 0.1n 100n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Read the fatal model checks from one ngspice log
def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    fatal = [line.strip() for line in text.splitlines() if line.startswith("Fatal:")]
    bins = re.findall(r"model (\S+) of device instance", text)
    if not fatal and FINISHED not in text:
        raise CheckError(f"{path} holds neither a fatal model check nor a finished run")
    return fatal, sorted(set(bins))


# Run one cell at one corner in a folder of its own
def run_one(cell, pins, corner, models, cells_path, out):
    process, supply, temperature = corner
    folder = out / f"{process}_{supply}V_{temperature}C"
    folder.mkdir(parents=True, exist_ok=True)
    # Keep the compatibility mode of the project's runs, and leave the model checks on.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / f"{cell}.sp").write_text(deck(cell, pins, corner, models, cells_path))
    log = folder / f"{cell}.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", f"{cell}.sp"], cwd=folder, stdout=handle,
                       stderr=subprocess.STDOUT, timeout=300)
    return read_log(log)


def main():
    parser = argparse.ArgumentParser(description="run every kit cell of a gate netlist in plain ngspice "
                                     "at tt, ss and ff and list the cells whose model checks fail")
    parser.add_argument("netlist", nargs="?", help="gate netlist whose cells are checked")
    parser.add_argument("--cell", action="append", default=[], help="another cell to check, e.g. and2_1")
    parser.add_argument("--out", default="build/cell_models", help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time, at most 2")
    arguments = parser.parse_args()

    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        cells = list(arguments.cell)
        if arguments.netlist:
            cells += netlist_cells(Path(arguments.netlist).read_text())
        if not cells:
            raise CheckError("give a netlist or at least one --cell")
        cells_path = Path(root) / KIT_CELLS
        models = Path(root) / KIT_MODELS
        if not models.is_file():
            raise CheckError(f"no kit model library at {models}")
        try:
            pins = kit_pins(cells_path.read_text())
        except OSError as error:
            raise CheckError(f"cannot read {cells_path}: {error.strerror}") from None
        unknown = [cell for cell in cells if cell not in pins]
        if unknown:
            raise CheckError(f"not in the cell library: {', '.join(unknown)}")
    except (CheckError, OSError) as error:
        print(f"cell_models: {error}", file=sys.stderr, flush=True)
        return 2

    cells = sorted(set(cells))
    out = Path(arguments.out).resolve()
    jobs = max(1, min(arguments.jobs, 2))
    print(f"cell_models: {len(cells)} cells at {len(CORNERS)} corners, {jobs} runs at a time, in {out}",
          flush=True)

    failed = 0
    for corner in CORNERS:
        process, supply, temperature = corner
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {cell: pool.submit(run_one, cell, pins[cell], corner, models, cells_path, out)
                       for cell in cells}
        for cell in cells:
            try:
                fatal, bins = futures[cell].result()
            except (CheckError, OSError, subprocess.TimeoutExpired) as error:
                print(f"  {process} {supply} V {temperature} C {cell}: did not run, {error}", flush=True)
                failed += 1
                continue
            if fatal:
                failed += 1
                print(f"  {process} {supply} V {temperature} C {cell}: FATAL in {', '.join(bins)}: "
                      f"{' '.join(fatal)}", flush=True)
        print(f"cell_models: {process} {supply} V {temperature} C done", flush=True)

    if failed:
        print(f"cell_models: {failed} runs failed the model checks or did not run", flush=True)
        return 1
    print("cell_models: every cell ran with valid models at every corner", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
