#!/usr/bin/env python3
"""Static phase error, overlap and pump currents from the pump bench's waveform files."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.measure import crossings, read_wrdata  # noqa: E402

PERIOD = 3.2e-9
# the filter's own plates (circuits/filter.spice)
C1 = 65e-12
C2 = 2.0e-12
# The rest of the bench's vctrl node beside the C2 plate: the pump's output gate and dump-node
# follower, and the preset's switches. It is MOS capacitance, so the cap corner does not scale it.
# Leaving it out biases the zero-charge offset, because the charge that R moves from vctrl to C1
# after each pulse is then counted only in part. The figures are the filter bench's pulse-deck
# node less the plate, mean of tt, slow and fast (schematic, extracted pump, doc/notes/vctrl-node-load.md).
NODE_REST = ((0.3, 1.38e-12), (0.6, 1.48e-12), (0.9, 1.04e-12))
POINTS = {13: (0.3, 0.6, 0.9), 17: (0.3, 0.6, 0.9)}
COLUMNS = ("ref", "fb", "up", "dn", "vctrl", "vc1", "cscale", "vddv")
ENABLE_FILE = "pump_enable.dat"
ENABLE_COLUMNS = ("ref", "en", "vctrl", "vddv")
ENABLE_SPAN = 30e-9
SETTLE_CYCLES = 1
SAME_OFFSET = 10e-12
MAX_EXTRAPOLATION = 150e-12
INNER_OFFSET = 120e-12


def point_file(folder, code, vctrl):
    return os.path.join(folder, f"pump_c{code}_v{vctrl:g}.dat")


def point_tag(code, vctrl):
    return f"c{code}_v{round(vctrl * 100):02d}"


def _pulses(t, v, level, edges):
    """Rise and fall of the pulse that starts nearest after each edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    result = []
    for edge in edges:
        later = rises[(rises > edge - 0.25 * PERIOD) & (rises < edge + 0.5 * PERIOD)]
        if later.size != 1:
            raise ValueError(f"{later.size} pulse starts near the edge at {edge * 1e9:.3f} ns")
        ends = falls[falls > later[0]]
        if ends.size == 0 or ends[0] > later[0] + 0.5 * PERIOD:
            raise ValueError(f"pulse at {later[0] * 1e9:.3f} ns does not end within half a period")
        result.append((later[0], ends[0]))
    return np.array(result)


def vctrl_capacitance(vctrl, scale):
    """C2 of the bench's whole vctrl node at vctrl: the plate at the cap corner and the rest."""
    volts, farads = zip(*NODE_REST)
    return scale * C2 + float(np.interp(vctrl, volts, farads))


def half_supply(data):
    vdd = float(np.median(data["vddv"]))
    if not vdd > 0.5:
        raise ValueError(f"supply reads {vdd} V")
    return 0.5 * vdd


def cycle_table(data):
    """Per reference cycle: fb offset, net charge, UP and DN widths and their overlap."""
    t = data["time"]
    level = half_supply(data)

    ref = crossings(t, data["ref"], level, "rise")
    fb = crossings(t, data["fb"], level, "rise")
    if ref.size < SETTLE_CYCLES + 3:
        raise ValueError(f"only {ref.size} reference edges")
    if np.any(np.abs(np.diff(ref) - PERIOD) > 0.05 * PERIOD):
        raise ValueError("reference edges are not one period apart")

    offsets = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))] if fb.size else np.inf
        if abs(nearest - edge) > 0.25 * PERIOD:
            raise ValueError(f"no fb edge within a quarter period of the ref edge at {edge * 1e9:.3f} ns")
        offsets.append(nearest - edge)
    offsets = np.array(offsets)

    # the settling cycles are left out here, since a pulse may be missing there
    first = np.minimum(ref, ref + offsets)[SETTLE_CYCLES:]
    up = _pulses(t, data["up"], level, first)
    dn = _pulses(t, data["dn"], level, first)

    # total charge is C1 v(vc1) plus the whole node's C2 times v(vctrl); sample it a quarter
    # period before each reference edge, where the pump is idle
    scale = float(np.median(data["cscale"]))
    if not 0.5 < scale < 1.5:
        raise ValueError(f"capacitor scale reads {scale}")
    samples = np.append(ref - 0.25 * PERIOD, ref[-1] + 0.75 * PERIOD)
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise ValueError("waveform does not cover every charge sample")
    vctrl = np.interp(samples, t, data["vctrl"])
    node = vctrl_capacitance(float(np.median(vctrl)), scale)
    charge = scale * C1 * np.interp(samples, t, data["vc1"]) + node * vctrl

    keep = slice(SETTLE_CYCLES, None)
    return {
        "offset": offsets[keep],
        "charge": np.diff(charge)[keep],
        "up_width": up[:, 1] - up[:, 0],
        "dn_width": dn[:, 1] - dn[:, 0],
        "overlap": np.minimum(up[:, 1], dn[:, 1]) - np.maximum(up[:, 0], dn[:, 0]),
    }


def group_offsets(offset, *values):
    """Averages of the cycles that share an offset, sorted by offset."""
    offset = np.asarray(offset, dtype=float)
    order = np.argsort(offset)
    groups = []
    for index in order:
        if groups and abs(offset[index] - offset[groups[-1][0]]) < SAME_OFFSET:
            groups[-1].append(index)
        else:
            groups.append([index])
    means = [np.array([np.mean(np.asarray(v, dtype=float)[g]) for g in groups]) for v in (offset,) + values]
    return means


def zero_crossing(offset, charge):
    """Offset at which the net charge per cycle is zero, by linear interpolation."""
    offset = np.asarray(offset, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if offset.size != charge.size or offset.size < 2:
        raise ValueError("need at least two offsets with a charge each")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(charge))):
        raise ValueError("non-finite offset or charge")
    if np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must be distinct and sorted")
    if np.any(np.diff(charge) <= 0):
        raise ValueError("net charge does not rise with the fb delay")

    if charge[0] > 0:
        pair = (0, 1)
    elif charge[-1] < 0:
        pair = (-2, -1)
    else:
        above = int(np.argmax(charge >= 0))
        pair = (above - 1, above) if above > 0 else (0, 1)
    x0, x1 = offset[pair[0]], offset[pair[1]]
    y0, y1 = charge[pair[0]], charge[pair[1]]
    result = x0 - y0 * (x1 - x0) / (y1 - y0)
    if result < offset[0] - MAX_EXTRAPOLATION or result > offset[-1] + MAX_EXTRAPOLATION:
        raise ValueError(f"zero charge at {result * 1e12:.0f} ps is too far outside the offsets tried")
    return float(result)


def split_offsets(offset, charge, overlap):
    """Small offsets for the zero crossing, and the single large late and early cycles."""
    offset, charge, overlap = group_offsets(offset, charge, overlap)
    inner = np.abs(offset) < INNER_OFFSET
    late = offset >= INNER_OFFSET
    early = offset <= -INNER_OFFSET
    if inner.sum() < 2 or late.sum() != 1 or early.sum() != 1:
        raise ValueError(f"offsets {np.round(offset * 1e12, 1)} ps are not small ones plus one late and one early")
    return (offset[inner], charge[inner], overlap[inner]), (offset[late][0], charge[late][0]), (offset[early][0], charge[early][0])


def pump_currents(centre, late, early):
    """UP current from the charge added by a late fb edge, DN current from an early one."""
    (offset0, charge0), (offset_late, charge_late), (offset_early, charge_early) = centre, late, early
    iup = (charge_late - charge0) / (offset_late - offset0)
    idn = (charge0 - charge_early) / (offset0 - offset_early)
    if not (np.isfinite(iup) and np.isfinite(idn) and iup > 0 and idn > 0):
        raise ValueError(f"pump currents read {iup:.3g} and {idn:.3g} A")
    return float(iup), float(idn)


def analyse_point(path):
    table = cycle_table(read_wrdata(path, COLUMNS))
    (offset, charge, overlap), late, early = split_offsets(table["offset"], table["charge"], table["overlap"])
    error = zero_crossing(offset, charge)
    centre = int(np.argmin(np.abs(offset)))
    iup, idn = pump_currents((offset[centre], charge[centre]), late, early)
    return {
        "phase_error": error,
        "overlap": float(np.interp(error, offset, overlap)),
        "iup": iup,
        "idn": idn,
    }


def enable_step(data):
    """Change of vctrl from the last idle instant before en rises to the first one 30 ns later,
    and the step across the en edge alone."""
    t = data["time"]
    level = half_supply(data)

    enable = crossings(t, data["en"], level, "rise")
    if enable.size != 1:
        raise ValueError(f"en rises {enable.size} times")
    if crossings(t, data["en"], level, "fall").size:
        raise ValueError("en falls during the enable run")

    # idle instants a quarter period before each reference edge, as for the charge samples
    idle = crossings(t, data["ref"], level, "rise") - 0.25 * PERIOD
    # idle instants within half a nanosecond of the en edge are skipped, since en may still be moving
    before = idle[(idle < enable[0] - 0.5e-9) & (idle >= t[0])]
    first = idle[idle > enable[0] + 0.5e-9][:2]
    after = idle[idle >= enable[0] + ENABLE_SPAN]
    if before.size == 0 or first.size < 2 or after.size == 0:
        raise ValueError("no idle instant before en rises or 30 ns after it")
    vctrl = lambda when: float(np.interp(when, t, data["vctrl"]))
    change = vctrl(after[0]) - vctrl(before[-1])

    # the static phase error adds a charge every cycle; the cycle after the edge cycle
    # carries only that, so it is taken off the edge cycle
    step = (vctrl(first[0]) - vctrl(before[-1])) - (vctrl(first[1]) - vctrl(first[0]))
    return change, step


def worst(points, key):
    """The point with the largest magnitude of key."""
    if not points:
        raise ValueError("no points")
    return max(points, key=lambda point: abs(point[key]))


def figures(folder):
    points = []
    for code, voltages in POINTS.items():
        for vctrl in voltages:
            point = analyse_point(point_file(folder, code, vctrl))
            point.update(code=code, vctrl=vctrl)
            points.append(point)

    lines = []
    for point in points:
        tag = point_tag(point["code"], point["vctrl"])
        mismatch = 200 * (point["iup"] - point["idn"]) / (point["iup"] + point["idn"])
        lines += [
            f"phase_error_{tag}_ps = {point['phase_error'] * 1e12:.2f}",
            f"overlap_{tag}_ps = {point['overlap'] * 1e12:.1f}",
            f"iup_{tag}_ua = {point['iup'] * 1e6:.1f}",
            f"idn_{tag}_ua = {point['idn'] * 1e6:.1f}",
            f"mismatch_{tag}_pct = {mismatch:.2f}",
        ]
    for code in POINTS:
        middle = [p for p in points if p["code"] == code and p["vctrl"] == 0.6]
        if len(middle) != 1:
            raise ValueError(f"no mid-window point for code {code}")
        lines.append(f"icp_c{code}_ua = {0.5 * (middle[0]['iup'] + middle[0]['idn']) * 1e6:.1f}")

    worst_error = worst(points, "phase_error")
    lines.append(f"phase_error_ps = {abs(worst_error['phase_error']) * 1e12:.2f}")
    lines.append(f"overlap_ps = {max(p['overlap'] for p in points) * 1e12:.1f}")
    lines.append(f"overlap_min_ps = {min(p['overlap'] for p in points) * 1e12:.1f}")

    change, step = enable_step(read_wrdata(os.path.join(folder, ENABLE_FILE), ENABLE_COLUMNS))
    lines.append(f"enable_change_mv = {change * 1e3:.2f}")
    lines.append(f"enable_step_mv = {step * 1e3:.2f}")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("pump_post: give the run folder or set SIGNOFF_DIR")
    for line in figures(folder):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
