# Flow figures from the OpenROAD reports

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

KNOWN = [
    "setup_slack_ns = 996.3273",
    "setup_slack_ns = 998.9205",
    "hold_slack_ns = 0.6807",
    "hold_slack_ns = 0.2081",
    "route_violations = 0",
]


def run(slow, fast, route):
    print(f"reading {Path(slow).name}, {Path(fast).name} and {Path(route).name}")
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--slow", str(slow), "--fast", str(fast), "--route", str(route)],
        capture_output=True, text=True, timeout=60)


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text, f"{old!r} is not in {name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Known reports
def test_known_reports():
    result = run(CASES / "report_slow.txt", CASES / "report_fast.txt", CASES / "route.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == KNOWN


def test_corners_keep_their_order():
    result = run(CASES / "report_fast.txt", CASES / "report_slow.txt", CASES / "route.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [KNOWN[1], KNOWN[0], KNOWN[3], KNOWN[2], KNOWN[4]]


def test_setup_and_hold_are_not_swapped():
    text = (CASES / "report_slow.txt").read_text()
    assert figures.worst_slack(text, "setup") == pytest.approx(996.3273)
    assert figures.worst_slack(text, "hold") == pytest.approx(0.6807)


def test_negative_slack_keeps_its_sign(tmp_path):
    slow = edited(tmp_path, "report_slow.txt", "worst slack min 0.6807", "worst slack min -0.6807")
    result = run(slow, CASES / "report_fast.txt", CASES / "route.json")
    assert result.returncode == 0, result.stderr
    assert "hold_slack_ns = -0.6807" in result.stdout.splitlines()


def test_violations_are_counted(tmp_path):
    slow = edited(tmp_path, "report_slow.txt", "router markers 0", "router markers 3")
    fast = edited(tmp_path, "report_fast.txt", "router markers 0", "router markers 3")
    route = edited(tmp_path, "route.json", '"detailedroute__route__drc_errors": 0',
                   '"detailedroute__route__drc_errors": 3')
    result = run(slow, fast, route)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "route_violations = 3"


# Missing and garbled reports
def test_missing_report_fails(tmp_path):
    result = run(tmp_path / "report_slow.txt", CASES / "report_fast.txt", CASES / "route.json")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "slack_ns" not in result.stdout


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "report_fast.txt"
    empty.write_text("")
    result = run(CASES / "report_slow.txt", empty, CASES / "route.json")
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("worst slack max 996.3273", "worst slack max 996.3x73"),
    ("worst slack max 996.3273", "worst slack max INF"),
    ("worst slack max 996.3273", "worst slack max 1e+30"),
    ("worst slack max 996.3273", ""),
    ("worst slack min 0.6807", "worst slack min 0.6807\nworst slack min 0.1000"),
    ("router markers 0", "router markers"),
    ("router markers 0", "router markers 0\n[WARNING STA-1650] 6_final.spef line 1622, net clknet_1_1 not found."),
])
def test_garbled_report_fails(tmp_path, old, new):
    slow = edited(tmp_path, "report_slow.txt", old, new)
    result = run(slow, CASES / "report_fast.txt", CASES / "route.json")
    assert result.returncode != 0
    assert result.stderr.startswith("figures:")
    assert result.stdout == ""


def test_route_count_must_match_the_database(tmp_path):
    route = edited(tmp_path, "route.json", '"detailedroute__route__drc_errors": 0',
                   '"detailedroute__route__drc_errors": 2')
    result = run(CASES / "report_slow.txt", CASES / "report_fast.txt", route)
    assert result.returncode != 0
    assert "router reported 2" in result.stderr


@pytest.mark.parametrize("text", ["", "{ not json", "[]", '{"detailedroute__route__wirelength": 715}',
                                  '{"detailedroute__route__drc_errors": "0"}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    route = tmp_path / "route.json"
    route.write_text(text)
    result = run(CASES / "report_slow.txt", CASES / "report_fast.txt", route)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_route_metrics_fail(tmp_path):
    result = run(CASES / "report_slow.txt", CASES / "report_fast.txt", tmp_path / "route.json")
    assert result.returncode != 0
    assert "missing" in result.stderr
