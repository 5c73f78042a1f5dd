"""Records on the model that are too long for CI"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, amplitude_density, best_trim, column, line_departure, read_table
from model import run_model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINEARITY = {"highest": (3, 15, 2e-6), "lowest": (0, 0, 1e-3)}
LINEARITY_STEPS = 400
NOISE_SEED = 1
NOISE_SAMPLES = 2 ** 18
NOISE_INTERVAL_NS = 1000.0
NOISE_SEGMENT = 2 ** 14
NOISE_BANDS = [(100, 1e3), (1e3, 10e3), (10e3, 20e3)]
TRIM_SEED = 1
TRIM_SAMPLES = 1000
TRIM_LIMIT_V = 5e-3


def read_params(path):
    """Scalars and tables of a model parameter file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (run make model-params)")
    scalars, tables = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if len(fields) == 2:
                    scalars[fields[0]] = float(fields[1])
                elif len(fields) == 3:
                    tables.setdefault(fields[0], {})[int(fields[1])] = float(fields[2])
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: cannot read: {line.strip()}") from None
    return scalars, tables


def run_bench(folder, bench, params, plusargs, defines=()):
    sys.stderr.write(run_model_bench(folder, bench, params, plusargs, defines))


def linearity(folder, params):
    for name, (coarse, fine, full_scale) in LINEARITY.items():
        output = f"linearity_{name}.dat"
        run_bench(folder, "linearity_tb", params, {"coarse": coarse, "fine": fine, "full_scale": full_scale,
                                                   "steps": LINEARITY_STEPS, "output": output})
        table = read_table(os.path.join(folder, output))
        current = column(table, "iin")
        differential = column(table, "v(outp,outn)")
        departure, level = line_departure(current, differential)
        print(f"{name} setting (coarse {coarse}, fine {fine}): leaves 1% of its line at {departure * 1e6:.4g} uA "
              f"and {level:.3f} V, clips at {np.max(differential):.3f} V")


def model_transimpedance(scalars, tables, code, freq):
    """Magnitude of the model's transimpedance at each frequency."""
    poles = (tables["pole_tia_hz"][code], scalars["pole_conv_hz"])
    response = scalars["conv_gain"] * tables["r_string_ohm"][code] * np.ones_like(freq)
    for pole in poles:
        response = response / np.abs(1 + 1j * freq / pole)
    return response


def noise(folder, params):
    scalars, tables = read_params(params)
    output = "noise_highest.dat"
    run_bench(folder, "noise_tb", params, {"coarse": 3, "fine": 15, "samples": NOISE_SAMPLES,
                                           "interval_ns": NOISE_INTERVAL_NS, "output": output},
              defines=[f"-Pnoise_tb.SEED={NOISE_SEED}"])
    table = read_table(os.path.join(folder, output))
    freq, density = amplitude_density(column(table, "v(outp,outn)"), NOISE_INTERVAL_NS * 1e-9, NOISE_SEGMENT)
    referred = density[1:] / model_transimpedance(scalars, tables, 63, freq[1:])
    expected = scalars["noise_a_rthz"]
    print(f"noise: {NOISE_SAMPLES} samples at {NOISE_INTERVAL_NS:g} ns, seed {NOISE_SEED}, "
          f"sized at {expected * 1e12:.3f} pA/rtHz")
    for low, high in NOISE_BANDS:
        inside = (freq[1:] >= low) & (freq[1:] < high)
        rms_density = math.sqrt(np.mean(referred[inside] ** 2))
        print(f"noise {low:g} to {high:g} Hz: {rms_density * 1e12:.3f} pA/rtHz, "
              f"{rms_density / expected:.3f} of the sized density over {np.count_nonzero(inside)} bins")


def trim_bench_offsets(folder):
    """Signed offsets at DCOC code 8 of each mismatch sample of the trim bench."""
    offsets = []
    for root, _, files in sorted(os.walk(folder)):
        if "trim_8.dat" in files:
            table = read_table(os.path.join(root, "trim_8.dat"))
            offsets.append(column(table, "v(outp,outn)")[0])
    if len(offsets) < 3:
        raise MeasureError(f"{folder}: {len(offsets)} trim samples, at least 3 are needed for a spread")
    return np.array(offsets)


def trim(folder, params, samples_folder):
    offsets = trim_bench_offsets(samples_folder)
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    drawn = np.random.default_rng(TRIM_SEED).normal(mean, sigma, TRIM_SAMPLES)
    print(f"trim: {len(offsets)} bench samples, mean {mean * 1e3:.2f} mV, sigma {sigma * 1e3:.2f} mV; "
          f"{TRIM_SAMPLES} drawn with seed {TRIM_SEED}")
    offsets_path = os.path.join(folder, "trim_offsets.txt")
    np.savetxt(offsets_path, drawn, fmt="%.9e")
    run_bench(folder, "trim_tb", params, {"offsets": "trim_offsets.txt", "output": "trim_model.dat"})

    table = read_table(os.path.join(folder, "trim_model.dat"))
    outputs = np.column_stack([column(table, f"code{code}") for code in range(16)])
    if len(outputs) != TRIM_SAMPLES:
        raise MeasureError(f"trim_model.dat holds {len(outputs)} samples, {TRIM_SAMPLES} were drawn")
    residuals = np.array([abs(best_trim(row)[1]) for row in outputs])
    codes = np.array([best_trim(row)[0] for row in outputs])
    within = np.count_nonzero(residuals <= TRIM_LIMIT_V)
    print(f"trim: raw offset {np.min(np.abs(drawn)) * 1e3:.2f} to {np.max(np.abs(drawn)) * 1e3:.2f} mV, "
          f"best codes {codes.min()} to {codes.max()}")
    print(f"trim: residual median {np.median(residuals) * 1e3:.2f} mV, 99th percentile "
          f"{np.percentile(residuals, 99) * 1e3:.2f} mV, largest {residuals.max() * 1e3:.2f} mV; "
          f"{within} of {TRIM_SAMPLES} within {TRIM_LIMIT_V * 1e3:g} mV")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["linearity", "noise", "trim"])
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "turia_tt.params"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model-records"))
    parser.add_argument("--samples", help="folder of the trim bench's mismatch runs")
    args = parser.parse_args(argv[1:])
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    print(f"model record {args.record} with {args.params}", file=sys.stderr)
    try:
        if args.record == "linearity":
            linearity(args.out, args.params)
        elif args.record == "noise":
            noise(args.out, args.params)
        else:
            if not args.samples:
                raise MeasureError("the trim record needs --samples, the trim bench's run folder")
            trim(args.out, args.params, args.samples)
    except MeasureError as error:
        print(f"model_records.py {args.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
