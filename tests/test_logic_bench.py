import json
import os
import pathlib
import stat
import subprocess
import sys

import pytest

from benches import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]


# case lines

def test_tally_counts_fail_and_missing():
    text = "case a pass\nnoise\ncase b FAIL band 7, expected 8\ncase c pass lock 15.1 us\n"
    lines, failed, failures = logic.tally(text, ["a", "b", "c", "d"])
    assert failures == 2
    assert failed == ["b", "d"]
    assert "case d FAIL never reported" in lines


@pytest.mark.parametrize("text", ["case a FAIL x\ncase b pass\n", "case b pass\ncase a FAIL x\n"])
def test_tally_either_order(text):
    _, failed, failures = logic.tally(text, ["a", "b"])
    assert (failed, failures) == (["a"], 1)


def test_tally_all_pass():
    assert logic.tally("case a pass\ncase b pass\n", ["a", "b"])[2] == 0


@pytest.mark.parametrize("garbled", ["case a passed", "case a", "case", "case a fail why", "case  a pass"])
def test_tally_garbled_line_fails(garbled):
    _, _, failures = logic.tally(f"case b pass\n{garbled}\n", ["b"])
    assert failures == 1


def test_tally_ignores_other_lines():
    assert logic.tally("cases = 2\ntrim_check cases = 1\ncase a pass\n", ["a"])[2] == 0


def test_tally_twice_reported_fails():
    assert logic.tally("case a pass\ncase a pass\n", ["a"])[2] == 1


def test_tally_empty_output_fails():
    assert logic.tally("", ["a", "b"])[2] == 2
    assert logic.tally("", [])[2] == 1


def test_tally_other_name_in_a_single_case_run():
    _, failed, failures = logic.tally("case b pass\n", ["a"], only_expected=True)
    assert failures == 2
    assert set(failed) == {"a", "b"}


def test_tally_extra_case_of_an_open_list_counts_by_verdict():
    assert logic.tally("case a pass\ncase z pass\n", ["a"])[2] == 0
    assert logic.tally("case a pass\ncase z FAIL off by 2\n", ["a"])[2] == 1


# case selection

def test_select_search_group():
    chosen = [name for name, _ in logic.select_cases("search")]
    assert chosen == logic.GROUPS["search"]
    assert "band8_outside_low" in chosen and "slow_band5_10mhz_below" in chosen
    assert "cold_start_312" in chosen
    assert not any(name.startswith(("drift_", "reference_", "slow_slip")) for name in chosen)


def test_select_keeps_bench_order_and_params():
    chosen = logic.select_cases("slow_band8_step95_above, cold_start_322,search")
    assert [name for name, _ in chosen] == logic.GROUPS["search"]
    assert dict(chosen)["slow_band8_step95_above"] == logic.SLOW
    assert dict(chosen)["cold_start_322"] == logic.NOMINAL


def test_select_single_case():
    assert logic.select_cases("phase_alarm") == [("phase_alarm", logic.NOMINAL)]


@pytest.mark.parametrize("text", ["", " ", ",", "search,", "nocase", "search,band9_inside_high",
                                  "Search"])
def test_select_unknown_or_empty_fails(text):
    with pytest.raises(ValueError):
        logic.select_cases(text)


def test_select_empty_group_fails(monkeypatch):
    monkeypatch.setitem(logic.GROUPS, "search", [])
    with pytest.raises(ValueError):
        logic.select_cases("search")


# reset figure

def test_reset_figure_known_answer():
    assert logic.reset_figure("reset test\nreset_unknown_outputs = 3\n") == 3
    assert logic.reset_figure("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n", "reset_unknown_outputs =\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_reset_figure_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.reset_figure(text)


# monitor lines

def monitor_text(reference, alarm_of=None, count_of=None):
    """Every gate of one reference run, flagged by the monitor's own rule unless alarm_of says."""
    lines = []
    for ppm in logic.MONITOR_PPM:
        for phase in range(logic.MONITOR_PHASES):
            count = count_of(ppm, phase) if count_of else 4096 + round(4096 * ppm * 1e-6)
            alarm = alarm_of(ppm, phase) if alarm_of else int(abs(count - 4096) >= 7)
            lines.append(f"monitor reference={reference} ppm={ppm} phase={phase} start=0.125 "
                         f"count={count} alarm={alarm}")
    return "\n".join(lines) + "\n"


def test_monitor_known_answer():
    results = logic.monitor_results({"312": "case x pass\n" + monitor_text("312")})
    assert len(results) == len(logic.MONITOR_PPM) * logic.MONITOR_PHASES
    assert results[("312", -2000, 3)] == (4088, 1)
    assert results[("312", 999, 0)] == (4100, 0)
    missed, false, lines = logic.monitor_figures(results)
    assert (missed, false) == (0, 0)
    assert len(lines) == len(logic.MONITOR_PPM)
    assert any("+1500 ppm" in line and "not judged" in line for line in lines)


def test_monitor_missed_and_false_in_both_orders():
    # one unflagged gate beyond 2000 ppm in each sign, two flagged gates under 1000 ppm
    def alarm_of(ppm, phase):
        if (ppm, phase) in ((2001, 1), (-5000, 3)):
            return 0
        if (ppm, phase) in ((-999, 0), (0, 2)):
            return 1
        return int(abs(ppm) >= 1500)

    texts = {"322": monitor_text("322", alarm_of), "312": monitor_text("312")}
    missed, false, _ = logic.monitor_figures(logic.monitor_results(texts))
    assert (missed, false) == (2, 2)
    texts = {"312": monitor_text("312", alarm_of), "322": monitor_text("322", alarm_of)}
    missed, false, _ = logic.monitor_figures(logic.monitor_results(texts))
    assert (missed, false) == (4, 4)


def test_monitor_edges_of_the_judged_ranges():
    # 1000 and 2000 ppm either way are judged by neither figure, 999 and 2001 by one each
    for ppm, figures in ((1000, (0, 0)), (-2000, (0, 0)), (999, (0, 4)), (-2001, (4, 0))):
        def alarm_of(value, phase, ppm=ppm):
            flagged = abs(value) > 1000
            return int(not flagged if value == ppm else flagged)

        results = logic.monitor_results({"312": monitor_text("312", alarm_of)})
        assert logic.monitor_figures(results)[:2] == figures, ppm


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("alarm=1", "alarm=2", 1),
    lambda text: text.replace("count=4088", "count=", 1),
    lambda text: text.replace("ppm=-2000 phase=3", "ppm=-2000  phase=3", 1),
    lambda text: text.replace("reference=312 ppm=5000 phase=0", "reference=322 ppm=5000 phase=0", 1),
    lambda text: text.replace("ppm=500 phase=1", "ppm=501 phase=1", 1),
    lambda text: text.replace("ppm=500 phase=1", "ppm=500 phase=4", 1),
    lambda text: text.replace("ppm=500 phase=1", "ppm=500 phase=0", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "ppm=-5000 phase=2" not in line),
    lambda text: text + "monitor\n",
    lambda text: "",
])
def test_monitor_garbled_or_missing_fails(edit):
    with pytest.raises(ValueError):
        logic.monitor_results({"312": edit(monitor_text("312"))})


def test_monitor_no_run_fails():
    with pytest.raises(ValueError):
        logic.monitor_results({})
    with pytest.raises(ValueError):
        logic.monitor_results({"312": monitor_text("312"), "322": ""})


# simulator runs

def test_simulator_trouble():
    assert logic.simulator_trouble(logic.Outcome(0, "case a pass\n", "")) is None
    assert logic.simulator_trouble(logic.Outcome(1, "", "")) is not None
    assert logic.simulator_trouble(logic.Outcome(None, "", "")) == "simulator timed out"
    assert logic.simulator_trouble(logic.Outcome(0, "VVP ERROR: bad\n", "")) is not None
    assert logic.simulator_trouble(logic.Outcome(0, "", "FATAL: x.sv:3: no file\n")) is not None


def test_assertions_listed_once():
    outcome = logic.Outcome(0, "ERROR: m.sv:5: vctrl left\nERROR: m.sv:5: vctrl left\n", "WARNING: w\n")
    assert logic.assertions(outcome) == ["ERROR: m.sv:5: vctrl left"]


# the whole script, with stand-ins for iverilog and vvp

FAKE_IVERILOG = """#!/usr/bin/env python3
import os, sys
arguments = sys.argv[1:]
top = arguments[arguments.index("-s") + 1]
if top in open(os.environ["FAKE_BROKEN"]).read().split():
    sys.exit(1)
open(arguments[arguments.index("-o") + 1], "w").write(top)
"""

FAKE_VVP = """#!/usr/bin/env python3
import json, os, sys
top = open(sys.argv[2]).read()
plan = os.environ.get("FAKE_PLAN", "").split()
case = next((a[6:] for a in sys.argv if a.startswith("+case=")), None)
if top == "logic_tb":
    if case + ":crash" in plan:
        sys.exit(1)
    if case + ":silent" in plan:
        sys.exit(0)
    verdict = "FAIL band 9, expected 8" if case + ":fail" in plan else "pass"
    print(f"case {case} {verdict}")
    sys.exit(0)
if top == "monitor_tb":
    reference = next(a[11:] for a in sys.argv if a.startswith("+reference="))
    if "monitor_" + reference + ":crash" in plan:
        sys.exit(1)
    for ppm in json.loads(os.environ["FAKE_PPM"]):
        for phase in range(int(os.environ["FAKE_PHASES"])):
            if "monitor_" + reference + ":short" in plan and ppm == 5000 and phase == 0:
                continue
            count = 4096 + round(4096 * ppm * 1e-6)
            alarm = int(abs(count - 4096) >= 7)
            if "monitor_" + reference + ":miss" in plan and ppm == 2500:
                alarm = 0
            print(f"monitor reference={reference} ppm={ppm} phase={phase} start=0.1 count={count} alarm={alarm}")
names = json.loads(os.environ["FAKE_NAMES"])[top]
if top == "monitor_tb":
    names = [name for name in names if name.endswith("_" + reference)]
failing = [name for name in names if name + ":fail" in plan]
for name in names:
    if name + ":silent" not in plan:
        print(f"case {name} " + ("FAIL off by one" if name in failing else "pass"))
if top == "reset_tb" and "reset:silent" not in plan:
    print("reset_unknown_outputs = 0")
if failing:
    print(f"FATAL: {top}.sv:9: {top} failed")
    sys.exit(1)
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "root"
    for path in ["model/nominal.params", "model/slow.params", "model/dubcp_model.sv", "rtl/dubcp_logic.sv",
                 "tb/closed_loop.sv", "tb/logic_tb.sv", "tb/reset_tb.sv", "tb/trim_check.sv",
                 "tb/counter_check.sv", "tb/monitor_tb.sv"]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text("// stand-in\n")
    (root / "signoff").mkdir()
    (root / "signoff/pending").write_text("dubcp:spec:phase_error   unmet at slow\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod((tools / name).stat().st_mode | stat.S_IEXEC)
    broken = tmp_path / "broken"
    broken.write_text("")

    def bench(plan="", broken_tops="", path=None, arguments=(), runs=None):
        broken.write_text(broken_tops)
        names = {top: expected for top, _, expected in logic.CHECKS + [logic.RESET]}
        names["monitor_tb"] = [f"{case}_{reference}" for case in logic.MONITOR_CASES
                               for reference, _ in logic.MONITOR_REFERENCES]
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FAKE_PLAN=plan,
                           FAKE_NAMES=json.dumps(names), FAKE_PPM=json.dumps(logic.MONITOR_PPM),
                           FAKE_PHASES=str(logic.MONITOR_PHASES),
                           FAKE_BROKEN=str(broken),
                           PATH=path if path is not None else f"{tools}{os.pathsep}{os.environ['PATH']}")
        environment.pop("DUBCP_RUNS", None)
        if runs is not None:
            environment["DUBCP_RUNS"] = runs
        done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), *arguments], cwd=root,
                              capture_output=True, text=True, env=environment)
        return done.returncode, done.stdout

    bench.root = root
    return bench


def figure(stdout, name):
    values = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, stdout
    return int(values[0])


def test_script_clean(project):
    returncode, stdout = project()
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 0
    assert figure(stdout, "reset_unknown_outputs") == 0
    assert figure(stdout, "monitor_missed") == 0
    assert figure(stdout, "monitor_false") == 0
    checks = sum(len(expected) for _, _, expected in logic.CHECKS + [logic.RESET])
    checks += len(logic.MONITOR_CASES) * len(logic.MONITOR_REFERENCES)
    assert stdout.count("\ncase ") + stdout.startswith("case ") == len(logic.CASES) + checks


def test_script_monitor_miss_is_a_figure(project):
    returncode, stdout = project("monitor_322:miss")
    assert returncode == 0, stdout
    assert figure(stdout, "monitor_missed") == logic.MONITOR_PHASES
    assert figure(stdout, "monitor_false") == 0
    assert figure(stdout, "failures") == 0


def test_script_monitor_case_failure_counts(project):
    returncode, stdout = project("monitor_counts_312:fail monitor_stopped_322:silent")
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 2
    assert "failed cases: monitor_counts_312 monitor_stopped_322" in stdout


@pytest.mark.parametrize("plan", ["monitor_312:short", "monitor_322:crash"])
def test_script_monitor_gate_missing_gives_no_figure(project, plan):
    returncode, stdout = project(plan)
    assert returncode == 1
    assert figure(stdout, "failures") >= 1
    assert not any(line.startswith("monitor_missed =") for line in stdout.splitlines())
    assert not any(line.startswith("monitor_false =") for line in stdout.splitlines())


def test_script_monitor_compile_error(project):
    returncode, stdout = project(broken_tops="monitor_tb")
    assert returncode == 1
    assert figure(stdout, "failures") == len(logic.MONITOR_CASES) * len(logic.MONITOR_REFERENCES) + 1
    assert not any(line.startswith("monitor_missed =") for line in stdout.splitlines())


def test_script_counts_fail_and_silent_case(project):
    returncode, stdout = project("band8_inside_low:fail drift_low_end_rising:silent")
    assert returncode == 0
    assert figure(stdout, "failures") == 2
    assert "failed cases: band8_inside_low drift_low_end_rising" in stdout


def test_script_check_failure_is_a_verdict(project):
    returncode, stdout = project("threshold_07:fail stopped_gate:silent")
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 2
    assert "failed cases: threshold_07 stopped_gate" in stdout


def test_script_crash_counts_and_exits_nonzero(project):
    returncode, stdout = project("reference_change:crash")
    assert returncode == 1
    assert figure(stdout, "failures") == 2


def test_script_compile_error(project):
    returncode, stdout = project(broken_tops="logic_tb")
    assert returncode == 1
    assert figure(stdout, "failures") == len(logic.CASES) + 1


def test_script_reset_report_missing(project):
    returncode, stdout = project("reset:silent")
    assert returncode == 1
    assert figure(stdout, "failures") == 1
    assert not any(line.startswith("reset_unknown_outputs =") for line in stdout.splitlines())


def test_script_missing_file(project):
    (project.root / "model/slow.params").unlink()
    returncode, _ = project()
    assert returncode == 2


def test_script_missing_tool(project, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    returncode, _ = project(path=str(empty))
    assert returncode == 2


# listed misses in the pending list

PENDING_TEXT = """dubcp:spec:phase_error     unmet at slow
logic_case_drift_travel_warming   recalibrates inside the designed travel
vctrl_monitor              not built
logic_case_drift_travel_cooling   the same, cooling
"""


def test_listed_misses_known_answer():
    cases = ["cold_start_312", "drift_travel_warming", "drift_travel_cooling"]
    assert logic.listed_misses(PENDING_TEXT, cases) == ["drift_travel_warming", "drift_travel_cooling"]


def test_listed_misses_none():
    assert logic.listed_misses("dubcp:spec:phase_error  unmet\n", ["a"]) == []


@pytest.mark.parametrize("text", [
    "logic_case_drift_travel_warming\n",
    "logic_case_nocase   no such case\n",
    "logic_case_a   one\nlogic_case_a   two\n",
])
def test_listed_misses_garbled_fails(text):
    with pytest.raises(ValueError):
        logic.listed_misses(text, ["a", "drift_travel_warming"])


def test_settle_listed_miss_counts_nothing():
    count, line = logic.settle_listed("a", 1, ["a"])
    assert count == 0 and "listed miss" in line


def test_settle_listed_pass_counts_one():
    count, line = logic.settle_listed("a", 0, ["a"])
    assert count == 1 and "still listed" in line


@pytest.mark.parametrize("count", [0, 2])
def test_settle_unlisted_keeps_count(count):
    assert logic.settle_listed("b", count, ["a"]) == (count, None)


def test_script_listed_case_failure_is_a_listed_miss(project):
    (project.root / "signoff/pending").write_text("logic_case_drift_travel_warming   recalibrates\n")
    returncode, stdout = project("drift_travel_warming:fail")
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 0
    assert figure(stdout, "listed_misses") == 1


def test_script_listed_case_that_passes_fails(project):
    (project.root / "signoff/pending").write_text("logic_case_drift_travel_warming   recalibrates\n")
    returncode, stdout = project()
    assert figure(stdout, "failures") == 1
    assert figure(stdout, "listed_misses") == 0


def test_script_unlisted_case_failure_counts(project):
    returncode, stdout = project("drift_travel_warming:fail")
    assert figure(stdout, "failures") == 1


def test_script_pending_missing_fails(project):
    (project.root / "signoff/pending").unlink()
    returncode, _ = project()
    assert returncode == 2


# the band-search cases alone

def test_script_search_runs_the_group_alone(project):
    returncode, stdout = project(arguments=["--cases", "search"])
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 0
    cases = [line.split()[1] for line in stdout.splitlines() if line.startswith("case ")]
    assert cases == logic.GROUPS["search"]
    for name in ("reset_unknown_outputs", "monitor_missed", "monitor_false"):
        assert not any(line.startswith(f"{name} =") for line in stdout.splitlines())


def test_script_search_counts_its_failures(project):
    returncode, stdout = project("band8_outside_low:fail cold_start_322:silent drift_twice_warming:fail",
                                 arguments=["--cases", "search"])
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 2
    assert "failed cases: cold_start_322 band8_outside_low" in stdout


def test_script_search_compile_error(project):
    returncode, stdout = project(broken_tops="logic_tb", arguments=["--cases", "search"])
    assert returncode == 1
    assert figure(stdout, "failures") == len(logic.GROUPS["search"]) + 1


def test_script_search_ignores_listed_cases_outside_it(project):
    (project.root / "signoff/pending").write_text("logic_case_drift_travel_warming   recalibrates\n")
    returncode, stdout = project(arguments=["--cases", "search"])
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 0
    assert figure(stdout, "listed_misses") == 0


@pytest.mark.parametrize("selection", ["", "nocase", "search,"])
def test_script_bad_selection_fails(project, selection):
    returncode, stdout = project(arguments=["--cases", selection])
    assert returncode == 2
    assert "failures =" not in stdout


@pytest.mark.parametrize("runs", ["0", "two"])
def test_script_bad_run_count_fails(project, runs):
    returncode, _ = project(runs=runs)
    assert returncode == 2


def test_script_one_run_at_a_time(project):
    returncode, stdout = project(runs="1")
    assert returncode == 0, stdout
    assert figure(stdout, "failures") == 0
