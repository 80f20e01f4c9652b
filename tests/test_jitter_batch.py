import pytest


@pytest.fixture(scope="module")
def bench(jitter_bench):
    return jitter_bench


def log(*parts):
    lines = ["Circuit: dubcp jitter bench, small decks in one run"]
    for name, vout in parts:
        lines += [f"batch part {name}", "Doing analysis at TEMP = 27.000000", f"vout = {vout}"]
    return "\n".join(lines + ["batch part end", "Note: Simulation executed from .control section"]) + "\n"


def test_batch_cuts_each_part_with_its_own_values(bench):
    texts = bench.batch_parts(log(("stages/a", "1.5e-01"), ("pump_f312", "6.0e-01")), ["stages/a", "pump_f312"])
    assert list(texts) == ["stages/a", "pump_f312"]
    assert bench.printed(texts["stages/a"], "vout") == pytest.approx(0.15)
    assert bench.printed(texts["pump_f312"], "vout") == pytest.approx(0.6)


def test_batch_in_another_order_fails(bench):
    with pytest.raises(RuntimeError, match="ran parts"):
        bench.batch_parts(log(("b", "2"), ("a", "1")), ["a", "b"])


def test_batch_that_stopped_early_fails(bench):
    text = log(("a", "1"), ("b", "2")).replace("batch part end\n", "")
    with pytest.raises(RuntimeError, match="ran parts"):
        bench.batch_parts(text, ["a", "b"])
    with pytest.raises(RuntimeError, match="ran parts"):
        bench.batch_parts(log(("a", "1")), ["a", "b"])


def test_part_without_its_value_fails(bench):
    texts = bench.batch_parts(log(("a", "1"), ("b", "2")).replace("vout = 1\n", ""), ["a", "b"])
    with pytest.raises(RuntimeError, match="no value for vout"):
        bench.printed(texts["a"], "vout")


def test_batch_writes_every_deck_and_removes_old_outputs(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/kit/cells.spice")
    stale = tmp_path / "stages" / "a" / "stage_noise.dat"
    stale.parent.mkdir(parents=True)
    stale.write_text("old\n")
    seen = {}

    def fake_run(folder, name, title, parts):
        seen["control"] = parts[0]
        assert not stale.exists()
        return log(("stages/a", "1"), ("pump", "2"))

    monkeypatch.setattr(bench, "run_deck", fake_run)
    jobs = [("stages/a", "stage", "stage a", ["Ra x 0 1k"], ["stage_noise.dat"]),
            ("pump", "pump_noise", "pump", ["Rp y 0 1k"], ["pump_noise.dat"])]
    texts = bench.run_batch(tmp_path, jobs)

    assert list(texts) == ["stages/a", "pump"]
    deck = (tmp_path / "stages" / "a" / "stage.sp").read_text().splitlines()
    assert deck == ["stage a", ".include /kit/header.spice", ".include /kit/cells.spice", "Ra x 0 1k"]
    control = seen["control"].splitlines()
    first, second = control.index("echo batch part stages/a"), control.index("echo batch part pump")
    assert control[first + 1:first + 5] == [f"cd {tmp_path / 'stages' / 'a'}", "source stage.sp",
                                            "destroy all", "remcirc"]
    assert first < second < control.index("echo batch part end")


def test_batch_refuses_a_path_with_a_space(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/kit/cells.spice")
    monkeypatch.setattr(bench, "run_deck", lambda *args: pytest.fail("ran a deck"))
    with pytest.raises(RuntimeError, match="space"):
        bench.run_batch(tmp_path / "two words", [("a", "stage", "a", ["R1 x 0 1"], [])])
