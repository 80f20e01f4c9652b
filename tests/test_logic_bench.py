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


# reset figure

def test_reset_figure_known_answer():
    assert logic.reset_figure("reset test\nreset_unknown_outputs = 3\n") == 3
    assert logic.reset_figure("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n", "reset_unknown_outputs =\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_reset_figure_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.reset_figure(text)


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
names = json.loads(os.environ["FAKE_NAMES"])[top]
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
                 "tb/counter_check.sv"]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text("// stand-in\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod((tools / name).stat().st_mode | stat.S_IEXEC)
    broken = tmp_path / "broken"
    broken.write_text("")

    def bench(plan="", broken_tops="", path=None):
        broken.write_text(broken_tops)
        names = {top: expected for top, _, expected in logic.CHECKS + [logic.RESET]}
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FAKE_PLAN=plan,
                           FAKE_NAMES=json.dumps(names),
                           FAKE_BROKEN=str(broken),
                           PATH=path if path is not None else f"{tools}{os.pathsep}{os.environ['PATH']}")
        done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=root,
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
    checks = sum(len(expected) for _, _, expected in logic.CHECKS + [logic.RESET])
    assert stdout.count("\ncase ") + stdout.startswith("case ") == len(logic.CASES) + checks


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
