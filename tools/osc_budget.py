#!/usr/bin/env python3
"""Temperature travel budget of the oscillator bands from three osc bench tuning tables."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tools import twinrun  # noqa: E402

SPARE = 1.1

# The bench stops at 0.3 and 0.9 V, while the window's ends move with vdd (0.285 V at slow,
# 0.945 V at fast). Each curve is carried past its last point along its end segment, for at
# most this far, so a wrong vdd cannot quietly extrapolate a whole window.
REACH_V = 0.05


def read_vdd(argument, environment=None):
    """The corner's vdd in volts: the argument, else SIGNOFF_VDD, and both must agree if both are given."""
    environment = os.environ if environment is None else environment
    given = {}
    if argument is not None:
        given["--vdd"] = argument
    if environment.get("SIGNOFF_VDD") is not None:
        given["SIGNOFF_VDD"] = environment["SIGNOFF_VDD"]
    if not given:
        raise ValueError("no vdd: give --vdd or run under signoff (SIGNOFF_VDD)")
    values = {}
    for name, text in given.items():
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise ValueError(f"{name} {text!r} is not a voltage") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {text!r} is not a supply voltage")
        values[name] = value
    if max(values.values()) - min(values.values()) > 1e-6:
        raise ValueError(f"--vdd {values['--vdd']} disagrees with SIGNOFF_VDD {values['SIGNOFF_VDD']}")
    return values.popitem()[1]


def window_points(vdd):
    """Bottom, landing point and top of the window: a quarter of vdd either side of half vdd."""
    return 0.25 * vdd, 0.5 * vdd, 0.75 * vdd


def read_tuning(path):
    """Read an osc_tuning.txt into {band: (vctrl array, frequency array in Hz)}."""
    table = {}
    for band, (volts, hertz) in twinrun.read_tuning(path).items():
        volts = np.asarray(volts, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
        if not np.all(hertz > 0):
            raise ValueError(f"{path}: band {band} has a point with no frequency")
        if np.any(np.diff(volts) <= 1e-9):
            raise ValueError(f"{path}: band {band} has a vctrl point twice")
        table[band] = (volts, hertz)
    return table


def curve(table, band, name):
    try:
        return table[band]
    except KeyError:
        raise ValueError(f"{name} table lacks band {band}") from None


def frequency(table, band, vctrl, name):
    """The band's frequency at vctrl, linear between points and along the end segment past them."""
    volts, hertz = curve(table, band, name)
    if len(volts) < 2:
        raise ValueError(f"{name} table has one point in band {band}")
    if not volts[0] - REACH_V - 1e-9 <= vctrl <= volts[-1] + REACH_V + 1e-9:
        raise ValueError(f"{name} table covers {volts[0]:.2f} to {volts[-1]:.2f} V in band {band}, "
                         f"not {vctrl:.3f} V")
    k = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
    slope = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
    return float(hertz[k] + slope * (vctrl - volts[k]))


def budget(room, cold, hot, bands, count_hz, vdd):
    """One row a band: step, gain, drift, need and window, all in Hz or Hz/V.

    The step is to the next faster band (one code lower) at half vdd, the gain is the chord
    across the window at room temperature, and the drift is the cold frequency less the hot one
    at the same control voltage. The need takes the largest drift anywhere in the window (at its
    ends or at a table point inside), half the step and one search count, with 10% to spare. The
    window is a quarter of vdd times the gain.
    """
    bottom, middle, top = window_points(vdd)
    rows = []
    for band in bands:
        if band < 1:
            raise ValueError("band 0 has no faster neighbour")
        here = frequency(room, band, middle, "room")
        step = frequency(room, band - 1, middle, "room") - here
        gain = (frequency(room, band, top, "room") - frequency(room, band, bottom, "room")) / (top - bottom)
        inside = [float(v) for v in curve(room, band, "room")[0] if bottom < v < top]
        points = sorted({bottom, middle, top, *inside})
        drift = {v: frequency(cold, band, v, "cold") - frequency(hot, band, v, "hot") for v in points}
        largest = max(drift.values(), key=abs)
        need = (step / 2 + count_hz + abs(largest)) * SPARE
        window = (middle - bottom) * gain
        rows.append({
            "band": band, "frequency": here, "gain": gain, "step": step,
            "drift": [drift[bottom], drift[middle], drift[top]], "largest": largest,
            "need": need, "window": window, "margin": window - need,
        })
    return rows


def neighbour_step(table, band, vdd, name):
    """Larger step at half vdd from band to a neighbour the table holds."""
    middle = window_points(vdd)[1]
    here = frequency(table, band, middle, name)
    steps = [abs(frequency(table, other, middle, name) - here) for other in (band - 1, band + 1) if other in table]
    if not steps:
        raise ValueError(f"{name} table holds no neighbour of band {band}")
    return max(steps)


def travel(tables, bands, count_hz, vdd):
    """The budget of a lock calibrated at either end of the temperature range, from the tables
    at both ends ({temperature: table}, two of them). One row a band and a calibration end.

    The step (to the farther measured neighbour) and the gain (the window's chord) come from the
    calibration end's table, and the drift is that table less the other one at the same vctrl,
    so it changes sign with the end. The rest is budget's rule.
    """
    if len(tables) != 2:
        raise ValueError(f"travel takes the tables at two temperatures, not {len(tables)}")
    bottom, middle, top = window_points(vdd)
    rows = []
    for band in bands:
        for calibration, other in (tuple(tables), tuple(tables)[::-1]):
            here_name, there_name = f"{calibration:g} C", f"{other:g} C"
            here, there = tables[calibration], tables[other]
            step = neighbour_step(here, band, vdd, here_name)
            gain = (frequency(here, band, top, here_name) - frequency(here, band, bottom, here_name)) / (top - bottom)
            inside = [float(v) for v in curve(here, band, here_name)[0] if bottom < v < top]
            points = sorted({bottom, middle, top, *inside})
            drift = {v: frequency(here, band, v, here_name) - frequency(there, band, v, there_name) for v in points}
            largest = max(drift.values(), key=abs)
            need = (step / 2 + count_hz + abs(largest)) * SPARE
            window = (middle - bottom) * gain
            rows.append({
                "band": band, "calibration": calibration, "frequency": frequency(here, band, middle, here_name),
                "gain": gain, "step": step, "drift": [drift[bottom], drift[middle], drift[top]],
                "largest": largest, "need": need, "window": window, "margin": window - need,
            })
    return rows


def local_gain(table, bands, vdd, points=(0.4, 0.5, 0.6, 0.7, 0.8), name="tuning"):
    """Slope between neighbouring points over the band's chord between the trim's taps (a quarter
    of vdd either side of half vdd): {band: array of ratios}. Every point must be in the table,
    and other table points between them are passed over."""
    bottom, _, top = window_points(vdd)
    points = np.asarray(points, dtype=float)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise ValueError("local gain needs two or more rising points")
    gains = {}
    for band in bands:
        volts, hertz = curve(table, band, name)
        picked = []
        for point in points:
            index = np.nonzero(np.abs(volts - point) < 1e-6)[0]
            if index.size != 1:
                raise ValueError(f"{name} table lacks {point:.2f} V in band {band}")
            picked.append(hertz[index[0]])
        average = (frequency(table, band, top, name) - frequency(table, band, bottom, name)) / (top - bottom)
        if not average > 0:
            raise ValueError(f"band {band} does not tune in the {name} table")
        gains[band] = np.diff(picked) / np.diff(points) / average
    return gains


def print_table(rows, vdd):
    bottom, middle, top = window_points(vdd)
    print(f"vdd_v = {vdd:.3f}")
    print(f"window_v = {bottom:.4f} to {top:.4f}")
    print(f"| Band | f at {middle:.3f} V (GHz) | Gain (MHz/V) | Step (MHz) "
          f"| Drift at {bottom:.3f}, {middle:.3f}, {top:.3f} V (MHz) | Largest drift (MHz) "
          f"| Need (MHz) | {middle - bottom:.3f} V of gain (MHz) | Margin (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        drift = ", ".join(f"{value / 1e6:.1f}" for value in row["drift"])
        print(f"| {row['band']} | {row['frequency'] / 1e9:.4f} | {row['gain'] / 1e6:.0f} "
              f"| {row['step'] / 1e6:.1f} | {drift} | {row['largest'] / 1e6:.1f} | {row['need'] / 1e6:.1f} "
              f"| {row['window'] / 1e6:.1f} | {row['margin'] / 1e6:.1f} |")
    worst = min(rows, key=lambda row: row["margin"])
    print(f"margin_min_mhz = {worst['margin'] / 1e6:.1f}")
    print(f"worst_band = {worst['band']}")
    print(f"window_over_need_min = {min(row['window'] / row['need'] for row in rows):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("room", help="osc_tuning.txt at 27 C")
    parser.add_argument("cold", help="osc_tuning.txt at -40 C")
    parser.add_argument("hot", help="osc_tuning.txt at 125 C")
    parser.add_argument("--vdd", help="the corner's vdd in V (SIGNOFF_VDD under signoff)")
    parser.add_argument("--count-mhz", type=float, default=9.8)
    parser.add_argument("--bands", default="5-11", help="first-last band the search can pick")
    args = parser.parse_args(argv)
    vdd = read_vdd(args.vdd)
    first, last = (int(part) for part in args.bands.split("-"))
    if first > last:
        raise ValueError(f"band range {args.bands} is empty")
    tables = [read_tuning(path) for path in (args.room, args.cold, args.hot)]
    print_table(budget(*tables, range(first, last + 1), args.count_mhz * 1e6, vdd), vdd)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"osc_budget: {error}", file=sys.stderr)
        sys.exit(1)
