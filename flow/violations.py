#!/usr/bin/env python3
"""Violation count of the flow's final layout."""
import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(path):
    """Entries of the router's -output_drc report; an empty report holds none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}:{number}: line not understood: {line!r}")
    return count


def route_metrics(path):
    """Router DRC count and antenna nets from the route step's metrics (last value wins)."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    figures = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count {key}")
        figures.append(value)
    return figures


def drc_markers(path):
    """Markers of a KLayout report database, by rule."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no items in the report database")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        multiplicity = item.findtext("multiplicity") or "1"
        if not rule or not multiplicity.isdigit():
            raise ReportError(f"{path}: marker not understood")
        rules[rule] = rules.get(rule, 0) + int(multiplicity)
    return rules


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-drc", required=True, help="router's -output_drc report")
    parser.add_argument("--route-metrics", required=True, help="route step's metrics (JSON)")
    parser.add_argument("--lyrdb", required=True, help="KLayout DRC report database")
    parser.add_argument("--antenna-lyrdb", required=True,
                        help="report database of the kit's antenna deck")
    args = parser.parse_args()
    try:
        routed = route_violations(args.route_drc)
        reported, antenna = route_metrics(args.route_metrics)
        if routed != reported:
            raise ReportError(f"router report lists {routed} violations, "
                              f"its metrics {reported}")
        rules = drc_markers(args.lyrdb)
        antenna_rules = drc_markers(args.antenna_lyrdb)
    except ReportError as error:
        print(f"violations: {error}", file=sys.stderr)
        return 1
    drc = sum(rules.values())
    deck = sum(antenna_rules.values())
    print(f"violations: detailed routing {routed}, antenna nets {antenna}, KLayout DRC {drc}, "
          f"kit antenna deck {deck}")
    for rule, count in sorted(rules.items()):
        print(f"violations: rule {rule}: {count}")
    for rule, count in sorted(antenna_rules.items()):
        print(f"violations: antenna rule {rule}: {count}")
    print(f"violations = {routed + antenna + drc + deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
