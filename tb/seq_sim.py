#!/usr/bin/env python3
# Sequencer benches in Icarus

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
DEFAULT_PARAMS = "model/turia_tt.params"


class SimError(Exception):
    pass


# Read one integer figure printed exactly once
def read_figure(text, name):
    values = []
    for line in text.splitlines():
        words = line.split("=", 1)
        if words[0].strip() != name:
            continue
        if len(words) != 2 or not re.fullmatch(r"\s*\d+\s*", words[1]):
            raise SimError(f"garbled {name} line: {line.strip()}")
        values.append(int(words[1]))
    if not values:
        raise SimError(f"the simulation printed no {name}")
    if len(values) > 1:
        raise SimError(f"the simulation printed {name} {len(values)} times")
    return values[0]


# Find the kit's cell models
def kit_files():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise SimError(f"kit cell model not found: {path}")
    return files


# Pick and make the run folder
def run_folder(option, name):
    if option:
        folder = Path(option)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / name
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Run one tool into its log, and stop on a failure
def run_logged(command, log, cwd, environment=None, echo=False):
    result = subprocess.run([str(word) for word in command], cwd=cwd, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if echo:
        sys.stdout.write(result.stdout)
        sys.stdout.flush()
    if result.returncode != 0:
        if not echo:
            sys.stdout.write("".join(result.stdout.splitlines(keepends=True)[-30:]))
        raise SimError(f"{Path(command[0]).name} failed with exit code {result.returncode}, see {log}")
    return result.stdout


# Compile with the kit's functional cell models, then simulate
def simulate(folder, name, top, sources, defines=(), parameters=()):
    print(f"seq_sim: compiling {name}", flush=True)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", image]
    command += [f"-D{define}" for define in defines]
    command += [f"-P{top}.{parameter}" for parameter in parameters]
    command += list(sources) + kit_files()
    image.unlink(missing_ok=True)
    run_logged(command, folder / f"{name}.compile.log", folder)
    print(f"seq_sim: simulating {name}", flush=True)
    return run_logged(["vvp", "-n", image], folder / f"{name}.sim.log", folder, echo=True)


# Run the testbench around the model
def bench(arguments):
    folder = run_folder(arguments.out, "seq_bench")
    params = Path(arguments.params)
    if not params.is_absolute():
        params = ROOT / params
    if not params.is_file():
        raise SimError(f"model parameter file not found: {params}")
    sources = [ROOT / "tb/turia_seq_tb.sv", ROOT / "model/turia_model.sv", ROOT / "rtl/turia_seq.sv"]
    seed = arguments.seed
    if seed is None:
        text = os.environ.get("SIGNOFF_SEED") or "1"
        if not text.isdigit():
            raise SimError(f"SIGNOFF_SEED is not a whole number: {text}")
        seed = int(text)
    print(f"seq_sim: model parameters {params}, seed {seed}", flush=True)
    text = simulate(folder, "seq_bench", "turia_seq_tb", sources, [f'TURIA_PARAMS="{params}"'],
                    [f"SEED={seed}"])
    read_figure(text, "failures")


# Synthesise the RTL in the run folder, so that a patched copy is tested as patched
def synthesise(folder):
    netlist = folder / "turia_seq.v"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, SEQ_NETLIST=str(netlist), TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    print("seq_sim: synthesising rtl/turia_seq.sv", flush=True)
    log = folder / "yosys.log"
    run_logged(["yosys", "-q", "-l", log, "-c", "rtl/synth.tcl"], folder / "yosys.out", ROOT,
               environment)
    if not netlist.is_file():
        raise SimError(f"synthesis wrote no netlist, see {log}")
    return netlist


# Run the reset test on the RTL and on its gate netlist
def reset(arguments):
    folder = run_folder(arguments.out, "seq_reset")
    testbench = ROOT / "tb/turia_seq_reset_tb.sv"
    netlist = synthesise(folder)
    for name, design in (("rtl", ROOT / "rtl/turia_seq.sv"), ("gates", netlist)):
        text = simulate(folder, f"seq_reset_{name}", "turia_seq_reset_tb", [testbench, design])
        read_figure(text, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer testbench or reset test in Icarus.")
    parser.add_argument("test", choices=["bench", "reset"], help="the testbench or the reset test")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/seq_bench or build/seq_reset)")
    parser.add_argument("--params", default=DEFAULT_PARAMS, help=f"model parameter file (default {DEFAULT_PARAMS})")
    parser.add_argument("--seed", type=int, help="model seed (default $SIGNOFF_SEED, else 1)")
    arguments = parser.parse_args()
    try:
        if arguments.test == "bench":
            bench(arguments)
        else:
            reset(arguments)
    except SimError as error:
        print(f"seq_sim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
