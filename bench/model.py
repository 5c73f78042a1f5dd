"""Model parameters from block simulations, and the model against the transistors"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, bandwidth_hz, clip_level, closed_loop_pole_hz, column, linear_slope, load,
                     report, settle_time, tone, transimpedance_db, value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 64
SETTINGS = [(coarse, fine) for coarse in range(4) for fine in (0, 15)]
VCM = 0.9
NOISE_FREQUENCY = 1e3
DCOC_FIT_CODES = range(5, 12)
TONE_FREQUENCY = 1e3
WAKE_WINDOWS = {"bias": (2e-6, 12e-6), "tia": (12e-6, 72e-6), "sdc": (72e-6, 102e-6), "clamp": (112e-6, 120e-6)}
SIMULATION_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                              r"could not find include file|no such vector", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


# Simulations

def run_deck(folder, template, substitutions):
    """Write a deck from its template in bench/ and run it in ngspice."""
    with open(os.path.join(ROOT, "bench", template)) as handle:
        text = handle.read()
    substitutions = dict(substitutions, HEADER=environment("SIGNOFF_HEADER"), NETLIST=environment("SIGNOFF_NETLIST"),
                         VDD=environment("SIGNOFF_VDD"))
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{template}: {left.group(0)} was left unfilled")
    deck = os.path.join(folder, template)
    with open(deck, "w") as handle:
        handle.write(text)

    print(f"model: running {template}", file=sys.stderr)
    log_path = deck + ".log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", template], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        found = SIMULATION_ERROR.search(log.read())
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise MeasureError(f"{template} failed ({reason}), see {log_path}")


def run_model_bench(folder, bench, params, plusargs=None, defines=()):
    """Compile one model testbench of model/ in Icarus and run it; return what it printed."""
    binary = os.path.join(folder, f"{bench}.vvp")
    log_path = os.path.join(folder, f"{bench}.log")
    sources = [os.path.join(ROOT, "model", f"{bench}.sv"), os.path.join(ROOT, "model", "turia_model.sv")]
    commands = [["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", bench,
                 f'-DMODEL_PARAMS="{os.path.abspath(params)}"', *defines, "-o", binary, *sources],
                ["vvp", "-n", binary, *(f"+{key}={value}" for key, value in (plusargs or {}).items())]]
    printed = ""
    for command in commands:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        printed += result.stdout + result.stderr
        with open(log_path, "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower() or "FATAL" in result.stdout:
            raise MeasureError(f"{command[0]} failed for {bench}, see {log_path}")
    return printed


# Parameters of the TIA

def string_resistance(folder, coarse, fine):
    table, path = load(folder, f"string_c{coarse}_f{fine}.dat")
    drop = column(table, "v(tia)", path) - column(table, "v(iin)", path)
    return linear_slope(column(table, "i-sweep", path), drop)


def tia_pole(folder, coarse, fine):
    table, path = load(folder, f"pole_c{coarse}_f{fine}.dat")
    freq = column(table, "frequency", path)
    return closed_loop_pole_hz(freq, column(table, "v(tia,vrep)", path))


def tia_levels(folder):
    table, path = load(folder, "tia_op.dat")
    return column(table, "v(tia)", path)[0], column(table, "v(vrep)", path)[0]


def noise_density(folder):
    table, path = load(folder, "tia_noise.dat")
    return value_at(column(table, "frequency", path), column(table, "inoise_spectrum", path), NOISE_FREQUENCY)


# Parameters of the converter

def converter(folder, tia_level):
    table, path = load(folder, "conv_op.dat")
    outp = column(table, "v(outp)", path)[0]
    outn = column(table, "v(outn)", path)[0]

    table, path = load(folder, "conv_sweep.dat")
    tia = column(table, "v(tia)", path)
    output = column(table, "v(outp,outn)", path)
    near = np.abs(tia - tia_level) <= 0.0101
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"{path}: fewer than three points within 10 mV of {tia_level:g} V")
    gain = linear_slope(tia[near], output[near])
    swing = clip_level(tia, output, tia_level)

    outputs = []
    for code in DCOC_FIT_CODES:
        table, path = load(folder, f"conv_dcoc_{code}.dat")
        outputs.append(column(table, "v(outp,outn)", path)[0])
    dcoc_step = linear_slope(list(DCOC_FIT_CODES), outputs)

    table, path = load(folder, "conv_ac.dat")
    freq = column(table, "frequency", path)
    pole = bandwidth_hz(freq, column(table, "v(outp,outn)", path), reference=freq[0])

    return {"conv_gain": gain, "pole_conv_hz": pole, "cm_offset_v": (outp + outn) / 2 - VCM,
            "offset_v": outp - outn, "dcoc_step_v": dcoc_step, "swing_v": swing}


# Wake-up

def wake(folder):
    table, path = load(folder, "wake.dat")
    time = column(table, "time", path)
    signals = {"bias": "v(xafe.xbias.ndiode)", "tia": "v(xafe.tia,xafe.vrep)",
               "sdc": "v(outp_i,outn_i)", "clamp": "v(outp,outn)"}
    times = {block: settle_time(time, column(table, signal, path), *WAKE_WINDOWS[block])
             for block, signal in signals.items()}
    return {"wake_bias_us": times["bias"] * 1e6, "wake_tia_us": times["tia"] * 1e6,
            "wake_sdc_us": times["sdc"] * 1e6, "clamp_tau_us": times["clamp"] * 1e6 / math.log(100)}


# Files

SCALARS = ["conv_gain", "pole_conv_hz", "noise_a_rthz", "vcm", "cm_offset_v", "offset_v", "dcoc_step_v",
           "swing_v", "wake_bias_us", "wake_tia_us", "wake_sdc_us", "clamp_tau_us"]


def write_params(path, corner, scalars, resistances, poles):
    with open(path, "w") as handle:
        handle.write(f"# turia model parameters from block simulations at corner {corner}\n")
        handle.write(f"# noise_a_rthz is the TIA's input noise at {NOISE_FREQUENCY:g} Hz, the highest setting\n")
        for name in SCALARS:
            handle.write(f"{name} {scalars[name]:.6e}\n")
        for code in range(CODES):
            handle.write(f"r_string_ohm {code} {resistances[code]:.6e}\n")
        for code in range(CODES):
            handle.write(f"pole_tia_hz {code} {poles[code]:.6e}\n")


def write_figures(path, corner, scalars, resistances, poles):
    gain = scalars["conv_gain"]
    with open(path, "w") as handle:
        handle.write(f"# Model figures at {corner}\n\n")
        handle.write("| coarse | fine | R string (ohm) | transimpedance (dBohm) | TIA pole (kHz) |\n")
        handle.write("|---|---|---|---|---|\n")
        for code in range(CODES):
            coarse, fine = divmod(code, 16)
            handle.write(f"| {coarse} | {fine} | {resistances[code]:.4g} | "
                         f"{20 * math.log10(gain * resistances[code]):.2f} | {poles[code] / 1e3:.1f} |\n")
        handle.write("\n| figure | value |\n|---|---|\n")
        handle.write(f"| converter gain | {gain:.4f} |\n")
        handle.write(f"| converter pole | {scalars['pole_conv_hz'] / 1e3:.1f} kHz |\n")
        handle.write(f"| input noise at {NOISE_FREQUENCY:g} Hz, highest setting | "
                     f"{scalars['noise_a_rthz'] * 1e12:.3f} pA/rtHz |\n")
        handle.write(f"| output common mode error | {scalars['cm_offset_v'] * 1e3:.2f} mV |\n")
        handle.write(f"| offset at DCOC code 8 | {scalars['offset_v'] * 1e3:.2f} mV |\n")
        handle.write(f"| DCOC step | {scalars['dcoc_step_v'] * 1e3:.2f} mV per code |\n")
        handle.write(f"| converter clip | {scalars['swing_v']:.3f} V |\n")
        handle.write(f"| bias settling to 1% | {scalars['wake_bias_us']:.2f} us |\n")
        handle.write(f"| TIA settling to 1% | {scalars['wake_tia_us']:.2f} us |\n")
        handle.write(f"| converter settling to 1% | {scalars['wake_sdc_us']:.2f} us |\n")
        handle.write(f"| wake-up, sum of the three | "
                     f"{scalars['wake_bias_us'] + scalars['wake_tia_us'] + scalars['wake_sdc_us']:.2f} us |\n")
        handle.write(f"| clamp time constant | {scalars['clamp_tau_us'] * 1e3:.1f} ns |\n")


# Transimpedance of the model and of the chain

def model_transimpedance(folder, coarse, fine):
    table, path = load(folder, f"model_tz_c{coarse}_f{fine}.dat")
    time = column(table, "time", path)
    current = tone(time, column(table, "iin", path), TONE_FREQUENCY)
    output = tone(time, column(table, "v(outp,outn)", path), TONE_FREQUENCY)
    if abs(current) == 0 or abs(output) == 0:
        raise MeasureError(f"{path}: no 1 kHz tone")
    return 20 * math.log10(abs(output) / abs(current))


def chain_transimpedance(folder, coarse, fine):
    table, path = load(folder, f"chain_c{coarse}_f{fine}.dat")
    return transimpedance_db(column(table, "frequency", path), column(table, "v(outp,outn)", path))


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")

    # take the TIA, converter and wake-up parameters
    run_deck(folder, "model_tia.sp", {})
    resistances = [string_resistance(folder, *divmod(code, 16)) for code in range(CODES)]
    poles = [tia_pole(folder, *divmod(code, 16)) for code in range(CODES)]
    tia_level, vrep_level = tia_levels(folder)
    run_deck(folder, "model_conv.sp", {"TIA_LEVEL": f"{tia_level:.6f}", "VREP_LEVEL": f"{vrep_level:.6f}"})
    scalars = converter(folder, tia_level)
    run_deck(folder, "model_wake.sp", {})
    scalars.update(wake(folder))
    scalars["noise_a_rthz"] = noise_density(folder)
    scalars["vcm"] = VCM

    # write the parameter file and the figures
    params_path = os.path.join(folder, "turia_model.params")
    write_params(params_path, corner, scalars, resistances, poles)
    write_figures(os.path.join(folder, "model_figures.md"), corner, scalars, resistances, poles)
    print(f"model: wrote {params_path}", file=sys.stderr)

    # run the model and, apart from it, the whole chain
    print("model: running the model in Icarus", file=sys.stderr)
    run_model_bench(folder, "tz_tb", params_path)
    run_deck(folder, "model_chain.sp", {})

    # compare at each setting
    for coarse, fine in SETTINGS:
        model = model_transimpedance(folder, coarse, fine)
        chain = chain_transimpedance(folder, coarse, fine)
        print(f"model: coarse {coarse} fine {fine}: model {model:.3f} dBohm, transistors {chain:.3f} dBohm",
              file=sys.stderr)
        report("tz_err_db", abs(model - chain))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
