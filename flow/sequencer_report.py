import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
TIMING_LINES = {
    "warnings": re.compile(r"^constraint warnings = (\d+)$"),
    "electrical": re.compile(r"^electrical violations = (\d+)$"),
    "setup": re.compile(r"^worst setup slack ns = (\S+)$"),
    "hold": re.compile(r"^worst hold slack ns = (\S+)$"),
}
# OpenSTA gives a huge slack when no path is constrained.
LARGEST_SLACK_NS = 1e6
# Density and fill coverage are rules of the whole chip after fill, not of a block.
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def timing(path, corner):
    lines = read(path).splitlines()
    if f"timing corner {corner}" not in lines:
        raise ReportError(f"{path} is not the {corner} corner's timing")
    values = {}
    for key, pattern in TIMING_LINES.items():
        found = [match.group(1) for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines for '{pattern.pattern}'")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: unreadable number '{found[0]}'")
        if not math.isfinite(values[key]):
            raise ReportError(f"{path}: unreadable number '{found[0]}'")
    if values["warnings"]:
        raise ReportError(f"{path}: check_setup gave {values['warnings']:.0f} warnings")
    for key in ("setup", "hold"):
        if abs(values[key]) >= LARGEST_SLACK_NS:
            raise ReportError(f"{path}: no constrained {key} path")
    return values


def route_report(path):
    # Each violation starts at a 'violation type:' line; its details follow, indented.
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}:{number}: unparsed line '{line}'")
        elif line.strip() and count == 0:
            raise ReportError(f"{path}:{number}: details before any violation")
    return count


def route_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})")
    values = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        # The flow writes -1 for a check it skipped.
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        values[key] = value
    return values


def layout_drc(path):
    """Violations of the kit's deck on the finished layout: (block rules, chip density rules)."""
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a KLayout report database ({error})")
    descriptions = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    if not descriptions:
        raise ReportError(f"{path}: no rule categories")
    items = database.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    block = density = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"{path}: violation of an unknown rule '{name}'")
        if DENSITY_RULE.search(descriptions[name]):
            density += 1
        else:
            block += 1
    return block, density


def main(arguments):
    if len(arguments) != 5:
        raise ReportError("usage: sequencer_report.py SLOW_LOG FAST_LOG ROUTE_DRC_REPORT ROUTE_METRICS "
                          "LAYOUT_DRC_DATABASE")
    slow_log, fast_log, drc_report, metrics_file, layout_database = arguments
    corners = {"slow": timing(slow_log, "slow"), "fast": timing(fast_log, "fast")}
    drc = route_report(drc_report)
    metrics = route_metrics(metrics_file)
    if drc != metrics["detailedroute__route__drc_errors"]:
        raise ReportError(f"the router's report lists {drc} violations and its metrics "
                          f"{metrics['detailedroute__route__drc_errors']}")
    layout_block, layout_density = layout_drc(layout_database)

    lines = []
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    lines.append(f"violations = {drc + metrics['detailedroute__antenna__violating__nets'] + layout_block}")
    lines.append(f"layout_drc_violations = {layout_block}")
    lines.append(f"density_violations = {layout_density}")
    electrical = sum(int(corners[corner]["electrical"]) for corner in CORNERS)
    lines.append(f"electrical_violations = {electrical}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"sequencer_report: {error}", file=sys.stderr)
        sys.exit(1)
