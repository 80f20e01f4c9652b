#!/usr/bin/env python3
"""Thresholds, hysteresis, supply, stress and switching kick from the vctrl_mon bench's run folder."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import stress  # noqa: E402
from tools.measure import crossings, read_wrdata  # noqa: E402
from tools.pump_post import C2  # noqa: E402

COLUMNS = ("vctrl", "t25", "t75", "vctrl_low", "vctrl_high", "isense", "iddm", "cscale_v", "vddm")

# The kick is integrated over KICK_WINDOW_S either side of the output's crossing, against the
# mean input current over the BASELINE_S before that window. The baseline holds the ramp's own
# current into the gates, which is steady on the slow part of the ramp.
KICK_WINDOW_S = 1e-6
BASELINE_S = 3e-6
SWING_FRACTION = 0.1

# (figure, output, output edge, tap): vctrl_high asserts as vctrl rises past t75, vctrl_low
# asserts as vctrl falls past t25
EVENTS = (
    ("high_rising", "vctrl_high", "rise", "t75"),
    ("high_falling", "vctrl_high", "fall", "t75"),
    ("low_falling", "vctrl_low", "rise", "t25"),
    ("low_rising", "vctrl_low", "fall", "t25"),
)


def mean(time, value):
    """Time average of a sampled wave, trapezoid rule."""
    span = time[-1] - time[0]
    if not span > 0:
        raise ValueError("average over no time")
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / span)


def supply(wave):
    vdd = float(np.median(wave["vddm"]))
    if not vdd > 0:
        raise ValueError(f"comparator supply reads {vdd} V")
    return vdd


def events(wave):
    """Time, vctrl and tap voltage at each output crossing, by event name."""
    time = wave["time"]
    vdd = supply(wave)
    found = {}
    for output in ("vctrl_high", "vctrl_low"):
        level = wave[output]
        if level.min() > SWING_FRACTION * vdd or level.max() < (1 - SWING_FRACTION) * vdd:
            raise ValueError(f"{output} swings {level.min():.3f} to {level.max():.3f} V, "
                             f"not rail to rail on {vdd:.3f} V")
        edges = {edge: crossings(time, level, vdd / 2, edge) for edge in ("rise", "fall")}
        for edge, times in edges.items():
            if times.size != 1:
                raise ValueError(f"{output} has {times.size} {edge} crossings, one expected")
        if not edges["rise"][0] < edges["fall"][0]:
            raise ValueError(f"{output} falls before it rises")
    for name, output, edge, tap in EVENTS:
        instant = crossings(time, wave[output], vdd / 2, edge)[0]
        found[name] = {
            "time": instant,
            "vctrl": float(np.interp(instant, time, wave["vctrl"])),
            "tap": float(np.interp(instant, time, wave[tap])),
        }
    return found


def kick_charge(time, current, instant, window=KICK_WINDOW_S, baseline=BASELINE_S):
    """Largest excursion of the charge into vctrl, less the baseline current, within window of
    instant. Signed, in coulombs."""
    start, stop = instant - window, instant + window
    if start - baseline < time[0] or stop > time[-1]:
        raise ValueError(f"kick window around {instant:.4e} s runs off the record")
    before = (time >= start - baseline) & (time <= start)
    if np.count_nonzero(before) < 3:
        raise ValueError(f"too few samples before {instant:.4e} s for the baseline")
    level = mean(time[before], current[before])

    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few samples around {instant:.4e} s for the kick")
    t = time[inside]
    extra = current[inside] - level
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (extra[1:] + extra[:-1]) / 2)))
    return float(charge[np.argmax(np.abs(charge))])


def figures(wave):
    found = events(wave)
    result = {}
    errors = {}
    for name, event in found.items():
        result[f"{name}_v"] = event["vctrl"]
        errors[name] = (event["vctrl"] - event["tap"]) * 1e3
    result["tap_t25_v"] = found["low_falling"]["tap"]
    result["tap_t75_v"] = found["high_rising"]["tap"]
    for name, value in errors.items():
        result[f"{name}_error_mv"] = value
    worst = max(errors, key=lambda name: abs(errors[name]))
    result["threshold_error_mv"] = abs(errors[worst])
    result["threshold_error_worst"] = worst
    result["hysteresis_high_mv"] = (found["high_rising"]["vctrl"] - found["high_falling"]["vctrl"]) * 1e3
    result["hysteresis_low_mv"] = (found["low_rising"]["vctrl"] - found["low_falling"]["vctrl"]) * 1e3

    time = wave["time"]
    result["supply_ua"] = -mean(time, wave["iddm"]) * 1e6
    if not result["supply_ua"] > 0:
        raise ValueError(f"comparators draw {result['supply_ua']:.3f} uA")

    scale = float(np.median(wave["cscale_v"]))
    if not 0.5 < scale < 1.5:
        raise ValueError(f"capacitor scale reads {scale}")
    charges = {name: kick_charge(time, wave["isense"], event["time"]) for name, event in found.items()}
    worst = max(charges, key=lambda name: abs(charges[name]))
    result["kick_charge_fc"] = abs(charges[worst]) * 1e15
    # C2 alone is the least capacitance the kick can see, so the step is an upper bound
    result["kick_step_mv"] = abs(charges[worst]) / (scale * C2) * 1e3
    result["kick_worst"] = worst
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "vctrl_mon.dat", COLUMNS)
    result = figures(wave)
    for name, _, _, _ in EVENTS:
        print(f"{name}_v = {result[name + '_v']:.5f}")
    print(f"tap_t25_v = {result['tap_t25_v']:.5f}")
    print(f"tap_t75_v = {result['tap_t75_v']:.5f}")
    for name, _, _, _ in EVENTS:
        print(f"# {name} threshold error {result[name + '_error_mv']:+.2f} mV")
    print(f"threshold_error_mv = {result['threshold_error_mv']:.3f}")
    print(f"# worst threshold error at {result['threshold_error_worst']}")
    print(f"hysteresis_high_mv = {result['hysteresis_high_mv']:.3f}")
    print(f"hysteresis_low_mv = {result['hysteresis_low_mv']:.3f}")
    print(f"supply_ua = {result['supply_ua']:.3f}")
    print(f"kick_charge_fc = {result['kick_charge_fc']:.4f}")
    print(f"kick_step_mv = {result['kick_step_mv']:.5f}")
    print(f"# largest kick at {result['kick_worst']}, step on C2 alone")

    for line in stress_lines(folder):
        print(line)


def stress_lines(folder):
    """Stress lines for each instance of the deck, its loads as top."""
    texts = [(folder / "cells.spice").read_text(), (folder / "run.sp").read_text()]
    # the deck's own instances stand one level down, as the blocks under the top instance
    devices = [(kind, ["bench"] + path, nets) for kind, path, nets in stress.flatten(texts)]
    if not devices:
        raise ValueError("no MOS device in the deck")
    time, voltages = stress.read_raw(folder / "vctrl_mon.raw")
    worst = stress.stress(devices, time, voltages)
    blocks = list(dict.fromkeys(stress.block(path) for _, path, _ in devices))
    _, lines = stress.report(devices, worst, blocks, kinds=("mos",))
    return lines


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError, stress.StressError) as error:
        print(f"vctrl_mon_post: {error}", file=sys.stderr)
        sys.exit(1)
