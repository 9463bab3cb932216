import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from flow_figures import ReportError, figures, main, route_violations, worst_slack  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# worst path, in either order
@pytest.mark.parametrize("name", ["flow_setup_worst_first.rpt", "flow_setup_worst_last.rpt"])
def test_worst_setup_slack_is_the_smallest(name):
    assert worst_slack(read(name), "max") == pytest.approx(3.114, abs=1e-9)


def test_violated_slack_stays_negative():
    assert worst_slack(read("flow_setup_violated.rpt"), "max") == pytest.approx(-0.250, abs=1e-9)


def test_hold_report():
    assert worst_slack(read("flow_hold.rpt"), "min") == pytest.approx(0.196, abs=1e-9)


# the latch reports zero slack and has 9.882 - 0.759 ns of borrow left
def test_latch_margin_is_the_borrow_left():
    assert worst_slack(read("flow_setup_latch.rpt"), "max") == pytest.approx(9.123, abs=1e-9)


def test_setup_report_read_as_hold_fails():
    with pytest.raises(ReportError):
        worst_slack(read("flow_setup_worst_first.rpt"), "min")


@pytest.mark.parametrize("name", ["flow_setup_garbled.rpt", "flow_setup_no_paths.rpt"])
def test_garbled_or_empty_report_fails(name):
    with pytest.raises(ReportError):
        worst_slack(read(name), "max")


def test_latch_without_borrow_figures_fails():
    text = read("flow_setup_latch.rpt").replace("max time borrow", "time borrow limit")
    with pytest.raises(ReportError):
        worst_slack(text, "max")


def test_clean_route():
    assert route_violations(read("flow_route_clean.log"), read("flow_drc_clean.rpt")) == 0


def test_violations_left_after_routing():
    assert route_violations(read("flow_route_three_left.log"), read("flow_drc_three.rpt")) == 3


def test_antenna_nets_count_as_violations():
    text = read("flow_route_clean.log").replace("Found 0 net violations", "Found 2 net violations")
    assert route_violations(text, read("flow_drc_clean.rpt")) == 2


def test_unfinished_route_fails():
    with pytest.raises(ReportError):
        route_violations(read("flow_route_unfinished.log"), read("flow_drc_clean.rpt"))


def test_route_log_and_drc_report_disagree():
    with pytest.raises(ReportError):
        route_violations(read("flow_route_clean.log"), read("flow_drc_three.rpt"))


# each corner its own reports, so a slow and fast swap shows in the figures
REPORTS = {
    "slow_setup.rpt": "flow_setup_worst_last.rpt",
    "slow_hold.rpt": "flow_hold.rpt",
    "fast_setup.rpt": "flow_setup_latch.rpt",
    "fast_hold.rpt": "flow_hold_fast.rpt",
}


def make_work(folder, **replaced):
    logs = folder / "logs/ihp-sg13g2/cal_sar/base"
    reports = folder / "reports/ihp-sg13g2/cal_sar/base"
    sta = folder / "sta"
    for path in (logs, reports, sta):
        path.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_drc_clean.rpt", reports / "5_route_drc.rpt")
    for name, case in REPORTS.items():
        shutil.copy(CASES / replaced.get(name.replace(".rpt", ""), case), sta / name)


def test_fast_hold_case():
    assert worst_slack(read("flow_hold_fast.rpt"), "min") == pytest.approx(0.087, abs=1e-9)


def test_figures_of_a_work_folder(tmp_path, capsys):
    make_work(tmp_path)
    assert main(["flow_figures.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "route_violations = 0",
        "slow_setup_slack_ns = 3.114",
        "slow_hold_slack_ns = 0.196",
        "fast_setup_slack_ns = 9.123",
        "fast_hold_slack_ns = 0.087",
    ]


def test_missing_report_fails(tmp_path, capsys):
    make_work(tmp_path)
    (tmp_path / "sta/fast_hold.rpt").unlink()
    assert main(["flow_figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_report_in_a_work_folder_fails(tmp_path, capsys):
    make_work(tmp_path, fast_hold="flow_setup_garbled.rpt")
    assert main(["flow_figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(ReportError):
        figures(tmp_path)
