"""Slack and routing figures of the logic from the OpenROAD flow's own metrics.

The final report's worst setup and hold slack already cover every corner the
flow loaded, with the SDC's derate. Route violations are the detailed router's
DRC count plus the nets that break the antenna rule after routing.
"""
import argparse
import json
import math
import sys
from pathlib import Path

from measure.waveform import MeasureError

CORNERS = ("slow", "fast")


def load_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} does not parse: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path} holds no metrics table")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise MeasureError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise MeasureError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def corners_read(log_path):
    """Check that the final report loaded the slow and the fast Liberty."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    text = log_path.read_text()
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in text:
            raise MeasureError(f"{log_path} shows no Liberty read for the {corner} corner")


def figures(logs):
    logs = Path(logs)
    corners_read(logs / "6_report.log")
    final = load_metrics(logs / "6_report.json")
    route = load_metrics(logs / "5_2_route.json")
    return {
        "setup_slack_ns": number(final, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": number(final, "finish__timing__hold__ws", "6_report.json"),
        "route_violations": count(route, "detailedroute__route__drc_errors", "5_2_route.json")
        + count(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", help="the flow's log folder of the design")
    args = parser.parse_args(argv)
    try:
        result = figures(args.logs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
