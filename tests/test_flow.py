import json
from pathlib import Path

import pytest

from pamring import flow

CASES = Path(__file__).parent / "cases"


def report():
    return (CASES / "flow_timing.rpt").read_text()


def reversed_paths(text, section):
    """The report with the paths of one section in the opposite order."""
    head, _, rest = text.partition(f"== {section}\n")
    body, marker, tail = rest.partition("\n== ")
    first, *paths = body.split("Startpoint:")
    body = first + "".join("Startpoint:" + path for path in reversed(paths))
    return head + f"== {section}\n" + body + marker + tail


# timing at one library

def test_timing_known_report():
    figures = flow.timing(report())
    assert figures["setup_slack_ns"] == pytest.approx(0.211)
    assert figures["hold_slack_ns"] == pytest.approx(0.0175)
    assert figures["power_w"] == pytest.approx(2.10e-4)
    assert figures["core_area_um2"] == pytest.approx(1296.0)


def test_worst_path_in_either_order():
    text = report()
    swapped = reversed_paths(reversed_paths(text, "setup"), "hold")
    assert swapped != text
    assert swapped.index("most[3]") < swapped.index("counter.binary[7]")
    figures = flow.timing(swapped)
    assert figures["setup_slack_ns"] == pytest.approx(0.211)
    assert figures["hold_slack_ns"] == pytest.approx(0.0175)


def test_violated_slack_is_negative():
    text = report().replace("211.00   slack (MET)", "-35.00   slack (VIOLATED)")
    assert flow.timing(text)["setup_slack_ns"] == pytest.approx(-0.035)
    text = report().replace("28.10   slack (MET)", "-4.20   slack (VIOLATED)")
    assert flow.timing(text)["hold_slack_ns"] == pytest.approx(-0.0042)


def test_time_unit_scales():
    text = report().replace(" time 1ps", " time 1ns")
    assert flow.timing(text)["setup_slack_ns"] == pytest.approx(211.0)


@pytest.mark.parametrize("old, new, message", [
    (" time 1ps\n", "", "time unit"),
    ("== hold\n", "", "no section hold"),
    ("== area\n", "", "no section area"),
    ("211.00   slack (MET)", "-35.00   slack (MET)", "marked MET"),
    ("17.50   slack (MET)", "17.50   slack", "path types"),
    ("Path Type: min", "Path Type: max", "not of type min"),
    ("Power (Watts)", "Power", "no unit"),
    ("Total                  1.61e-04", "Total", "no total"),
    ("core_area_um2 1296.000", "core_area_um2", "no core area"),
    ("4.88e-05   9.00e-08   2.10e-04", "4.88e-05   9.00e-08   2.10e-03", "sum of its parts"),
])
def test_garbled_report_fails(old, new, message):
    text = report()
    assert old in text
    with pytest.raises(ValueError, match=message):
        flow.timing(text.replace(old, new, 1))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.timing("")
    with pytest.raises(ValueError, match="no slack"):
        flow.worst_slack_ns("No paths found.\n", "max", 1e-3)


# route violations

def test_route_violations_known():
    text = (CASES / "flow_route.json").read_text()
    assert flow.route_violations(text) == 0
    metrics = json.loads(text)
    metrics["detailedroute__route__drc_errors"] = 17
    assert flow.route_violations(json.dumps(metrics)) == 17


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 21544}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": true}",
    "[0]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ValueError):
        flow.route_violations(text)


def test_utilization_is_the_last_design_area_line():
    log = ("Design area 452 um^2 12% utilization.\n[INFO IFP-0107] Defining die area\n"
           "Design area 466 um^2 31% utilization.\n")
    assert flow.utilization_pct(log) == pytest.approx(31)
    assert flow.utilization_pct(log.replace("31%", "322%")) == pytest.approx(322)


def test_utilization_needs_its_line():
    with pytest.raises(ValueError):
        flow.utilization_pct("[INFO IFP-0107] Defining die area using utilization: 30.00%\n")
    with pytest.raises(ValueError):
        flow.utilization_pct("Design area 0 um^2 0% utilization.\n")
