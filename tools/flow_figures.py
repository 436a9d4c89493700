"""Routing violations and worst slacks of the routed trim logic, from the OpenROAD flow's own reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type:")
RULE = re.compile(r"^=+$")

# The text reports print slack to 10 ps, the metrics in full.
ROUNDING_NS = 0.006


def read_metrics(path, keys):
    """The named numbers of one of the flow's metrics files."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise ValueError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is not a number ({value!r})")
        values[key] = value
    return values


def sections(text):
    """{title: lines} of a report made of sections, each a title between a rule of '=' and one of '-'."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines) and lines[index + 2].startswith("---"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def worst_path_slack(lines, title):
    """The least slack of the paths listed in a report_checks section."""
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            slacks.append(float(match[1]))
    if not slacks:
        raise ValueError(f"no path slack under '{title}'")
    return min(slacks)


def route_violations(logs, reports):
    count = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    count = count["detailedroute__route__drc_errors"]
    if count != int(count) or count < 0:
        raise ValueError(f"detailed route reports {count} violations")
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ValueError(f"{drc}: no such file")
    listed = sum(1 for line in drc.read_text().splitlines() if VIOLATION.match(line))
    if listed != count:
        raise ValueError(f"{drc} lists {listed} violations where the route metrics count {count}")
    return int(count)


def slacks(logs, reports):
    """Worst setup and hold slack in ns, over every corner of the final report."""
    metrics = read_metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    setup = metrics["finish__timing__setup__ws"]
    hold = metrics["finish__timing__hold__ws"]
    for name, value in (("setup", setup), ("hold", hold)):
        # OpenSTA gives a huge slack where no path is constrained.
        if abs(value) > 1e6:
            raise ValueError(f"worst {name} slack {value} ns: no constrained path")

    path = reports / "6_finish.rpt"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = sections(path.read_text())
    power = found.get("finish report_power")
    if power is None:
        raise ValueError(f"{path}: no section 'finish report_power'")
    for corner in CORNERS:
        if f"Corner: {corner}" not in (line.strip() for line in power):
            raise ValueError(f"{path}: corner {corner} was not timed")
    for title, value in (("finish report_checks -path_delay max", setup),
                         ("finish report_checks -path_delay min", hold)):
        if title not in found:
            raise ValueError(f"{path}: no section '{title}'")
        listed = worst_path_slack(found[title], title)
        if abs(listed - value) > ROUNDING_NS:
            raise ValueError(f"{path}: worst path under '{title}' has {listed} ns where the metrics give {value} ns")
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routed trim logic's figures for signoff.")
    parser.add_argument("--logs", required=True, type=Path, help="the flow's log folder of the design")
    parser.add_argument("--reports", required=True, type=Path, help="the flow's report folder of the design")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.logs, args.reports)
        setup, hold = slacks(args.logs, args.reports)
    except ValueError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
