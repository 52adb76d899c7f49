"""Routing violations, corner slacks and power of sabel_ctrl from the ORFS flow's own reports."""

import json
import math
import re
import sys
from pathlib import Path

FLOW_PATH = Path("ihp-sg13g2") / "sabel_ctrl" / "base"
REPORTS = Path("build/flow/reports") / FLOW_PATH
LOGS = Path("build/flow/logs") / FLOW_PATH

DRC_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
CORNER_REPORT = "6_finish_corners.rpt"
POWER_REPORT = "6_finish_power.rpt"
FINAL_METRICS = "6_report.json"

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

# Rows are printed to 1 ps
ROUNDING_NS = 0.0015

RULE = re.compile(r"^(=+|-+)$")
SECTION = re.compile(r"^corner (\w+) (\w+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
HEADERS = ("Required Actual", "Endpoint Delay Delay Slack")
NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^(?P<endpoint>\S+) \((?P<kind>[^()]+)\)\s+(?P<required>{NUMBER})\s+"
                 rf"(?P<actual>{NUMBER})\s+(?P<slack>{NUMBER}) \((?P<state>MET|VIOLATED)\)$")
POWER_SECTION = re.compile(r"^corner (\w+) power$")
POWER_HEADERS = ("Group Internal Switching Leakage Total", "Power Power Power Power (Watts)")
POWER_ROW = re.compile(rf"^(?P<group>[A-Z][a-z]+)\s+(?P<internal>{NUMBER}(?:e[-+]\d+)?)\s+"
                       rf"(?P<switching>{NUMBER}(?:e[-+]\d+)?)\s+(?P<leakage>{NUMBER}(?:e[-+]\d+)?)\s+"
                       rf"(?P<total>{NUMBER}(?:e[-+]\d+)?)\s+(?P<share>{NUMBER})%$")
POWER_SHARES = re.compile(rf"^{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


class FlowReportError(Exception):
    """A flow report that is missing, incomplete or not in the expected layout."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report not found")
    return path.read_text(errors="replace")


def read_metric(path, key):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(report_path, metrics_path):
    """Violations left by the detailed router, counted in its report and checked against its metric."""
    listed = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if VIOLATION.match(line):
            listed += 1
        elif not (VIOLATION_DETAIL.match(line) and listed):
            raise FlowReportError(f"{report_path}:{number}: unexpected line {line!r}")
    counted = read_metric(metrics_path, "detailedroute__route__drc_errors")
    if counted != int(counted) or counted != listed:
        raise FlowReportError(f"{report_path} lists {listed} violations, "
                              f"{metrics_path} counts {counted}")
    return listed


def corner_slacks(path):
    """{(corner, check): worst slack in ns} of the corner report, over every path group."""
    slacks = {}
    section = group = None
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or RULE.match(line):
            continue
        if match := SECTION.match(line):
            section = match.groups()
            if section[0] not in CORNERS or section[1] not in CHECKS:
                raise FlowReportError(f"{where}: unknown section {line!r}")
            if section in slacks:
                raise FlowReportError(f"{where}: section {line!r} appears twice")
            slacks[section] = []
            group = None
        elif match := GROUP.match(line):
            if section is None or match.group(1) != CHECKS[section[1]]:
                under = f"corner {' '.join(section)}" if section else "no section"
                raise FlowReportError(f"{where}: {line!r} under {under!r}")
            group = match.group(2)
        elif " ".join(line.split()) in HEADERS:
            if group is None:
                raise FlowReportError(f"{where}: table header outside a path group")
        elif match := ROW.match(line):
            if group is None:
                raise FlowReportError(f"{where}: endpoint outside a path group")
            slacks[section].append(row_slack(match, section[1], where))
        else:
            raise FlowReportError(f"{where}: unexpected line {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if not slacks.get((corner, check))]
    if missing:
        raise FlowReportError(f"{path}: no endpoints for {', '.join(missing)}")
    return {section: min(values) for section, values in slacks.items()}


def row_slack(match, check, where):
    """The slack of one endpoint row, once it agrees with the row's own times and state."""
    required, actual, slack = (float(match.group(name)) for name in ("required", "actual", "slack"))
    # A hold check is met when the data comes later than required, a setup check when earlier
    expected = actual - required if check == "hold" else required - actual
    if abs(expected - slack) > 2 * ROUNDING_NS:
        raise FlowReportError(f"{where}: slack {slack} does not follow from required {required} "
                              f"and actual {actual} of a {check} check")
    if (slack < 0) != (match.group("state") == "VIOLATED"):
        raise FlowReportError(f"{where}: slack {slack} marked {match.group('state')}")
    return slack


def corner_power(path):
    """{corner: total power in W} of the power report at the converter's activity.

    Each corner's total must be the sum of its groups, and each group's total the sum of its
    internal, switching and leakage parts, to the report's four digits.
    """
    totals = {}
    section = groups = None
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or RULE.match(line) or POWER_SHARES.match(line):
            continue
        if match := POWER_SECTION.match(line):
            section = match.group(1)
            if section not in CORNERS:
                raise FlowReportError(f"{where}: unknown section {line!r}")
            if section in totals:
                raise FlowReportError(f"{where}: section {line!r} appears twice")
            totals[section] = None
            groups = {}
        elif " ".join(line.split()) in POWER_HEADERS:
            if section is None:
                raise FlowReportError(f"{where}: table header outside a corner")
        elif match := POWER_ROW.match(line):
            if section is None:
                raise FlowReportError(f"{where}: power row outside a corner")
            parts = [float(match.group(name)) for name in ("internal", "switching", "leakage")]
            total = float(match.group("total"))
            if not math.isclose(sum(parts), total, rel_tol=2e-3, abs_tol=1e-12):
                raise FlowReportError(f"{where}: total {total} is not the sum of its parts")
            name = match.group("group")
            if name == "Total":
                if set(groups) != set(POWER_GROUPS):
                    raise FlowReportError(f"{where}: total before the groups "
                                          f"{', '.join(POWER_GROUPS)}")
                if not math.isclose(sum(groups.values()), total, rel_tol=2e-3, abs_tol=1e-12):
                    raise FlowReportError(f"{where}: total {total} is not the sum of the groups")
                totals[section] = total
                section = None
            elif name in POWER_GROUPS and name not in groups:
                groups[name] = total
            else:
                raise FlowReportError(f"{where}: unexpected group {name!r}")
        else:
            raise FlowReportError(f"{where}: unexpected line {line!r}")
    missing = [corner for corner in CORNERS if totals.get(corner) is None]
    if missing:
        raise FlowReportError(f"{path}: no total power for {', '.join(missing)}")
    return totals


def check_against_flow(slacks, metrics_path):
    """The worst of both corners must be the final report's own worst slack."""
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        flow = read_metric(metrics_path, key)
        if abs(worst - flow) > ROUNDING_NS:
            raise FlowReportError(f"worst {check} slack of the corners is {worst} ns, "
                                  f"{metrics_path} has {flow} ns")


def figures(reports=REPORTS, logs=LOGS):
    reports, logs = Path(reports), Path(logs)
    violations = route_violations(reports / DRC_REPORT, logs / ROUTE_METRICS)
    slacks = corner_slacks(reports / CORNER_REPORT)
    check_against_flow(slacks, logs / FINAL_METRICS)
    power = corner_power(reports / POWER_REPORT)
    found = [("violations", violations)]
    for corner in CORNERS:
        for check in CHECKS:
            found.append((f"{corner}_{check}_slack_ns", slacks[(corner, check)]))
    for corner in CORNERS:
        found.append((f"{corner}_power_uw", round(power[corner] * 1e6, 6)))
    return found


def main(argv):
    if len(argv) not in (0, 2):
        print("usage: python3 -m sabel.flow_report [REPORTS LOGS]", file=sys.stderr)
        return 1
    try:
        found = figures(*argv)
    except FlowReportError as error:
        print(f"sabel.flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
