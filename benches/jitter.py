#!/usr/bin/env python3
"""Jitter bench: device noise of every block at its bias, through the loop fitted at this corner."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
import model as modelbench  # noqa: E402
from tools import jitter, loopcalc, measure, model_fit, twinrun  # noqa: E402

run_deck = loopbench.run_deck
WORKERS = 2
NDIV = 32
REFERENCES = (312.5e6, 322.265625e6)
BANDS = 16

# trim taps of the preset ladder and the tuning points between them
TAP_LOW, TAP_HIGH = 0.25, 0.75
TUNING_POINTS = 13
# both-edge counts over 1024 reference cycles, and the margin the trim asks of the target
COUNT_SCALE = 64
COUNT_MARGIN = 2
BAND_TRIES = 3

# Band the search ends on at each corner and reference, from this bench's former mid pass over all
# 16 bands (doc/notes/jitter-bench-time.md). It must be read again whenever the tank, varactor or
# bank changes, because the sweep's step only catches a band whose trim window misses the target.
PRESET_BANDS = {
    "tt": {"f312": 8, "f322": 5},
    "slow": {"f312": 4, "f322": 1},
    "fast": {"f312": 13, "f322": 9},
}

# noise analyses
NOISE_SPAN = ("1k", "100g")
NOISE_POINTS = 20
RSENSE = 100.0
RSENSE_HELD = 10.0
FILTER_SPAN = ("1k", "10g")
MID_TOLERANCE = 0.02

# edge run
EDGE_STOP = 12e-9
EDGE_SETTLE = 5e-9
EDGE_AMPLITUDE = 0.1

PLOT_SPAN = (1e3, 1e9)
PLOT_POINTS = 301


def corner():
    return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_params(code):
    c = bits(code, 5)
    return f".param c4={c[0]} c3={c[1]} c2={c[2]} c1={c[3]} c0={c[4]}"


def reference_tag(fref):
    return f"f{fref / 1e6:.0f}"


def deck(name):
    return (ROOT / "benches/jitter" / name).read_text()


def control(*lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", *lines,
                      ".endc", ".end"])


def printed(output, name):
    """The last `name = value` that ngspice printed; a missing one means a failed measure."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        raise RuntimeError(f"ngspice printed no value for {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} reads {found[-1]}")
    return value


def read_noise(path, column="onoise_spectrum"):
    table = model_fit.read_table(path, "frequency", [column])
    return jitter.spectrum(table["frequency"], table[column] ** 2, str(path))


# lock point: band, trim code, local gain

def preset_band(corner_name, fref):
    """The band the search ends on at this corner and reference."""
    if corner_name not in PRESET_BANDS:
        raise RuntimeError(f"the jitter bench has no preset band at corner {corner_name}")
    bands = PRESET_BANDS[corner_name]
    tag = reference_tag(fref)
    if tag not in bands:
        raise RuntimeError(f"the jitter bench has no preset band at {corner_name} for {fref / 1e6:.6g} MHz")
    band = bands[tag]
    if type(band) is not int or not 0 <= band < BANDS:
        raise RuntimeError(f"the preset band at {corner_name} for {fref / 1e6:.6g} MHz reads {band!r}")
    return band


def next_band(band, f_low, f_high, target, margin):
    """None when the target lies inside the trim window, else the neighbour towards it (the
    frequency falls as the band rises, as in the sequencer)."""
    if f_low + margin <= target <= f_high - margin:
        return None
    step = -1 if target > f_high - margin else 1
    if not 0 <= band + step < BANDS:
        raise RuntimeError(f"{target / 1e9:.4f} GHz lies outside the trim window of band {band}, "
                           f"and band {band + step} does not exist")
    return band + step


def tuning_points(vdd):
    return [round(v, 4) for v in np.linspace(TAP_LOW * vdd, TAP_HIGH * vdd, TUNING_POINTS)]


def sweep_band(base, name, band, vdd):
    plan = modelbench.tuning_plan([band], tuning_points(vdd), both_ways=True)
    return modelbench.run_tuning(base, name, plan)[band]


def lock_point(base, fref, band, vdd, pool):
    """Sweep of the preset band, stepped while the trim finds the target less than two counts
    inside its taps, then code, lock voltage and gain."""
    target = NDIV * fref
    constant = model_fit.trim_constant(ROOT / "rtl/dubcp_gain_code.sv")
    margin = COUNT_MARGIN * fref / COUNT_SCALE
    tried = []
    for _ in range(BAND_TRIES):
        volts, hertz = pool.submit(sweep_band, base, f"sweep_{reference_tag(fref)}_b{band}", band, vdd).result()
        tried.append(band)
        f_low, f_high = hertz[0], hertz[-1]
        step = next_band(band, f_low, f_high, target, margin)
        if step is None:
            break
        if step in tried:
            raise RuntimeError(f"{target / 1e9:.4f} GHz lies outside the trim window of bands {band} and {step}")
        print(f"# {reference_tag(fref)}: {target / 1e9:.4f} GHz lies outside the trim window of band {band} "
              f"({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz), so the trim steps to band {step}", flush=True)
        band = step
    else:
        raise RuntimeError(f"no band holds {target / 1e9:.4f} GHz inside its trim window after {tried}")
    vlock = twinrun.table_lock_point(volts, hertz, target)
    if vlock is None:
        raise RuntimeError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return {"fref": fref, "band": band, "vlock": vlock, "code": model_fit.trim_code(f_low, f_high, fref, constant),
            "kvco": model_fit.local_slope(volts, hertz, vlock), "f_low": f_low, "f_high": f_high,
            "tried": tried}


# filter

def run_filter(base):
    folder = base / "filter"
    parts = [deck("filter.cir"), control(
        "ac dec 20 10k 300meg", "let yr = real(-i(vfa))", "let yi = imag(-i(vfa))",
        "wrdata filter_ac.dat yr yi",
        f"noise v(fn) Vbias dec {NOISE_POINTS} {FILTER_SPAN[0]} {FILTER_SPAN[1]}", "setplot noise1",
        "wrdata filter_noise.dat onoise_spectrum")]
    run_deck(folder, "filter", "dubcp jitter bench, filter admittance and resistor noise", parts)
    ac = model_fit.read_table(folder / "filter_ac.dat", "frequency", ["yr", "yi"])
    fit = model_fit.fit_filter(ac["frequency"], ac["yr"] + 1j * ac["yi"])
    fit["noise"] = read_noise(folder / "filter_noise.dat")
    return fit


# pump

def pump_noise_deck(code, vset):
    return [code_params(code), f".param vset={vset:.4f} rsense={RSENSE}", deck("pump_noise.cir"), control(
        "op", "print v(out)",
        f"noise v(out) Vbias dec {NOISE_POINTS} {NOISE_SPAN[0]} {NOISE_SPAN[1]}", "setplot noise1",
        "wrdata pump_noise.dat onoise_spectrum")]


def pump_noise_result(folder, output, vset):
    if abs(printed(output, "v(out)") - vset) > 0.05:
        raise RuntimeError(f"the pump's output sits {printed(output, 'v(out)'):.3f} V, not near {vset:.3f} V")
    freq, psd = read_noise(folder / "pump_noise.dat")
    return freq, psd / RSENSE ** 2


# batch of small decks
#
# The small .noise decks go into one ngspice run that sources them one after the other. Each
# separate run of a command bench waits at the machine's core gate when the machine is full, and
# under load the 26 waits of these decks took several minutes at the end of the bench.

BATCH_MARK = "batch part"


def deck_text(title, parts):
    """A deck as run_deck writes it."""
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + parts) + "\n"


def run_batch(folder, jobs):
    """jobs: [(subfolder of folder, deck name, title, parts, outputs)]; returns each part's log
    text by subfolder. Outputs that a part writes are removed first, so a part that fails to
    write one cannot leave an old file to be read."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [".control"]
    for sub, name, title, parts, outputs in jobs:
        part = folder / sub
        part.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (part / output).unlink(missing_ok=True)
        (part / f"{name}.sp").write_text(deck_text(title, parts))
        if re.search(r"\s", str(part)):
            raise RuntimeError(f"the batch cannot change into {part}, whose path holds a space")
        # a part leaves its circuit and its plots behind, and the next part's noise plot would
        # then not be noise1, so both are removed after every part
        lines += [f"echo {BATCH_MARK} {sub}", f"cd {part}", f"source {name}.sp", "destroy all", "remcirc"]
    lines += [f"echo {BATCH_MARK} end", ".endc", ".end"]
    output = run_deck(folder, "batch", "dubcp jitter bench, small decks in one run", ["\n".join(lines)])
    return batch_parts(output, [job[0] for job in jobs])


def batch_parts(output, names):
    """The log of a batch cut at its marks, one text per part, in the order of names."""
    marks = re.findall(rf"^{BATCH_MARK} (\S+)\s*$", output, re.M)
    if marks != list(names) + ["end"]:
        raise RuntimeError(f"the batch ran parts {marks}, not {list(names)}")
    pieces = re.split(rf"^{BATCH_MARK} \S+\s*$", output, flags=re.M)
    return dict(zip(names, pieces[1:-1]))


# edge sources
#
# held:  the inputs held at their values at the output's crossing in the edge run, the output held
#        at mid-supply through a noiseless sense resistor, current noise over the transition
# fixed: the inputs held at their mean, output voltage noise over the slope (CML pairs, and the
#        converter's AC-coupled input)

STAGES = [
    ("reference", "refbuf_a", "held", ["ref_in"], "xrefbuf.a", "fall"),
    ("reference", "refbuf_ref", "held", ["xrefbuf.a"], "ref", "rise"),
    ("pfd", "pfd_qbu", "held", ["ref", "xpfd.au", "xpfd.rst"], "xpfd.qbu", "fall"),
    ("pfd", "pfd_u1", "held", ["xpfd.qbu"], "xpfd.u1", "rise"),
    ("pfd", "pfd_u3", "held", ["xpfd.u1"], "xpfd.u3", "rise"),
    ("pfd", "pfd_upb", "held", ["xpfd.u3"], "upb", "fall"),
    ("pfd", "pfd_qbd", "held", ["fb", "xpfd.ad", "xpfd.rst"], "xpfd.qbd", "fall"),
    ("pfd", "pfd_d1", "held", ["xpfd.qbd"], "xpfd.d1", "rise"),
    ("pfd", "pfd_d2", "held", ["xpfd.d1"], "xpfd.d2", "fall"),
    ("pfd", "pfd_dn", "held", ["xpfd.d2"], "dn", "rise"),
    ("dividers", "vcobuf", "fixed", ["tankp", "tankn"], ("bufp", "bufn"), "both"),
    ("dividers", "div1", "fixed", ["bufp", "bufn"], ("d1p", "d1n"), "both"),
    ("dividers", "div2", "fixed", ["d1p", "d1n"], ("d2p", "d2n"), "both"),
    ("dividers", "div3", "fixed", ["d2p", "d2n"], ("d3p", "d3n"), "both"),
    ("dividers", "div4", "fixed", ["d3p", "d3n"], ("d4p", "d4n"), "both"),
    ("dividers", "conv_gn", "fixed", ["d4p", "d4n"], "xconv.gn", "fall"),
    ("dividers", "conv_an", "held", ["xconv.gn"], "xconv.an", "rise"),
    ("dividers", "conv_bn", "held", ["xconv.an", "xconv.bp"], "xconv.bn", "fall"),
    ("dividers", "conv_out", "held", ["xconv.bn"], "fbclk", "rise"),
    ("dividers", "tspc_ckb", "held", ["fbclk"], "xtspc.ckb", "fall"),
    ("dividers", "tspc_s", "held", ["fbclk", "xtspc.ckb", "xtspc.mb", "xtspc.sk"], "xtspc.s", "fall"),
    ("dividers", "tspc_sb", "held", ["xtspc.s"], "xtspc.sb", "rise"),
    ("dividers", "tspc_qd", "held", ["xtspc.sb"], "xtspc.qd", "fall"),
    ("dividers", "tspc_q", "held", ["xtspc.qd"], "fb", "rise"),
]


def column(node):
    return "w_" + re.sub(r"[^A-Za-z0-9]", "_", node)


def edge_nodes():
    nodes = set()
    for _, _, _, inputs, output, _ in STAGES:
        nodes.update(inputs)
        nodes.update(output if isinstance(output, tuple) else [output])
    return sorted(nodes)


def run_edges(base, point, code, vdd):
    """The chain with the oscillator at the lock point: slopes and the bias of held inputs."""
    folder = base / "edges"
    b = bits(point["band"], 4)
    nodes = edge_nodes()
    lets = [f"let {column(node)} = v({node})" for node in nodes]
    parts = [code_params(code),
             f".param vset={point['vlock']:.4f} b3={b[0]} b2={b[1]} b1={b[2]} b0={b[3]} "
             f"fref={point['fref']:.6e} tstop={EDGE_STOP:.6e}",
             deck("edges.cir"), ".save " + " ".join(f"v({node})" for node in nodes),
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", *lets,
             "wrdata edges.dat " + " ".join(column(node) for node in nodes), ".endc", ".end"]
    run_deck(folder, "edges", "dubcp jitter bench, edges of the chain at the lock point", parts)
    wave = measure.read_wrdata(folder / "edges.dat", [column(node) for node in nodes])
    late = wave["time"] >= EDGE_SETTLE
    edges = {"time": wave["time"][late], **{node: wave[column(node)][late] for node in nodes}}

    # the tank starts from its own imbalance, so it must have reached its amplitude by the window
    tank = edges["tankp"] - edges["tankn"]
    first = edges["time"] <= EDGE_SETTLE + 1e-9
    last = edges["time"] >= edges["time"][-1] - 1e-9
    swings = np.ptp(tank[first]), np.ptp(tank[last])
    if not (swings[1] > 0.2 and abs(swings[0] / swings[1] - 1) < EDGE_AMPLITUDE):
        raise RuntimeError(f"the tank swings {swings[0]:.3f} V then {swings[1]:.3f} V in the edge run")
    return edges


def edge_times(edges, output, level, polarity):
    signal = edge_signal(edges, output)
    kinds = ("rise", "fall") if polarity == "both" else (polarity,)
    times = np.sort(np.concatenate([measure.crossings(edges["time"], signal, level, kind) for kind in kinds]))
    if times.size < 2:
        raise RuntimeError(f"{output} crosses {level:.3f} V fewer than twice in the edge run")
    return times


def edge_signal(edges, output):
    if isinstance(output, tuple):
        return edges[output[0]] - edges[output[1]]
    return edges[output]


def edge_slope(edges, output, level, polarity):
    """Median of |dV/dt| at the crossings of level."""
    signal = edge_signal(edges, output)
    times = edge_times(edges, output, level, polarity)
    slope = np.abs(np.interp(times, edges["time"], np.gradient(signal, edges["time"])))
    return float(np.median(slope))


def stage_level(edges, stage, vdd):
    _, _, kind, _, output, _ = stage
    if isinstance(output, tuple):
        return 0.0
    if kind == "fixed":
        return float(np.mean(edges[output]))
    return 0.5 * vdd


def held_levels(edges, stage, vdd):
    _, _, _, inputs, output, polarity = stage
    times = edge_times(edges, output, 0.5 * vdd, polarity)
    return {node: float(np.median(np.interp(times, edges["time"], edges[node]))) for node in inputs}


# the CML stages and what each drives, as in the top netlist
CML = {
    "vcobuf": ("Xstage tankp tankn bufp bufn vb vcc 0 vcobuf",
               "Xload bufp bufn l1p l1n vb vcc 0 cml_div2 itail=3m"),
    "div1": ("Xstage bufp bufn d1p d1n vb vcc 0 cml_div2 itail=3m",
             "Xload d1p d1n l2p l2n vb vcc 0 cml_div2 itail=2m"),
    "div2": ("Xstage d1p d1n d2p d2n vb vcc 0 cml_div2 itail=2m",
             "Xload d2p d2n l3p l3n vb vcc 0 cml_div2 itail=1.5m"),
    "div3": ("Xstage d2p d2n d3p d3n vb vcc 0 cml_div2 itail=1.5m",
             "Xload d3p d3n l4p l4n vb vcc 0 cml_div2 itail=1m"),
    "div4": ("Xstage d3p d3n d4p d4n vb vcc 0 cml_div2 itail=1m",
             "Xload d4p d4n lclk vb vcc vdd 0 cml2cmos"),
}


def stage_netlist(stage, edges, code):
    """The block around a stage, without the sources that hold its inputs."""
    group, name, _, inputs, _, _ = stage
    if group in ("reference", "pfd"):
        return [code_params(code), deck("refside.cir")]
    if name in CML:
        return [deck("cml.cir"), *CML[name]]
    lines = [deck("fbside.cir")]
    for node in ("d4p", "d4n"):
        if node not in inputs:
            lines += [f"Rt{node} {node} t{node} 1k", f"Vt{node} t{node} 0 dc {np.mean(edges[node]):.4f}"]
    return lines


def noise_lines(output):
    target = f"v({output[0]},{output[1]})" if isinstance(output, tuple) else f"v({output})"
    return [f"noise {target} Vdd dec {NOISE_POINTS} {NOISE_SPAN[0]} {NOISE_SPAN[1]}", "setplot previous",
            "wrdata stage_noise.dat onoise_spectrum"]


def noise_source(stage):
    return "Vcc" if stage[1] in CML else "Vdd"


def stage_deck(stage, edges, code, vdd):
    """Deck of one stage, and how to read its timing density in s^2/Hz and a line that says how
    it was biased from the run's log and folder."""
    group, name, kind, inputs, output, polarity = stage
    level = stage_level(edges, stage, vdd)
    slope = edge_slope(edges, output, level, polarity)
    head = stage_netlist(stage, edges, code)
    tail = [line.replace(" Vdd ", f" {noise_source(stage)} ") for line in noise_lines(output)]

    if kind == "held":
        levels = held_levels(edges, stage, vdd)
        lines = [f"Vforce{k} {node} 0 dc {value:.4f}" for k, (node, value) in enumerate(levels.items())]
        lines += [f"Rsense {output} sense {RSENSE_HELD} noisy=0", f"Vsense sense 0 dc {level:.4f}"]
        steps = ["op", f"let vout = v({output})", "print vout"]

        def result(folder, output_text):
            vout = printed(output_text, "vout")
            if abs(vout - level) > MID_TOLERANCE * vdd:
                raise RuntimeError(f"{name}: the sense resistor holds the output at {vout:.3f} V only")
            current = abs(level - vout) / RSENSE_HELD
            if current <= 0:
                raise RuntimeError(f"{name}: no current flows into the held output")
            # a ramp from the rail to mid-supply at the measured slope
            duration = 0.5 * vdd / slope
            freq, psd = read_noise(folder / "stage_noise.dat")
            timing = jitter.integrated_current(freq, psd / RSENSE_HELD ** 2, current, duration)
            held = ", ".join(f"{node} {value:.3f} V" for node, value in levels.items())
            note = f"{held}, {current * 1e6:.1f} uA for {duration * 1e12:.1f} ps"
            return group, name, (freq, timing), note

        return head + lines + [control(*steps, *tail)], result

    levels = {node: float(np.mean(edges[node])) for node in inputs}
    lines = [f"Vforce{k} {node} 0 dc {value:.4f}" for k, (node, value) in enumerate(levels.items())]
    if isinstance(output, tuple):
        steps = ["op", f"let vout = v({output[0]}) - v({output[1]})", "print vout"]
    else:
        steps = ["op", f"let vout = v({output})", "print vout"]

    def result(folder, output_text):
        vout = printed(output_text, "vout")
        freq, psd = read_noise(folder / "stage_noise.dat")
        held = ", ".join(f"{node} {value:.3f} V" for node, value in levels.items())
        note = f"{held}, output {vout:+.4f} V at DC, slope {slope * 1e-9:.2f} V/ns"
        return group, name, (freq, psd / slope ** 2), note

    return head + lines + [control(*steps, *tail)], result


def run_small(base, points, edges, code, vdd):
    """Pump noise at each lock point and every stage's noise, in one batch run."""
    jobs, readers = [], {}
    for p in points:
        tag = reference_tag(p["fref"])
        jobs.append((f"pump_{tag}", "pump_noise", "dubcp jitter bench, pump noise in the UP/DN overlap",
                     pump_noise_deck(p["code"], p["vlock"]), ["pump_noise.dat"]))
        readers[f"pump_{tag}"] = lambda folder, text, vset=p["vlock"]: pump_noise_result(folder, text, vset)
    for stage in STAGES:
        parts, result = stage_deck(stage, edges, code, vdd)
        sub = f"stages/{stage[1]}"
        jobs.append((sub, "stage", f"dubcp jitter bench, stage {stage[1]}", parts, ["stage_noise.dat"]))
        readers[sub] = result
    logs = run_batch(base / "small", jobs)
    for sub, text in logs.items():
        (base / "small" / sub / "part.log").write_text(text)
    return {sub: readers[sub](base / "small" / sub, text) for sub, text in logs.items()}


def add_spectra(parts):
    """Sum of independent densities on the first one's grid."""
    freq = parts[0][0]
    total = np.zeros_like(freq)
    for f, psd in parts:
        total += jitter.loglog(f, psd, freq)
    return freq, total


# oscillator

def oscillator_sources(base, point):
    try:
        import jitter_osc
    except ImportError as error:
        raise RuntimeError(f"the oscillator part (benches/jitter_osc.py) is not available: {error}") from None
    result = jitter_osc.oscillator(base / f"osc_{reference_tag(point['fref'])}", point["band"],
                                   point["vlock"], run_deck)
    for key in ("f0_hz", "offsets_hz", "sources"):
        if key not in result:
            raise RuntimeError(f"the oscillator part returned no {key}")
    offsets = np.asarray(result["offsets_hz"], dtype=float)
    if not result["sources"]:
        raise RuntimeError("the oscillator part returned no source")
    sources = {}
    for name, psd in result["sources"].items():
        psd = np.asarray(psd, dtype=float)
        if psd.shape != offsets.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise RuntimeError(f"the oscillator's source {name} is not a density on its offsets")
        if not np.any(psd > 0):
            print(f"# oscillator source {name} is zero at every offset")
            continue
        # a density that is zero at some offsets is floored there, far below any other source
        label = re.sub(r"[^A-Za-z0-9]+", "_", str(name))
        label = label if label.startswith("osc_") else "osc_" + label
        sources[label] = {"kind": "oscillator", "freq": offsets, "psd": np.maximum(psd, 1e-40)}
    return sources, result


def cpu_seconds(chosen):
    """ngspice CPU of the decks that chosen(deck path) picks, while other runs may still add to it."""
    with loopbench.CPU_LOCK:
        runs = list(loopbench.CPU_S.items())
    return sum(seconds for deck, seconds in runs if chosen(deck))


# report

def write_cpu(base):
    with loopbench.CPU_LOCK:
        runs = sorted(loopbench.CPU_S.items())
    lines = [f"{seconds:8.1f} {deck.relative_to(base)}" for deck, seconds in runs]
    (base / "cpu_by_deck.txt").write_text("ngspice CPU seconds by deck\n" + "\n".join(lines) + "\n")


def print_budget(prefix, result):
    for name, entry in result["sources"].items():
        print(f"{prefix}share_{name}_pct = {entry['share']:.2f}")
        print(f"{prefix}rj_{name}_ps = {entry['rj'] * 1e12:.4f}")


def write_data(base, site, point, loop, sources, result):
    f = np.logspace(np.log10(PLOT_SPAN[0]), np.log10(PLOT_SPAN[1]), PLOT_POINTS)
    columns = {name: jitter.output_phase(source, loop, point["fref"], f, name) for name, source in sources.items()}
    columns["total"] = np.sum(list(columns.values()), axis=0)
    tag = reference_tag(point["fref"])
    path = base / f"jitter_{tag}.dat"
    title = (f"jitter bench at {site['name']}, {point['fref'] / 1e6:.6g} MHz reference, band {point['band']}, "
             f"code {point['code']}, rj {result['rj'] * 1e12:.3f} ps: output S_phi in rad^2/Hz, "
             f"estimate from device noise")
    jitter.write_spectra(path, title, f, columns)
    return path


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    base.mkdir(parents=True, exist_ok=True)
    site = corner()
    vdd = site["vdd"]
    bands = {fref: preset_band(site["name"], fref) for fref in REFERENCES}
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")

    with concurrent.futures.ThreadPoolExecutor(len(REFERENCES)) as oscillators:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            filter_job = pool.submit(run_filter, base)
            node_job = pool.submit(modelbench.run_node, base)
            with concurrent.futures.ThreadPoolExecutor(len(REFERENCES)) as outer:
                points = list(outer.map(lambda fref: lock_point(base, fref, bands[fref], vdd, pool), REFERENCES))
            filt = filter_job.result()
            node = node_job.result()
            loaded = modelbench.node_filter(node, vdd)

            # the oscillator parts need only the lock points, so they share the slots with the blocks
            osc_jobs = [oscillators.submit(oscillator_sources, base, p) for p in points]

            edges_job = pool.submit(run_edges, base, points[0], points[0]["code"], vdd)
            pulse_points = sorted({(p["code"], round(p["vlock"], 2)) for p in points})
            pulses = pool.submit(modelbench.run_pulses, base, "pulse", pulse_points, vdd).result()
            small = run_small(base, points, edges_job.result(), points[0]["code"], vdd)
            for p in points:
                p["pulse"] = pulses[(p["code"], round(p["vlock"], 2))]
                p["pump_noise"] = small[f"pump_{reference_tag(p['fref'])}"]
            stages = [small[f"stages/{stage[1]}"] for stage in STAGES]
        wall_blocks = time.monotonic() - started
        cpu_blocks = cpu_seconds(lambda deck: not deck.parent.parent.name.startswith("osc_"))
        oscillator_results = [job.result() for job in osc_jobs]

    # loop and block figures
    print(f"trim_constant = {model_fit.trim_constant(ROOT / 'rtl/dubcp_gain_code.sv')}")
    print(f"filter_r_kohm = {loaded['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {loaded['c1'] * 1e12:.3f}")
    print(f"filter_alone_c2_pf = {filt['c2'] * 1e12:.4f}")
    print("# the loop takes R, C1 and C2 from the vctrl node as the top level loads it, C2 at each lock point")
    groups = {}
    for group, name, timing, note in stages:
        groups.setdefault(group, []).append(timing)
        single = jitter.folded(*timing, points[0]["fref"], [1e6])[0]
        print(f"# {name}: {note}; sampled edge density {np.sqrt(single) * 1e15:.3f} fs/rtHz at 1 MHz")

    results = {}
    for point in points:
        tag = reference_tag(point["fref"])
        pulse = point["pulse"]
        duty = pulse["overlap"] * point["fref"]
        c2 = float(np.interp(point["vlock"], *loaded["node_c2"]))
        loop = loopcalc.Loop(pulse["icp"], point["kvco"], loaded["r"], loaded["c1"], c2, NDIV)
        point.update(loop=loop, duty=duty, c2=c2)
        print(f"band_{tag} = {point['band']}")
        print(f"code_{tag} = {point['code']}")
        print(f"vctrl_lock_{tag}_v = {point['vlock']:.4f}")
        print(f"kvco_{tag}_mhz_v = {point['kvco'] / 1e6:.1f}")
        print(f"icp_{tag}_ua = {pulse['icp'] * 1e6:.1f}")
        print(f"node_c2_{tag}_pf = {c2 * 1e12:.4f}")
        print(f"overlap_{tag}_ps = {pulse['overlap'] * 1e12:.1f}")
        print(f"bandwidth_{tag}_mhz = {loopcalc.bandwidth(loop) / 1e6:.3f}")
        print(f"phase_margin_{tag}_deg = {loopcalc.phase_margin(loop):.2f}")
        print(f"peaking_{tag}_db = {loopcalc.peaking(loop):.2f}")
        if len(point["tried"]) > 1:
            print(f"# {tag}: the trim stepped the band from the preset {point['tried'][0]} to {point['band']}")

    print(f"cpu_blocks_s = {cpu_blocks:.0f}")
    print(f"wall_blocks_s = {wall_blocks:.0f}")

    # oscillator at each lock point, then the budget
    for point, (osc, raw) in zip(points, oscillator_results):
        tag = reference_tag(point["fref"])
        folder = base / f"osc_{tag}"
        print(f"cpu_osc_{tag}_s = {cpu_seconds(lambda deck: deck.parent.parent == folder):.0f}")
        print(f"f0_osc_{tag}_ghz = {float(raw['f0_hz']) / 1e9:.5f}")
        print(f"isf_rms_{tag} = {float(raw['isf_rms']):.4f}")
        print(f"isf_dc_{tag} = {float(raw['isf_dc']):.4f}")
        print(f"kicks_{tag} = {int(raw['kicks'])}")
        sources = {
            "reference": {"kind": "edge", **dict(zip(("freq", "psd"), add_spectra(groups["reference"])))},
            "pfd": {"kind": "edge", **dict(zip(("freq", "psd"), add_spectra(groups["pfd"])))},
            "dividers": {"kind": "edge", **dict(zip(("freq", "psd"), add_spectra(groups["dividers"])))},
            "pump": {"kind": "pump", "freq": point["pump_noise"][0], "psd": point["pump_noise"][1],
                     "duty": point["duty"]},
            "filter_r": {"kind": "control", **dict(zip(("freq", "psd"), jitter.loaded_resistor_noise(
                *filt["noise"], filt["r"], filt["c1"], filt["c2"], point["c2"])))},
            **osc,
        }
        result = jitter.budget(point["loop"], point["fref"], sources)
        results[tag] = (point, sources, result)
        print(f"rj_{tag}_ps = {result['rj'] * 1e12:.4f}")
        print_budget(f"{tag}_", result)
        path = write_data(base, site, point, point["loop"], sources, result)
        print(f"# per-source output densities in {path}")

    worst_tag = jitter.worse({tag: entry[2] for tag, entry in results.items()})
    point, sources, result = results[worst_tag]
    print(f"# worse reference: {point['fref'] / 1e6:.6g} MHz; estimate from device noise, 10 kHz to 100 MHz")
    print_budget("", result)
    (base / "jitter_worst.txt").write_text(f"{worst_tag}\n")
    write_cpu(base)
    print(f"cpu_s = {cpu_seconds(lambda deck: True):.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"rj_ps = {result['rj'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"jitter bench: {error}", file=sys.stderr)
        sys.exit(1)
