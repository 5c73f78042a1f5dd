#!/usr/bin/env python3
"""turia datasheet tables

Rewrites the generated tables of doc/datasheet.md from one signoff run. Usage:
    python3 scripts/datasheet_tables.py SPEC_FOLDER --run "CI on 1234abc" [--datasheet doc/datasheet.md]
SPEC_FOLDER is the spec/ folder of a whole `signoff run signoff/turia.toml`. Each
table sits between the markers <!-- begin NAME --> and <!-- end NAME -->.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/turia.toml")
CORNERS = ("tt", "ss", "ff")
GENERATOR = "scripts/datasheet_tables.py"

# Source of each bench's figures
SOURCES = {
    "model": "model against extracted blocks",
    "seq_bench": "RTL and model",
    "seq_reset": "RTL and gate netlist",
    "seq_flow": "routed sequencer",
}
DEFAULT_SOURCE = "extracted blocks, schematic gain_ctrl and regulator"

# Corners of the benches that simulate none
CORNER_TEXT = {
    "seq_bench": "none (RTL)",
    "seq_reset": "none (RTL and gates)",
    "seq_flow": "slow and fast Liberty",
}


class TableError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] row of the configuration and its included limits, in order."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from error
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(Path(name))
        rows.extend(data.get("spec", []))

    visit(config)
    return rows


def read_values(path):
    """Figures of values.csv as {row: [(where, value)]}."""
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: line {number}: cannot read value {record['value']!r}") from error
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def corner_of(where):
    return where.split()[0].split("/")[0]


def summary(figures):
    """Least, typical and greatest of a row's figures; typical is the tt figure nearest to its extreme."""
    every = [value for _, value in figures]
    typical = [value for where, value in figures if corner_of(where) == "tt"]
    return min(every), typical, max(every)


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    if row.get("stretch"):
        parts.append("stretch" if parts else "reported")
    return ", ".join(parts)


def characteristics(rows, values):
    lines = ["| row | description | min | typ | max | unit | limit | corners | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        figures = values.get(name)
        bench = row["figure"].split(".")[0]
        corners = ", ".join(row.get("corners", CORNERS))
        if "samples" in row:
            corners = f"tt, {row['samples']} mismatch samples"
        corners = CORNER_TEXT.get(bench, corners)
        if not figures:
            lines.append(f"| {name} | {row.get('about', '')} | | | | {row.get('unit', '')} | "
                         f"{limit_text(row)} | {corners} | not measured in this run |")
            continue
        least, typical, greatest = summary(figures)
        if typical:
            worst_high = "max" in row and "min" not in row
            tt_text = number(max(typical) if worst_high else min(typical))
        else:
            tt_text = ""
        lines.append(f"| {name} | {row.get('about', '')} | {number(least)} | {tt_text} | {number(greatest)} | "
                     f"{row.get('unit', '')} | {limit_text(row)} | {corners} | {SOURCES.get(bench, DEFAULT_SOURCE)} |")
    return lines


def read_gain_table(path):
    if not path.is_file():
        raise TableError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    table = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 17:
            raise TableError(f"{path}: expected 17 fields in {line!r}")
        try:
            table[int(fields[0])] = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise TableError(f"{path}: cannot read {line!r}") from error
    if sorted(table) != [0, 1, 2, 3]:
        raise TableError(f"{path}: expected coarse settings 0 to 3")
    return table


def gain_table(spec):
    tables = {corner: read_gain_table(spec / "gain_table" / corner / "gain_table.csv") for corner in CORNERS}
    lines = ["| fine | coarse 0 | coarse 1 | coarse 2 | coarse 3 |", "|---|---|---|---|---|"]
    for fine in range(16):
        cells = []
        for coarse in range(4):
            spread = [tables[corner][coarse][fine] for corner in CORNERS]
            cells.append(f"{tables['tt'][coarse][fine]:.1f} ({min(spread):.1f} to {max(spread):.1f})")
        lines.append(f"| {fine} | " + " | ".join(cells) + " |")
    return lines


def replace_block(text, name, lines, run):
    pattern = re.compile(rf"(<!-- begin {name} -->\n).*?(<!-- end {name} -->)", re.S)
    if not pattern.search(text):
        raise TableError(f"the datasheet has no markers for {name}")
    body = f"Generated by {GENERATOR} from {run}.\n\n" + "\n".join(lines) + "\n"
    return pattern.sub(lambda match: match.group(1) + body + match.group(2), text)


def main(argv):
    parser = argparse.ArgumentParser(description="turia datasheet tables from one run")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv[1:])
    try:
        text = args.datasheet.read_text()
        print(f"datasheet: reading {args.spec / 'values.csv'}")
        text = replace_block(text, "characteristics", characteristics(read_rows(CONFIG),
                             read_values(args.spec / "values.csv")), args.run)
        print("datasheet: reading the gain tables at tt, ss and ff")
        text = replace_block(text, "gain-table", gain_table(args.spec), args.run)
    except (OSError, TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    print(f"datasheet: wrote {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
