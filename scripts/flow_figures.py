import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

# Rules of the kit's deck that judge density over the whole chip or over
# 800 um windows. A 120 um block can't meet them alone; the chip's fill does.
CHIP_DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

ELECTRICAL_CHECKS = ("max_slew", "max_capacitance", "max_fanout")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_ROW = re.compile(r"(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
COUNT_ROW = re.compile(r"(\w+) (\d+)")


class FlowReportError(ValueError):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"can't read {path}: {error}") from None


# ROUTER
def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the route log has no violation count")
    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"unreadable line in the router's DRC report: {line!r}")
    if listed != int(counts[-1]):
        raise FlowReportError(f"the router's DRC report lists {listed} violations and its log counts {counts[-1]}")
    return listed


def antenna_violations(log_text):
    counts = ANTENNA_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the route log has no antenna check")
    return int(counts[-1])


# KLAYOUT
def layout_violations(lyrdb_text):
    """Items of the kit's DRC deck outside the chip-level density rules, and those inside them."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"the KLayout report is not XML: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None or len(categories) == 0:
        raise FlowReportError("the KLayout report has no rules or no item list")
    block, chip = 0, 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise FlowReportError("a KLayout item names no rule")
        if rule in CHIP_DENSITY_RULES:
            chip += 1
        else:
            block += 1
    return block, chip


# TIMING
def timing_sections(text):
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise FlowReportError(f"section {current!r} appears twice in the timing report")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise FlowReportError(f"text before the first section of the timing report: {line!r}")
        else:
            sections[current].append(line)
    return sections


def section(sections, name):
    if name not in sections:
        raise FlowReportError(f"the timing report has no section {name!r}")
    return sections[name]


def worst_slack(lines, name):
    """Smallest slack of a slack_only table: a header, a rule, then one group a row."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1].strip()) != {"-"}:
        raise FlowReportError(f"section {name!r} is not a slack table")
    slacks = []
    for row in rows[2:]:
        match = SLACK_ROW.fullmatch(row.strip())
        if not match:
            raise FlowReportError(f"unreadable slack row in section {name!r}: {row!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def electrical_violations(lines):
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = COUNT_ROW.fullmatch(line.strip())
        if not match or match.group(1) not in ELECTRICAL_CHECKS:
            raise FlowReportError(f"unreadable line in the electrical section: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    missing = [check for check in ELECTRICAL_CHECKS if check not in counts]
    if missing:
        raise FlowReportError(f"the electrical section has no {', '.join(missing)}")
    return sum(counts.values())


def timing_figures(text):
    sections = timing_sections(text)
    unchecked = [line.strip() for line in section(sections, "check_setup") if line.strip()]
    if unchecked:
        raise FlowReportError(f"the constraints leave paths untimed: {'; '.join(unchecked)}")
    slack = {
        corner: min(worst_slack(section(sections, f"{corner} {delay}"), f"{corner} {delay}") for delay in ("max", "min"))
        for corner in CORNERS
    }
    return slack, electrical_violations(section(sections, "electrical"))


# FIGURES
def figures(route_log, route_drc, lyrdb, timing):
    slack, electrical = timing_figures(timing)
    block, chip = layout_violations(lyrdb)
    violations = route_violations(route_log, route_drc) + antenna_violations(route_log) + block + electrical
    return {
        "violations": violations,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "chip_density_items": chip,
    }


def main(argv):
    usage = "ROUTE_LOG ROUTE_DRC KLAYOUT_LYRDB TIMING_REPORT"
    if len(argv) != 5:
        print(f"usage: flow_figures.py {usage}", file=sys.stderr)
        return 2
    try:
        found = figures(*(read_text(path) for path in argv[1:]))
    except FlowReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"chip_density_items = {found['chip_density_items']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
