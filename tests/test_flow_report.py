import pathlib

import pytest

from gilt_radix import flow_report
from gilt_radix.flow_report import FlowReportError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def report():
    return (CASES / "corners.rpt").read_text()


@pytest.fixture
def route_drc():
    return (CASES / "route_drc.rpt").read_text()


def replace_once(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


# KNOWN FIGURES

def test_known_report(report, route_drc):
    figures = flow_report.figures(report, route_drc)
    assert figures.violations == 2 + 1 + 0
    assert figures.setup_slack_ns == pytest.approx(107.88)
    assert figures.hold_slack_ns == pytest.approx(0.104)
    assert figures.power_mw == pytest.approx(0.0271)
    assert figures.power_down_mw == pytest.approx(0.00646)
    assert figures.cells == 1129 - 707 - 99
    assert figures.area_um2 == pytest.approx(3405)


def test_clean_route_has_no_markers():
    assert flow_report.route_drc_violations("") == 0


def test_unrouted_nets_count(report, route_drc):
    report = replace_once(report, "unrouted nets 0", "unrouted nets 3")
    assert flow_report.figures(report, route_drc).violations == 2 + 1 + 3


# WORSE CORNER

def test_slow_corner_worse(report, route_drc):
    report = replace_once(report, "p1                                     0.570",
                          "p1                                    -0.020")
    figures = flow_report.figures(report, route_drc)
    assert figures.hold_slack_ns == pytest.approx(-0.020)
    assert figures.setup_slack_ns == pytest.approx(107.88)


def test_fast_corner_worse(report, route_drc):
    report = replace_once(report, "p1                                   109.000",
                          "p1                                    98.500")
    figures = flow_report.figures(report, route_drc)
    assert figures.setup_slack_ns == pytest.approx(98.5)
    assert figures.hold_slack_ns == pytest.approx(0.104)


# MISSING OR GARBLED

@pytest.mark.parametrize("title", ["slow setup", "fast hold", "typical power", "cell usage",
                                   "design area", "antennas", "unrouted nets",
                                   "typical power activity", "power-down power"])
def test_missing_section_raises(report, route_drc, title):
    report = replace_once(report, f"==== {title}\n", "==== something else\n")
    with pytest.raises(FlowReportError):
        flow_report.figures(report, route_drc)


@pytest.mark.parametrize("old, new", [
    ("p1                                   107.880", "p1                                       INF"),
    ("p1                                     0.104", "p1                                     0.1x4"),
    ("asynchronous                         123.570\np1                                   109.000", ""),
    ("Total                  2.08e-05", "Sum                    2.08e-05"),
    ("Total                  5.12e-06", "Sum                    5.12e-06"),
    ("vcd          1024\n", "vcd          all\n"),
    ("vcd          1021\n", ""),
    ("  Total                                  1129    7369.57", ""),
    ("Design area 3405 um^2", "Design area ? um^2"),
    ("Found 1 net violations", "Found some net violations"),
    ("unrouted nets 0", "unrouted nets none"),
])
def test_garbled_section_raises(report, route_drc, old, new):
    report = replace_once(report, old, new)
    with pytest.raises(FlowReportError):
        flow_report.figures(report, route_drc)


def test_power_without_simulated_activity_raises(report, route_drc):
    report = replace_once(report, "vcd          1021\nunannotated     3",
                          "vcd            21\nunannotated  1003")
    with pytest.raises(FlowReportError, match="simulated activity"):
        flow_report.figures(report, route_drc)


def test_garbled_drc_report_raises(report, route_drc):
    with pytest.raises(FlowReportError):
        flow_report.figures(report, route_drc.replace("bbox = ", "box "))
    with pytest.raises(FlowReportError):
        flow_report.route_drc_violations("routing did not finish\n")
