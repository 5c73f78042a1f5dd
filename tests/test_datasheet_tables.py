"""Tests of the datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_tables as tables  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_summary_takes_the_worst_typical_in_either_order(tmp_path):
    row = {"name": "bw", "figure": "bw.bw_khz", "min": 20, "unit": "kHz"}
    for order in (["bw,tt,90,kHz,x", "bw,tt,500,kHz,x"], ["bw,tt,500,kHz,x", "bw,tt,90,kHz,x"]):
        write_values(tmp_path / "values.csv", order + ["bw,ss,70,kHz,x", "bw,ff,800,kHz,x"])
        line = tables.characteristics([row], tables.read_values(tmp_path / "values.csv"))[2]
        assert "| 70 | 90 | 800 |" in line


def test_a_row_with_a_max_takes_the_largest_typical(tmp_path):
    row = {"name": "irn", "figure": "noise.irn", "max": 0.4}
    write_values(tmp_path / "values.csv", ["irn,tt,0.3,pA,x", "irn,tt,0.2,pA,x", "irn,ff,0.35,pA,x"])
    line = tables.characteristics([row], tables.read_values(tmp_path / "values.csv"))[2]
    assert "| 0.2 | 0.3 | 0.35 |" in line


def test_a_missing_row_says_so(tmp_path):
    write_values(tmp_path / "values.csv", ["other,tt,1,x,x"])
    line = tables.characteristics([{"name": "gone", "figure": "b.f", "max": 1}],
                                  tables.read_values(tmp_path / "values.csv"))[2]
    assert "not measured" in line


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["bw,tt,fast,kHz,x"])
    with pytest.raises(tables.TableError, match="cannot read value"):
        tables.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_values(tmp_path / "values.csv")


def gain_csv(path, offset):
    path.parent.mkdir(parents=True)
    lines = ["coarse," + ",".join(f"fine{fine}" for fine in range(16))]
    for coarse in range(4):
        lines.append(f"{coarse}," + ",".join(f"{70 + 3 * fine + 5 * coarse + offset:.2f}" for fine in range(16)))
    path.write_text("\n".join(lines) + "\n")


def test_gain_table_spread(tmp_path):
    for corner, offset in (("tt", 0), ("ss", -1), ("ff", 2)):
        gain_csv(tmp_path / "gain_table" / corner / "gain_table.csv", offset)
    lines = tables.gain_table(tmp_path)
    assert lines[2].startswith("| 0 | 70.0 (69.0 to 72.0) | 75.0 (74.0 to 77.0) |")
    assert lines[17].startswith("| 15 | 115.0 (114.0 to 117.0) |")


def test_gain_table_short_line_fails(tmp_path):
    path = tmp_path / "gain_table" / "tt" / "gain_table.csv"
    path.parent.mkdir(parents=True)
    path.write_text("coarse,fine0\n0,70\n")
    with pytest.raises(tables.TableError, match="17 fields"):
        tables.read_gain_table(path)


def test_block_without_markers_fails():
    with pytest.raises(tables.TableError, match="no markers"):
        tables.replace_block("text", "gain-table", ["| a |"], "run")


def test_block_is_replaced():
    text = "a\n<!-- begin gain-table -->\nold\n<!-- end gain-table -->\nb\n"
    new = tables.replace_block(text, "gain-table", ["| x |"], "run 1")
    assert "old" not in new and "| x |" in new and "run 1" in new and new.endswith("b\n")
