import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tools import loop_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
SETTLING = [300] * 30 + [10] * 10 + [-150] * 30
QUIET = [3, -3] * 150


def run(folder, capsys):
    code = loop_post.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_locked(loop_run, capsys):
    bench = loop_run(SETTLING + QUIET)
    code, figures, _ = run(bench.folder, capsys)
    assert code == 0
    assert figures["locked"] == 1
    lock_time = bench.released[70]
    assert figures["lock_us"] == pytest.approx((lock_time - bench.release) * 1e6, abs=1e-4)
    assert figures["lock_us"] == pytest.approx(0.2266, abs=1e-4)
    assert figures["phase_error_final_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["vctrl_final_v"] == pytest.approx(0.42, abs=0.002)
    assert figures["cycles"] == 370


def test_hold_counts_cycles(loop_run, capsys):
    bench = loop_run(SETTLING + QUIET, hold_cycles=len(QUIET))
    assert run(bench.folder, capsys)[1]["locked"] == 1
    bench = loop_run(SETTLING + QUIET, hold_cycles=len(QUIET) + 1)
    code, figures, _ = run(bench.folder, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert "lock_us" not in figures


def test_window_from_settings(loop_run, capsys):
    bench = loop_run(SETTLING + [8] * 200, window_ps=10)
    assert run(bench.folder, capsys)[1]["locked"] == 1
    bench = loop_run(SETTLING + [8] * 200, window_ps=5)
    assert run(bench.folder, capsys)[1]["locked"] == 0


@pytest.mark.parametrize("error_ps", [500, -500])
def test_unlocked_constant_error(loop_run, capsys, error_ps):
    bench = loop_run([error_ps] * 300)
    code, figures, _ = run(bench.folder, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert "lock_us" not in figures
    assert figures["phase_error_final_ps"] == pytest.approx(error_ps, abs=0.1)


def test_sign_follows_feedback(loop_run, capsys):
    lagging = run(loop_run(SETTLING + [12] * 200).folder, capsys)[1]
    leading = run(loop_run(SETTLING + [-12] * 200).folder, capsys)[1]
    assert lagging["phase_error_final_ps"] == pytest.approx(12, abs=0.05)
    assert leading["phase_error_final_ps"] == pytest.approx(-12, abs=0.05)


def test_quiet_middle_drifting_end(loop_run, capsys):
    drift = list(np.linspace(0, 100, 100))
    bench = loop_run(SETTLING + [2] * 200 + drift)
    code, figures, _ = run(bench.folder, capsys)
    assert code == 0
    assert figures["locked"] == 0
    assert "lock_us" not in figures
    assert figures["phase_error_final_ps"] == pytest.approx(np.mean(drift[-64:]), abs=0.05)


def test_slipped_last_cycle(loop_run, capsys):
    errors = SETTLING + QUIET
    assert run(loop_run(errors, drop=[len(errors) - 1]).folder, capsys)[1]["locked"] == 0
    assert run(loop_run(errors, drop=[len(errors) - 20]).folder, capsys)[1]["locked"] == 0
    assert run(loop_run(errors, drop=[len(errors) - 100]).folder, capsys)[1]["locked"] == 1


def test_record_ends_between_edges(loop_run, capsys):
    # The last feedback edge falls after the end of the record.
    bench = loop_run(SETTLING + [15] * 200, tail=5e-12)
    code, figures, _ = run(bench.folder, capsys)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["cycles"] == 269


def test_vdd_sets_threshold(loop_run, capsys):
    bench = loop_run(SETTLING + QUIET, vdd=1.2)
    bench.env.write_text(bench.env.read_text().replace("vdd = 1.2", "vdd = 3.0"))
    code, _, message = run(bench.folder, capsys)
    assert code != 0
    assert "reference edges" in message


def test_missing_files(loop_run, capsys):
    bench = loop_run(SETTLING + QUIET)
    bench.env.unlink()
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and "loop.env" in message
    bench = loop_run(SETTLING + QUIET)
    bench.data.unlink()
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and "loop.dat" in message


@pytest.mark.parametrize("damage", ["number", "ragged", "column", "truncated"])
def test_garbled_data(loop_run, capsys, damage):
    bench = loop_run(SETTLING + QUIET)
    lines = bench.data.read_text().splitlines()
    if damage == "number":
        lines[500] = lines[500].replace("e-", "e-x", 1)
    elif damage == "ragged":
        lines[500] = lines[500].rsplit(None, 1)[0]
    elif damage == "column":
        lines[0] = lines[0].replace("vctrl", "vtune")
    else:
        lines = lines[:1]
    bench.data.write_text("\n".join(lines) + "\n")
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and message


@pytest.mark.parametrize(
    "old, new",
    [
        ("hold_cycles = 64", "hold_cycles = many"),
        ("hold_cycles = 64", "hold_cycles = 6.5"),
        ("hold_cycles = 64", "hold_cycles = 0"),
        ("window_ps = 20", "window_ps 20"),
        ("window_ps = 20", ""),
        ("vdd = 1.2", "vdd = -1.2"),
        ("vdd = 1.2", "vdd = 1.2\nvdd = 1.2"),
    ],
)
def test_garbled_settings(loop_run, capsys, old, new):
    bench = loop_run(SETTLING + QUIET)
    bench.env.write_text(bench.env.read_text().replace(old, new))
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and message


def test_too_few_cycles_after_release(loop_run, capsys):
    bench = loop_run([3] * 40)
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and "need 64" in message


def test_dead_feedback(loop_run, capsys):
    bench = loop_run(SETTLING + QUIET)
    lines = bench.data.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    flat = [" ".join(row[:2] + ["0.0"] + row[3:]) for row in rows]
    bench.data.write_text("\n".join(lines[:1] + flat) + "\n")
    code, figures, message = run(bench.folder, capsys)
    assert code != 0 and not figures and "feedback" in message


def test_script_reads_signoff_dir(loop_run):
    bench = loop_run(SETTLING + QUIET)
    environment = {**os.environ, "SIGNOFF_DIR": str(bench.folder)}
    done = subprocess.run([sys.executable, "tools/loop_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["locked = 1", "lock_us = 0.2266"]

    bench.data.unlink()
    done = subprocess.run([sys.executable, "tools/loop_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "loop.dat" in done.stderr
    assert done.stdout == ""


# lock plot

def test_plot(loop_run, tmp_path):
    from tools import plot_lock

    bench = loop_run(SETTLING + QUIET)
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(bench.data), str(bench.env), str(output), "schematic loop bench, tt"]) == 0
    content = output.read_bytes()
    assert content[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(content) < 150_000


def test_plot_missing_input(loop_run, tmp_path):
    from tools import plot_lock

    bench = loop_run(SETTLING + QUIET)
    bench.env.unlink()
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(bench.data), str(bench.env), str(output), "schematic loop bench, tt"]) != 0
    assert not output.exists()
