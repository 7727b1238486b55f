#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

RULE = re.compile(r"^=+$")
DASHES = re.compile(r"^-+$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SETUP = re.compile(r"^worst slack max (-?\d+\.\d+)$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_ENTRY = re.compile(r"^violation type: ")

# Electrical counts of the final design, by section and line
ELECTRICAL = {
    "max_slew_violation_count": re.compile(r"^max slew violation count (\d+)$"),
    "max_fanout_violation_count": re.compile(r"^max fanout violation count (\d+)$"),
    "max_cap_violation_count": re.compile(r"^max cap violation count (\d+)$"),
}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def sections(text, stage="finish"):
    """The report's sections by title, each a list of its lines."""
    lines = text.splitlines()
    found = {}
    title = None
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        heading = lines[index + 1].strip() if index + 1 < len(lines) else ""
        under = lines[index + 2].strip() if index + 2 < len(lines) else ""
        if RULE.match(line) and heading.startswith(stage + " ") and DASHES.match(under):
            title = heading[len(stage) + 1:]
            if title in found:
                raise ReportError(f"section '{stage} {title}' appears twice")
            found[title] = []
            index += 3
            continue
        if title is not None:
            found[title].append(lines[index])
        index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section '{title}' in the final report")
    return found[title]


def path_slacks(lines, title):
    """Every path's slack in one report_checks section, checked against its MET or VIOLATED."""
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"'{title}': unreadable slack line '{line.strip()}'")
        value = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (value < 0):
            raise ReportError(f"'{title}': slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"'{title}' holds no path")
    return slacks


def one_match(lines, pattern, title):
    values = [match.group(1) for match in map(pattern.match, (line.strip() for line in lines)) if match]
    if len(values) != 1:
        raise ReportError(f"'{title}': expected one line like '{pattern.pattern}', found {len(values)}")
    return values[0]


def setup_slack(found):
    title = "report_worst_slack"
    worst = float(one_match(section(found, title), WORST_SETUP, title))
    title = "report_checks -path_delay max"
    return min([worst] + path_slacks(section(found, title), title))


def hold_slack(found):
    title = "report_checks -path_delay min"
    return min(path_slacks(section(found, title), title))


def electrical_violations(found):
    return sum(int(one_match(section(found, title), pattern, title)) for title, pattern in ELECTRICAL.items())


def route_violations(log_text, drc_text):
    """Violations that the detailed router left, read from its log and checked against its DRC report."""
    lines = [line.strip() for line in log_text.splitlines()]
    if ROUTE_DONE not in lines:
        raise ReportError("the detailed router's log does not reach the end of routing")
    # A repair of antennas routes again, so the last pass counts.
    done = len(lines) - 1 - lines[::-1].index(ROUTE_DONE)
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.match, lines[:done]) if match]
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise ReportError(f"the router's log ends with {counts[-1]} violations but its DRC report lists {entries}")

    antennas = [int(match.group(1)) for match in map(ANTENNA_COUNT.match, lines[done:]) if match]
    if not antennas:
        raise ReportError("the detailed router's log gives no antenna check after routing")
    return counts[-1] + antennas[-1]


def figures(reports, logs):
    found = sections(read(Path(reports) / "6_finish.rpt"))
    route = route_violations(read(Path(logs) / "5_2_route.log"), read(Path(reports) / "5_route_drc.rpt"))

    # violations: DRC left by the detailed router, antenna nets after routing, and max slew,
    # max capacitance and max fanout of the final design at either corner
    return {
        "setup_slack_ns": setup_slack(found),
        "hold_slack_ns": hold_slack(found),
        "violations": route + electrical_violations(found),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the routed control")
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", help="the flow's logs folder of the design")
    args = parser.parse_args(arguments)
    try:
        found = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.2f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
