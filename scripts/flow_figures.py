"""Slack and routing figures of a finished OpenROAD flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

# OpenSTA reports an unconstrained design's slack as about 1e30
UNCONSTRAINED = 1e20

VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"missing report {path}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"unreadable report {path}: {error}")


def number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
        raise ReportError(f"{path}: {key} is {value!r}, so no path was timed")
    return float(value)


def last_violation_count(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"missing log {path}")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError(f"{path} has no line 'Number of violations = N.'")
    return int(counts[-1])


def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)

    # Timing, worst over every corner of the flow
    final = logs / "6_report.json"
    metrics = read_json(final)
    setup = number(metrics, "finish__timing__setup__ws", final)
    hold = number(metrics, "finish__timing__hold__ws", final)

    # Routing
    route = logs / "5_2_route.json"
    errors = number(read_json(route), "detailedroute__route__drc_errors", route)
    if errors < 0 or errors != int(errors):
        raise ReportError(f"{route}: {errors} is no count of violations")
    logged = last_violation_count(logs / "5_2_route.log")
    if logged != errors:
        raise ReportError(f"the route log ends on {logged} violations, {route} gives {int(errors)}")
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ReportError(f"missing report {drc}")
    if errors == 0 and drc.read_text().strip():
        raise ReportError(f"{drc} lists violations where the router counted none")

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": int(errors)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("platform")
    parser.add_argument("design")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args()

    tail = Path(args.platform) / args.design / args.variant
    try:
        found = figures(args.work / "logs" / tail, args.work / "reports" / tail)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
