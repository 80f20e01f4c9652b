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
