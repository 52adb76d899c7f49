import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sabel.flow_report import corner_power, corner_slacks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_reports"
REPORT_FILES = ("5_route_drc.rpt", "5_2_route.json", "6_finish_corners.rpt", "6_report.json",
                "6_finish_power.rpt")


def read(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "sabel.flow_report", str(folder), str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def copy_case(name, folder):
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def assert_fails(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# Known answers

def test_clean_case():
    result = read(CASES / "clean")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 0",
        "slow_setup_slack_ns = 298.82",
        "slow_hold_slack_ns = 0.39",
        "fast_setup_slack_ns = 299.4",
        "fast_hold_slack_ns = 0.13",
        "slow_power_uw = 2.1",
        "fast_power_uw = 3.0",
    ]


def test_violations_and_a_negative_slack_keep_their_count_and_sign():
    result = read(CASES / "violations")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "violations = 3"
    assert lines[4] == "fast_hold_slack_ns = -0.021"


# Worst endpoint in either order

def reversed_rows(text):
    """The report with the endpoint rows of every table in reverse order."""
    lines, run = [], []
    for line in text.split("\n") + [""]:
        if line.endswith(("(MET)", "(VIOLATED)")):
            run.append(line)
            continue
        lines += reversed(run)
        run = []
        lines.append(line)
    return "\n".join(lines[:-1])


def swapped_slow_setup_groups(text):
    """The report with the clk group of the slow setup section ahead of the asynchronous one."""
    head, rest = text.split("max_delay/setup group asynchronous\n", 1)
    asynchronous, rest = rest.split("max_delay/setup group clk\n", 1)
    clk, tail = rest.split("\n\n=", 1)
    return (head + "max_delay/setup group clk\n" + clk + "\n\nmax_delay/setup group asynchronous\n"
            + asynchronous.rstrip("\n") + "\n\n=" + tail)


@pytest.mark.parametrize("case", ["clean", "violations"])
@pytest.mark.parametrize("change", [reversed_rows, swapped_slow_setup_groups])
def test_worst_endpoint_is_found_in_either_order(case, change, tmp_path):
    forward = CASES / case / "6_finish_corners.rpt"
    changed = tmp_path / "6_finish_corners.rpt"
    changed.write_text(change(forward.read_text()))
    assert changed.read_text() != forward.read_text()
    assert corner_slacks(changed) == corner_slacks(forward)


def test_changed_orders_move_the_worst_rows():
    text = (CASES / "clean" / "6_finish_corners.rpt").read_text()
    reversed_text = reversed_rows(text)
    slow_setup = reversed_text.split("corner slow hold")[0]
    assert slow_setup.index("298.820") < slow_setup.index("498.480")
    fast_hold = reversed_text.split("corner fast hold")[1]
    assert fast_hold.index("0.130 (MET)") < fast_hold.index("0.150 (MET)")
    slow_setup = swapped_slow_setup_groups(text).split("corner slow hold")[0]
    assert slow_setup.index("298.820") < slow_setup.index("299.140")


# Inputs that must fail

@pytest.mark.parametrize("missing", REPORT_FILES)
def test_missing_report_fails(missing, tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    (folder / missing).unlink()
    assert_fails(read(folder), f"{missing}: report not found")


def test_garbled_report_fails():
    assert_fails(read(CASES / "garbled"), "6_finish_corners.rpt:37: unexpected line")


def test_missing_section_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    path = folder / "6_finish_corners.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("\n" + "=" * 74 + "\ncorner fast hold")] + "\n")
    assert_fails(read(folder), "no endpoints for fast hold")


def test_hold_slack_with_the_setup_sign_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_corners.rpt", "0.340    0.730    0.390 (MET)",
         "0.340    0.730   -0.390 (VIOLATED)")
    assert_fails(read(folder), "does not follow from required 0.34 and actual 0.73 of a hold check")


def test_state_against_sign_fails(tmp_path):
    folder = copy_case("violations", tmp_path / "case")
    edit(folder / "6_finish_corners.rpt", "-0.021 (VIOLATED)", "-0.021 (MET)")
    assert_fails(read(folder), "slack -0.021 marked MET")


def test_hold_group_under_a_setup_section_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_corners.rpt", "max_delay/setup group clk", "min_delay/hold group clk")
    assert_fails(read(folder), "'min_delay/hold group clk' under 'corner slow setup'")


def test_repeated_section_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_corners.rpt", "corner fast setup", "corner slow setup")
    assert_fails(read(folder), "section 'corner slow setup' appears twice")


def test_route_count_that_disagrees_with_the_report_fails(tmp_path):
    folder = copy_case("violations", tmp_path / "case")
    edit(folder / "5_2_route.json", '"detailedroute__route__drc_errors": 3',
         '"detailedroute__route__drc_errors": 2')
    assert_fails(read(folder), "lists 3 violations")


def test_unknown_line_in_the_route_report_fails(tmp_path):
    folder = copy_case("violations", tmp_path / "case")
    edit(folder / "5_route_drc.rpt", "\tsrcs: net:_029_\n", "\tsrcs: net:_029_\n[WARNING] cut off\n")
    assert_fails(read(folder), "5_route_drc.rpt:9: unexpected line")


def test_route_metric_missing_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "5_2_route.json", '"detailedroute__route__drc_errors": 0,', "")
    assert_fails(read(folder), "no detailedroute__route__drc_errors")


def test_garbled_metrics_fail(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_report.json", "298.82,", "298.82")
    assert_fails(read(folder), "6_report.json: not JSON")


def test_corner_report_from_another_run_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_report.json", "298.82", "149.41")
    assert_fails(read(folder), "worst setup slack of the corners is 298.82 ns")


# Power at the converter's activity

def swapped_power_corners(text):
    """The power report with the fast corner's table ahead of the slow one's."""
    marker = "\n" + "=" * 74 + "\ncorner fast power"
    slow, fast = text.split(marker)
    return marker.lstrip("\n") + fast.rstrip("\n") + "\n" + slow


def test_power_of_each_corner_in_either_order(tmp_path):
    forward = CASES / "clean" / "6_finish_power.rpt"
    changed = tmp_path / "6_finish_power.rpt"
    changed.write_text(swapped_power_corners(forward.read_text()))
    assert changed.read_text().index("corner fast") < changed.read_text().index("corner slow")
    for path in (forward, changed):
        assert corner_power(path) == pytest.approx({"slow": 2.1e-6, "fast": 3.0e-6}, rel=1e-9)


def test_power_total_that_is_not_the_sum_of_its_groups_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_power.rpt",
         "Total                1.5000e-06 4.0000e-07 2.0000e-07 2.1000e-06",
         "Total                3.0000e-06 8.0000e-07 4.0000e-07 4.2000e-06")
    assert_fails(read(folder), "total 4.2e-06 is not the sum of the groups")


def test_power_group_total_that_is_not_the_sum_of_its_parts_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_power.rpt", "1.0000e-07 3.0000e-07  14.3%", "1.0000e-07 6.0000e-07  14.3%")
    assert_fails(read(folder), "total 6e-07 is not the sum of its parts")


def test_power_report_without_a_corner_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    path = folder / "6_finish_power.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("\n" + "=" * 74 + "\ncorner fast power")] + "\n")
    assert_fails(read(folder), "no total power for fast")


def test_power_report_cut_before_its_total_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    path = folder / "6_finish_power.rpt"
    text = path.read_text()
    path.write_text(text[:text.rindex("Total ")])
    assert_fails(read(folder), "no total power for fast")


def test_unknown_line_in_the_power_report_fails(tmp_path):
    folder = copy_case("clean", tmp_path / "case")
    edit(folder / "6_finish_power.rpt", "Clock                2.0000e-07",
         "Clock                n/a\nClock                2.0000e-07")
    assert_fails(read(folder), "unexpected line 'Clock                n/a'")
