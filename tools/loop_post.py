#!/usr/bin/env python3
"""Lock figures of the closed-loop bench from loop.dat and loop.env."""

import math
import os
import pathlib
import sys

import numpy as np

# signoff starts post scripts from the project root as "python3 tools/loop_post.py"
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tools import measure  # noqa: E402

SETTINGS = ("vdd", "window_ps", "hold_cycles", "t_preset_release")


def read_settings(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = (part.strip() for part in text.partition("="))
            if not equals or not name or not value:
                raise ValueError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(values[name]):
                raise ValueError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in SETTINGS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name in ("vdd", "window_ps", "hold_cycles"):
        if values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")
    if values["t_preset_release"] < 0:
        raise ValueError(f"{path}: t_preset_release is negative")
    if values["hold_cycles"] != int(values["hold_cycles"]):
        raise ValueError(f"{path}: hold_cycles is not a whole number")
    values["hold_cycles"] = int(values["hold_cycles"])
    return values


def _time_average(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def analyse(data_path, settings_path):
    settings = read_settings(settings_path)
    data = measure.read_wrdata(data_path, ["ref", "fb", "vctrl"])
    time = data["time"]
    release = settings["t_preset_release"]
    hold = settings["hold_cycles"]
    window = settings["window_ps"] * 1e-12
    level = settings["vdd"] / 2

    ref_all = measure.crossings(time, data["ref"], level, "rise")
    fb_all = measure.crossings(time, data["fb"], level, "rise")
    if ref_all.size < 2:
        raise ValueError(f"{data_path}: {ref_all.size} rising reference edges")
    period = float(np.median(np.diff(ref_all)))

    # The last reference edge is dropped when the record ends before its feedback edge could.
    ref = ref_all[(ref_all >= release) & (ref_all <= time[-1] - period / 2)]
    if ref.size < max(hold, 2):
        raise ValueError(f"{data_path}: {ref.size} reference edges after release at "
                         f"{release * 1e6:g} us, need {hold}")
    if fb_all.size == 0:
        raise ValueError(f"{data_path}: no rising feedback edge")

    times, errors = measure.phase_errors(ref, fb_all)
    if times.size < hold:
        raise ValueError(f"{data_path}: only {times.size} of {ref.size} reference cycles after release "
                         f"have a feedback edge within half a period")
    locked, lock_time = measure.lock_decision(times, errors, window, hold)

    # a cycle that slipped at the end of the record is not lock
    if locked and np.sum(ref >= lock_time) != np.sum(times >= lock_time):
        locked, lock_time = False, None

    vctrl_start = max(ref[-1] - hold * period, time[0])
    return {
        "locked": locked,
        "lock_us": (lock_time - release) * 1e6 if locked else None,
        "phase_error_final_ps": float(np.mean(errors[-hold:])) * 1e12,
        "vctrl_final_v": _time_average(time, data["vctrl"], vctrl_start, ref[-1]),
        "cycles": int(ref.size),
        "times": times,
        "errors": errors,
        "data": data,
        "settings": settings,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)

    try:
        result = analyse(folder / "loop.dat", folder / "loop.env")
    except (OSError, ValueError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    print(f"locked = {int(result['locked'])}")
    if result["locked"]:
        print(f"lock_us = {result['lock_us']:.4f}")
    print(f"phase_error_final_ps = {result['phase_error_final_ps']:.3f}")
    print(f"vctrl_final_v = {result['vctrl_final_v']:.4f}")
    print(f"cycles = {result['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
