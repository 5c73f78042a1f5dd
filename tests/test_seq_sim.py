# Sequencer bench runner

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "seq_sim.py"

spec = importlib.util.spec_from_file_location("seq_sim", SCRIPT)
seq_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_sim)

LOG = """seq_sim: simulating seq_bench
seq_bench: power-up with pd_n low
FAIL at 92.500 us: first wake-up: output 0.16867 V at ready is 2.305 % from its settled 0.17266 V
failures = 3
turia_seq_tb.sv:520: $finish called at 3314800000 (1ps)
"""


def test_figure_is_read():
    print("reading a known log")
    assert seq_sim.read_figure(LOG, "failures") == 3
    assert seq_sim.read_figure("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert seq_sim.read_figure("unknown_outputs = 12\nfailures = 0\n", "unknown_outputs") == 12


def test_missing_figure_fails():
    print("reading a log without the figure")
    with pytest.raises(seq_sim.SimError, match="printed no failures"):
        seq_sim.read_figure(LOG.replace("failures = 3", ""), "failures")
    with pytest.raises(seq_sim.SimError, match="printed no failures"):
        seq_sim.read_figure("", "failures")


@pytest.mark.parametrize("line", ["failures = three", "failures = 2.5", "failures = -1", "failures =",
                                  "failures", "failures = 3 4"])
def test_garbled_figure_fails(line):
    print(f"reading {line!r}")
    with pytest.raises(seq_sim.SimError, match="garbled"):
        seq_sim.read_figure(f"seq_bench: start\n{line}\n", "failures")


def test_repeated_figure_fails():
    print("reading a log with the figure twice")
    with pytest.raises(seq_sim.SimError, match="2 times"):
        seq_sim.read_figure(LOG + "failures = 0\n", "failures")


def test_missing_parameter_file_fails(tmp_path):
    print("running the bench without a parameter file")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "bench", "--params", str(tmp_path / "none.params"),
         "--out", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "model parameter file not found" in result.stderr
    assert "failures" not in result.stdout
