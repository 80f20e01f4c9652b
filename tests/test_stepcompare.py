import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tools import stepcompare

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 3.2e-9
STEP_CYCLE = 4


def response(cycles=36, step_ps=200.0, decay=0.85, start_ps=5.0):
    """Error in ps of a lock that steps at STEP_CYCLE and decays back to start_ps."""
    errors = []
    for cycle in range(cycles):
        if cycle < STEP_CYCLE:
            errors.append(start_ps)
        else:
            errors.append(start_ps - step_ps * decay ** (cycle - STEP_CYCLE))
    return np.array(errors)


def write(path, errors_ps, first_cycle=0):
    cycles = np.arange(first_cycle, first_cycle + len(errors_ps))
    ref = 30e-9 + PERIOD * cycles
    fb = ref + np.asarray(errors_ps) * 1e-12
    stepcompare.write_sequence(path, cycles, ref, fb, 0.5 + 0.001 * cycles)
    return path


def figures(tmp_path, transistor_ps, model_ps):
    transistor = stepcompare.read_sequence(write(tmp_path / "tr.txt", transistor_ps))
    model = stepcompare.read_sequence(write(tmp_path / "model.txt", model_ps))
    return stepcompare.compare(transistor, model, STEP_CYCLE)


def test_identical_sequences(tmp_path):
    result = figures(tmp_path, response(), response())
    assert result["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["peak_s"] == pytest.approx(200e-12, rel=1e-4)
    assert result["cycles_after_step"] == 32


def test_known_difference(tmp_path):
    # 30 ps more at cycle 10 against a 200 ps peak is 15%
    model = response()
    model[10] += 30.0
    model[20] -= 12.0
    result = figures(tmp_path, response(), model)
    assert result["step_error_pct"] == pytest.approx(15.0, abs=0.01)
    assert result["worst_cycle"] == 10
    assert result["difference_s"] == pytest.approx(30e-12, rel=1e-4)


def test_slower_model_in_both_orders(tmp_path):
    fast, slow = response(decay=0.80), response(decay=0.90)
    expected = 100 * np.max(np.abs(fast - slow)[STEP_CYCLE:]) / 200
    assert figures(tmp_path, fast, slow)["step_error_pct"] == pytest.approx(expected, rel=1e-4)
    # the peak is the transistors' own, so the order changes the scale only
    peak_slow = np.max(np.abs(slow[STEP_CYCLE:] - slow[STEP_CYCLE - 1]))
    expected = 100 * np.max(np.abs(fast - slow)[STEP_CYCLE:]) / peak_slow
    assert figures(tmp_path, slow, fast)["step_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_difference_before_step_is_ignored(tmp_path):
    model = response()
    model[1] += 150.0
    assert figures(tmp_path, response(), model)["step_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_sign(tmp_path):
    assert figures(tmp_path, response(), -response())["step_error_pct"] > 190
    assert figures(tmp_path, response(), response(step_ps=-200))["step_error_pct"] > 190


def test_half_gain_model(tmp_path):
    # a model that corrects with half the step falls well outside 20%
    result = figures(tmp_path, response(), response(step_ps=100))
    assert result["step_error_pct"] == pytest.approx(50.0, abs=0.01)


def test_unequal_lengths(tmp_path):
    with pytest.raises(ValueError, match="cycles"):
        figures(tmp_path, response(cycles=36), response(cycles=35))


def test_shifted_numbering(tmp_path):
    transistor = stepcompare.read_sequence(write(tmp_path / "tr.txt", response()))
    model = stepcompare.read_sequence(write(tmp_path / "model.txt", response(), first_cycle=1))
    with pytest.raises(ValueError, match="number"):
        stepcompare.compare(transistor, model, STEP_CYCLE)


@pytest.mark.parametrize("step_cycle", [0, 36, 40, 2.5])
def test_step_cycle_outside(tmp_path, step_cycle):
    transistor = stepcompare.read_sequence(write(tmp_path / "tr.txt", response()))
    with pytest.raises(ValueError):
        stepcompare.compare(transistor, transistor, step_cycle)


def test_no_response(tmp_path):
    flat = np.full(36, 5.0)
    with pytest.raises(ValueError, match="no response"):
        figures(tmp_path, flat, flat)


@pytest.mark.parametrize("damage", ["number", "fields", "cycle", "gap", "sign", "empty", "nan"])
def test_garbled_file(tmp_path, damage):
    path = write(tmp_path / "model.txt", response())
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[5] = lines[5].replace("e-", "e-x", 1)
    elif damage == "fields":
        lines[5] = lines[5].rsplit(None, 1)[0]
    elif damage == "cycle":
        lines[5] = "4.5" + lines[5][1:]
    elif damage == "gap":
        del lines[7]
    elif damage == "sign":
        fields = lines[6].split()
        fields[3] = f"{-float(fields[3]):.6e}"
        lines[6] = " ".join(fields)
    elif damage == "empty":
        lines = lines[:1]
    else:
        fields = lines[6].split()
        fields[4] = "nan"
        lines[6] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        stepcompare.read_sequence(path)


def test_commas_and_comments(tmp_path):
    path = write(tmp_path / "model.txt", response())
    lines = path.read_text().splitlines()
    text = "# model step run\n" + "\n".join(", ".join(line.split()) for line in lines[1:]) + "\n"
    path.write_text(text)
    sequence = stepcompare.read_sequence(path)
    assert sequence["cycle"][0] == 0 and sequence["cycle"].size == 36
    assert sequence["error_s"][STEP_CYCLE] == pytest.approx(-195e-12, rel=1e-5)


def test_script(tmp_path):
    transistor = write(tmp_path / "tr.txt", response())
    model = response()
    model[12] -= 20.0
    model = write(tmp_path / "model.txt", model)
    done = subprocess.run([sys.executable, "tools/stepcompare.py", str(transistor), str(model), "4"],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "step_error_pct = 10.00"

    done = subprocess.run([sys.executable, "tools/stepcompare.py", str(transistor),
                           str(tmp_path / "missing.txt"), "4"],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0 and done.stdout == "" and "missing.txt" in done.stderr


# responses: each side's run with the step less its run without it, from a start off lock

def settling(cycles=28, start_ps=0.0, rest_ps=-6.0, decay=0.9):
    """Error in ps of a loop released start_ps from its rest point, with no step."""
    return rest_ps + (start_ps - rest_ps) * decay ** np.arange(cycles)


def response_figures(tmp_path, transistor_ps, transistor_base_ps, model_ps, model_base_ps):
    runs = [stepcompare.read_sequence(write(tmp_path / f"{name}.txt", errors)) for name, errors in
            (("tr", transistor_ps), ("trb", transistor_base_ps), ("mo", model_ps), ("mob", model_base_ps))]
    return stepcompare.compare_responses(*runs, STEP_CYCLE)


def stepped(base_ps, step_ps=10.0, decay=0.85):
    return base_ps + response(cycles=base_ps.size, step_ps=step_ps, decay=decay, start_ps=0.0)


def test_responses_remove_each_start(tmp_path):
    # both settle from their own starts at their own rates, and step alike
    tr_base, mo_base = settling(), settling(rest_ps=-1.0, decay=0.7)
    result = response_figures(tmp_path, stepped(tr_base), tr_base, stepped(mo_base), mo_base)
    assert result["step_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["peak_s"] == pytest.approx(10e-12, rel=1e-4)
    assert result["cycles_after_step"] == 24
    assert result["transistor_drift_s"] == pytest.approx((tr_base[3] - tr_base[0]) / 3 * 1e-12, rel=1e-4)
    assert result["model_drift_s"] == pytest.approx((mo_base[3] - mo_base[0]) / 3 * 1e-12, rel=1e-4)


def test_responses_catch_a_half_gain_model_in_both_orders(tmp_path):
    base = settling()
    full, half = stepped(base), stepped(base, step_ps=5.0)
    assert response_figures(tmp_path, full, base, half, base)["step_error_pct"] == pytest.approx(50.0, abs=0.01)
    assert response_figures(tmp_path, half, base, full, base)["step_error_pct"] == pytest.approx(100.0, abs=0.01)
    fast, slow = stepped(base, decay=0.80), stepped(base, decay=0.90)
    expected = 100 * np.max(np.abs((fast - slow)[STEP_CYCLE:])) / 10
    assert response_figures(tmp_path, fast, base, slow, base)["step_error_pct"] == pytest.approx(expected, rel=1e-4)
    assert response_figures(tmp_path, slow, base, fast, base)["step_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_responses_catch_a_swapped_sign_and_swapped_runs(tmp_path):
    base = settling()
    result = response_figures(tmp_path, stepped(base), base, stepped(base, step_ps=-10.0), base)
    assert result["step_error_pct"] == pytest.approx(200.0, abs=0.01)
    # the model's runs swapped, with and without the step
    assert response_figures(tmp_path, stepped(base), base, base, stepped(base))["step_error_pct"] > 190


def test_responses_refuse_runs_apart_before_the_step(tmp_path):
    base = settling()
    moved = base.copy()
    moved[1] += 1.0
    with pytest.raises(ValueError, match="apart before the step"):
        response_figures(tmp_path, stepped(base), moved, stepped(base), base)
    with pytest.raises(ValueError, match="apart before the step"):
        response_figures(tmp_path, stepped(base), base, stepped(base), moved)


def test_responses_refuse_other_numbering_or_step(tmp_path):
    base = settling()
    runs = [stepcompare.read_sequence(write(tmp_path / f"r{k}.txt", errors)) for k, errors in
            enumerate((stepped(base), base, stepped(base), base))]
    runs[3] = stepcompare.read_sequence(write(tmp_path / "late.txt", base, first_cycle=1))
    with pytest.raises(ValueError, match="numbers its cycles"):
        stepcompare.compare_responses(*runs, STEP_CYCLE)
    runs[3] = runs[1]
    for step_cycle in (0, 28, 4.5):
        with pytest.raises(ValueError):
            stepcompare.compare_responses(*runs, step_cycle)


def test_responses_refuse_no_response(tmp_path):
    base = settling()
    with pytest.raises(ValueError, match="no response"):
        response_figures(tmp_path, base, base, stepped(base), base)
