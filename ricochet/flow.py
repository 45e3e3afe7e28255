"""Figures of the sequencer's OpenROAD flow"""

import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
STAGE = os.path.join("sky130hd", "ricochet_seq", "base")

# The corner report has four decimals and the metrics are unrounded.
METRIC_TOLERANCE_NS = 0.001

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?"
BBOX_LINE = re.compile(rf"^bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def report_paths(work):
    """The flow's reports and logs that the figures come from."""
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)
    return {
        "route_log": os.path.join(logs, "5_2_route.log"),
        "route_drc": os.path.join(reports, "5_route_drc.rpt"),
        "drc": os.path.join(reports, "6_drc.lyrdb"),
        "corner_slack": os.path.join(reports, "6_corner_slack.rpt"),
        "metrics": os.path.join(logs, "6_report.json"),
    }


def route_violations(log, drc_report):
    """Violations that the detailed router left, plus antenna nets after its repair.

    log is the detailed-route log and drc_report the router's own list of
    violations, which must agree with the log's last count."""
    done = log.find(ROUTE_DONE)
    if done < 0:
        raise ValueError("the route log never says that detail routing completed")
    counts = ROUTE_COUNT.findall(log[:done])
    if not counts:
        raise ValueError("the route log has no count of violations before routing completed")
    routed = int(counts[-1])

    # check the router's list against its count
    listed = route_list_count(drc_report)
    if listed != routed:
        raise ValueError(f"the route log counts {routed} violations but the route DRC report lists {listed}")

    # take the antenna check after routing
    antennas = ANTENNA_COUNT.findall(log[done:])
    if not antennas:
        raise ValueError("the route log has no antenna check after routing")
    return routed + int(antennas[-1])


def route_list_count(drc_report):
    """Entries in the router's list of violations, each a type, its sources and a box."""
    listed = 0
    open_entry = False
    for line in (line.strip() for line in drc_report.splitlines()):
        if not line:
            continue
        if line.startswith("violation type:") and not open_entry:
            listed += 1
            open_entry = True
        elif line.startswith("srcs:") and open_entry:
            continue
        elif BBOX_LINE.match(line) and open_entry:
            open_entry = False
        else:
            raise ValueError(f"the route DRC report holds a line that is not part of a violation: {line!r}")
    if open_entry:
        raise ValueError("the route DRC report ends inside a violation")
    return listed


def drc_violations(lyrdb):
    """Items in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ValueError(f"the DRC report is not readable XML ({error})") from None
    if root.tag != "report-database":
        raise ValueError(f"the DRC report is a {root.tag}, not a KLayout report database")
    items = root.find("items")
    if root.find("categories") is None or items is None:
        raise ValueError("the DRC report has no categories or no items section")
    return len(items.findall("item"))


def corner_slacks(report):
    """Worst slack of each check type and corner in OpenSTA path reports.

    Returns {(check, corner): slack} with check "setup" or "hold"."""
    blocks = re.split(r"^(?=Startpoint: )", report, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ValueError("the corner report does not begin with a path")
    slacks = {}
    for number, block in enumerate(blocks[1:], 1):
        path_type = re.search(r"^Path Type: (\w+)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack_lines = [SLACK_LINE.match(line) for line in block.splitlines() if "slack (" in line]
        if not path_type or path_type.group(1) not in CHECKS:
            raise ValueError(f"path {number} of the corner report has no max or min path type")
        if not corner:
            raise ValueError(f"path {number} of the corner report names no corner")
        if len(slack_lines) != 1 or slack_lines[0] is None:
            raise ValueError(f"path {number} of the corner report has no readable slack line")
        slack = float(slack_lines[0].group(1))
        if (slack < 0) != (slack_lines[0].group(2) == "VIOLATED"):
            raise ValueError(f"path {number} of the corner report gives slack {slack} as {slack_lines[0].group(2)}")
        key = (CHECKS[path_type.group(1)], corner.group(1))
        slacks[key] = min(slack, slacks.get(key, slack))

    # require both checks at both corners
    missing = [f"{check} at {corner}" for check in CHECKS.values() for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise ValueError(f"the corner report has no path for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and worst hold slack over the corners."""
    setup = min(slacks["setup", corner] for corner in CORNERS)
    hold = min(slacks["hold", corner] for corner in CORNERS)
    return setup, hold


def check_metrics(setup, hold, metrics):
    """Compare the worst slacks with the final stage's metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ValueError(f"the final metrics are not readable JSON ({error})") from None
    for name, slack in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{name}__ws"
        if not isinstance(values.get(key), (int, float)):
            raise ValueError(f"the final metrics have no number for {key}")
        if abs(values[key] - slack) > METRIC_TOLERANCE_NS:
            raise ValueError(f"the corner report gives {name} slack {slack} ns but the final metrics {values[key]} ns")


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"missing flow report {path}")
    with open(path) as handle:
        return handle.read()


def figures(work):
    """violations, setup_slack_ns and hold_slack_ns of a finished flow folder."""
    paths = report_paths(work)
    text = {name: read(path) for name, path in paths.items()}
    try:
        routed = route_violations(text["route_log"], text["route_drc"])
        drc = drc_violations(text["drc"])
        setup, hold = worst_slacks(corner_slacks(text["corner_slack"]))
        check_metrics(setup, hold, text["metrics"])
    except ValueError as error:
        raise ValueError(f"{work}: {error}") from None
    return {"violations": routed + drc, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ricochet.flow WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
