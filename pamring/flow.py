"""Figures of the logic's OpenROAD flow, read from its reports."""

import json
import re

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
SECTIONS = ("setup", "hold", "power", "area")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^\s*Path Type: (\w+)\s*$", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def sections(text):
    """Splits a timing report of flow/sta.tcl into its sections, each led by a line '== NAME'."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise ValueError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ValueError(f"report has no section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def time_unit_ns(text):
    """The report's time unit in ns, from the 'time 1ps' line of report_units."""
    found = re.search(r"^\s*time 1(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError("report gives no time unit")
    return TIME_UNITS[found.group(1)]


def worst_slack_ns(text, path_type, unit_ns):
    """Least slack of the paths in a report_checks section, in ns.

    Every path must carry the given path type (max for setup, min for hold), and a slack's sign must
    agree with its MET or VIOLATED.
    """
    types = PATH_TYPE.findall(text)
    slacks = SLACK.findall(text)
    if not slacks:
        raise ValueError(f"no slack in the {path_type} paths")
    if len(types) != len(slacks):
        raise ValueError(f"{len(types)} path types for {len(slacks)} slacks")
    if any(found != path_type for found in types):
        raise ValueError(f"a path is not of type {path_type}")
    values = []
    for value, verdict in slacks:
        value = float(value)
        if (value < 0) != (verdict == "VIOLATED"):
            raise ValueError(f"slack {value} marked {verdict}")
        values.append(value * unit_ns)
    return min(values)


def total_power_w(text):
    """Total power of report_power, in W."""
    if "(Watts)" not in text:
        raise ValueError("power report gives no unit")
    found = re.search(rf"^\s*Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\d+(?:\.\d+)?%\s*$",
                      text, re.MULTILINE)
    if not found:
        raise ValueError("power report has no total")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError(f"power total {total:g} W is not the sum of its parts")
    return total


def core_area_um2(text):
    found = re.search(rf"^core_area_um2 ({NUMBER})\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError("report gives no core area")
    area = float(found.group(1))
    if area <= 0:
        raise ValueError(f"core area {area}")
    return area


def timing(text):
    """Setup and hold slack in ns, total power in W and core area in um2 from one library's report."""
    parts = sections(text)
    unit = time_unit_ns(parts["setup"])
    return {
        "setup_slack_ns": worst_slack_ns(parts["setup"], "max", unit),
        "hold_slack_ns": worst_slack_ns(parts["hold"], "min", unit),
        "power_w": total_power_w(parts["power"]),
        "core_area_um2": core_area_um2(parts["area"]),
    }


def route_violations(text):
    """Violations left by the detailed router, from the metrics file of its step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are no JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"route metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{key} is {count!r}")
    return count


def utilization_pct(text):
    """Standard-cell utilization of the core, from the floorplan step's last design area line."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError("the floorplan log gives no design area")
    area, share = (float(value) for value in found[-1])
    if area <= 0 or share <= 0:
        raise ValueError(f"design area {area} um^2 at {share}% is no layout")
    return share
