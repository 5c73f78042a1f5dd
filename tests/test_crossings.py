"""Tests of the crossings table"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import crossings  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "tz.gain_db"
min = 120
unit = "dBohm"

[[spec]]
name = "noise"
figure = "noise.irn_pa"
max = 0.4

[[spec]]
name = "margin"
figure = "stab.pm_deg"
min = 50

[[spec]]
name = "range"
figure = "noise.dr_db"
stretch = true

[[spec]]
name = "cm_mismatch"
figure = "cm.err_mv"
max = 10
samples = 10

[[spec]]
name = "area"
figure = "tia_core.area_um2"
max = 1000
"""

BENCHES = "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "bench/{name}.sp"\n'
                  for name in crossings.SHORT_BENCHES)

CROSSINGS = """
include = "project.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.7
temp = 85

[[corner]]
name = "cold"
process = "ff"
vdd = 1.7
temp = -20
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "project.toml").write_text('include = "limits.toml"\n' + BENCHES)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    return tmp_path


def write_values(path, records):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in records:
            handle.write(f"{row},{where},{value},,schematic\n")


# Configuration

def test_config_reads_crossings_and_included_rows(project):
    corners, benches, rows = crossings.read_config("crossings.toml")
    assert corners == ["hot", "cold"]
    assert benches == crossings.SHORT_BENCHES
    assert [row["name"] for row in rows] == ["gain", "noise", "margin", "range", "cm_mismatch", "area"]
    assert rows[0]["min"] == 120


def test_config_without_crossings_fails(project):
    with pytest.raises(crossings.CrossingsError, match="no \\[\\[corner\\]\\]"):
        crossings.read_config("project.toml")


def test_missing_include_fails(project):
    os.remove("limits.toml")
    with pytest.raises(crossings.CrossingsError, match="limits.toml: no such file"):
        crossings.read_config("crossings.toml")


def test_garbled_config_fails(project):
    (project / "limits.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(crossings.CrossingsError, match="limits.toml"):
        crossings.read_config("crossings.toml")


def test_unlisted_short_bench_fails():
    with pytest.raises(crossings.CrossingsError, match="thd"):
        crossings.chosen_benches([name for name in crossings.SHORT_BENCHES if name != "thd"])


def test_gain_table_runs_where_listed():
    assert crossings.chosen_benches(crossings.SHORT_BENCHES) == crossings.SHORT_BENCHES
    listed = crossings.SHORT_BENCHES + ["gain_table", "power"]
    assert crossings.chosen_benches(listed) == crossings.SHORT_BENCHES + ["gain_table"]


def test_mismatch_and_cell_rows_are_split_off(project):
    _, benches, rows = crossings.read_config("crossings.toml")
    judged, left_out = crossings.split_rows(rows, crossings.chosen_benches(benches))
    assert [row["name"] for row in judged] == ["gain", "noise", "margin", "range"]
    assert left_out == ["cm_mismatch"]


# Judging

def test_min_row_takes_the_least_in_both_orders():
    row = {"name": "gain", "min": 120}
    assert crossings.judge(row, ["121.5", "119.2"]) == ("**119.2 missed**", True)
    assert crossings.judge(row, ["119.2", "121.5"]) == ("**119.2 missed**", True)
    assert crossings.judge(row, ["125", "121.5"]) == ("121.5 met", False)


def test_max_row_takes_the_greatest_in_both_orders():
    row = {"name": "thd", "max": -36}
    assert crossings.judge(row, ["-49.5", "-30.1"]) == ("**-30.1 missed**", True)
    assert crossings.judge(row, ["-30.1", "-49.5"]) == ("**-30.1 missed**", True)
    assert crossings.judge(row, ["-40", "-49.5"]) == ("-40 met", False)


def test_row_with_both_limits_shows_the_side_that_misses():
    row = {"name": "level", "min": 1, "max": 2}
    assert crossings.judge(row, ["0.5", "1.5"]) == ("**0.5 missed**", True)
    assert crossings.judge(row, ["1.5", "2.5"]) == ("**2.5 missed**", True)
    assert crossings.judge(row, ["1.2", "1.8"]) == ("1.2 met", False)


def test_reported_row_shows_its_range():
    assert crossings.judge({"name": "range"}, ["106.1", "104"]) == ("104 to 106.1", False)


def test_missed_stretch_row_does_not_fail():
    assert crossings.judge({"name": "offset", "max": 5, "stretch": True}, ["6"]) == ("**6 missed**", False)


def test_missing_value_fails():
    assert crossings.judge({"name": "gain", "min": 120}, []) == ("no value", True)


def test_garbled_value_fails():
    assert crossings.judge({"name": "gain", "min": 120}, ["121", "1.2.3"]) == ("unreadable", True)
    assert crossings.judge({"name": "gain", "min": 120}, ["nan"]) == ("unreadable", True)


# Values and table

OUTPUT = """crossings: tz at hot, cold
bw hot: bw_khz=43.9..523.1
bw cold: bw_khz=85.52
bw hot mismatch: bw_khz=40..50(sigma 1.2)
tz hot: bw_khz=1
row bw, met on the schematic: 43.9 kHz (at least 20) at hot; 3 values from 43.9 to 523.1
"""


def test_printed_figures_of_each_corner():
    printed = crossings.printed_figures(OUTPUT, "bw", ["hot", "cold"])
    assert printed == {("bw.bw_khz", "hot"): ["43.9", "523.1"], ("bw.bw_khz", "cold"): ["85.52"]}


def test_figures_that_a_row_names_are_not_repeated():
    printed = {("bw.bw_khz", "hot"): ["1"], ("bw.gain_db", "hot"): ["2"], ("bw.gain_db", "cold"): ["3"]}
    rows = [{"name": "bw", "figure": "bw.bw_khz", "min": 20}]
    assert crossings.unrowed_figures(rows, printed) == [
        {"name": "(no row)", "figure": "bw.gain_db", "key": "bw.gain_db"}]

def test_values_of_each_corner(tmp_path):
    path = str(tmp_path / "spec" / "values.csv")
    write_values(path, [("gain", "hot", "121"), ("gain", "cold", "119"), ("gain", "hot at vdd=1.7", "122")])
    values = crossings.read_values(path)
    assert crossings.values_at(values, "gain", "hot") == ["121", "122"]
    assert crossings.values_at(values, "gain", "cold") == ["119"]
    assert crossings.values_at(values, "noise", "hot") == []


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no such file"):
        crossings.read_values(str(tmp_path / "values.csv"))


def test_values_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\ngain;121\n")
    with pytest.raises(crossings.CrossingsError, match="columns"):
        crossings.read_values(str(path))


def test_table_prints_limits_from_the_rows(project):
    _, benches, rows = crossings.read_config("crossings.toml")
    judged, _ = crossings.split_rows(rows, benches)
    values = {("gain", "hot"): ["121"], ("noise", "hot"): ["0.2"], ("noise", "cold"): ["0.5"],
              ("margin", "hot"): ["61"], ("margin", "cold"): ["49"],
              ("range", "hot"): ["104"], ("range", "cold"): ["106"]}
    lines, failures = crossings.build_table(judged, ["hot", "cold"], values)
    assert lines[0] == "| row | figure | limit | unit | hot | cold |"
    assert lines[2] == "| gain | tz.gain_db | at least 120 | dBohm | 121 met | no value |"
    assert lines[3] == "| noise | noise.irn_pa | at most 0.4 |  | 0.2 met | **0.5 missed** |"
    assert lines[4] == "| margin | stab.pm_deg | at least 50 |  | 61 met | **49 missed** |"
    assert lines[5] == "| range (stretch) | noise.dr_db | reported |  | 104 | 106 |"
    assert failures == 3


# Whole run on a stand-in for signoff

STUB = """#!/usr/bin/env python3
import os, sys
args = sys.argv[1:]
bench = args[2]
folder = args[args.index("--out") + 1]
if bench == "stab" and "fail" in os.environ.get("STUB", ""):
    sys.exit(1)
os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
    handle.write("row,where,value,unit,netlist\\n")
    if bench == "tz":
        handle.write("gain,hot,121,dBohm,schematic\\ngain,cold,122,dBohm,schematic\\n")
    if bench == "stab":
        handle.write("margin,hot,61,deg,schematic\\nmargin,cold,62,deg,schematic\\n")
    if bench == "thd":
        print("thd hot: overdrive_mv=120..130")
        if "partial" not in os.environ.get("STUB", ""):
            print("thd cold: overdrive_mv=125")
    if bench == "noise":
        for corner in ("hot", "cold"):
            handle.write(f"noise,{corner},0.2,,schematic\\nrange,{corner},105,,schematic\\n")
"""


def run_with_stub(project, stub, monkeypatch, mode):
    path = project / "signoff_stub.py"
    path.write_text(stub)
    path.chmod(0o755)
    monkeypatch.setenv("STUB", mode)
    code = crossings.main(["crossings.toml", "--out", "out", "--signoff", str(path)])
    return code, (project / "out" / "table.md").read_text()


def test_bench_that_stops_fails_the_run(project, monkeypatch):
    code, table = run_with_stub(project, STUB, monkeypatch, "fail")
    assert code == 1
    assert ("Benches that stopped: stab at hot (no value, signoff sim exit 1); "
            "stab at cold (no value, signoff sim exit 1).") in table
    assert "| gain | tz.gain_db | at least 120 | dBohm | 121 met | 122 met |" in table


def test_clean_run_passes(project, monkeypatch):
    code, table = run_with_stub(project, STUB, monkeypatch, "clean")
    assert code == 0
    assert "stopped" not in table
    assert "Mismatch rows left out: cm_mismatch." in table
    assert "Benches without a row: bw, thd, cm, pd." in table


def test_values_of_an_earlier_run_are_not_read(project, monkeypatch):
    earlier = [("gain", "hot", "121"), ("gain", "cold", "121")]
    write_values(str(project / "out" / "tz" / "spec" / "values.csv"), earlier)
    stub = STUB.replace("bench = args[2]", "bench = args[2]\nif bench == 'tz':\n    sys.exit(2)")
    code, table = run_with_stub(project, stub, monkeypatch, "clean")
    assert code == 1
    assert "| gain | tz.gain_db | at least 120 | dBohm | no value | no value |" in table
    assert "tz at hot (no value, signoff sim exit 2)" in table


def test_figures_without_a_row_are_reported(project, monkeypatch):
    code, table = run_with_stub(project, STUB, monkeypatch, "clean")
    assert "| (no row) | thd.overdrive_mv | reported |  | 120 to 130 | 125 |" in table
    assert "Benches without a row: bw, thd, cm, pd." in table


def test_figure_without_a_row_missing_at_one_crossing_fails(project, monkeypatch):
    code, table = run_with_stub(project, STUB, monkeypatch, "partial")
    assert code == 1
    assert "| (no row) | thd.overdrive_mv | reported |  | 120 to 130 | no value |" in table
    assert "thd at cold (no value, signoff sim exit 0)" in table
