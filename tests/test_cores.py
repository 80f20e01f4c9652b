import threading
import time

import pytest

from tools import cores


def fake_proc(tmp_path, names):
    root = tmp_path / "proc"
    root.mkdir()
    (root / "self").mkdir()
    for pid, name in names.items():
        folder = root / str(pid)
        folder.mkdir()
        if name is not None:
            (folder / "comm").write_text(name + "\n")
    return root


def end_later(root, pid, delay_s):
    """A thread that removes process pid from the fake table after delay_s."""
    def finish():
        time.sleep(delay_s)
        (root / str(pid) / "comm").unlink()
        (root / str(pid)).rmdir()
    return threading.Thread(target=finish)


def test_busy_counts_heavy_processes_only(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "bash", 3: "vvp", 4: None, 5: "openroad.bin",
                                6: "ngspice-helper"})
    assert cores.busy(root) == 3


def test_busy_without_process_table_fails(tmp_path):
    with pytest.raises(cores.CoresError):
        cores.busy(tmp_path / "missing")


def test_cores_from_environment(monkeypatch):
    monkeypatch.setenv("DUBCP_CORES", "3")
    assert cores.cores() == 3
    monkeypatch.delenv("DUBCP_CORES")
    assert cores.cores() >= 1


@pytest.mark.parametrize("text", ["x", "0", "-2", "2.5"])
def test_cores_rejects_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("DUBCP_CORES", text)
    with pytest.raises(cores.CoresError):
        cores.cores()


def test_gate_opens_below_the_limit(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "vvp"})
    started = time.monotonic()
    with cores.gate(limit=3, proc=root, poll_s=0.05, lock=tmp_path / "lock"):
        pass
    assert time.monotonic() - started < 0.5


def test_gate_waits_until_a_core_frees(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "vvp"})
    worker = end_later(root, 2, 0.3)
    started = time.monotonic()
    worker.start()
    with cores.gate(limit=2, proc=root, poll_s=0.02, lock=tmp_path / "lock"):
        waited = time.monotonic() - started
    worker.join()
    assert 0.25 < waited < 2.0


def test_first_run_of_a_bench_starts_on_a_busy_machine(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "ngspice"})
    runs = cores.Runs(limit=2, proc=root, poll_s=0.02, lock=tmp_path / "lock")
    started = time.monotonic()
    with runs.starting():
        pass
    assert time.monotonic() - started < 0.5
    assert runs.running == 1
    runs.finished()
    assert runs.running == 0


def test_second_run_waits_for_a_free_core(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "ngspice"})
    runs = cores.Runs(limit=2, proc=root, poll_s=0.02, lock=tmp_path / "lock")
    with runs.starting():
        pass
    worker = end_later(root, 2, 0.3)
    started = time.monotonic()
    worker.start()
    with runs.starting():
        waited = time.monotonic() - started
    worker.join()
    assert 0.25 < waited < 2.0
    assert runs.running == 2


def test_a_failed_start_gives_its_place_back(tmp_path):
    runs = cores.Runs(limit=8, proc=fake_proc(tmp_path, {}), lock=tmp_path / "lock")
    with pytest.raises(OSError):
        with runs.starting():
            raise OSError("no such program")
    assert runs.running == 0


def test_finishing_a_run_never_started_fails():
    with pytest.raises(cores.CoresError):
        cores.Runs().finished()


def test_waiting_run_starts_when_its_bench_has_no_process(tmp_path):
    root = fake_proc(tmp_path, {1: "ngspice", 2: "ngspice"})
    runs = cores.Runs(limit=2, proc=root, poll_s=0.02, lock=tmp_path / "lock")
    with runs.starting():
        pass
    waited = []

    def second():
        started = time.monotonic()
        with runs.starting():
            waited.append(time.monotonic() - started)

    worker = threading.Thread(target=second)
    worker.start()
    time.sleep(0.3)
    assert not waited and runs.running == 1
    runs.finished()
    worker.join(2.0)
    assert waited and 0.25 < waited[0] < 1.0
    assert runs.running == 1

