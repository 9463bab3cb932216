"""Route violations and worst slacks of the cal_sar flow run, read from its reports."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s+(max|min)\s*$")
MAX_BORROW_LINE = re.compile(r"^max time borrow\s+(-?\d+\.\d+)\s*$")
ACTUAL_BORROW_LINE = re.compile(r"^actual time borrow\s+(-?\d+\.\d+)\s*$")
ROUTE_DONE_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def path_margins(text, path_type):
    """Margin of every path in an OpenSTA report_checks report, in ns.

    A latch that borrows time reports a slack of zero and hands the borrowed time on
    to the next stage, so its margin is the borrow it has left.
    """
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    paths = [block for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise ReportError("no timing path in the report")
    if blocks[0].strip():
        raise ReportError(f"unexpected text before the first path: {blocks[0].strip()[:60]!r}")

    margins = []
    for block in paths:
        lines = block.splitlines()
        types = [m.group(1) for m in map(PATH_TYPE_LINE.match, lines) if m]
        slacks = [m for m in map(SLACK_LINE.match, lines) if m]
        if types != [path_type]:
            raise ReportError(f"path of type {types}, expected {path_type}")
        if len(slacks) != 1:
            raise ReportError(f"{len(slacks)} slack lines in one path")

        slack = float(slacks[0].group(1))
        if (slacks[0].group(2) == "MET") != (slack >= 0):
            raise ReportError(f"slack {slack} marked {slacks[0].group(2)}")

        if "Time Borrowing Information" in block and slack >= 0:
            maximum = [float(m.group(1)) for m in map(MAX_BORROW_LINE.match, lines) if m]
            actual = [float(m.group(1)) for m in map(ACTUAL_BORROW_LINE.match, lines) if m]
            if len(maximum) != 1 or len(actual) != 1:
                raise ReportError("time borrowing without its maximum and actual borrow")
            slack = maximum[0] - actual[0]
        margins.append(slack)
    return margins


def worst_slack(text, path_type):
    return min(path_margins(text, path_type))


def route_violations(log_text, drc_text):
    """Detailed-route violations left at the end of routing, plus antenna nets."""
    if not ROUTE_DONE_LINE.search(log_text):
        raise ReportError("the detailed router did not finish")
    counts = [int(m.group(1)) for m in ROUTE_VIOLATIONS_LINE.finditer(log_text)]
    antennas = [int(m.group(1)) for m in ANTENNA_LINE.finditer(log_text)]
    if not counts:
        raise ReportError("no violation count in the route log")
    if not antennas:
        raise ReportError("no antenna check in the route log")

    # The router writes one entry per violation into its DRC report.
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if listed != counts[-1]:
        raise ReportError(f"route log ends with {counts[-1]} violations, DRC report lists {listed}")
    return counts[-1] + antennas[-1]


def figures(work):
    work = Path(work)
    logs = work / "logs/ihp-sg13g2/cal_sar/base"
    reports = work / "reports/ihp-sg13g2/cal_sar/base"
    sta = work / "sta"

    values = {
        "route_violations": route_violations(
            (logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text()
        )
    }
    for corner in CORNERS:
        values[f"{corner}_setup_slack_ns"] = worst_slack((sta / f"{corner}_setup.rpt").read_text(), "max")
        values[f"{corner}_hold_slack_ns"] = worst_slack((sta / f"{corner}_hold.rpt").read_text(), "min")
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (OSError, ReportError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
