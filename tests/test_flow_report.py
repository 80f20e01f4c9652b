import pathlib

import pytest

from flow import report

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_slow_slack.rpt"
FAST = CASES / "flow_fast_slack.rpt"


# corner summaries

def test_slack_summary_values():
    slow = report.read_slack(SLOW)
    assert slow == {"corner": "slow", "setup_slack_ns": 0.8125, "hold_slack_ns": 0.0412,
                    "endpoints": 412}


def test_worst_is_taken_per_check_in_either_order():
    slow, fast = report.read_slack(SLOW), report.read_slack(FAST)
    for reports in ([slow, fast], [fast, slow]):
        setup, setup_corner, hold, hold_corner = report.worst_slack(reports)
        assert (setup, setup_corner) == (0.8125, "slow")
        assert (hold, hold_corner) == (-0.0170, "fast")


def test_same_corner_twice_fails():
    slow = report.read_slack(SLOW)
    with pytest.raises(report.ReportError):
        report.worst_slack([slow, slow])
    with pytest.raises(report.ReportError):
        report.worst_slack([])


def test_unconstrained_design_fails():
    with pytest.raises(report.ReportError):
        report.read_slack(CASES / "flow_unconstrained_slack.rpt")


def test_garbled_or_missing_summary_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_slack(CASES / "flow_garbled_slack.rpt")
    with pytest.raises(report.ReportError):
        report.read_slack(tmp_path / "absent.rpt")

    short = tmp_path / "short.rpt"
    short.write_text("corner slow\nsetup_slack_ns 0.5\nendpoints 12\n")
    with pytest.raises(report.ReportError):
        report.read_slack(short)

    noise = tmp_path / "noise.rpt"
    noise.write_text(SLOW.read_text() + "Error: sta crashed\n")
    with pytest.raises(report.ReportError):
        report.read_slack(noise)


# detailed router

def test_route_violations_are_the_last_iteration():
    assert report.route_violations(CASES / "flow_route_clean.log",
                                   CASES / "flow_route_clean_drc.rpt") == 0
    assert report.route_violations(CASES / "flow_route_left.log",
                                   CASES / "flow_route_left_drc.rpt") == 2


def test_route_report_must_agree_with_log():
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / "flow_route_clean.log", CASES / "flow_route_left_drc.rpt")
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / "flow_route_left.log", CASES / "flow_route_clean_drc.rpt")


def test_route_garbled_or_missing_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / "flow_route_garbled.log", CASES / "flow_route_clean_drc.rpt")
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / "flow_route_clean.log", tmp_path / "absent.rpt")
    empty = tmp_path / "empty.log"
    empty.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(report.ReportError):
        report.route_violations(empty, CASES / "flow_route_clean_drc.rpt")


# command

def test_main_prints_three_figures(capsys):
    code = report.main(["--slack", str(SLOW), str(FAST),
                        "--route-log", str(CASES / "flow_route_left.log"),
                        "--drc", str(CASES / "flow_route_left_drc.rpt"),
                        "--synth", str(CASES / "flow_synth_stat.txt")])
    out = capsys.readouterr()
    assert code == 0
    assert out.out.splitlines() == ["setup_slack_ns = 0.8125", "hold_slack_ns = -0.0170",
                                    "route_violations = 2"]
    assert "2406 cells" in out.err


def test_main_prints_nothing_on_a_bad_report(capsys, tmp_path):
    broken = tmp_path / "fast.rpt"
    broken.write_text(FAST.read_text().replace("hold_slack_ns -0.0170", "hold_slack_ns INF"))
    code = report.main(["--slack", str(SLOW), str(broken),
                        "--route-log", str(CASES / "flow_route_clean.log"),
                        "--drc", str(CASES / "flow_route_clean_drc.rpt")])
    out = capsys.readouterr()
    assert code == 1
    assert out.out == ""


# constraint check

def test_check_setup_must_be_empty(tmp_path):
    report.check_clean(CASES / "flow_check_setup_clean.rpt")
    with pytest.raises(report.ReportError):
        report.check_clean(CASES / "flow_check_setup_open.rpt")
    with pytest.raises(report.ReportError):
        report.check_clean(tmp_path / "absent.rpt")


def test_main_fails_on_an_unconstrained_design(capsys):
    code = report.main(["--slack", str(SLOW), str(FAST),
                        "--check", str(CASES / "flow_check_setup_open.rpt"),
                        "--route-log", str(CASES / "flow_route_clean.log"),
                        "--drc", str(CASES / "flow_route_clean_drc.rpt")])
    assert code == 1
    assert capsys.readouterr().out == ""
