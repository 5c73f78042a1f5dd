# Kit cell model checks

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cell_models.py"
CASES = ROOT / "tests" / "cases" / "cell_models"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

spec = importlib.util.spec_from_file_location("cell_models", SCRIPT)
cell_models = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_models)


# Require the kit, because a skipped check would pass silently
def test_kit_is_present():
    assert (KIT / cell_models.KIT_CELLS).is_file()
    assert (KIT / cell_models.KIT_MODELS).is_file()


def test_netlist_cells_once_each():
    print("reading two_cells.v")
    cells = cell_models.netlist_cells((CASES / "two_cells.v").read_text())
    assert cells == ["dlymetal6s6s_1", "nand2_1"]


def test_netlist_without_cells_fails():
    with pytest.raises(cell_models.CheckError):
        cell_models.netlist_cells("module empty(a);\n  input a;\nendmodule\n")


def test_deck_ties_supplies_and_drives_inputs():
    print("writing a deck of dlymetal6s6s_1 at ss")
    pins = cell_models.kit_pins((KIT / cell_models.KIT_CELLS).read_text())
    text = cell_models.deck("dlymetal6s6s_1", pins["dlymetal6s6s_1"], ("ss", 1.7, -20),
                            "models.lib", "cells.spice")
    lines = text.splitlines()
    assert ".lib models.lib ss" in lines
    assert ".temp -20" in lines
    assert "Vsupply supply 0 1.7" in lines
    assert "Xcell a 0 0 supply supply x sky130_fd_sc_hd__dlymetal6s6s_1" in lines
    assert [line for line in lines if line.startswith("V")] == [
        "Vsupply supply 0 1.7", "Va a 0 pulse(0 1.7 10n 1n 1n 10n 20n)"]


def test_fatal_log_names_the_bin():
    print("reading fatal.txt")
    fatal, bins = cell_models.read_log(CASES / "fatal.txt")
    assert fatal == ["Fatal: Dsub = -0.139631 is negative.", "Fatal: Pclm = -0.186547 is not positive."]
    assert bins == ["xcell.x6:phighvt_model.46"]


def test_clean_log_has_no_fatal():
    print("reading clean.txt")
    assert cell_models.read_log(CASES / "clean.txt") == ([], [])


@pytest.mark.parametrize("name", ["truncated.txt", "missing.log"])
def test_unfinished_or_missing_log_fails(name):
    print(f"reading {name}")
    with pytest.raises(cell_models.CheckError):
        cell_models.read_log(CASES / name)


# Run the script on one bad and one good cell
def test_script_finds_the_bad_bin_at_ss(tmp_path):
    print("running dlygate4sd3_1 and dlymetal6s6s_1 at every corner")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", "dlygate4sd3_1", "--cell", "dlymetal6s6s_1",
         "--out", str(tmp_path), "-j", "2"],
        capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 1
    fatal = [line for line in result.stdout.splitlines() if "FATAL" in line]
    assert len(fatal) == 2
    assert all(line.startswith("  ss 1.7 V ") and " dlygate4sd3_1: " in line for line in fatal)
    assert all("Pclm" in line for line in fatal)


def test_script_rejects_an_unknown_cell(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", "nokit_inv_1", "--out", str(tmp_path)],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "nokit_inv_1" in result.stderr
