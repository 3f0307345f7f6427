import argparse
import json
import math
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/sinc2_decimator/base"
SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
ROUTE = "detailedroute__route__drc_errors"
CELLS = "finish__design__instance__count"
FILL_CELLS = "finish__design__instance__count__class:fill_cell"


class FlowReportError(ValueError):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value != int(value) or value < 0:
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def drc_violations(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None
    return sum(1 for line in lines if line.strip().startswith("violation type:"))


def figures(work):
    """Worst setup and hold slack over both corners, and the router's violations."""
    logs = Path(work) / "logs" / STAGE
    reports = Path(work) / "reports" / STAGE

    final = logs / "6_report.json"
    metrics = read_metrics(final)
    setup = number(metrics, SETUP, final)
    hold = number(metrics, HOLD, final)
    cells = count(metrics, CELLS, final)
    fill_cells = count(metrics, FILL_CELLS, final)

    # The router's last count and its report must agree, so that neither is read from an earlier run.
    route = logs / "5_2_route.json"
    violations = count(read_metrics(route), ROUTE, route)
    listed = drc_violations(reports / "5_route_drc.rpt")
    if listed != violations:
        raise FlowReportError(f"{route} counts {violations} routing violations, 5_route_drc.rpt lists {listed}")

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations,
            "cells": cells, "fill_cells": fill_cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign-off figures from a finished ORFS run of the decimator.")
    parser.add_argument("work", help="the run's WORK_HOME")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"routed design: {found['cells']} cells and {found['fill_cells']} fill cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
