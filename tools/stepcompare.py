#!/usr/bin/env python3
"""Phase-step response of the model against the transistors, cycle by cycle.

Each sequence holds one line a reference cycle: cycle, ref_edge_s, fb_edge_s, error_s and vctrl,
with error_s = fb_edge_s - ref_edge_s at the PFD. Both runs start from the same vctrl and first
error, and the reference steps at the same cycle K. The figure is

    step_error_pct = 100 * max |e_tr[k] - e_model[k]| / max |e_tr[k] - e_tr[K-1]|,  k >= K

that is the largest difference over the step cycle and every cycle after it, as a percentage of
the transistors' peak excursion from their last error before the step.

A small step is compared on responses instead, since a start a few ps off lock moves the error by
as much as the step does: each side runs from the same start once with the step and once without
it, and r[k] = e[k] - e_without[k] takes the place of the excursion on both sides.
"""

import math
import sys

import numpy as np

COLUMNS = ("cycle", "ref_edge_s", "fb_edge_s", "error_s", "vctrl")

# error_s must agree with its own two edges; this catches a swapped sign or column
EDGE_TOLERANCE_S = 0.5e-12


def read_sequence(path):
    """Columns of a step sequence file as arrays, cycles consecutive."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.replace(",", " ").split()
            if not rows and tuple(field.lower() for field in fields) == COLUMNS:
                continue
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: not a finite number")
            if values[0] != int(values[0]):
                raise ValueError(f"{path}:{number}: cycle {fields[0]} is not a whole number")
            rows.append(values)

    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} cycles, need at least 2")
    table = np.array(rows)
    sequence = {name: table[:, k] for k, name in enumerate(COLUMNS)}
    sequence["cycle"] = sequence["cycle"].astype(int)
    if np.any(np.diff(sequence["cycle"]) != 1):
        raise ValueError(f"{path}: cycles are not consecutive")
    mismatch = np.abs(sequence["fb_edge_s"] - sequence["ref_edge_s"] - sequence["error_s"])
    if np.any(mismatch > EDGE_TOLERANCE_S):
        worst = int(sequence["cycle"][np.argmax(mismatch)])
        raise ValueError(f"{path}: error_s is not fb_edge_s - ref_edge_s in cycle {worst}")
    return sequence


def write_sequence(path, cycles, ref_edges, fb_edges, vctrl):
    """Sequence file in the model's format, from measured edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    lines = [" ".join(COLUMNS)]
    for cycle, ref, fb, volts in zip(cycles, ref_edges, fb_edges, vctrl):
        lines.append(f"{int(cycle)} {ref:.6e} {fb:.6e} {fb - ref:.6e} {volts:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compare(transistor, model, step_cycle):
    """step_error_pct, the peak excursion and the worst cycle of two sequences."""
    cycles = transistor["cycle"]
    if cycles.size != model["cycle"].size:
        raise ValueError(f"transistors give {cycles.size} cycles, the model {model['cycle'].size}")
    if np.any(cycles != model["cycle"]):
        raise ValueError("the two sequences number their cycles differently")
    if step_cycle != int(step_cycle):
        raise ValueError(f"step cycle {step_cycle} is not a whole number")
    if not cycles[0] < step_cycle <= cycles[-1]:
        raise ValueError(f"step cycle {step_cycle} needs a cycle before it and one from it on, "
                         f"cycles run {cycles[0]} to {cycles[-1]}")

    after = cycles >= step_cycle
    before = float(transistor["error_s"][cycles == step_cycle - 1][0])
    excursion = np.abs(transistor["error_s"][after] - before)
    peak = float(excursion.max())
    if peak <= 0:
        raise ValueError("the transistors show no response to the step")
    difference = np.abs(transistor["error_s"][after] - model["error_s"][after])
    worst = int(np.argmax(difference))
    return {
        "step_error_pct": 100.0 * float(difference[worst]) / peak,
        "peak_s": peak,
        "difference_s": float(difference[worst]),
        "worst_cycle": int(cycles[after][worst]),
        "cycles_after_step": int(np.sum(after)),
    }


def compare_responses(transistor, transistor_base, model, model_base, step_cycle):
    """The same figure on step responses, for runs that need not start at rest: each side's run
    with the step less its run without it from the same start, compared from the step cycle on,
    as a percentage of the transistors' peak response. The pairs must agree before the step."""
    cycles = transistor["cycle"]
    for sequence, name in ((transistor_base, "transistors' run without the step"), (model, "model"),
                           (model_base, "model's run without the step")):
        if sequence["cycle"].size != cycles.size or np.any(sequence["cycle"] != cycles):
            raise ValueError(f"the {name} numbers its cycles differently from the transistors")
    if step_cycle != int(step_cycle):
        raise ValueError(f"step cycle {step_cycle} is not a whole number")
    if not cycles[0] < step_cycle <= cycles[-1]:
        raise ValueError(f"step cycle {step_cycle} needs a cycle before it and one from it on, "
                         f"cycles run {cycles[0]} to {cycles[-1]}")

    before = cycles < step_cycle
    after = ~before
    responses = []
    for stepped, still, name in ((transistor, transistor_base, "transistors"), (model, model_base, "model")):
        response = stepped["error_s"] - still["error_s"]
        apart = float(np.max(np.abs(response[before])))
        if apart > EDGE_TOLERANCE_S:
            raise ValueError(f"the {name}' two runs are {apart * 1e12:.2f} ps apart before the step")
        responses.append((response[after], apart))
    (tr, tr_apart), (mo, mo_apart) = responses
    peak = float(np.max(np.abs(tr)))
    if peak <= 0:
        raise ValueError("the transistors show no response to the step")
    difference = np.abs(tr - mo)
    worst = int(np.argmax(difference))

    def drift(sequence):
        errors = sequence["error_s"][before]
        return float((errors[-1] - errors[0]) / (errors.size - 1)) if errors.size > 1 else 0.0

    return {
        "step_error_pct": 100.0 * float(difference[worst]) / peak,
        "peak_s": peak,
        "difference_s": float(difference[worst]),
        "worst_cycle": int(cycles[after][worst]),
        "cycles_after_step": int(np.sum(after)),
        "apart_before_s": max(tr_apart, mo_apart),
        "transistor_drift_s": drift(transistor_base),
        "model_drift_s": drift(model_base),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: stepcompare.py TRANSISTOR_FILE MODEL_FILE STEP_CYCLE", file=sys.stderr)
        return 2
    try:
        step_cycle = int(argv[2])
        result = compare(read_sequence(argv[0]), read_sequence(argv[1]), step_cycle)
    except (OSError, ValueError) as error:
        print(f"stepcompare: {error}", file=sys.stderr)
        return 1
    print(f"step_error_pct = {result['step_error_pct']:.2f}")
    print(f"step_peak_ps = {result['peak_s'] * 1e12:.2f}")
    print(f"step_difference_ps = {result['difference_s'] * 1e12:.2f}")
    print(f"step_worst_cycle = {result['worst_cycle']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
