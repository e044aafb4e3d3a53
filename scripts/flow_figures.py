#!/usr/bin/env python3
"""Prints the routed violations and the worst slacks of a finished OpenROAD-flow-scripts run."""
import json
import math
import re
import sys
from pathlib import Path

# the stock flow reports a slack of about 1e30 when no path is constrained
NO_PATH = 1e29


def metrics(path):
    """The metrics that one step of the flow wrote. Raises ValueError when they can't be read."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a table of metrics")
    return data


def number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is {value!r}")
    return value


def count(data, key, path):
    value = number(data, key, path)
    if value < 0 or value != int(value):
        raise ValueError(f"{path}: {key} is {value!r}")
    return int(value)


def drc_entries(path):
    """Violations listed in the detailed router's report. It writes the file even when it is empty."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    return len(re.findall(r"^\s*violation type:", text, re.M))


def figures(logs, reports):
    route_json = Path(logs) / "5_2_route.json"
    final_json = Path(logs) / "6_report.json"
    route = metrics(route_json)
    final = metrics(final_json)

    # the report and the metric are both taken, so that neither can hide a violation
    drc = max(count(route, "detailedroute__route__drc_errors", route_json),
              drc_entries(Path(reports) / "5_route_drc.rpt"))
    antenna = count(route, "detailedroute__antenna__violating__nets", route_json)

    setup = number(final, "finish__timing__setup__ws", final_json)
    hold = number(final, "finish__timing__hold__ws", final_json)
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) >= NO_PATH:
            raise ValueError(f"{final_json}: no constrained {name} path")

    return {"route_violations": drc + antenna, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    run = Path("sky130hd", "rcs_bist", "base")
    try:
        found = figures(Path(arguments[0], "logs", run), Path(arguments[0], "reports", run))
    except ValueError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
