#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, parameter fit, and the RTL around the model."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
from tools import cores, measure, model_fit, osc_post, twinrun, window  # noqa: E402

WORKERS = 3
NDIV = 32
REFERENCES = (312.5e6, 322.265625e6)
FINE_POINTS = tuple(round(0.1 + 0.05 * k, 2) for k in range(21))
COARSE_POINTS = (0.1, 0.3, 0.6, 0.9, 1.1)
PUMP_CODES_SPAN = 1
PULSE_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
# fb offsets at the PFD: 5 ps apart and out of order about the lock point, so that the zero of
# net charge and the points within PULSE_SPAN of it lie inside them at every corner and code,
# then two a side past PULSE_OUTER for the flatter lines that large phase errors run on
PULSE_OFFSETS = tuple(1e-12 * k for k in (0, 10, -10, 20, -20, 5, -5, 15, -15, 25, -25, 75, -75, 150, -150))
PULSE_OUTER = 50e-12
PULSE_SETTLE_CYCLES = 2
PULSE_SPAN = 10e-12
PULSE_PERIOD = 3.2e-9
# vctrl node admittance: every 0.1 V over the window and a step past it, at a code the trim picks
NODE_POINTS = tuple(round(0.2 + 0.1 * k, 2) for k in range(9))
NODE_CODE = 15
NODE_TOP_HZ = 30e6
DIV_STOP = 15.5e-9
DIV_SETTLE = 5e-9
CPU = {}
TUNING_SPREAD = {}
THERMOMETERS = {}
TEMPERATURES = (-40.0, 125.0)

# tuning schedule: a band change settles like the osc bench's points, a 0.05 V step much faster
BAND_RAMP = 1.0e-9
BAND_SETTLE = 3.5e-9
STEP_RAMP = 0.2e-9
STEP_SETTLE = 0.6e-9
WINDOW = 1.0e-9
START = 3e-9


def corner():
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def booked(part, function, *args):
    """Run one phase and book the CPU of every process it started, and its wall time, to part."""
    cpu, wall = children_cpu(), time.time()
    result = function(*args)
    spent = CPU.setdefault(part, [0.0, 0.0])
    spent[0] += children_cpu() - cpu
    spent[1] += time.time() - wall
    return result


def print_cpu():
    for part, (cpu, wall) in CPU.items():
        print(f"cpu_{part}_s = {cpu:.1f}")
        print(f"wall_{part}_s = {wall:.1f}")


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# oscillator tuning

def tuning_schedule(plan, settle=STEP_SETTLE):
    """Measurement windows and source lines for [(band, rising vctrl points), ...] in one run."""
    vctrl_pwl = [(0.0, plan[0][1][0])]
    bit_pwl = {bit: [(0.0, bits(plan[0][0], 4)[bit])] for bit in range(4)}
    windows = []
    now = START - BAND_RAMP
    for index, (band, points) in enumerate(plan):
        if index:
            for bit, level in enumerate(bits(band, 4)):
                bit_pwl[bit] += [(now, bit_pwl[bit][-1][1]), (now + 50e-12, level)]
            vctrl_pwl += [(now, vctrl_pwl[-1][1]), (now + BAND_RAMP, points[0])]
        begin = now + BAND_RAMP + BAND_SETTLE
        windows.append((band, points[0], begin, begin + WINDOW))
        now = begin + WINDOW
        for vctrl in points[1:]:
            vctrl_pwl += [(now, vctrl_pwl[-1][1]), (now + STEP_RAMP, vctrl)]
            begin = now + STEP_RAMP + settle
            windows.append((band, vctrl, begin, begin + WINDOW))
            now = begin + WINDOW
    return windows, source_lines(vctrl_pwl, bit_pwl, now + 0.05e-9)


def source_lines(vctrl_pwl, bit_pwl, stop):
    text = " ".join(f"{t * 1e9:.4f}n {value:.4f}" for t, value in vctrl_pwl)
    lines = [f"Vctl vc0 0 PWL({text})"]
    for bit in range(4):
        pairs = " ".join(f"{t * 1e9:.4f}n {{{level}*vdd}}" for t, level in bit_pwl[bit])
        lines.append(f"Vb{3 - bit} b{3 - bit} 0 PWL({pairs})")
    lines.append(f".param tstop={stop:.6e}")
    return "\n".join(lines)


def run_tuning(base, name, plan, settle=STEP_SETTLE, temperature=None):
    """Frequency at every (band, vctrl) of plan, from one transient: {band: (volts, hertz)}.

    With a temperature the deck runs there instead of at the corner's, and its thermometers must agree.
    """
    windows, sources = tuning_schedule(plan, settle)
    folder = base / name
    parts = [sources, (ROOT / "benches/model/tuning.cir").read_text()]
    if temperature is not None:
        # the header's .temp comes first, and ngspice keeps the last one
        parts = [f".temp {temperature:g}"] + parts
    output = loopbench.run_deck(folder, "tuning", f"dubcp model bench, tuning {name}", parts)
    if temperature is not None:
        THERMOMETERS[name] = read_thermometer(output, temperature)
    wave = measure.read_wrdata(folder / "tuning.dat", ["vd", "vctrl"])
    table = {}
    for band, vctrl, begin, end in windows:
        hertz = osc_post.window_frequency(wave["time"], wave["vd"], begin, end)
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        seen = float(np.mean(wave["vctrl"][inside]))
        if abs(seen - vctrl) > 0.01:
            raise RuntimeError(f"band {band}: vctrl reads {seen:.3f} V where {vctrl} V was set")
        table.setdefault(band, {}).setdefault(vctrl, []).append(hertz)

    # a point swept up and down again is the mean of both, which cancels the varactor's lag
    result = {}
    for band, points in table.items():
        volts = sorted(points)
        result[band] = (np.array(volts), np.array([np.mean(points[v]) for v in volts]))
    spread = max(np.ptp(readings) for points in table.values() for readings in points.values())
    TUNING_SPREAD[name] = float(spread)
    return result


def read_thermometer(log, temperature):
    """Temperature of a run from its log: ngspice's own statement, and the resistor thermometer
    (1 V at 27 C, 1 mV a kelvin) within 0.01 K. Returns (temperature, vbe in volts)."""
    stated = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not stated:
        raise RuntimeError("the log does not state the analysis temperature")
    if any(abs(float(value) - temperature) > 1e-6 for value in stated):
        raise RuntimeError(f"the run states {', '.join(stated)} C where {temperature:g} C was set")
    found = {}
    for name in ("thermometer_v", "vbe_v"):
        match = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if len(match) != 1:
            raise RuntimeError(f"the log holds {len(match)} readings of {name}")
        found[name] = float(match[0])
    reads = 27.0 + (found["thermometer_v"] - 1.0) / 1e-3
    if abs(reads - temperature) > 0.01:
        raise RuntimeError(f"the thermometer reads {reads:.3f} C where {temperature:g} C was set")
    return reads, found["vbe_v"]


def tuning_plan(bands, points, both_ways=False, turn=None):
    """Each band's points in rising vctrl, and down again when both_ways is set. A turn point
    above the last one makes the top point a reading of both legs too (see without_point)."""
    points = list(points)
    if turn is not None:
        if not both_ways or turn <= points[-1]:
            raise ValueError("a turn point lies above the last point of a staircase both ways")
        return [(band, points + [turn] + points[::-1]) for band in bands]
    return [(band, points + (points[-2::-1] if both_ways else [])) for band in bands]


def without_point(result, vctrl):
    """run_tuning's result with the readings at vctrl taken out of every band."""
    kept = {}
    for band, (volts, hertz) in result.items():
        keep = np.abs(volts - vctrl) > 1e-6
        if np.count_nonzero(~keep) != 1:
            raise ValueError(f"band {band} has no single reading at {vctrl} V")
        kept[band] = (volts[keep], hertz[keep])
    return kept


# pump DC, preset taps and filter

def blocks_control(codes, vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code in codes:
        lines += [f"alter vc{4 - k} dc = {level * vdd}" for k, level in enumerate(bits(code, 5))]
        for side, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            lines += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                      f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}",
                      "dc Vout 0.05 1.15 0.05", "let iout = i(vout)",
                      f"wrdata pump_{side}_c{code}.dat iout"]
    for sel, (high, low) in ((1, (0, 1)), (2, (1, 0)), (3, (1, 1))):
        tap = (0.25, 0.5, 0.75)[sel - 1] * vdd
        lines += [f"alter vs1 dc = {high * vdd}", f"alter vs0 dc = {low * vdd}",
                  f"dc Vtv {tap - 0.05:.4f} {tap + 0.05:.4f} 0.025", "let itap = i(vtv)",
                  f"wrdata tap{sel}_vctrl.dat itap",
                  f"dc Vtc {tap - 0.05:.4f} {tap + 0.05:.4f} 0.025", "let itap = i(vtc)",
                  f"wrdata tap{sel}_vc1.dat itap"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run_blocks(base, codes, vdd):
    folder = base / "blocks"
    parts = [(ROOT / "benches/model/blocks.cir").read_text(), (ROOT / "benches/model/filter.cir").read_text(),
             blocks_control(codes, vdd)]
    loopbench.run_deck(folder, "blocks", "dubcp model bench, pump DC, preset taps and filter", parts)

    pump = {}
    for code in codes:
        up = model_fit.read_table(folder / f"pump_up_c{code}.dat", "v-sweep", ["iout"])
        dn = model_fit.read_table(folder / f"pump_dn_c{code}.dat", "v-sweep", ["iout"])
        if not np.allclose(up["v-sweep"], dn["v-sweep"]):
            raise RuntimeError(f"code {code}: UP and DN sweeps differ in voltage")
        # the pump's own output current: positive into vctrl for UP, out of it for DN
        pump[code] = (up["v-sweep"], up["iout"], -dn["iout"])
        # above vdd the UP source has no headroom left, so only the window is checked
        window = (up["v-sweep"] >= 0.3) & (up["v-sweep"] <= 0.9)
        if np.any(up["iout"][window] <= 0) or np.any(dn["iout"][window] >= 0):
            raise RuntimeError(f"code {code}: a pump current has the wrong sign in the window")

    return pump, read_taps(folder)


def run_filter(base, vdd):
    """Preset taps and the vctrl node without the pump's DC sweeps: the filter bench's part of
    the characterisation."""
    folder = base / "filter"
    parts = [(ROOT / "benches/model/filter.cir").read_text(), blocks_control([], vdd)]
    jobs = [(loopbench.run_deck, (folder, "filter", "dubcp filter bench, preset taps", parts)),
            (run_node, (base,))]
    node = parallel(jobs)[1]
    return read_taps(folder), node


def read_taps(folder):
    taps = {}
    for sel in (1, 2, 3):
        fits = []
        for node in ("vctrl", "vc1"):
            data = model_fit.read_table(folder / f"tap{sel}_{node}.dat", "v-sweep", ["itap"])
            fits.append(model_fit.tap_source(data["v-sweep"], data["itap"]))
        taps[sel] = fits
    return taps


# vctrl node

def node_tag(vctrl):
    return f"v{round(vctrl * 100):03d}"


def node_control(points):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for vctrl in points:
        lines += [f"alter vnode dc = {vctrl}", f"alter vpnode dc = {vctrl}",
                  f"ac dec 20 10k {NODE_TOP_HZ:.6g}",
                  "let yr = real(-i(vnode))", "let yi = imag(-i(vnode))",
                  "let qr = real(-i(vpnode))", "let qi = imag(-i(vpnode))",
                  f"wrdata node_{node_tag(vctrl)}.dat yr yi qr qi", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run_node(base, points=NODE_POINTS, code=NODE_CODE):
    """Admittance of vctrl as the top level loads it and as the pulse deck loads it."""
    folder = base / "node"
    parts = [f".param code={code}", (ROOT / "benches/model/node.cir").read_text(), node_control(points)]
    loopbench.run_deck(folder, "node", "dubcp model bench, vctrl node admittance", parts)
    return read_node(folder, points)


def read_node(folder, points=NODE_POINTS):
    """R, C1 and C2 of both nodes at every vctrl point: {"volts": array, "top": fits, "pulse": fits},
    each fits a dict of arrays r, c1, c2 and residual."""
    fits = {"top": [], "pulse": []}
    for vctrl in points:
        data = model_fit.read_table(folder / f"node_{node_tag(vctrl)}.dat", "frequency",
                                    ["yr", "yi", "qr", "qi"])
        for name, real, imaginary in (("top", "yr", "yi"), ("pulse", "qr", "qi")):
            fits[name].append(model_fit.fit_filter(data["frequency"], data[real] + 1j * data[imaginary]))
    node = {"volts": np.array(points, dtype=float)}
    for name, rows in fits.items():
        node[name] = {key: np.array([row[key] for row in rows]) for key in ("r", "c1", "c2", "residual")}
    return node


def node_filter(node, vdd):
    """The model's filter from the top-level node: R and C1 as the mean over the points, C2 at
    each point and at mid-window."""
    top = node["top"]
    return {"r": float(np.mean(top["r"])), "c1": float(np.mean(top["c1"])),
            "c2": float(np.interp(0.5 * vdd, node["volts"], top["c2"])),
            "residual": float(np.max(top["residual"])), "node_c2": (node["volts"], top["c2"])}


# dividers

def run_dividers(base, band, vset, vdd):
    folder = base / "dividers"
    b = bits(band, 4)
    parts = [f".param vset={vset} b3={b[0]} b2={b[1]} b1={b[2]} b0={b[3]} tstop={DIV_STOP}",
             (ROOT / "benches/model/div.cir").read_text()]
    loopbench.run_deck(folder, "div", "dubcp model bench, divider and div4 delays", parts)
    names = ["tank", "buf", "d1", "d2", "d3", "d4", "fbclk", "fb", "fb_logic", "ref", "clk_dig"]
    wave = measure.read_wrdata(folder / "div.dat", names)
    time_s = wave["time"]
    late = time_s > DIV_SETTLE
    t = time_s[late]

    def edges(name, level, edge=None):
        values = wave[name][late]
        if edge:
            return measure.crossings(t, values, level, edge)
        both = np.concatenate((measure.crossings(t, values, level, "rise"),
                               measure.crossings(t, values, level, "fall")))
        return np.sort(both)

    tank = edges("tank", 0.0, "rise")
    if tank.size < 20:
        raise RuntimeError("the oscillator did not run in the divider deck")
    period = float(np.median(np.diff(tank)))
    chain = [("tank", 0.0, 1), ("buf", 0.0, 1), ("d1", 0.0, 2), ("d2", 0.0, 4), ("d3", 0.0, 8),
             ("d4", 0.0, 16), ("fbclk", 0.5 * vdd, 16), ("fb", 0.5 * vdd, 32)]
    stages = {}
    total = 0.0
    for (source, level_in, ratio_in), (target, level_out, _) in zip(chain, chain[1:]):
        delay = model_fit.stage_delay(edges(source, level_in), edges(target, level_out, "rise"),
                                      period * ratio_in)
        stages[target] = delay
        total += delay
    fb = edges("fb", 0.5 * vdd, "rise")
    if fb.size < 3:
        raise RuntimeError("fewer than three fb edges in the divider deck")
    counts = twinrun.edge_counts(tank, fb)
    if np.any(counts != NDIV):
        raise RuntimeError(f"the divider counts {sorted(set(counts.tolist()))} oscillator cycles")
    _, skews = measure.phase_errors(fb, edges("fb_logic", 0.5 * vdd, "rise"))
    if skews.size < 2:
        raise RuntimeError("fb_logic has no edge near fb")
    skew = float(np.mean(skews))
    div4 = model_fit.stage_delay(edges("ref", 0.5 * vdd), edges("clk_dig", 0.5 * vdd, "rise"),
                                 PULSE_PERIOD)
    return {"div_delay": total, "stages": stages, "div4_delay": div4, "fb_logic_skew": skew,
            "frequency": 1 / period}


# pulsed charge

def pulse_sources():
    """fb source: every cycle has its own offset, so the PWL lists every edge."""
    first = 2.0e-9
    pairs = [(0.0, 0.0)]
    offsets = [0.0] * PULSE_SETTLE_CYCLES + list(PULSE_OFFSETS)
    for cycle, offset in enumerate(offsets):
        edge = first + cycle * PULSE_PERIOD + offset
        pairs += [(edge - 25e-12, 0.0), (edge + 25e-12, 1.0),
                  (edge + 0.5 * PULSE_PERIOD - 25e-12, 1.0), (edge + 0.5 * PULSE_PERIOD + 25e-12, 0.0)]
    text = " ".join(f"{t * 1e12:.1f}p {{{level}*vdd}}" for t, level in pairs)
    stop = first + len(offsets) * PULSE_PERIOD + 0.6e-9
    return f"Vfb fbsrc 0 PWL({text})", stop, offsets


def pulse_control(points, stop):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code, vset in points:
        tag = f"c{code}_v{round(vset * 100):03d}"
        lines += [f"alterparam code={code}", f"alterparam vset={vset}", "reset",
                  f"tran 5p {stop * 1e9:.4f}n 0 20p",
                  "let ref = v(ref)", "let fb = v(fb)", "let up = v(up)", "let dn = v(dn)",
                  "let ihold = i(vhold)",
                  f"wrdata pulse_{tag}.dat ref fb up dn ihold"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run_pulses(base, name, points, vdd):
    """The pump's charge slope near lock at each (code, vctrl) point, vctrl held by a source."""
    folder = base / name
    source, stop, offsets = pulse_sources()
    parts = [".param code=20 vset=0.6", source, (ROOT / "benches/model/pulse.cir").read_text(),
             pulse_control(points, stop)]
    loopbench.run_deck(folder, "pulse", "dubcp model bench, pulsed charge", parts)
    results = {}
    for code, vset in points:
        tag = f"c{code}_v{round(vset * 100):03d}"
        wave = measure.read_wrdata(folder / f"pulse_{tag}.dat", ["ref", "fb", "up", "dn", "ihold"])
        try:
            results[(code, vset)] = pulse_point(wave, vdd, len(offsets))
        except (ValueError, RuntimeError) as error:
            raise RuntimeError(f"pulsed charge at code {code} and {vset} V: {error}") from error
    return results


def pulse_point(wave, vdd, cycles):
    time_s = wave["time"]
    ref = measure.crossings(time_s, wave["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(time_s, wave["fb"], 0.5 * vdd, "rise")
    if ref.size < cycles or fb.size != cycles:
        raise RuntimeError(f"{ref.size} ref and {fb.size} fb edges where {cycles} were sent")
    ref = ref[:cycles]
    offsets = fb - ref
    all_ref, all_fb = ref, fb
    if np.any(np.abs(offsets) > 0.25 * PULSE_PERIOD):
        raise RuntimeError("an fb edge is not paired with its ref edge")
    edges = np.append(ref, ref[-1] + PULSE_PERIOD)
    charges = model_fit.held_charges(time_s, wave["ihold"], edges, PULSE_PERIOD)
    # The loop in lock works on the slope about the offset of zero net charge, which is steeper
    # than the slope across tens of ps, so the points within PULSE_SPAN of it set the gain.
    offsets, charges = offsets[PULSE_SETTLE_CYCLES:], charges[PULSE_SETTLE_CYCLES:]
    fit = model_fit.near_lock_fit(offsets, charges, PULSE_SPAN)
    fit["icp_wide"] = model_fit.pulse_fit(offsets, charges)["icp"]
    fit.update(model_fit.outer_lines(offsets, charges, PULSE_OUTER))
    fit["charges"] = (offsets, charges)

    # overlap of UP and DN in the cycles with the smallest offset
    up_rise = measure.crossings(time_s, wave["up"], 0.5 * vdd, "rise")
    up_fall = measure.crossings(time_s, wave["up"], 0.5 * vdd, "fall")
    dn_rise = measure.crossings(time_s, wave["dn"], 0.5 * vdd, "rise")
    dn_fall = measure.crossings(time_s, wave["dn"], 0.5 * vdd, "fall")
    overlaps = []
    for cycle in np.nonzero(np.abs(offsets) < 10e-12)[0] + PULSE_SETTLE_CYCLES:
        start = min(all_ref[cycle], all_fb[cycle]) - 0.1e-9
        pick = lambda edges_s: edges_s[(edges_s > start) & (edges_s < start + 0.5 * PULSE_PERIOD)]
        ur, uf, dr, df = pick(up_rise), pick(up_fall), pick(dn_rise), pick(dn_fall)
        if min(ur.size, uf.size, dr.size, df.size) != 1:
            raise RuntimeError("UP and DN do not pulse once in a cycle in lock")
        overlaps.append(min(uf[0], df[0]) - max(ur[0], dr[0]))
    if not overlaps:
        raise RuntimeError("no cycle in lock to read the overlap")
    fit["overlap"] = float(np.mean(overlaps))
    return fit


# window detector

WINDOW_TOP = 200e-12
WINDOW_RESOLUTION = 3.2e-12
WINDOW_PERIOD = 4.8e-9
WINDOW_FIRST = 2.0e-9
WINDOW_READ = 2.4e-9
WINDOW_CLEAR = (2.8e-9, 3.8e-9)


def window_sources(offsets):
    """fb with its own offset in every cycle, and window_clear pulsed after each cycle's read."""
    fb, clear = [(0.0, 0)], [(0.0, 0)]
    for cycle, offset in enumerate(offsets):
        edge = WINDOW_FIRST + cycle * WINDOW_PERIOD
        for rise, fall, points in ((edge + offset, edge + offset + 0.5 * WINDOW_PERIOD, fb),
                                   (edge + WINDOW_CLEAR[0], edge + WINDOW_CLEAR[1], clear)):
            points += [(rise - 25e-12, 0), (rise + 25e-12, 1), (fall - 25e-12, 1), (fall + 25e-12, 0)]
    lines = []
    for name, node, points in (("Vfb", "fbsrc", fb), ("Vclear", "clears", clear)):
        text = " ".join(f"{t * 1e12:.1f}p {{{level}*vdd}}" for t, level in points)
        lines.append(f"{name} {node} 0 PWL({text})")
    stop = WINDOW_FIRST + len(offsets) * WINDOW_PERIOD - 0.2e-9
    return "\n".join(lines), stop


class WindowRuns:
    """One transient a call, each cycle at its own fb offset: (fb offset at the PFD, flagged)."""

    def __init__(self, base, vdd):
        self.base, self.vdd, self.runs = base, vdd, 0

    def __call__(self, offsets):
        self.runs += 1
        folder = self.base / f"window{self.runs}"
        sources, stop = window_sources(offsets)
        control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                             f"tran 5p {stop * 1e9:.4f}n 0 20p",
                             "let ref = v(ref)", "let fb = v(fb)", "let flag = v(window_flag)",
                             "let clear = v(window_clear)", "wrdata window.dat ref fb flag clear",
                             ".endc", ".end"])
        parts = [sources, (ROOT / "benches/model/window.cir").read_text(), control]
        loopbench.run_deck(folder, "window", f"dubcp model bench, window detector run {self.runs}", parts)
        wave = measure.read_wrdata(folder / "window.dat", ["ref", "fb", "flag", "clear"])
        cycles = window.cycle_flags(wave["time"], wave["ref"], wave["fb"], wave["flag"], wave["clear"],
                                    self.vdd, WINDOW_READ)
        if len(cycles) != len(offsets):
            raise RuntimeError(f"{folder}: {len(cycles)} cycles read where {len(offsets)} were sent")
        return cycles


def measure_window(base, vdd):
    """UP-leading and DN-leading windows of the transistor cell, bisected on both sides at once."""
    runs = WindowRuns(base, vdd)
    cycles = window.bisect_both(runs, WINDOW_TOP, WINDOW_RESOLUTION)
    if cycles[0][1]:
        raise RuntimeError("the window flags at zero offset")
    resolution = WINDOW_RESOLUTION + 1.0e-12
    return {"up": window.fitted_window(cycles, 1, resolution),
            "dn": window.fitted_window(cycles, -1, resolution),
            "runs": runs.runs, "cycles": len(cycles)}


# characterisation

def predicted_codes(table, bands, taps):
    """Codes the trim can pick in these bands at either reference, from the preset taps."""
    low, high = taps[1][1]["volts"], taps[3][1]["volts"]
    constant = model_fit.trim_constant(ROOT / "rtl/dubcp_gain_code.sv")
    codes = set()
    for band in bands:
        volts, hertz = table[band]
        f_low, f_high = np.interp(low, volts, hertz), np.interp(high, volts, hertz)
        for fref in REFERENCES:
            codes.add(model_fit.trim_code(f_low, f_high, fref, constant))
    return codes


def neighbourhood(codes, span=1):
    return sorted({min(31, max(1, code + step)) for code in codes for step in range(-span, span + 1)})


def parallel(jobs):
    """Run (function, args) pairs on the worker pool, results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


def split(items, parts=WORKERS):
    return [items[k::parts] for k in range(parts) if items[k::parts]]


def characterise(base, bands=None, codes=None, temperatures=False):
    """Measure the blocks at this corner and write the parameter file; returns its path.

    With bands and codes given only those are measured (the loop bench's fast path). With
    temperatures the tuning is also taken at -40 and 125 C in the fine bands.
    """
    base = pathlib.Path(base)
    base.mkdir(parents=True, exist_ok=True)
    site = corner()
    vdd = site["vdd"]
    targets = [NDIV * fref for fref in REFERENCES]

    # coarse pass over every band, with the DC parts and the window detector beside it
    if bands is None:
        halves = split(list(range(16)))
        coarse_jobs = [(run_tuning, (base, f"coarse{k}", tuning_plan(half, COARSE_POINTS)))
                       for k, half in enumerate(halves)]
    else:
        coarse_jobs = []
    dc_codes = list(range(1, 32))
    results = booked("coarse_blocks", parallel, coarse_jobs + [(run_blocks, (base, dc_codes, vdd)),
                                                               (measure_window, (base, vdd)),
                                                               (run_node, (base,))])
    coarse = {}
    for part in results[:-3]:
        coarse.update(part)
    (pump_dc, taps), detector, node = results[-3:]
    filt = node_filter(node, vdd)

    # fine pass in the bands the search can pick, with the dividers beside it
    if bands is None:
        fine_bands = model_fit.search_bands(coarse, targets)
    else:
        fine_bands = sorted(bands)
    near = min(fine_bands, key=lambda band: min(abs(np.interp(0.5 * vdd, *coarse[band]) - t)
                                                 for t in targets)) if coarse else fine_bands[0]
    jobs = [(run_tuning, (base, f"fine{k}", tuning_plan(group, FINE_POINTS, True)))
            for k, group in enumerate(split(fine_bands))]
    jobs.append((run_dividers, (base, near, 0.5 * vdd, vdd)))
    results = booked("fine_dividers", parallel, jobs)
    fine = {}
    for part in results[:-1]:
        fine.update(part)
    dividers = results[-1]
    table = dict(coarse)
    table.update(fine)

    # pulsed charge at the codes the trim can pick and their neighbours
    if codes is None:
        pulse_codes = neighbourhood(predicted_codes(table, fine_bands, taps), PUMP_CODES_SPAN)
    else:
        pulse_codes = sorted(codes)
    points = [(code, vset) for code in pulse_codes for vset in PULSE_POINTS]
    results = booked("pulse", parallel, [(run_pulses, (base, f"pulse{k}", group, vdd))
                                         for k, group in enumerate(split(points))])
    pulses = {}
    for part in results:
        pulses.update(part)

    tune_temps = booked("temperature", temperature_tables, base, site, table, fine, fine_bands) if temperatures else {}
    return write_params(base, site, table, fine_bands, pump_dc, taps, filt, dividers, pulses, detector,
                        tune_temps)


# tuning at the ends of the temperature range

def temperature_points(vdd):
    return [round(0.25 * vdd, 4), round(0.5 * vdd, 4), round(0.75 * vdd, 4)]


# A staircase that turns at its top point reads it once, on the rising leg alone, so it lags
# there. The run turns 0.1 V higher and drops that reading.
def turn_point(vdd):
    return round(0.75 * vdd + 0.1, 4)


def temperature_tables(base, site, table, fine, fine_bands):
    """The corner's table moved by the drift to each end of the temperature range that the corner
    is not at: {temperature: {band: (volts, hertz)}}.

    The drift is read at the window's ends and middle, up and down again as in the fine pass, is
    linear in vctrl between them and held beyond, so each table keeps the corner's fine shape. A band
    without fine points takes the drift of the nearest fine band.
    """
    others = [temperature for temperature in TEMPERATURES if temperature != site["temp"]]
    points = temperature_points(site["vdd"])
    turn = turn_point(site["vdd"])
    jobs = [(temperature, group) for temperature in others for group in split(list(fine_bands))]
    runs = parallel([(run_tuning, (base, f"temp_{'m' if temperature < 0 else ''}{abs(temperature):.0f}_{k}",
                                   tuning_plan(group, points, True, turn), STEP_SETTLE, temperature))
                     for k, (temperature, group) in enumerate(jobs)])
    measured = {temperature: {} for temperature in others}
    for (temperature, _), part in zip(jobs, runs):
        measured[temperature].update(without_point(part, turn))

    tables = {}
    for temperature in others:
        drifts = {}
        for band in fine_bands:
            volts, hertz = measured[temperature][band]
            drifts[band] = (volts, hertz - np.interp(volts, *fine[band]))
        tables[temperature] = {}
        for band in sorted(table):
            nearest = min(fine_bands, key=lambda fine_band: (abs(fine_band - band), fine_band))
            volts, hertz = table[band]
            tables[temperature][band] = (volts, hertz + np.interp(volts, *drifts[nearest]))
        largest = max(np.max(np.abs(drift)) for _, drift in drifts.values())
        tag = f"{'m' if temperature < 0 else ''}{abs(temperature):.0f}"
        print(f"tuning_drift_{tag}_max_mhz = {largest / 1e6:.2f}")
        print(f"# tuning at {temperature:g} C: the corner's table plus the drift read at "
              + ", ".join(f"{v:.3f}" for v in points) + " V in the fine bands, the other bands with the "
              "drift of the nearest fine band")
    return tables


def params_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("dubcp_params", ROOT / "model/params.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def block_values(site, taps, filt):
    """Scalars, preset taps and the node table of the parameter file that come from the tap and
    node runs."""
    scalars = {"vdd": site["vdd"], "r_ohm": filt["r"], "c1_f": filt["c1"], "c2_f": filt["c2"],
               "vctrl_low_v": taps[1][1]["volts"], "vctrl_high_v": taps[3][1]["volts"]}
    preset_tap = {sel: (float(np.mean([fit["volts"] for fit in fits])),
                        float(np.mean([fit["ohms"] for fit in fits]))) for sel, fits in taps.items()}
    return scalars, preset_tap, tuple(np.array(column, dtype=float) for column in filt["node_c2"])


def write_block_params(base, site, taps, filt):
    """Parameter file of the filter node and taps alone, read back as the model reads its own."""
    params = params_module()
    scalars, preset_tap, node_c2 = block_values(site, taps, filt)
    values = params.Params(
        header=f"generated by benches/filter.py at corner {site['name']}, run {base}: vctrl node and preset taps",
        corner=site["name"], scalars=scalars, preset_tap=preset_tap, tune={}, pump={}, pulse={},
        node_c2=node_c2)
    path = base / "filter.params"
    params.write(values, path)
    return params.read(path, blocks_only=True)


def print_blocks(taps, filt):
    print(f"filter_r_kohm = {filt['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {filt['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {filt['c2'] * 1e12:.4f}")
    print(f"filter_fit_residual_pct = {100 * filt['residual']:.3f}")
    volts, capacitance = filt["node_c2"]
    print(f"node_c2_min_pf = {np.min(capacitance) * 1e12:.4f}")
    print(f"node_c2_max_pf = {np.max(capacitance) * 1e12:.4f}")
    print("# vctrl node C2 as the top level loads it (pF): "
          + " ".join(f"{v:.2f} V {c * 1e12:.3f}" for v, c in zip(volts, capacitance)))
    for sel, fits in taps.items():
        print(f"preset_tap{sel}_v = {np.mean([f['volts'] for f in fits]):.4f}")
        print(f"preset_tap{sel}_ohm = {np.mean([f['ohms'] for f in fits]):.0f}")
        print(f"preset_tap{sel}_fit_residual_ua = {1e6 * max(f['residual'] for f in fits):.3f}")


def write_params(base, site, table, fine_bands, pump_dc, taps, filt, dividers, pulses, detector,
                 tune_temps=None):
    params = params_module()
    pulse_rows, outer_rows = {}, {}
    for (code, vset), fit in sorted(pulses.items()):
        pulse_rows.setdefault(code, []).append((vset, fit["icp"], fit["offset"]))
        outer_rows.setdefault(code, []).append((vset, *fit["up"], *fit["dn"]))
    scalars, preset_tap, node_c2 = block_values(site, taps, filt)
    scalars.update({
        "div_delay_s": dividers["div_delay"], "div4_delay_s": dividers["div4_delay"],
        "window_up_s": detector["up"], "window_dn_s": detector["dn"],
        "overlap_s": float(np.mean([fit["overlap"] for fit in pulses.values()])),
    })
    if tune_temps:
        scalars["temp_c"] = site["temp"]
    values = params.Params(
        header=f"generated by benches/model.py at corner {site['name']}, run {base}",
        corner=site["name"],
        scalars=scalars,
        preset_tap=preset_tap,
        tune={band: table[band] for band in sorted(table)},
        pump={code: pump_dc[code] for code in sorted(pump_dc)},
        pulse={code: tuple(np.array(column) for column in zip(*rows)) for code, rows in pulse_rows.items()},
        tune_temps=tune_temps or {},
        node_c2=node_c2,
        pulse_outer={code: tuple(np.array(column) for column in zip(*rows)) for code, rows in outer_rows.items()},
    )
    path = base / "model.params"
    params.write(values, path)
    params.read(path)

    # characterisation figures and fit residuals
    print(f"# parameters in {path}")
    print_blocks(taps, filt)
    print(f"div_delay_ps = {dividers['div_delay'] * 1e12:.2f}")
    print("# divider stages (ps): " + " ".join(f"{name} {value * 1e12:.1f}"
                                              for name, value in dividers["stages"].items()))
    print(f"fb_logic_skew_ps = {dividers['fb_logic_skew'] * 1e12:.2f}")
    print(f"div4_delay_ps = {dividers['div4_delay'] * 1e12:.2f}")
    print(f"tuning_bands_fine = {len(fine_bands)}")
    fine_spread = [value for name, value in TUNING_SPREAD.items() if name.startswith("fine")]
    if fine_spread:
        print(f"tuning_up_down_max_mhz = {max(fine_spread) / 1e6:.2f}")
    print("# fine bands: " + " ".join(str(band) for band in fine_bands))
    worst = max(pulses.values(), key=lambda fit: fit["residual"] / fit["icp"])
    print(f"pulse_fit_residual_ps = {1e12 * worst['residual'] / worst['icp']:.3f}")
    ratios = [fit["icp"] / fit["icp_wide"] for fit in pulses.values()]
    print(f"pulse_inner_over_wide_min = {min(ratios):.3f}")
    print(f"pulse_inner_over_wide_max = {max(ratios):.3f}")
    at_20 = [(vset, fit["icp"]) for (code, vset), fit in sorted(pulses.items()) if code == 20]
    if at_20:
        print("# pulsed Icp at code 20 (uA): " + " ".join(f"{v:.2f} V {i * 1e6:.1f}" for v, i in at_20))
    print(f"pulse_codes = {len(pulse_rows)}")
    print("# pulse codes: " + " ".join(str(code) for code in sorted(pulse_rows)))
    print(f"overlap_ps = {values.scalars['overlap_s'] * 1e12:.1f}")
    print("# window detector: fb offset at the PFD midway between the last quiet and the first flagged "
          f"cycle, {detector['cycles']} cycles in {detector['runs']} runs")
    print(f"window_up_ps = {detector['up'] * 1e12:.2f}")
    print(f"window_dn_ps = {detector['dn'] * 1e12:.2f}")
    return path


# RTL around the model

PHASES = 8
OFFSETS = 8
COLD_STOP = 30e-6
LANDING = (0.35, 0.85)
STEP_SIZE = 200e-12
STEP_CYCLE = 20
STEP_CYCLES = 300
RESULT_KEYS = ("locked", "lock_time_us", "band", "code", "vctrl_lock_v", "vctrl_release_v", "cal_error")

# Drift runs: a cold start at one end of the temperature range, then a ramp to the other end with
# the band frozen. The ramp is 1 K/us, about a million times faster than a die warms, and the loop
# of about 3 MHz still follows it, since the frequency moves by well under a MHz a microsecond.
DRIFT_RAMP_S = 165e-6
# the drift check needs 128 clk_dig cycles (1.6 us) outside the window, loss of lock 8 looks
DRIFT_HOLD_S = 5e-6
DRIFT_KEYS = RESULT_KEYS + ("temp_start_c", "temp_end_c", "locked_before", "band_before", "code_before",
                            "vctrl_before_v", "vctrl_after_v", "recalibrations", "losses", "lost_lock")


def sources():
    files = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    files = [path for path in files if not path.name.endswith("_tb.sv")]
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in files if path not in packages]


def compile_top(folder, top, extra):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    files = [str(path) for path in sources()] + [str(ROOT / path) for path in extra]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + files,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed for {top}: {result.stderr.strip()[:2000]}")
    return image


# The cold starts run in Verilator, which prints the same figures as Icarus case by case and is
# much faster (doc/notes/model-verilator.md). The step check stays in Icarus.
VERILATED = {}


def verilate(folder, top, extra):
    """Build top once per bench run, from sources, into folder/obj_dir."""
    folder = pathlib.Path(folder).resolve()
    if folder in VERILATED:
        return VERILATED[folder]
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not installed, and the cold starts need it")
    build = folder / "obj_dir"
    shutil.rmtree(build, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources()] + [str(ROOT / path) for path in extra]
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, "--Mdir", str(build)] + files
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    binary = build / f"V{top}"
    if result.returncode != 0 or not binary.exists():
        raise RuntimeError(f"verilator failed for {top}, see {folder / 'verilator.log'}")
    VERILATED[folder] = binary
    return binary


class Batch:
    """One core of the machine-wide limit, taken by the first run of a batch and kept until the
    batch ends, so a batch of short runs passes the gate once."""

    def __init__(self):
        self.held = False

    def start(self, command, folder):
        if self.held:
            return subprocess.Popen(command, cwd=folder, text=True, stdout=subprocess.PIPE,
                                    stderr=subprocess.PIPE)
        with cores.RUNS.starting():
            process = subprocess.Popen(command, cwd=folder, text=True, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE)
        self.held = True
        return process

    def close(self):
        if self.held:
            self.held = False
            cores.RUNS.finished()


def run_verilated(binary, args, folder, name, batch=None):
    """One run of a verilated model, on the core of batch when one is given."""
    own = batch is None
    batch = Batch() if own else batch
    try:
        process = batch.start([str(binary)] + args, folder)
        stdout, stderr = process.communicate()
    finally:
        if own:
            batch.close()
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    if process.returncode != 0 or re.search(r"^(\[\d+\] )?%(Error|Fatal)", text, re.M):
        raise RuntimeError(f"{binary.name} failed in {name}, see {folder / (name + '.log')}")
    return stdout


def simulate(image, args, folder, name):
    with cores.RUNS.starting():
        process = subprocess.Popen(["vvp", "-n", str(image)] + args, cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    try:
        stdout, stderr = process.communicate()
    finally:
        cores.RUNS.finished()
    (folder / f"{name}.log").write_text(stdout + stderr)
    text = stdout + stderr
    if process.returncode != 0 or re.search(r"^(FATAL|ERROR)|\$value\$plusargs", text, re.M | re.I):
        raise RuntimeError(f"vvp failed in {name}, see {folder / (name + '.log')}")
    return stdout


def target_step(table, vdd, target):
    """Band step at the band whose mid-window frequency is nearest the target."""
    band = min(table, key=lambda b: abs(np.interp(0.5 * vdd, *table[b]) - target))
    return model_fit.band_step(table, band)


def cold_case(image, folder, params_path, fref, phase, drift, trace=None, batch=None):
    name = f"cold_f{fref / 1e6:.0f}_p{phase:.0f}_d{drift / 1e6:+.1f}".replace("+", "p").replace("-", "m")
    args = [f"+params={params_path}", f"+fref_hz={float(fref)!r}", f"+ref_phase_s={float(phase) * 1e-12!r}",
            f"+drift_hz={float(drift)!r}", f"+stop_s={COLD_STOP!r}"]
    if trace:
        args.append(f"+trace={trace}")
    output = run_verilated(image, args, folder, name, batch)
    result = model_fit.read_result(output, RESULT_KEYS, may_be_nan=("lock_time_us", "vctrl_lock_v",
                                                                     "vctrl_release_v"))
    result.update(fref=fref, phase_ps=phase, drift_hz=drift, name=name)
    return result


def cold_plan(table, vdd):
    """(fref, first reference edge in ps, drift in Hz) of every cold start."""
    plan = []
    for fref in REFERENCES:
        step = target_step(table, vdd, NDIV * fref)
        period = 1 / fref
        for k in range(PHASES):
            for j in range(OFFSETS):
                plan.append((fref, (1e-9 + k * period / PHASES) * 1e12, (j / OFFSETS - 0.5) * step))
    return plan


def cold_starts(base, params_path, table, vdd, plan=None):
    folder = base / "cold"
    image = booked("cold_build", verilate, folder, "cold_start_tb", ["tb/closed_loop.sv", "tb/cold_start_tb.sv"])
    full = cold_plan(table, vdd)
    traced = full[OFFSETS // 2]
    cases = []
    for fref, phase, drift in plan or full:
        trace = folder / "trace.txt" if (fref, phase, drift) == traced else None
        cases.append((image, folder, params_path, fref, phase, drift, trace))
    batches = [(cold_batch, (batch,)) for batch in split(list(enumerate(cases)), loopbench.RUNS)]
    results = booked("cold_start", parallel, batches)
    pairs = sorted((pair for batch in results for pair in batch), key=lambda pair: pair[0])
    return [result for _, result in pairs]


def cold_batch(cases):
    """Cold starts one after another on one core. A case takes about 0.3 s, and on a full machine
    each waited seconds at the gate when it passed it alone."""
    batch = Batch()
    try:
        return [(index, cold_case(*case, batch=batch)) for index, case in cases]
    finally:
        batch.close()


def drift_case(image, folder, params_path, fref, drift, start_c, end_c, batch=None):
    direction = f"{'m' if start_c < 0 else ''}{abs(start_c):.0f}to{'m' if end_c < 0 else ''}{abs(end_c):.0f}"
    name = f"drift_{direction}_f{fref / 1e6:.0f}_d{drift / 1e6:+.1f}".replace("+", "p").replace("-", "m")
    args = [f"+params={params_path}", f"+fref_hz={float(fref)!r}", f"+ref_phase_s={1e-9!r}",
            f"+drift_hz={float(drift)!r}", f"+stop_s={COLD_STOP!r}", f"+temp_c={float(start_c)!r}",
            f"+drift_to_c={float(end_c)!r}", f"+ramp_s={DRIFT_RAMP_S!r}", f"+hold_s={DRIFT_HOLD_S!r}"]
    output = run_verilated(image, args, folder, name, batch)
    result = read_drift(output)
    if abs(result["temp_start_c"] - start_c) > 1e-3 or abs(result["temp_end_c"] - end_c) > 1e-3:
        raise RuntimeError(f"{name} ran from {result['temp_start_c']} to {result['temp_end_c']} C")
    result.update(fref=fref, drift_hz=drift, start_c=start_c, end_c=end_c, name=name)
    return result


def read_drift(output):
    """Figures of one drift run; every line is required."""
    return model_fit.read_result(output, DRIFT_KEYS, may_be_nan=("lock_time_us", "vctrl_lock_v",
                                                                 "vctrl_release_v"))


def drift_plan(table, vdd):
    """(fref, drift in Hz, start, end) of every drift run: the cold-start targets across a band
    step at both references, from the first start phase, in both directions."""
    plan = []
    for start_c, end_c in (TEMPERATURES, TEMPERATURES[::-1]):
        for fref in REFERENCES:
            step = target_step(table, vdd, NDIV * fref)
            plan += [(fref, (j / OFFSETS - 0.5) * step, start_c, end_c) for j in range(OFFSETS)]
    return plan


def drift_batch(cases):
    batch = Batch()
    try:
        return [(index, drift_case(*case, batch=batch)) for index, case in cases]
    finally:
        batch.close()


def drift_runs(base, params_path, table, vdd, plan=None):
    folder = base / "cold"
    image = booked("cold_build", verilate, folder, "cold_start_tb", ["tb/closed_loop.sv", "tb/cold_start_tb.sv"])
    cases = [(image, folder, params_path, fref, drift, start_c, end_c)
             for fref, drift, start_c, end_c in plan or drift_plan(table, vdd)]
    batches = [(drift_batch, (batch,)) for batch in split(list(enumerate(cases)), loopbench.RUNS)]
    results = booked("drift", parallel, batches)
    pairs = sorted((pair for batch in results for pair in batch), key=lambda pair: pair[0])
    return [result for _, result in pairs]


def drift_unlocked(run):
    return run["locked_before"] != 1 or run["locked"] != 1 or run["losses"] > 0 or run["lost_lock"] != 0


def drift_table(values, temperature):
    if temperature == values.temp_c:
        return values.tune
    return values.tune_temps[temperature]


def pulsed_current(values, pulses, code, vctrl):
    """Pulsed current at (code, vctrl) as the model takes it: inside the pulsed points from them,
    outside from the nearest one scaled by the DC currents (the mean of UP and DN)."""
    volts = pulses[min(pulses)][0]
    edge = float(np.clip(vctrl, volts[0], volts[-1]))
    icp = model_fit.interpolate_pulse(pulses, code, edge)
    if edge == vctrl:
        return icp
    dc_volts, i_up, i_dn = values.pump[code]
    ratios = [np.interp(vctrl, dc_volts, current) / np.interp(edge, dc_volts, current) for current in (i_up, i_dn)]
    return icp * float(np.mean(ratios))


def print_extremes(figures, prefix=""):
    """Print the narrowest and widest bandwidth and the least margin of figures, and return them
    labelled for their comment lines."""
    low = min(figures, key=lambda f: f["bandwidth"])
    high = max(figures, key=lambda f: f["bandwidth"])
    margin = min(figures, key=lambda f: f["margin"])
    print(f"{prefix}bandwidth_min_mhz = {low['bandwidth'] / 1e6:.4f}")
    print(f"{prefix}bandwidth_max_mhz = {high['bandwidth'] / 1e6:.4f}")
    print(f"{prefix}phase_margin_deg = {margin['margin']:.3f}")
    return (("narrowest", low), ("widest", high), ("least margin", margin))


def drift_report(runs, values, pulses, vdd):
    print(f"drift_runs = {len(runs)}")
    print(f"drift_recalibrations = {sum(int(run['recalibrations']) for run in runs)}")
    print(f"drift_unlocked = {sum(1 for run in runs if drift_unlocked(run))}")
    print(f"# drift runs: calibrated at one end, ramped at {165 / (DRIFT_RAMP_S * 1e6):.1f} K/us to the "
          f"other with the band frozen, held {DRIFT_HOLD_S * 1e6:.0f} us; the pump's pulsed charge, its DC "
          f"currents, the filter and the window detector are characterised at the corner's own "
          f"{values.temp_c:g} C only")
    figures = []
    for run in runs:
        print(f"# {run['name']}: {run['fref'] / 1e6:.6g} MHz, {run['start_c']:g} to {run['end_c']:g} C, "
              f"band {run['band_before']:.0f} code {run['code_before']:.0f} at {run['vctrl_before_v']:.4f} V, "
              f"after the drift band {run['band']:.0f} code {run['code']:.0f} at {run['vctrl_after_v']:.4f} V, "
              f"{run['recalibrations']:.0f} recalibrations, locked {run['locked']:.0f}")
        # a run that recalibrated ends on a new calibration, not on a drifted lock point
        if run["locked"] != 1 or run["recalibrations"] > 0 or not 1 <= run["code"] <= 31:
            continue
        volts, hertz = drift_table(values, run["end_c"])[int(run["band"])]
        kvco = model_fit.local_slope(volts, hertz, run["vctrl_after_v"])
        icp = pulsed_current(values, pulses, int(run["code"]), run["vctrl_after_v"])
        figure = model_fit.loop_figures(icp, kvco, values.r_ohm, values.c1_f,
                                        values.c2_at(run["vctrl_after_v"]), NDIV)
        figure.update(kvco=kvco, icp=icp, run=run)
        figures.append(figure)
    print(f"drift_points = {len(figures)}")
    if not figures:
        raise RuntimeError("no drift run ended locked")
    landing = [run["vctrl_before_v"] for run in runs if run["locked_before"] == 1]
    if landing:
        print(f"drift_landing_low_v = {min(landing):.4f}")
        print(f"drift_landing_high_v = {max(landing):.4f}")
    after = [figure["run"]["vctrl_after_v"] for figure in figures]
    print(f"drift_vctrl_low_v = {min(after):.4f}")
    print(f"drift_vctrl_high_v = {max(after):.4f}")
    for label, figure in print_extremes(figures, "drift_"):
        run = figure["run"]
        print(f"# drifted {label}: {run['name']} band {run['band']:.0f} code {run['code']:.0f} at "
              f"{run['vctrl_after_v']:.4f} V and {run['end_c']:g} C, Kvco {figure['kvco'] / 1e6:.1f} MHz/V, "
              f"Icp {figure['icp'] * 1e6:.1f} uA")


def read_pulses(params_path):
    values = params_module().read(params_path)
    return values, {code: (rows[0], rows[1]) for code, rows in values.pulse.items()}


def loop_at(values, pulses, case):
    volts, hertz = values.tune[int(case["band"])]
    kvco = model_fit.local_slope(volts, hertz, case["vctrl_lock_v"])
    icp = model_fit.interpolate_pulse(pulses, int(case["code"]), case["vctrl_lock_v"])
    c2 = values.c2_at(case["vctrl_lock_v"])
    figures = model_fit.loop_figures(icp, kvco, values.r_ohm, values.c1_f, c2, NDIV)
    figures.update(kvco=kvco, icp=icp, c2=c2)
    return figures


def step_check(base, params_path, values, pulses, case):
    folder = base / "step"
    image = compile_top(folder, "step_tb", ["model/step_tb.sv"])
    fref = case["fref"]
    band, code = int(case["band"]), int(case["code"])

    # step_tb runs without drift, so it starts at the table's own lock point
    vlock = twinrun.table_lock_point(*values.tune[band], NDIV * fref)
    if vlock is None:
        raise RuntimeError(f"band {band} does not reach the target for the step check")
    case = dict(case, vctrl_lock_v=vlock)
    offsets = {c: (rows[0], rows[2]) for c, rows in values.pulse.items()}
    error0 = model_fit.interpolate_pulse(offsets, code, vlock)
    args = [f"+params={params_path}", f"+fref_hz={float(fref)!r}", f"+band={band}", f"+code={code}",
            f"+vctrl0={float(vlock)!r}", f"+error0_s={float(error0)!r}", f"+step_s={STEP_SIZE!r}",
            f"+step_cycle={STEP_CYCLE}", f"+cycles={STEP_CYCLES}", f"+out={folder / 'step.txt'}"]
    try:
        booked("step", simulate, image, args, folder, "step")
        settled = 1
    except RuntimeError:
        # a loop that does not settle after the step is a result of the check, not a failed run
        log = (folder / "step.log").read_text()
        errors = [line for line in log.splitlines() if line.startswith("ERROR")]
        if not (re.search(r"^step_settled = 0$", log, re.M) and len(errors) == 1
                and "outside the window" in errors[0]):
            raise
        settled = 0
    rows = np.loadtxt(folder / "step.txt", comments="#", ndmin=2)
    if rows.shape[1] != 5 or rows.shape[0] < STEP_CYCLES - 5:
        raise RuntimeError(f"step_tb wrote {rows.shape[0]} rows of {rows.shape[1]} columns")
    cycle, errors = rows[:, 0].astype(int), rows[:, 3]
    baseline = float(np.mean(errors[(cycle >= STEP_CYCLE - 8) & (cycle < STEP_CYCLE)]))
    after = errors[cycle >= STEP_CYCLE] - baseline
    figures = loop_at(values, pulses, case)
    linear = model_fit.linear_step(figures["icp"], figures["kvco"], values.r_ohm, values.c1_f,
                                   figures["c2"], fref, STEP_SIZE, after.size - 1, NDIV)
    return model_fit.step_deviation_pct(after, linear, STEP_SIZE), settled


def add_pulse_codes(base, params_path, codes, vdd):
    """Measure more pulsed codes and add them to the parameter file."""
    params = params_module()
    values = params.read(params_path)
    points = [(code, vset) for code in codes for vset in PULSE_POINTS]
    results = booked("pulse", parallel, [(run_pulses, (base, f"pulse_more{k}", group, vdd))
                                         for k, group in enumerate(split(points))])
    fits = {}
    for part in results:
        fits.update(part)
    for code in codes:
        near = {vset: (fit["icp"], fit["offset"]) for (c, vset), fit in fits.items() if c == code}
        outer = {vset: (*fit["up"], *fit["dn"]) for (c, vset), fit in fits.items() if c == code}
        if not near:
            continue
        if code in values.pulse:
            for vset, *row in zip(*values.pulse[code]):
                near.setdefault(vset, tuple(row))
        if code in values.pulse_outer:
            for vset, *row in zip(*values.pulse_outer[code]):
                outer.setdefault(vset, tuple(row))
        volts = sorted(near)
        values.pulse[code] = tuple(np.array(column) for column in zip(*[(v, *near[v]) for v in volts]))
        if sorted(outer) == volts:
            values.pulse_outer[code] = tuple(np.array(column) for column in zip(*[(v, *outer[v]) for v in volts]))
    params.write(values, params_path)
    params.read(params_path)


def report(results, values, pulses, vdd):
    locked = [case for case in results if case["locked"] == 1 and np.isfinite(case["lock_time_us"])]
    print(f"cold_cases = {len(results)}")
    print(f"cold_unlocked = {len(results) - len(locked)}")
    print(f"cold_cal_errors = {sum(1 for case in results if case['cal_error'])}")
    for case in results:
        if case not in locked:
            print(f"# not locked within {COLD_STOP * 1e6:.0f} us: {case['name']}")
    if len(locked) < len(results):
        print(f"cold_lock_us = {COLD_STOP * 1e6:.4f}")
    else:
        print(f"cold_lock_us = {max(case['lock_time_us'] for case in locked):.4f}")
    releases = [case["vctrl_release_v"] for case in results if np.isfinite(case["vctrl_release_v"])]
    if len(releases) < len(locked):
        raise RuntimeError("a locked case printed no vctrl at release")
    print(f"vctrl_release_v = {model_fit.farthest_from(releases, 0.5 * vdd):.4f}")

    # a case that calibrated but did not lock is judged where the table puts its lock point
    figures = []
    for case in results:
        if case in locked:
            point = case
        elif case["cal_error"] == 0 and 1 <= case["code"] <= 31:
            volts, hertz = values.tune[int(case["band"])]
            target = NDIV * case["fref"] - case["drift_hz"]
            vlock = twinrun.table_lock_point(volts, hertz, target)
            if vlock is None:
                continue
            point = dict(case, vctrl_lock_v=vlock)
        else:
            continue
        figure = loop_at(values, pulses, point)
        figure["case"] = point
        figures.append(figure)
    print(f"loop_points = {len(figures)}")
    if not figures:
        raise RuntimeError("no cold start calibrated")
    for label, figure in print_extremes(figures):
        case = figure["case"]
        print(f"# {label}: {case['name']} band {case['band']:.0f} code {case['code']:.0f} "
              f"at {case['vctrl_lock_v']:.4f} V, Kvco {figure['kvco'] / 1e6:.1f} MHz/V, "
              f"Icp {figure['icp'] * 1e6:.1f} uA")
    print(f"kvco_lock_min_mhz_v = {min(f['kvco'] for f in figures) / 1e6:.1f}")
    print(f"kvco_lock_max_mhz_v = {max(f['kvco'] for f in figures) / 1e6:.1f}")
    if not locked:
        # a loop that never locks is a result: cold_lock_us above already holds the bound
        print("# no cold start locked, so there is no landing range")
        return locked, []
    landing = np.array([case["vctrl_lock_v"] for case in locked])
    print(f"# landing range: the lock points the search produced over {len(locked)} locked cold starts "
          f"({len(REFERENCES)} references, {PHASES} start phases, {OFFSETS} targets across a band step)")
    print(f"landing_low_v = {landing.min():.4f}")
    print(f"landing_high_v = {landing.max():.4f}")
    outside = [case for case in locked if not LANDING[0] <= case["vctrl_lock_v"] <= LANDING[1]]
    for case in outside:
        print(f"# lock outside {LANDING[0]} to {LANDING[1]} V: {case['name']} band {case['band']:.0f} "
              f"at {case['vctrl_lock_v']:.4f} V")
    print(f"landing_outside = {len(outside)}")
    print(f"codes_used = {len({int(case['code']) for case in locked})}")
    return locked, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description="dubcp model bench")
    parser.add_argument("--loop", action="store_true", help="run the loop bench with this characterisation")
    parser.add_argument("--params-only", action="store_true", help="stop after the parameter file")
    options = parser.parse_args(argv)
    if options.loop:
        return loopbench.main(characterise, run_node)

    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = corner()["vdd"]
    for tool in ("ngspice", "iverilog", "vvp", "verilator"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise RuntimeError(f"{tool} is not installed")

    params_path = characterise(base, temperatures=True)
    if options.params_only:
        print_cpu()
        return 0
    values, pulses = read_pulses(params_path)
    results = cold_starts(base, params_path, values.tune, vdd)

    # every code the trim picked needs its pulsed neighbours in the table
    picked = {int(case["code"]) for case in results if 1 <= case["code"] <= 31}
    missing = [code for code in neighbourhood(picked, 1) if code not in pulses]
    if missing:
        # only the cases that ran on an interpolated code see the new rows, so only they rerun
        print("# pulsed codes added after the cold starts: " + " ".join(map(str, missing)))
        add_pulse_codes(base, params_path, missing, vdd)
        values, pulses = read_pulses(params_path)
        again = [case for case in results
                 if any(code in missing for code in neighbourhood({int(case["code"])}, 1))]
        redone = cold_starts(base, params_path, values.tune, vdd,
                             [(case["fref"], case["phase_ps"], case["drift_hz"]) for case in again])
        results = [case for case in results if case not in again] + redone
        if [code for code in neighbourhood({int(c["code"]) for c in results}, 1) if code not in pulses]:
            raise RuntimeError("the trim picked a code whose pulsed charge was not measured")

    locked, outside = report(results, values, pulses, vdd)
    # the step check starts from the locked cold start nearest mid-window, at 312.5 MHz if one locked
    preferred = [case for case in locked if case["fref"] == REFERENCES[0] and case["drift_hz"] == 0]
    candidates = preferred or locked
    if candidates:
        middle = min(candidates, key=lambda case: abs(case["vctrl_lock_v"] - 0.5 * vdd))
        deviation, settled = step_check(base, params_path, values, pulses, middle)
        print(f"step_check_pct = {deviation:.2f}")
        print(f"step_settled = {settled}")
        print(f"# step check at {middle['name']}, band {middle['band']:.0f}, code {middle['code']:.0f}")
    else:
        # no lock point to step from; the cold-start figures above already show the failure
        print("step_settled = 0")
        print("# step check not run: no cold start locked")

    runs = drift_runs(base, params_path, values.tune, vdd)
    picked = {int(run[key]) for run in runs for key in ("code", "code_before") if 1 <= run[key] <= 31}
    missing = [code for code in neighbourhood(picked, 1) if code not in pulses]
    if missing:
        print("# pulsed codes added after the drift runs: " + " ".join(map(str, missing)))
        add_pulse_codes(base, params_path, missing, vdd)
        values, pulses = read_pulses(params_path)
        again = [run for run in runs if any(code in missing for code in
                                            neighbourhood({int(run["code"]), int(run["code_before"])}, 1))]
        redone = drift_runs(base, params_path, values.tune, vdd,
                            [(run["fref"], run["drift_hz"], run["start_c"], run["end_c"]) for run in again])
        runs = [run for run in runs if run not in again] + redone
        runs.sort(key=lambda run: (TEMPERATURES.index(run["start_c"]), run["fref"], run["drift_hz"]))
    drift_report(runs, values, pulses, vdd)

    print_cpu()
    if outside:
        print(f"model bench: {len(outside)} locks outside {LANDING[0]} to {LANDING[1]} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
