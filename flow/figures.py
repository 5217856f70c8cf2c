"""Figures of the sequencer's flow: routing violations and the worst slack over the corners."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"
VIOLATION = re.compile(r"^violation type: \S", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FlowError(f"{what} {path} cannot be read: {err}") from err


def count_violations(report):
    """Violations in the detailed router's DRC report; a clean route leaves it empty."""
    count = len(VIOLATION.findall(report))
    if count == 0 and report.strip():
        raise FlowError("DRC report holds text but no violation")
    blocks = report.count("bbox = ")
    if blocks != count:
        raise FlowError(f"DRC report has {count} violations but {blocks} boxes")
    return count


def route_errors(metrics):
    """The router's own final count from its metrics (JSON text)."""
    try:
        value = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, TypeError, KeyError) as err:
        raise FlowError(f"no {ROUTE_METRIC} in the route metrics") from err
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {value!r}")
    return value


def violations(report, metrics):
    """The report's count, which the router's metric must confirm."""
    counted = count_violations(report)
    reported = route_errors(metrics)
    if counted != reported:
        raise FlowError(f"DRC report lists {counted} violations, the router counted {reported}")
    return counted


def read_slack(text):
    """setup_slack_ns and hold_slack_ns of one corner, each exactly once."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in SLACK_KEYS:
            raise FlowError(f"unexpected line in a slack report: {line!r}")
        name, number = match.groups()
        if name in values:
            raise FlowError(f"{name} given twice")
        try:
            value = float(number)
        except ValueError as err:
            raise FlowError(f"{name} is not a number: {number!r}") from err
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {number!r}")
        values[name] = value
    missing = [key for key in SLACK_KEYS if key not in values]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return values


def worst_slack(corners):
    """The least setup and hold slack over a {corner: slack dict} mapping."""
    if not corners:
        raise FlowError("no corner to judge")
    return {key: min(values[key] for values in corners.values()) for key in SLACK_KEYS}


def figures(drc_report, route_metrics, slack_reports):
    corners = {corner: read_slack(_read(path, f"slack report of {corner}"))
               for corner, path in slack_reports.items()}
    result = {"violations": violations(_read(drc_report, "DRC report"),
                                       _read(route_metrics, "route metrics"))}
    result.update(worst_slack(corners))
    for corner, values in corners.items():
        for key in SLACK_KEYS:
            result[key.replace("_ns", f"_{corner}_ns")] = values[key]
    return result


def _corner_path(text):
    corner, sep, path = text.partition("=")
    if not sep or not re.fullmatch(r"\w+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, not {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--slack", required=True, action="append", type=_corner_path,
                        help="CORNER=PATH, once for each corner")
    args = parser.parse_args(argv)

    slack_reports = dict(args.slack)
    if len(slack_reports) != len(args.slack):
        parser.error("a corner is given twice")

    try:
        result = figures(args.drc, args.route_metrics, slack_reports)
    except FlowError as err:
        print(f"flow figures: {err}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
