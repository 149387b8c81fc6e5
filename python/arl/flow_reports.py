import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOLERANCE_NS = 0.001  # the corner report is written to 0.1 ps

SLACK_LINE = re.compile(r"^(setup|hold) (\w+) (-?\d+(?:\.\d+)?)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def read_corner_slacks(path):
    """Worst setup and hold slack of each corner, in ns, as {(check, corner): slack}."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"{path} line {number}: cannot parse {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise FlowReportError(f"{path} line {number}: {check} at {corner} given twice")
        slacks[check, corner] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (check, corner) not in slacks:
                raise FlowReportError(f"{path} has no {check} slack at the {corner} corner")
    return slacks


def worst_slack(slacks, check):
    """The least slack of one check over the corners, and the corner that gives it."""
    values = [(slack, corner) for (name, corner), slack in slacks.items() if name == check]
    if not values:
        raise FlowReportError(f"no {check} slack")
    return min(values)


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is no JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}")
    return value


def count_route_violations(path):
    """Violations in the detailed router's DRC report; an empty report means none."""
    text = read_text(path)
    count = sum(1 for line in text.splitlines() if VIOLATION_LINE.match(line))
    if text.strip() and not count:
        raise FlowReportError(f"{path} holds text but no violation entry")
    return count


def figures(logs, reports):
    """setup_slack_ns, hold_slack_ns, route_violations and the per-corner slacks."""
    logs, reports = Path(logs), Path(reports)
    slacks = read_corner_slacks(reports / "6_finish_corners.rpt")

    # The stock metrics hold the worst over both corners, which must agree.
    result = {}
    for check in CHECKS:
        slack, _ = worst_slack(slacks, check)
        metric = read_metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(slack - metric) > TOLERANCE_NS:
            raise FlowReportError(
                f"worst {check} slack over the corners is {slack} ns, "
                f"but the finish metrics give {metric} ns"
            )
        result[f"{check}_slack_ns"] = slack

    violations = count_route_violations(reports / "5_route_drc.rpt")
    metric = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != metric:
        raise FlowReportError(
            f"the route DRC report lists {violations} violations, "
            f"but the route metrics give {metric}"
        )
    result["route_violations"] = violations
    return result, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the arl_ctrl flow from its reports.")
    parser.add_argument("--logs", required=True, help="the flow's log folder of arl_ctrl")
    parser.add_argument("--reports", required=True, help="the flow's report folder of arl_ctrl")
    args = parser.parse_args(argv)
    try:
        result, slacks = figures(args.logs, args.reports)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (check, corner), slack in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} is {slack:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
