"""Flow figures of turia_seq from the OpenROAD reports"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what} line, found {len(found)}")
    return found[0]


def worst_slack(text, check):
    """Worst slack in ns from report_worst_slack -max (setup) or -min (hold)."""
    word = {"setup": "max", "hold": "min"}[check]
    value = only_match(rf"^worst slack {word} (\S+)\s*$", text, f"worst slack {word}")
    try:
        slack = float(value)
    except ValueError:
        raise ReportError(f"{check} slack '{value}' is not a number") from None
    # OpenSTA gives an unconstrained design an infinite or 1e30 slack
    if not math.isfinite(slack) or abs(slack) >= 1e29:
        raise ReportError(f"{check} slack '{value}' means that no path was timed")
    return slack


def check_parasitics(text):
    # read_spef only warns about nets and pins that the database lacks
    stray = re.findall(r"^\[(?:WARNING|ERROR) STA-16\d\d\].*$", text, re.MULTILINE)
    if stray:
        raise ReportError(f"the parasitics do not match the design: {stray[0]}")


def router_markers(text):
    return int(only_match(r"^router markers (\d+)\s*$", text, "router markers"))


def route_metric(path):
    try:
        metrics = json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} has no count {ROUTE_METRIC}")
    return value


def figures(slow_report, fast_report, route_json):
    reports = {"slow": read_report(slow_report), "fast": read_report(fast_report)}
    for text in reports.values():
        check_parasitics(text)
    lines = []
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            slack = worst_slack(reports[corner], check)
            lines.append(f"{check}_slack_ns = {slack:.4f}")

    # Take the count from the database and match it with the router's own metric
    markers = {corner: router_markers(text) for corner, text in reports.items()}
    if markers["slow"] != markers["fast"]:
        raise ReportError(f"router markers differ between corners: {markers}")
    metric = route_metric(route_json)
    if metric != markers["slow"]:
        raise ReportError(f"database holds {markers['slow']} router markers, "
                          f"the router reported {metric}")
    lines.append(f"route_violations = {metric}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="report at the slow corner")
    parser.add_argument("--fast", required=True, help="report at the fast corner")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed router")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.slow, args.fast, args.route)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
