#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


# Density and coverage rules are judged on the assembled chip after its own fill, so a
# block of this size can never meet them alone. They are printed but not counted.
CHIP_LEVEL_RULE = re.compile(r"global\b.*\bdensity|coverage ratio for any", re.IGNORECASE)

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(encoding="utf-8", errors="replace")


def route_violations(path):
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: no violation records in a non-empty report")
    return count


def antenna_violations(path):
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read_text(path))
    if not found:
        raise ReportError(f"{path}: no antenna check result")
    return int(found[-1])


def final_drc_violations(path):
    """Counted and chip-level item totals of a KLayout report database."""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: not a KLayout report database")

    descriptions = {}
    for category in categories.iter("category"):
        descriptions[category.findtext("name", "").strip()] = category.findtext("description", "")
    if not descriptions:
        raise ReportError(f"{path}: no rules listed")

    counted = 0
    chip_level = {}
    for item in items.findall("item"):
        name = item.findtext("category", "").strip().strip("'")
        if name not in descriptions:
            raise ReportError(f"{path}: item of unknown rule {name!r}")
        multiplicity = int(item.findtext("multiplicity", "1"))
        if CHIP_LEVEL_RULE.search(descriptions[name]):
            chip_level[name] = chip_level.get(name, 0) + multiplicity
        else:
            counted += multiplicity
    return counted, chip_level


def read_slacks(path):
    values = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: unparsed line {line!r}")
        name, value = match.groups()
        if name in values:
            raise ReportError(f"{path}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number") from None

    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise ReportError(f"{path}: no {name}")
        # an unconstrained design reports a slack of about 1e30
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise ReportError(f"{path}: {name} = {values[name]} means nothing was timed")
        slacks.append(values[name])
    return tuple(slacks)


def worst_slacks(paths):
    if not paths:
        raise ReportError("no slack report given")
    corners = [read_slacks(path) for path in paths]
    return min(setup for setup, _ in corners), min(hold for _, hold in corners)


def flow_slacks(path):
    """The flow's own final setup and hold slack, for comparison."""
    try:
        metrics = json.loads(read_text(path))
        return float(metrics["finish__timing__setup__ws"]), float(metrics["finish__timing__hold__ws"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: no final slack ({error})") from None


def figures(route_drc, route_log, final_drc, slack_files):
    routing = route_violations(route_drc)
    antenna = antenna_violations(route_log)
    drc, chip_level = final_drc_violations(final_drc)
    setup, hold = worst_slacks(slack_files)
    details = {"routing": routing, "antenna": antenna, "final_drc": drc, "chip_level": chip_level}
    return routing + antenna + drc, setup, hold, details


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and worst slacks of the routed sequencer")
    parser.add_argument("--route-drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed routing log, for the antenna check")
    parser.add_argument("--final-drc", required=True, help="KLayout report database of the final GDS")
    parser.add_argument("--slack", nargs="+", required=True, help="one slack file for each corner")
    parser.add_argument("--flow-metrics", help="the flow's final metrics (JSON), printed beside the figures")
    args = parser.parse_args(argv)

    try:
        violations, setup, hold, details = figures(args.route_drc, args.route_log, args.final_drc, args.slack)
        own = flow_slacks(args.flow_metrics) if args.flow_metrics else None
    except (ReportError, OSError, ValueError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    chip_level = ", ".join(f"{name} {count}" for name, count in sorted(details["chip_level"].items()))
    print(f"routing {details['routing']}, antenna {details['antenna']}, final drc {details['final_drc']}",
          file=sys.stderr)
    print(f"chip-level density items left out: {chip_level or 'none'}", file=sys.stderr)
    if own:
        print(f"flow's own final slack: setup {own[0]:.4f} ns, hold {own[1]:.4f} ns", file=sys.stderr)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
