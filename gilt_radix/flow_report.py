import math
import re
from dataclasses import dataclass

CORNERS = ("slow", "fast")
ANNOTATED_FRACTION = 0.95   # pins whose activity must come from the simulation
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(ValueError):
    pass


@dataclass
class FlowFigures:
    violations: int
    setup_slack_ns: float
    hold_slack_ns: float
    power_mw: float
    power_down_mw: float
    cells: int
    area_um2: float


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text} is not a finite figure")
    return value


def sections(text):
    """The report of flow/report.tcl, split at its '==== title' lines."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("==== "):
            title = line[5:].strip()
            if title in found:
                raise FlowReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(parts, title):
    if title not in parts:
        raise FlowReportError(f"the report has no section '{title}'")
    return parts[title]


# TIMING

def worst_slack(text, what):
    """Worst slack over the path groups of 'report_checks -format slack_only'."""
    slacks = []
    rows = False
    for line in text.splitlines():
        if re.match(r"^-{8,}\s*$", line):
            rows = True
            continue
        if not rows or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FlowReportError(f"{what}: unexpected row '{line.strip()}'")
        slacks.append(number(fields[1], what))
    if not slacks:
        raise FlowReportError(f"{what}: no path group has a slack")
    return min(slacks)


def corner_slacks(parts, check):
    return {corner: worst_slack(section(parts, f"{corner} {check}"), f"{corner} {check}")
            for corner in CORNERS}


# POWER AND SIZE

def total_power_w(text):
    """Total of a report_power table, in watts."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            return number(fields[4], "total power")
    raise FlowReportError("the power table has no Total row")


def annotated_fraction(text, what):
    """Share of pins that report_activity_annotation found in the dump."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not fields[1].isdigit():
            raise FlowReportError(f"{what}: unexpected row '{line.strip()}'")
        counts[fields[0]] = int(fields[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowReportError(f"{what}: no count of pins from the dump and of pins without activity")
    return counts["vcd"] / sum(counts.values())


def simulated_power_mw(parts, title):
    """Total power of a section whose activity comes from a dump of the routed netlist."""
    fraction = annotated_fraction(section(parts, f"{title} activity"), f"{title} activity")
    if fraction < ANNOTATED_FRACTION:
        raise FlowReportError(f"{title}: only {100 * fraction:.1f} % of the pins have simulated activity")
    return 1e3 * total_power_w(section(parts, title))


def cell_usage(text):
    """Rows of report_cell_usage as {type: (count, area)}."""
    rows = {}
    table = False
    for line in text.splitlines():
        if line.startswith("Cell type report:"):
            table = True
            continue
        match = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if table and match:
            rows[match.group(1)] = (int(match.group(2)), number(match.group(3), match.group(1)))
    if "Total" not in rows:
        raise FlowReportError("the cell usage table has no Total row")
    return rows


def logic_cells(text):
    """Placed cells without fill and well taps, which carry no logic."""
    rows = cell_usage(text)
    physical = sum(rows.get(name, (0, 0.0))[0] for name in ("Fill cell", "Tap cell"))
    return rows["Total"][0] - physical


def design_area_um2(text):
    match = re.search(rf"^Design area ({NUMBER}) um\^2", text, re.MULTILINE)
    if not match:
        raise FlowReportError("no 'Design area' line")
    return number(match.group(1), "design area")


# ROUTING

def route_drc_violations(text):
    """Markers in detailed_route's DRC report; the file is empty when routing is clean."""
    markers = len(re.findall(r"^violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = ", text, re.MULTILINE))
    if markers != boxes or (text.strip() and not markers):
        raise FlowReportError("the DRC report does not read as detailed_route's markers")
    return markers


def antenna_violations(text):
    match = re.findall(r"Found (\d+) net violations", text)
    if len(match) != 1:
        raise FlowReportError("the antenna check gives no single count of net violations")
    return int(match[0])


def unrouted_nets(text):
    match = re.findall(r"^unrouted nets (\d+)\s*$", text, re.MULTILINE)
    if len(match) != 1:
        raise FlowReportError("no count of unrouted nets")
    return int(match[0])


# FIGURES

def figures(report, route_drc):
    """Figures of the routed logic from flow/report.tcl's report and the DRC report."""
    parts = sections(report)
    setup = corner_slacks(parts, "setup")
    hold = corner_slacks(parts, "hold")
    violations = (route_drc_violations(route_drc)
                  + antenna_violations(section(parts, "antennas"))
                  + unrouted_nets(section(parts, "unrouted nets")))
    return FlowFigures(
        violations=violations,
        setup_slack_ns=min(setup.values()),
        hold_slack_ns=min(hold.values()),
        power_mw=simulated_power_mw(parts, "typical power"),
        power_down_mw=simulated_power_mw(parts, "power-down power"),
        cells=logic_cells(section(parts, "cell usage")),
        area_um2=design_area_um2(section(parts, "design area")),
    )
