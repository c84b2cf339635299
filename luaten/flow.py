import json
import math
import pathlib
import re
import xml.etree.ElementTree as ElementTree

from luaten.sim import SimulationError

DESIGN = pathlib.PurePath("ihp-sg13g2", "cal_sar", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_VIOLATIONS = re.compile(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
CORNER_SLACK = re.compile(r"^(\w+) (\w+) ([-+]?\d+\.\d+)$")
# global and windowed density rules, judged on the chip after its own fill
DENSITY = re.compile(r"(?i)\bdensity\b|coverage ratio")


def read_text(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as failure:
        raise SimulationError(f"the flow left no {path} ({failure.strerror})") from None


def route_violations(log):
    """The detailed router's violation count after its last iteration."""
    counts = ROUTE_VIOLATIONS.findall(read_text(log))
    if not counts:
        raise SimulationError(f"{log} reports no violation count of the detailed router")
    return int(counts[-1])


def corner_slacks(report):
    """{corner: {check: ns}} from the report that the final stage writes for each corner."""
    slacks = {}
    for line in read_text(report).splitlines():
        if not line.strip():
            continue
        match = CORNER_SLACK.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise SimulationError(f"{report}: unreadable line {line.strip()[:80]!r}")
        corner, check, value = match[1], match[2], float(match[3])
        if check in slacks.get(corner, {}):
            raise SimulationError(f"{report} gives {corner} {check} twice")
        slacks.setdefault(corner, {})[check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if check not in slacks.get(corner, {})]
    if missing:
        raise SimulationError(f"{report} has no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """The worst of setup and hold at each corner."""
    return {corner: min(checks.values()) for corner, checks in slacks.items()}


def drc_counts(database):
    """(rule violations, density violations) of the KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(database))
    except ElementTree.ParseError as failure:
        raise SimulationError(f"{database} is not a report database ({failure})") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise SimulationError(f"{database} lacks the categories or the items of a report database")

    descriptions = {}
    for category in categories.iter("category"):
        descriptions[category.findtext("name", "")] = category.findtext("description", "")
    if not descriptions:
        raise SimulationError(f"{database} names no rule")

    rules = density = 0
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'")
        if name not in descriptions:
            raise SimulationError(f"{database} has an item of the unknown rule {name!r}")
        if DENSITY.search(descriptions[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def metrics(path, *names):
    """Numbers from an ORFS metrics file."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as failure:
        raise SimulationError(f"{path} is not JSON ({failure})") from None
    if not isinstance(data, dict):
        raise SimulationError(f"{path} holds no metrics")
    values = []
    for name in names:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{path} has no number for {name}")
        values.append(value)
    return values


def figures(work):
    """The bench's figures from a finished run of flow/run.sh in the folder work."""
    work = pathlib.Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN

    results = {}
    results["route_violations"] = route_violations(logs / "5_2_route.log")
    nets, pins = metrics(logs / "5_2_route.json", "detailedroute__antenna__violating__nets",
                         "detailedroute__antenna__violating__pins")
    results["antenna_violations"] = int(nets + pins)
    results["drc_violations"], results["density_violations"] = drc_counts(reports / "6_drc.lyrdb")
    results["violations"] = results["route_violations"] + results["antenna_violations"] + results["drc_violations"]

    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    for corner in CORNERS:
        for check in CHECKS:
            results[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    for corner, slack in worst_slacks(slacks).items():
        results[f"slack_{corner}_ns"] = slack

    area, cells = metrics(logs / "6_report.json", "finish__design__core__area",
                          "finish__design__instance__count__stdcell")
    results["core_area_um2"] = area
    results["cells"] = int(cells)
    return results
