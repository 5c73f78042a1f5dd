"""Short benches at the crossing corners"""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib

SHORT_BENCHES = ["tz", "bw", "noise", "thd", "stab", "cm", "pd"]
OPTIONAL_BENCHES = ["gain_table"]


class CrossingsError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def included(path, seen=()):
    """The file and every file that it includes, the file itself first."""
    if path in seen:
        raise CrossingsError(f"{path} includes itself")
    data = read_toml(path)
    files = [(path, data)]
    names = data.get("include", [])
    for name in [names] if isinstance(names, str) else names:
        files += included(name, seen + (path,))
    return files


def read_config(path):
    files = included(path)
    crossings = [corner["name"] for corner in files[0][1].get("corner", [])]
    if not crossings:
        raise CrossingsError(f"{path} adds no [[corner]] entries")
    benches = [bench["name"] for _, data in files for bench in data.get("bench", [])]
    rows = [row for _, data in files for row in data.get("spec", [])]
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise CrossingsError(f"a [[spec]] row in {path} or its includes lacks a name or figure")
    return crossings, benches, rows


def chosen_benches(benches):
    missing = [name for name in SHORT_BENCHES if name not in benches]
    if missing:
        raise CrossingsError(f"short benches not in the configuration: {', '.join(missing)}")
    return SHORT_BENCHES + [name for name in OPTIONAL_BENCHES if name in benches]


def split_rows(rows, benches):
    """Rows judged at the crossings, and mismatch rows, which are left out."""
    judged = []
    left_out = []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        if "samples" in row:
            left_out.append(row["name"])
        else:
            judged.append(row)
    return judged, left_out


def read_values(path):
    """Values that signoff printed, as {(row, where): [text, ...]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrossingsError(f"{path}: no row, where and value columns")
            for record in reader:
                values.setdefault((record["row"], record["where"]), []).append(record["value"])
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    return values


def values_at(values, row, corner):
    found = []
    for (name, where), texts in values.items():
        if name == row and (where == corner or where.startswith(corner + " ")):
            found += texts
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) if parts else "reported"


def judge(row, texts):
    """Cell text and whether it fails: the worst value against the row's limit."""
    if not texts:
        return "no value", True
    try:
        numbers = sorted((float(text), text) for text in texts)
    except ValueError:
        return "unreadable", True
    if any(number != number for number, _ in numbers):
        return "unreadable", True
    least, greatest = numbers[0], numbers[-1]
    low = "min" in row and least[0] < row["min"]
    high = "max" in row and greatest[0] > row["max"]
    if "min" not in row and "max" not in row:
        shown = least[1] if least == greatest else f"{least[1]} to {greatest[1]}"
        return shown, False
    if low:
        shown = least[1]
    elif high or "min" not in row:
        shown = greatest[1]
    else:
        shown = least[1]
    if low or high:
        return f"**{shown} missed**", not row.get("stretch", False)
    return f"{shown} met", False


def key(row):
    return row.get("key", row["name"])


def printed_figures(text, bench, crossings):
    """Figures from the lines 'BENCH CORNER: name=least..greatest, ...' of signoff sim."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+): (.*)$", line)
        if not match or match.group(1) not in crossings:
            continue
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            values.setdefault((f"{bench}.{name}", match.group(1)), []).extend(value.split(".."))
    return values


def unrowed_figures(rows, printed):
    """Rows that report what a bench printed but no row of the configuration names."""
    named = {row["figure"] for row in rows}
    figures = sorted({figure for figure, _ in printed if figure not in named})
    return [{"name": "(no row)", "figure": figure, "key": figure} for figure in figures]


def build_table(rows, crossings, values):
    """Markdown lines of the table and the number of failing cells."""
    lines = ["| row | figure | limit | unit | " + " | ".join(crossings) + " |",
             "|---|---|---|---|" + "---|" * len(crossings)]
    failures = 0
    for row in rows:
        cells = []
        for corner in crossings:
            text, failed = judge(row, values_at(values, key(row), corner))
            failures += failed
            cells.append(text)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return lines, failures


def stopped_runs(bench, rows, crossings, values, code):
    """Crossings at which a bench gave none of its rows a value.

    signoff sim also exits non-zero when a row is missed, so the exit code
    alone says that a bench stopped only where none of its rows is judged.
    """
    names = [key(row) for row in rows if row["figure"].split(".")[0] == bench]
    if not names:
        return [f"{bench} (no row judged, signoff sim exit {code})"] if code else []
    return [f"{bench} at {corner} (no value, signoff sim exit {code})" for corner in crossings
            if not any(values_at(values, name, corner) for name in names)]


def run_bench(signoff, config, bench, crossings, folder):
    command = [signoff, "sim", config, bench, "--corner", ",".join(crossings),
               "-j", "2", "--samples", "0", "--out", folder]
    print(f"crossings: {bench} at {', '.join(crossings)}", flush=True)

    # Remove the values of an earlier run first, so that a run that fails to
    # start cannot leave them to be read as its own.
    stale = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(stale):
        os.remove(stale)

    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="", flush=True)
    return result.returncode, result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the short benches at the crossing corners")
    parser.add_argument("config", help="configuration that includes signoff/turia.toml and adds the crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    # read the configuration
    try:
        crossings, listed, rows = read_config(args.config)
        benches = chosen_benches(listed)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    judged, left_out = split_rows(rows, benches)

    # run each bench at every crossing
    values = {}
    printed = {}
    codes = {}
    for bench in benches:
        folder = os.path.join(args.out, bench)
        codes[bench], output = run_bench(args.signoff, args.config, bench, crossings, folder)
        try:
            values.update(read_values(os.path.join(folder, "spec", "values.csv")))
        except CrossingsError as error:
            print(f"crossings: {error}", file=sys.stderr)
        printed.update(printed_figures(output, bench, crossings))

    # report printed figures that no row names
    extra = unrowed_figures(rows, printed)
    judged += extra
    for row in extra:
        for corner in crossings:
            if (row["key"], corner) in printed:
                values[(row["key"], corner)] = printed[(row["key"], corner)]

    # find the benches that stopped
    stopped = []
    for bench in benches:
        stopped += stopped_runs(bench, judged, crossings, values, codes[bench])

    # write the table
    lines, failures = build_table(judged, crossings, values)
    lines.append("")
    lines.append(f"Benches: {', '.join(benches)}.")
    unjudged = [bench for bench in benches
                if not any(row["figure"].split(".")[0] == bench and "key" not in row for row in judged)]
    if unjudged:
        lines.append(f"Benches without a row: {', '.join(unjudged)}.")
    if left_out:
        lines.append(f"Mismatch rows left out: {', '.join(left_out)}.")
    if stopped:
        lines.append(f"Benches that stopped: {'; '.join(stopped)}.")
    text = "\n".join(lines) + "\n"
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(text)
    print(text, end="")

    if failures or stopped:
        print(f"crossings: {failures} values missed or missing, {len(stopped)} benches stopped")
        return 1
    print(f"crossings: every row met or reported at {len(crossings)} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
