#!/usr/bin/env python3
"""turia datasheet plots

Generates doc/plots/*.png from the run folders of one signoff run. Usage:
    python3 scripts/plots.py SPEC_FOLDER [--out doc/plots] [--label "CI on 1234abc"]
where SPEC_FOLDER is the spec/ folder of a run (build/signoff/turia/spec after
`signoff run signoff/turia.toml`).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_tables  # noqa: E402
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SETTINGS = [(coarse, fine) for coarse in range(4) for fine in (0, 15)]
GENERATOR = "scripts/plots.py"


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"missing run output {path}")
    return path


def save(figure, path, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": GENERATOR, "Title": label})
    plt.close(figure)
    print(f"plots: wrote {path}")


def transimpedance(spec, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for coarse, fine in SETTINGS:
        path = need(spec / "bw" / "tt" / f"bw_c{coarse}_f{fine}.dat")
        table = measure.read_table(path)
        freq = measure.column(table, "frequency", path)
        response = measure.column(table, "v(outp,outn)", path)
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), label=f"coarse {coarse}, fine {fine}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, out / "transimpedance.png", label)


def noise(spec, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = need(spec / "noise" / corner / "noise.dat")
        table = measure.read_table(path)
        freq = measure.column(table, "frequency", path)
        density = measure.column(table, "inoise_spectrum", path)
        axes.loglog(freq, density * 1e12, label=corner)
    axes.axhline(0.4, color="0.3", linestyle="--", linewidth=0.8, label="limit at 1 and 20 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_title("highest setting, no DC input", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "input_noise.png", label)


def read_gain_table(path):
    table = datasheet_tables.read_gain_table(path)
    return np.array([table[coarse] for coarse in range(4)])


def gain_code(spec, out, label):
    tables = {corner: read_gain_table(spec / "gain_table" / corner / "gain_table.csv") for corner in CORNERS}
    codes = np.arange(64)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    low = np.minimum.reduce([tables[corner].ravel() for corner in CORNERS])
    high = np.maximum.reduce([tables[corner].ravel() for corner in CORNERS])
    axes.fill_between(codes, low, high, color="C0", alpha=0.25, label="spread over tt, ss, ff")
    axes.plot(codes, tables["tt"].ravel(), "o-", markersize=2.5, color="C0", label="tt")
    axes.set_xlabel("code (16 coarse + fine)")
    axes.set_ylabel("transimpedance at 1 kHz (dBohm)")
    axes.set_xticks(range(0, 65, 16))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "gain_code.png", label)


def wake(spec, out, label):
    path = need(spec / "chip" / "tt" / "chip.dat")
    table = measure.read_table(path)
    time = measure.column(table, "time", path) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[1, 2])
    upper.plot(time, measure.column(table, "v(pd_n)", path), label="pd_n")
    upper.plot(time, measure.column(table, "v(ready)", path), label="ready")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center right")
    lower.plot(time, measure.column(table, "v(outp,outn)", path) * 1e3, color="C2")
    lower.set_ylabel("outp - outn (mV)")
    lower.set_xlabel("time (us)")
    lower.set_title("tt, highest setting, 100 nA then 50 nA", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, out / "wake_up.png", label)


def main(argv):
    parser = argparse.ArgumentParser(description="turia datasheet plots from one run")
    parser.add_argument("spec", type=Path, help="the spec/ folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--label", default="", help="the run named on each plot")
    args = parser.parse_args(argv[1:])
    if not args.spec.is_dir():
        print(f"plots: {args.spec} is not a folder", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    label = f"{args.label}, generated by {GENERATOR}" if args.label else f"generated by {GENERATOR}"
    try:
        for plot in (transimpedance, noise, gain_code, wake):
            plot(args.spec, args.out, label)
    except (PlotError, measure.MeasureError, datasheet_tables.TableError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
