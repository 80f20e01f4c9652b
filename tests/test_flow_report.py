import pathlib

import pytest

from flow import report

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_slow_slack.rpt"
FAST = CASES / "flow_fast_slack.rpt"
SLOW_CROSSING = CASES / "flow_slow_crossing.rpt"
FAST_CROSSING = CASES / "flow_fast_crossing.rpt"
GRAY_BITS = {"fb": 2, "fb_monitor": 1}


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


# Gray crossings

def test_crossing_values():
    slow = report.read_crossing(SLOW_CROSSING)
    assert slow["corner"] == "slow"
    assert [item["slack"] for item in slow["paths"]] == [2.4102, 2.3187, 10.7655]
    assert [item["bound"] for item in slow["paths"]] == [2.79, 2.79, 11.16]
    assert report.crossing_counts(slow, GRAY_BITS) == {"fb": 2, "fb_monitor": 1}


def test_worst_crossing_in_either_order(tmp_path):
    slow, fast = report.read_crossing(SLOW_CROSSING), report.read_crossing(FAST_CROSSING)
    for reports in ([slow, fast], [fast, slow]):
        worst, corner, per_corner = report.worst_crossing(reports, GRAY_BITS)
        assert (worst, corner) == (2.3187, "slow")
        by_corner = {item["corner"]: item for item in per_corner}
        assert by_corner["slow"]["slack"] == 2.3187
        assert by_corner["slow"]["endpoint"].startswith("edge_counter.fall_counter.")
        assert by_corner["fast"]["slack"] == 2.5981

    lines = SLOW_CROSSING.read_text().splitlines()
    reversed_report = tmp_path / "reversed.rpt"
    reversed_report.write_text("\n".join(reversed(lines)) + "\n")
    worst, corner, _ = report.worst_crossing([report.read_crossing(reversed_report)], GRAY_BITS)
    assert (worst, corner) == (2.3187, "slow")


def test_crossing_worst_follows_a_late_corner(tmp_path):
    late = tmp_path / "fast.rpt"
    late.write_text(FAST_CROSSING.read_text().replace("2.6130", "-0.1250"))
    slow, fast = report.read_crossing(SLOW_CROSSING), report.read_crossing(late)
    for reports in ([slow, fast], [fast, slow]):
        worst, corner, _ = report.worst_crossing(reports, GRAY_BITS)
        assert (worst, corner) == (-0.125, "fast")


def test_missing_crossings_fail():
    missing = report.read_crossing(CASES / "flow_missing_crossing.rpt")
    with pytest.raises(report.ReportError, match="0 of the 1 Gray bits from fb_monitor"):
        report.worst_crossing([missing], GRAY_BITS)
    clean = report.read_crossing(SLOW_CROSSING)
    with pytest.raises(report.ReportError, match="2 of the 3 Gray bits from fb"):
        report.worst_crossing([clean], {"fb": 3, "fb_monitor": 1})


def test_unconstrained_crossings_fail(tmp_path):
    with pytest.raises(report.ReportError, match=r"no max-delay bound \(unconstrained\)"):
        report.read_crossing(CASES / "flow_unconstrained_crossing.rpt")

    timed_by_clock = tmp_path / "setup.rpt"
    timed_by_clock.write_text(SLOW_CROSSING.read_text().replace(
        "max_delay 2.7900 2.3187", "setup 2.7900 -0.0849"))
    with pytest.raises(report.ReportError, match=r"no max-delay bound \(setup\)"):
        report.read_crossing(timed_by_clock)

    loose = tmp_path / "loose.rpt"
    loose.write_text(SLOW_CROSSING.read_text().replace(
        "max_delay 2.7900 2.3187", "max_delay 5.5800 5.1087"))
    with pytest.raises(report.ReportError, match="bounded at 5.58"):
        report.read_crossing(loose)

    others = tmp_path / "others.rpt"
    others.write_text(SLOW_CROSSING.read_text().replace("other_crossings 0", "other_crossings 75"))
    with pytest.raises(report.ReportError, match="outside the Gray crossings"):
        report.read_crossing(others)

    stranger = tmp_path / "stranger.rpt"
    stranger.write_text(SLOW_CROSSING.read_text().replace("crossing fb_monitor", "crossing clk_dig"))
    with pytest.raises(report.ReportError, match="not by a counted clock"):
        report.worst_crossing([report.read_crossing(stranger)], GRAY_BITS)


def test_garbled_or_missing_crossings_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_crossing(CASES / "flow_garbled_crossing.rpt")
    with pytest.raises(report.ReportError):
        report.read_crossing(tmp_path / "absent.rpt")

    text = SLOW_CROSSING.read_text()
    for broken in (text.replace("2.3187", "nan"), text.replace("2.3187", "1e30"),
                   text.replace("other_crossings 0\n", ""), text.replace("corner slow\n", ""),
                   text + "Error: sta crashed\n",
                   text.replace("meta[14]", "meta[0]").replace("frequency_monitor.monitor", "edge_counter.rise")):
        garbled = tmp_path / "garbled.rpt"
        garbled.write_text(broken)
        with pytest.raises(report.ReportError):
            report.read_crossing(garbled)

    slow = report.read_crossing(SLOW_CROSSING)
    with pytest.raises(report.ReportError):
        report.worst_crossing([slow, slow], GRAY_BITS)
    with pytest.raises(report.ReportError):
        report.worst_crossing([], GRAY_BITS)


def test_gray_bits_argument():
    assert report.parse_gray_bits(["fb=24", "fb_monitor=15"]) == {"fb": 24, "fb_monitor": 15}
    for bad in (["fb"], ["fb=0"], ["fb=x"], ["=3"], ["fb=2", "fb=3"]):
        with pytest.raises(report.ReportError):
            report.parse_gray_bits(bad)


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

def test_main_prints_the_figures(capsys):
    code = report.main(["--slack", str(SLOW), str(FAST),
                        "--crossing", str(SLOW_CROSSING), str(FAST_CROSSING),
                        "--gray-bits", "fb=2", "fb_monitor=1",
                        "--route-log", str(CASES / "flow_route_left.log"),
                        "--drc", str(CASES / "flow_route_left_drc.rpt"),
                        "--synth", str(CASES / "flow_synth_stat.txt")])
    out = capsys.readouterr()
    assert code == 0
    assert out.out.splitlines() == ["setup_slack_ns = 0.8125", "hold_slack_ns = -0.0170",
                                    "route_violations = 2", "crossing_slack_ns = 2.3187",
                                    "crossing_slack_slow_ns = 2.3187",
                                    "crossing_slack_fast_ns = 2.5981", "crossing_paths = 3"]
    assert "2406 cells" in out.err


def test_main_prints_nothing_on_a_bad_report(capsys, tmp_path):
    broken = tmp_path / "fast.rpt"
    broken.write_text(FAST.read_text().replace("hold_slack_ns -0.0170", "hold_slack_ns INF"))
    code = report.main(["--slack", str(SLOW), str(broken),
                        "--crossing", str(SLOW_CROSSING), str(FAST_CROSSING),
                        "--gray-bits", "fb=2", "fb_monitor=1",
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
                        "--crossing", str(SLOW_CROSSING), str(FAST_CROSSING),
                        "--gray-bits", "fb=2", "fb_monitor=1",
                        "--check", str(CASES / "flow_check_setup_open.rpt"),
                        "--route-log", str(CASES / "flow_route_clean.log"),
                        "--drc", str(CASES / "flow_route_clean_drc.rpt")])
    assert code == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_unbounded_crossings(capsys):
    for crossing in ("flow_unconstrained_crossing.rpt", "flow_missing_crossing.rpt"):
        code = report.main(["--slack", str(SLOW), str(FAST),
                            "--crossing", str(SLOW_CROSSING), str(CASES / crossing),
                            "--gray-bits", "fb=2", "fb_monitor=1",
                            "--route-log", str(CASES / "flow_route_clean.log"),
                            "--drc", str(CASES / "flow_route_clean_drc.rpt")])
        assert code == 1
        assert capsys.readouterr().out == ""
