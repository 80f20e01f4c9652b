import os

import pytest

from tools import ci_times


def make_run(root, name, start, end, command="run.log.cmd", log=None):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / command).write_text("cd . && ngspice -b run.sp\n")
    os.utime(folder / command, (start, start))
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log", (end, end))
    if log is not None:
        (folder / "command.log").write_text(log)
        os.utime(folder / "command.log", (end, end))
    return folder


def test_walls_and_starts_of_two_runs(tmp_path):
    make_run(tmp_path, "spec/pump/tt", 1000.0, 1150.0)
    make_run(tmp_path, "spec/osc/slow", 1060.0, 1360.0)
    rows = {row["run"]: row for row in ci_times.table(tmp_path)}
    assert rows["spec/pump/tt"]["wall"] == pytest.approx(150.0)
    assert rows["spec/osc/slow"]["wall"] == pytest.approx(300.0)
    assert rows["spec/pump/tt"]["start"] == pytest.approx(0.0)
    assert rows["spec/osc/slow"]["start"] == pytest.approx(60.0)
    assert rows["spec/osc/slow"]["end"] == pytest.approx(360.0)


def test_end_is_the_newest_file_below_the_run(tmp_path):
    folder = make_run(tmp_path, "spec/model/tt", 2000.0, 2100.0, "command.log.cmd")
    (folder / "cold").mkdir()
    (folder / "cold" / "case.log").write_text("locked = 1\n")
    os.utime(folder / "cold" / "case.log", (2500.0, 2500.0))
    (row,) = ci_times.table(tmp_path)
    assert row["wall"] == pytest.approx(500.0)


def test_printed_cpu_sums_the_parts(tmp_path):
    log = "cpu_fine_s = 120.0\ncpu_step_s = 30\ncpu_ms_per_step = 7.5\ncpu_s_per_ns = 4\nwall_min = 3\n"
    make_run(tmp_path, "spec/loop/tt", 0.0, 600.0, "command.log.cmd", log)
    (row,) = ci_times.table(tmp_path)
    assert row["cpu"] == pytest.approx(150.0)


def test_printed_total_is_not_added_to_its_parts(tmp_path):
    log = "cpu_blocks_s = 400\ncpu_osc_f312_s = 300\ncpu_s = 700\nwall_s = 900\n"
    make_run(tmp_path, "spec/jitter/tt", 0.0, 900.0, "command.log.cmd", log)
    (row,) = ci_times.table(tmp_path)
    assert row["cpu"] == pytest.approx(700.0)


def test_a_deck_run_has_no_printed_cpu(tmp_path):
    make_run(tmp_path, "spec/pump/tt", 0.0, 60.0)
    (row,) = ci_times.table(tmp_path)
    assert row["cpu"] is None


def test_garbled_cpu_line_fails(tmp_path):
    make_run(tmp_path, "spec/loop/tt", 0.0, 600.0, "command.log.cmd", "cpu_step_s = lots\n")
    with pytest.raises(ci_times.TimesError):
        ci_times.table(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ci_times.TimesError):
        ci_times.table(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ci_times.TimesError):
        ci_times.table(tmp_path / "empty")


def test_main_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert ci_times.main([str(tmp_path / "missing")]) == 1
