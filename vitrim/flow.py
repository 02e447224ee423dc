"""Figures of the wake controller's run through the stock OpenROAD flow (flow/run.sh).

    python3 -m vitrim.flow REPORTS LOGS

reads the flow's reports and logs of vitrim_wake and prints, as "name = number": violations
(the detailed router's DRC, the antenna check and KLayout's DRC without the chip-level density
rules), setup_slack_ns (slow corner), hold_slack_ns (fast corner), derate_pct, leakage_nw (fast
Liberty) and cells, with the parts of the count, the other check at each corner and the leakage
from the slow Liberty.
"""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from vitrim import post

ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
KLAYOUT_COUNT = re.compile(r"Number of DRC errors: (\d+)")

# the global density and coverage rules hold for the whole chip, whose fill comes last
CHIP_LEVEL = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(ValueError):
    """A report of the flow is missing or can't be read."""


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"no {what} in the log")
    return int(counts[-1])


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    listed = sum(1 for line in report.split("\n") if line.startswith("violation type:"))
    counted = last_count(ROUTE_COUNT, log, "count of the detailed router's violations")
    if listed != counted:
        raise FlowError(f"the router's report lists {listed} violations and its log counts {counted}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule in the flow's last check after routing."""
    return last_count(ANTENNA_COUNT, log, "antenna check")


def klayout_violations(database, log):
    """KLayout's DRC items as (counted, chip-level); the log's total must match the items."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout's report can't be read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError("KLayout's report has no categories or items")
    described = {}
    for category in categories.iter("category"):
        described[category.findtext("name", "")] = category.findtext("description", "")

    counted = chip_level = 0
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'\"")
        if CHIP_LEVEL.search(described.get(name, "")):
            chip_level += 1
        else:
            counted += 1

    total = last_count(KLAYOUT_COUNT, log, "count of KLayout's DRC errors")
    if total != counted + chip_level:
        raise FlowError(f"KLayout's report holds {counted + chip_level} items and its log counts {total}")
    return counted, chip_level


def figures(text, names):
    """The named figures that a Tcl step printed, each present and finite."""
    found = post.values(text)
    picked = {}
    for name in names:
        if name not in found:
            raise FlowError(f"{name} was not printed")
        if not math.isfinite(found[name]):
            raise FlowError(f"{name} is {found[name]}")
        picked[name] = found[name]
    return picked


def derate_pct(late, early):
    """The smaller of the late and early derates, in percent, from the ratios of derated to plain arrival."""
    return round(100 * min(late - 1, 1 - early), 2)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text(errors="replace")


def measure(reports, logs):
    reports, logs = Path(reports), Path(logs)
    route = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antenna = antenna_violations(read(logs / "5_2_route.log"))
    klayout, chip_level = klayout_violations(read(reports / "6_drc.lyrdb"), read(logs / "6_drc.log"))
    timing = figures(read(logs / "timing.log"), ["setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns",
                                                 "hold_slack_slow_ns", "derate_late", "derate_early"])
    fast = figures(read(logs / "leakage_fast.log"), ["leakage_nw", "cells"])
    slow = figures(read(logs / "leakage_slow.log"), ["leakage_nw", "cells"])
    if fast["cells"] != slow["cells"]:
        raise FlowError(f"the two leakage runs count {fast['cells']:g} and {slow['cells']:g} cells")
    return {
        "violations": route + antenna + klayout,
        "route_drc": route,
        "antenna_nets": antenna,
        "klayout_drc": klayout,
        "klayout_density": chip_level,
        "setup_slack_ns": timing["setup_slack_ns"],
        "hold_slack_ns": timing["hold_slack_ns"],
        "setup_slack_fast_ns": timing["setup_slack_fast_ns"],
        "hold_slack_slow_ns": timing["hold_slack_slow_ns"],
        "derate_pct": derate_pct(timing["derate_late"], timing["derate_early"]),
        "leakage_nw": fast["leakage_nw"],
        "leakage_slow_nw": slow["leakage_nw"],
        "cells": int(fast["cells"]),
    }


def main(argv):
    if len(argv) != 2:
        raise FlowError("usage: python3 -m vitrim.flow REPORTS LOGS")
    for name, value in measure(*argv).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"vitrim.flow: {error}")
