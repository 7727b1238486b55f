import subprocess
import sys
from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(report.__file__)
MAX_PATHS = "report_checks -path_delay max"


def finish(name):
    return report.sections((CASES / f"flow_finish_{name}.rpt").read_text())


def case(name):
    return (CASES / name).read_text()


def flow_folders(tmp_path, finish_name="met", route_log="flow_route_clean.log", drc=""):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_finish.rpt").write_text(case(f"flow_finish_{finish_name}.rpt"))
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(case(route_log))
    return reports, logs


def run(reports, logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)], capture_output=True, text=True)


# FINAL REPORT
def test_met_report_known_answer():
    found = finish("met")
    assert report.setup_slack(found) == pytest.approx(9.39)
    assert report.hold_slack(found) == pytest.approx(0.15)
    assert report.electrical_violations(found) == 0


def test_violated_report_keeps_the_signs_and_sums_the_counts():
    found = finish("violated")
    assert report.setup_slack(found) == pytest.approx(-1.25)
    assert report.hold_slack(found) == pytest.approx(-0.04)
    assert report.electrical_violations(found) == 6


def test_worst_path_in_either_order():
    # worst last among the met paths, first among the violated ones
    assert min(report.path_slacks(finish("met")[MAX_PATHS], MAX_PATHS)) == pytest.approx(9.39)
    assert min(report.path_slacks(finish("violated")[MAX_PATHS], MAX_PATHS)) == pytest.approx(-1.25)
    assert report.hold_slack(finish("met")) == pytest.approx(0.15)
    assert report.hold_slack(finish("violated")) == pytest.approx(-0.04)


def test_setup_takes_a_path_below_the_worst_slack_line():
    text = case("flow_finish_met.rpt").replace("worst slack max 9.39", "worst slack max 12.00")
    assert report.setup_slack(report.sections(text)) == pytest.approx(9.39)
    text = case("flow_finish_met.rpt").replace("worst slack max 9.39", "worst slack max 4.10")
    assert report.setup_slack(report.sections(text)) == pytest.approx(4.10)


def test_truncated_report_fails():
    found = finish("truncated")
    with pytest.raises(report.ReportError, match="no path"):
        report.setup_slack(found)
    with pytest.raises(report.ReportError, match="max_slew_violation_count"):
        report.electrical_violations(found)


@pytest.mark.parametrize("old, new, reader", [
    ("0.15   slack (MET)", "-0.15   slack (MET)", report.hold_slack),
    ("9.39   slack (MET)", "9.39   slack (VIOLATED)", report.setup_slack),
    ("0.25   slack (MET)", "0.2S   slack (MET)", report.hold_slack),
    ("worst slack max 9.39", "worst slack max nan", report.setup_slack),
    ("max fanout violation count 0", "max fanout violation count many", report.electrical_violations),
])
def test_garbled_line_fails(old, new, reader):
    text = case("flow_finish_met.rpt")
    assert old in text
    reader(report.sections(text))
    with pytest.raises(report.ReportError):
        reader(report.sections(text.replace(old, new)))


def test_repeated_section_fails():
    text = case("flow_finish_met.rpt")
    with pytest.raises(report.ReportError, match="twice"):
        report.sections(text + text)


# DETAILED ROUTER
def test_clean_route():
    assert report.route_violations(case("flow_route_clean.log"), "") == 0


def test_route_counts_the_last_pass_and_its_antennas():
    assert report.route_violations(case("flow_route_left.log"), case("flow_route_left.rpt")) == 3


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(report.ReportError, match="lists 0"):
        report.route_violations(case("flow_route_left.log"), "")
    with pytest.raises(report.ReportError, match="lists 2"):
        report.route_violations(case("flow_route_clean.log"), case("flow_route_left.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(report.ReportError, match="end of routing"):
        report.route_violations(case("flow_route_unfinished.log"), "")


def test_route_without_antenna_check_fails():
    log = case("flow_route_clean.log").split("[INFO DRT-0180]")[0]
    with pytest.raises(report.ReportError, match="antenna"):
        report.route_violations(log, "")


# COMMAND
def test_command_prints_three_figures(tmp_path):
    result = run(*flow_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 9.39", "hold_slack_ns = 0.15", "violations = 0"]


def test_command_on_a_violated_design(tmp_path):
    folders = flow_folders(tmp_path, "violated", "flow_route_left.log", case("flow_route_left.rpt"))
    result = run(*folders)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = -1.25", "hold_slack_ns = -0.04", "violations = 9"]


@pytest.mark.parametrize("missing", ["reports/6_finish.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log"])
def test_command_fails_on_a_missing_report(tmp_path, missing):
    folders = flow_folders(tmp_path)
    (tmp_path / missing).unlink()
    result = run(*folders)
    assert result.returncode != 0
    assert Path(missing).name in result.stderr
    assert result.stdout == ""


def test_command_fails_on_a_truncated_report(tmp_path):
    result = run(*flow_folders(tmp_path, "truncated"))
    assert result.returncode != 0
    assert "no path" in result.stderr
