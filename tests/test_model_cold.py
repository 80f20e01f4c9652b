import stat
import sys

import pytest

# The bench puts benches/ first on the path, where its own name would hide the model package.
saved_path = list(sys.path)
from benches import model as bench  # noqa: E402

sys.path[:] = saved_path


def fake_binary(folder, text, code):
    path = folder / "Vcold_start_tb"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_verilate_needs_verilator(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="verilator is not installed"):
        bench.verilate(tmp_path / "cold", "cold_start_tb", [])


def test_run_verilated_returns_the_figures(tmp_path):
    binary = fake_binary(tmp_path, "locked = 1\nband = 8", 0)
    assert "band = 8" in bench.run_verilated(binary, [], tmp_path, "case")
    assert "locked = 1" in (tmp_path / "case.log").read_text()


@pytest.mark.parametrize(
    "text, code",
    [
        ("locked = 1\n[10000] %Error: dubcp_model.sv:86: Assertion failed in cold_start_tb.loop.model", 0),
        ("%Fatal: dubcp_model_params.sv:180: corner takes one word", 0),
        ("locked = 1", 1),
    ],
)
def test_run_verilated_fails_on_an_error(tmp_path, text, code):
    binary = fake_binary(tmp_path, text, code)
    with pytest.raises(RuntimeError, match="failed in case"):
        bench.run_verilated(binary, [], tmp_path, "case")


class CountedRuns:
    """Stands in for cores.RUNS and counts the runs that passed it."""

    def __init__(self):
        self.running = 0
        self.passed = 0

    def starting(self):
        runs = self

        class Start:
            def __enter__(self):
                runs.running += 1
                runs.passed += 1

            def __exit__(self, kind, value, trace):
                if kind is not None:
                    runs.running -= 1
                return False

        return Start()

    def finished(self):
        assert self.running > 0
        self.running -= 1


def test_a_batch_passes_the_gate_once(tmp_path, monkeypatch):
    runs = CountedRuns()
    monkeypatch.setattr(bench.cores, "RUNS", runs)
    binary = fake_binary(tmp_path, "locked = 1", 0)
    batch = bench.Batch()
    for k in range(4):
        bench.run_verilated(binary, [], tmp_path, f"case{k}", batch)
        assert runs.running == 1
    batch.close()
    assert (runs.passed, runs.running) == (1, 0)

    bench.run_verilated(binary, [], tmp_path, "alone")
    bench.run_verilated(binary, [], tmp_path, "alone")
    assert (runs.passed, runs.running) == (3, 0)


@pytest.mark.parametrize("broken", ["exit", "missing"])
def test_a_failed_case_gives_the_core_back(tmp_path, monkeypatch, broken):
    runs = CountedRuns()
    monkeypatch.setattr(bench.cores, "RUNS", runs)
    binary = fake_binary(tmp_path, "locked = 1", 1) if broken == "exit" else tmp_path / "missing"
    with pytest.raises((RuntimeError, OSError)):
        bench.cold_batch([(0, (binary, tmp_path, "x", 312.5e6, 0.0, 0.0))])
    assert runs.running == 0


@pytest.mark.parametrize("runs", [1, 2, 3, 5])
def test_cold_starts_keep_the_plan_order(tmp_path, monkeypatch, runs):
    monkeypatch.setattr(bench.loopbench, "RUNS", runs)
    monkeypatch.setattr(bench, "verilate", lambda *args: tmp_path / "Vcold_start_tb")

    def case(image, folder, params_path, fref, phase, drift, trace=None, batch=None):
        assert isinstance(batch, bench.Batch)
        return {"fref": fref, "phase_ps": phase, "drift_hz": drift, "traced": trace is not None}

    monkeypatch.setattr(bench, "cold_case", case)
    plan = [(312.5e6, float(k), 1e6 * (k % 3)) for k in range(7)] + [(322.265625e6, 5.0, -2e6)]
    monkeypatch.setattr(bench, "cold_plan", lambda table, vdd: plan)
    results = bench.cold_starts(tmp_path, "params", {}, 1.2, plan)
    assert [(r["fref"], r["phase_ps"], r["drift_hz"]) for r in results] == plan
    assert list(reversed(results)) != results
