#!/usr/bin/env python3
"""Tuning, gain, band overlap, device stress and power from the osc bench's run folder."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.measure import crossings, frequency, read_wrdata  # noqa: E402

VCTRL_POINTS = (0.3, 0.6, 0.9)
GAIN_POINTS = (0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9)
GAIN_WINDOW = (0.4, 0.8)
BANDS = 16
BAND_BITS = ("band3_set", "band2_set", "band1_set", "band0_set")
POWER_COLUMNS = {"vco": "p_vco", "vcobuf": "p_vcobuf", "outbuf": "p_outbuf"}
MIN_CYCLES = 5
MIN_SWING_V = 0.05
VCTRL_TOLERANCE_V = 0.01
EDGE_GUARD_S = 0.1e-9


def read_keyed(path):
    """Read 'key value...' lines into a dict of float lists."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2 or fields[0] in table:
                raise ValueError(f"{path}:{number}: bad or repeated line")
            values = [float(field) for field in fields[1:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value")
            table[fields[0]] = values
    if not table:
        raise ValueError(f"{path}: empty")
    return table


def read_stress(path):
    """Return (largest Vce of any HBT, largest terminal voltage of any MOS) with their devices."""
    worst = {"hbt": (-math.inf, None), "mos": (-math.inf, None)}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 3 or fields[0] not in worst:
                raise ValueError(f"{path}:{number}: bad line")
            values = [float(field) for field in fields[2:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value")
            if max(values) > worst[fields[0]][0]:
                worst[fields[0]] = (max(values), fields[1])
    for kind, (value, device) in worst.items():
        if device is None:
            raise ValueError(f"{path}: no {kind} line")
    return worst["hbt"], worst["mos"]


def window_frequency(time, value, start, stop):
    """Mean frequency of the rising zero crossings inside [start, stop], with a live swing."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"window {start:.3e} to {stop:.3e} s holds too few samples")
    swing = np.ptp(value[inside])
    if swing < MIN_SWING_V:
        raise ValueError(f"window {start:.3e} to {stop:.3e} s: swing {swing:.3f} V, no oscillation")
    edges = crossings(time[inside], value[inside], 0.0, "rise")
    if len(edges) < MIN_CYCLES + 1:
        raise ValueError(f"window {start:.3e} to {stop:.3e} s: {len(edges)} edges")
    return frequency(time, value, 0.0, start, stop)


def band_code(levels, threshold):
    code = 0
    for level in levels:
        code = 2 * code + (1 if level > threshold else 0)
    return code


def tuning_table(wave, schedule):
    """Frequency in Hz for every band and control point, shape (16, 3), its drift, and the extra points.

    The drift is the second half of each window's frequency less the first half's, which
    shows what had not settled when the window opened. Points at control voltages outside
    VCTRL_POINTS come back as a dict keyed by (band, vctrl).
    """
    start = schedule["start_s"][0]
    slot = schedule["slot_s"][0]
    settle = schedule["settle_s"][0]
    points = int(schedule["points"][0])
    high = schedule["band_high_v"][0]
    if not (slot > settle > 0 and start >= 0 and high > 0.5):
        raise ValueError("schedule is inconsistent")
    if points < BANDS * len(VCTRL_POINTS):
        raise ValueError(f"schedule has {points} points, expected at least {BANDS * len(VCTRL_POINTS)}")
    time = wave["time"]
    if time[-1] < start + points * slot - EDGE_GUARD_S:
        raise ValueError("run ends before the last point")

    table = np.full((BANDS, len(VCTRL_POINTS)), np.nan)
    drift = np.zeros_like(table)
    extra = {}
    for point in range(points):
        begin = start + point * slot + settle
        end = start + (point + 1) * slot - EDGE_GUARD_S
        middle = (begin + end) / 2
        levels = [np.interp(middle, time, wave[name]) for name in BAND_BITS]
        band = band_code(levels, high / 2)
        inside = (time >= begin) & (time <= end)
        vctrl = float(np.mean(wave["vctrl_set"][inside]))
        matches = [v for v in GAIN_POINTS if abs(v - vctrl) < VCTRL_TOLERANCE_V]
        if len(matches) != 1:
            raise ValueError(f"point {point}: vctrl {vctrl:.3f} V is not a set point")
        value = window_frequency(time, wave["vd"], begin, end)
        if matches[0] not in VCTRL_POINTS:
            if (band, matches[0]) in extra:
                raise ValueError(f"point {point}: band {band} at {vctrl:.2f} V appears twice")
            extra[(band, matches[0])] = value
            continue
        column = VCTRL_POINTS.index(matches[0])
        if not np.isnan(table[band, column]):
            raise ValueError(f"point {point}: band {band} at {vctrl:.1f} V appears twice")
        table[band, column] = value
        drift[band, column] = (window_frequency(time, wave["vd"], middle, end)
                               - window_frequency(time, wave["vd"], begin, middle))
    if np.any(np.isnan(table)):
        raise ValueError("some band and control point was never run")
    return table, drift, extra


def local_gain(table, extra, bands):
    """Local gain over each step of GAIN_POINTS inside GAIN_WINDOW, in units of the band's average.

    The average is the 0.3 to 0.9 V chord that the gain trim sees. Returns {band: array of
    ratios} for each of bands, which must be exactly the bands that have extra points.
    """
    inside = [v for v in GAIN_POINTS if GAIN_WINDOW[0] - 1e-9 <= v <= GAIN_WINDOW[1] + 1e-9]
    if not bands:
        raise ValueError("no band has the local gain points")
    measured = sorted({band for band, _ in extra})
    if sorted(bands) != measured:
        raise ValueError(f"extra points in bands {measured}, schedule lists {sorted(bands)}")
    gains = {}
    for band in sorted(bands):
        for vctrl in GAIN_POINTS:
            if vctrl not in VCTRL_POINTS and (band, vctrl) not in extra:
                raise ValueError(f"band {band} lacks the point at {vctrl:.2f} V")
        curve = np.array([table[band, VCTRL_POINTS.index(vctrl)] if vctrl in VCTRL_POINTS
                          else extra[(band, vctrl)] for vctrl in inside])
        average = (table[band, -1] - table[band, 0]) / (VCTRL_POINTS[-1] - VCTRL_POINTS[0])
        if average == 0:
            raise ValueError(f"band {band} does not tune")
        gains[band] = np.diff(curve) / np.diff(inside) / average
    return gains


def band_figures(table):
    """Coverage, gain, step and overlap from a (16, 3) table in Hz.

    Band codes add capacitance, so frequency falls as the code rises. The overlap of bands
    b and b+1 is the top of b+1 less the bottom of b, in units of the step between their
    mid-window frequencies. A pair out of order (step not positive) counts as a gap.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, len(VCTRL_POINTS)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("tuning table must be 16 x 3 positive frequencies")
    span = VCTRL_POINTS[-1] - VCTRL_POINTS[0]
    kvco = (table[:, -1] - table[:, 0]) / span
    middle = table[:, len(VCTRL_POINTS) // 2]
    steps = middle[:-1] - middle[1:]
    overlaps = table[1:].max(axis=1) - table[:-1].min(axis=1)
    ratios = []
    for step, overlap in zip(steps, overlaps):
        if step == 0:
            raise ValueError("two adjacent bands have the same frequency")
        ratios.append(overlap / step if step > 0 else -abs(overlap / step))
    return {
        "f_low_ghz": table.min() / 1e9,
        "f_high_ghz": table.max() / 1e9,
        "overlap_steps": min(ratios),
        "overlap_worst_band": int(np.argmin(ratios)),
        "step_min_mhz": steps.min() / 1e6,
        "step_max_mhz": steps.max() / 1e6,
        "kvco_mhz_v": kvco / 1e6,
    }


def average_power_mw(wave, start):
    time = wave["time"]
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples for the power average")
    powers = {}
    for block, column in POWER_COLUMNS.items():
        value = wave[column][inside]
        span = time[inside][-1] - time[inside][0]
        mean = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time[inside])) / span
        if not mean > 0:
            raise ValueError(f"{block} draws no power")
        powers[block] = mean * 1e3
    return powers


def write_tuning(path, table, extra):
    rows = [(band, vctrl, table[band, index]) for band in range(BANDS)
            for index, vctrl in enumerate(VCTRL_POINTS)]
    rows += [(band, vctrl, value) for (band, vctrl), value in extra.items()]
    with open(path, "w") as handle:
        handle.write("band vctrl_v frequency_hz\n")
        for band, vctrl, value in sorted(rows):
            handle.write(f"{band} {vctrl:.2f} {value:.6e}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    schedule = read_keyed(os.path.join(folder, "osc_schedule.txt"))
    columns = ("vd", "vctrl_set") + BAND_BITS + tuple(POWER_COLUMNS.values())
    wave = read_wrdata(os.path.join(folder, "osc_wave.txt"), columns)
    (vce, hbt), (vmos, mos) = read_stress(os.path.join(folder, "osc_stress.txt"))

    table, drift, extra = tuning_table(wave, schedule)
    write_tuning(os.path.join(folder, "osc_tuning.txt"), table, extra)
    figures = band_figures(table)
    gain_bands = schedule.get("gain_bands", [])
    if not all(value in range(BANDS) for value in gain_bands):
        raise ValueError(f"gain_bands {gain_bands} are not band numbers")
    gains = local_gain(table, extra, [int(band) for band in gain_bands])
    powers = average_power_mw(wave, schedule["start_s"][0])

    print(f"f_low_ghz = {figures['f_low_ghz']:.4f}")
    print(f"f_high_ghz = {figures['f_high_ghz']:.4f}")
    print(f"overlap_steps = {figures['overlap_steps']:.4f}")
    print(f"overlap_worst_pair = {figures['overlap_worst_band']}")
    for band, value in enumerate(figures["kvco_mhz_v"]):
        print(f"kvco_b{band}_mhz_v = {value:.1f}")
    for band, ratios in gains.items():
        print(f"# band {band} local gain over its 0.3 to 0.9 V average, "
              f"{GAIN_WINDOW[0]} to {GAIN_WINDOW[1]} V in 0.05 V steps: "
              + " ".join(f"{ratio:.3f}" for ratio in ratios))
    lowest = min(gains, key=lambda band: gains[band].min())
    highest = max(gains, key=lambda band: gains[band].max())
    print(f"kvco_local_min = {gains[lowest].min():.4f}")
    print(f"kvco_local_max = {gains[highest].max():.4f}")
    print(f"kvco_spread = {max(1 - gains[lowest].min(), gains[highest].max() - 1):.4f}")
    print(f"# lowest local gain in band {lowest}, highest in band {highest}")
    print(f"step_min_mhz = {figures['step_min_mhz']:.1f}")
    print(f"step_max_mhz = {figures['step_max_mhz']:.1f}")
    print(f"settle_drift_mhz = {np.abs(drift).max() / 1e6:.2f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"mos_max_v = {vmos:.4f}")
    print(f"# worst HBT {hbt}, worst MOS {mos}")
    for block, value in powers.items():
        print(f"power_{block}_mw = {value:.3f}")
    print(f"power_osc_mw = {sum(powers.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
