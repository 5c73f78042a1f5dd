# Gate netlist to SPICE conversion

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(netlist, output, top="tiny", environment=None):
    print(f"converting {netlist.name}")
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--top", top, "-o", str(output)],
        capture_output=True, text=True, timeout=60, env=environment)


# Require the kit, because a skipped check would pass silently
def test_kit_is_present():
    assert KIT_CELLS.is_file(), f"kit cell SPICE not found at {KIT_CELLS}"


def test_pins_follow_kit_order(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "tiny.v", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert lines[1] == ".subckt tiny clk rst_n d_1 d_0 q dvdd vss"
    assert "Xg1 d_0 d_1 vss vss dvdd dvdd n1 sky130_fd_sc_hd__nand2_1" in lines
    assert "Xf1 clk n1 rst_n vss vss dvdd dvdd q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xf2 clk hi rst_n vss vss dvdd dvdd open_f2_Q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xtie vss vss dvdd dvdd hi open_tie_LO sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends tiny"
    assert len([line for line in lines if line.startswith("X")]) == 4


@pytest.mark.parametrize("case, message", [
    ("truncated.v", "ends early"),
    ("unknown_cell.v", "unknown cell sky130_fd_sc_hd__inv_99"),
    ("open_input.v", "input pin B of g1"),
    ("constant_pin.v", "constant 1'h1"),
    ("unknown_pin.v", "has no pin Z"),
    ("missing.v", "cannot read netlist"),
])
def test_bad_input_fails_without_output(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_failure_removes_stale_output(tmp_path):
    output = tmp_path / "out.spice"
    output.write_text("* stale\n")
    result = run(CASES / "truncated.v", output)
    assert result.returncode != 0
    assert not output.exists()


def test_wrong_top_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "tiny.v", output, top="nokit_top")
    assert result.returncode != 0
    assert "module nokit_top not found" in result.stderr
    assert not output.exists()


def test_missing_kit_fails(tmp_path):
    output = tmp_path / "out.spice"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(CASES / "tiny.v", output, environment=environment)
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr
    assert not output.exists()
