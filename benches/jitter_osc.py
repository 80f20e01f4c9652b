#!/usr/bin/env python3
"""Free-running phase noise of the oscillator: charge kicks for the impulse sensitivity, .noise at
the cycle's bias points and frequency pushing for the device noise (an estimate, not a noise run)."""

import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from tools import isf, measure  # noqa: E402

DECKS = ROOT / "benches/jitter"
OFFSETS = np.logspace(3, 9, 61)

# pushing run, also the source of the bias points
PUSH_STEPS = 50
PUSH_START = 3e-9
PUSH_WINDOW = 1e-9
PUSH_GAP = 0.05e-9
PUSH_EDGE = 0.05e-9
# (quantity, node, current, settling): the tail quantity is the oscillator's supply current
PUSHES = (
    ("tail", "vb", 10e-6, 1.5e-9),
    ("vsa", "xvco.vsa", 20e-6, 1.5e-9),
    ("vsb", "xvco.vsb", 20e-6, 1.5e-9),
    ("vg3", "xvco.vg3", 20e-6, 3e-9),
    ("vg4", "xvco.vg4", 20e-6, 3e-9),
    ("vg5", "xvco.vg5", 20e-6, 3e-9),
    ("vt1", "xvco.vt1", 20e-6, 3e-9),
    ("vt2", "xvco.vt2", 20e-6, 3e-9),
    ("vt3", "xvco.vt3", 20e-6, 3e-9),
    ("vt4", "xvco.vt4", 20e-6, 3e-9),
    ("vt5", "xvco.vt5", 20e-6, 3e-9),
)
PUSH_COLUMNS = ("tail", "vb", "xvco.vsa", "xvco.vsb", "xvco.vg3", "xvco.vg4", "xvco.vg5",
                "xvco.vt1", "xvco.vt2", "xvco.vt3", "xvco.vt4", "xvco.vt5")

# kick run
KICK_STEPS = 200
KICK_PHASES = 20
CHECK_EVERY = 5
CHECK_SCALE = 2.0
KICK_FRACTION = 0.015
KICK_WIDTH = 2e-12
KICK_FIRST = 3e-9
# The amplitude relaxes with about 0.3 ns, and a 1 ns wait moved Gamma_rms by less than 0.5%
# against 0.6 ns at every corner, so the kicks come 11 cycles apart (doc/notes/jitter-bench-time.md).
KICK_SETTLE = 0.6e-9
KICK_WINDOW = 0.4e-9
KICK_GUARD = 0.05e-9
HARMONICS = 6
LINEARITY_LIMIT = 0.1

# bias points: the pair's noise comes in a narrow window at each zero crossing, so the white
# noise is taken every 10 degrees and the slow noise, which the ISF hardly converts, every 30
BIAS_POINTS = 36
SLOW_EVERY = 3
SENSE_OHM = 0.1
WHITE_REFERENCE_HZ = 1e9
MIN_AMPLITUDE = 0.1
# The bias cell starts every held point from its solution with the tank held balanced, because
# from the default start its reference HBT ran away at 125 C and the operating point failed.
START_NODES = ("vb",)
START_PREFIXES = ("xbias.",)

GROUPS = (
    ("osc_pair", r"xvco\.x(q1|q2|cwe)\."),
    ("osc_tail", r"xvco\.x(qt|rt)\."),
    ("osc_tank", r"xcoil\.|xvco\.x(rct|cct|cfix|cwp|cwn)\."),
    ("osc_bank", r"xvco\.x(mb\d|rb\d|cb\d|rs1|rs2|cvsw)"),
    ("osc_varactor", r"xvco\."),
    ("osc_bias", r"xbias\."),
    ("osc_load", r"x(buf|out|div|cop|con|cd1p|cd1n)\."),
)
# The deck's own source resistors belong to the loop side, and each HBT's 1 GOhm tie on its
# thermal node carries temperature, not current, so neither is an oscillator source.
IGNORED = r"^(rctl|rb\d|rsp|rsn|rret)$|\.rt$"
# Only these groups are taken through the ISF at low frequency, because the tail's and the
# bias's slow noise is steered between the two sides and acts through the pushing instead.
FLICKER_GROUPS = ("osc_pair", "osc_varactor", "osc_bank", "osc_load")
# The coil and the centre-tap feed carry no tail current outside the held deck.
PUSH_EXCLUDED = ("osc_tank",)


def bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0 to 15")
    return [(band >> k) & 1 for k in (3, 2, 1, 0)]


def settings(band, vctrl):
    b = bits(band)
    return (f".param vset={vctrl:.6f} b3={b[0]} b2={b[1]} b1={b[2]} b0={b[3]}\n"
            + (DECKS / "osc_circuit.cir").read_text())


def coil_inductance():
    text = (ROOT / "circuits/coil.spice").read_text()
    found = re.findall(r"^L\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)p\s*$", text, re.MULTILINE)
    if len(found) != 2:
        raise RuntimeError("coil.spice: expected two inductor halves in pH")
    return sum(float(value) for value in found) * 1e-12


def trap_factor(frequency, step):
    """Trap lowers an LC tank's frequency by about (w h)^2 / 12."""
    return 1.0 - (2 * math.pi * frequency * step) ** 2 / 12


def group_of(device):
    path = device.split(".", 1)[1] if "." in device else device
    if re.search(IGNORED, device):
        return None
    for name, pattern in GROUPS:
        if re.match(pattern, path):
            return name
    raise RuntimeError(f"noise device {device} belongs to no oscillator group")


# pushing run

def push_schedule():
    windows = [(PUSH_START, PUSH_START + PUSH_WINDOW)]
    lines = []
    t = windows[0][1] + PUSH_GAP
    for quantity, node, current, settle in PUSHES:
        lines.append(f"Ipush_{quantity} 0 {node} PWL(0 0 {t:.6e} 0 {t + PUSH_EDGE:.6e} {current:.6e})")
        windows.append((t + settle, t + settle + PUSH_WINDOW))
        t = windows[-1][1] + PUSH_GAP
    return lines, windows, t


def run_push(base, band, vctrl, run_deck, f_guess):
    step = 1.0 / (PUSH_STEPS * f_guess)
    lines, windows, t_stop = push_schedule()
    parts = [settings(band, vctrl), "\n".join(lines),
             f".param tstop={t_stop:.6e} tstep={step:.6e}", (DECKS / "osc_push.cir").read_text()]
    run_deck(base / "push", "push", "dubcp jitter bench, oscillator pushing", parts)
    data = measure.read_wrdata(base / "push" / "push.dat", ["vd", "tankp", "tankn"] + list(PUSH_COLUMNS))
    edges = isf.rising_edges(data["time"], data["vd"])

    frequency = np.array([isf.window_frequency(edges, *w) for w in windows])
    levels = np.array([[isf.window_mean(data["time"], data[c], edges, *w) for c in PUSH_COLUMNS]
                       for w in windows])
    # the quantities are the tail current and the ten varactor nodes (vb only drives the tail)
    quantities = np.delete(levels, 1, axis=1)
    changes = np.diff(quantities, axis=0)
    gains = isf.pushing_gains(changes, np.diff(frequency))
    # each step's own node scaled to one, so the figure shows how far the ladder couples the taps
    condition = float(np.linalg.cond(changes / np.abs(np.diag(changes))))

    start, stop = windows[0]
    amplitude = float(np.max(np.abs(data["vd"][(data["time"] >= start) & (data["time"] <= stop)])))
    if amplitude < MIN_AMPLITUDE:
        raise RuntimeError(f"tank amplitude {amplitude:.3f} V: the oscillator does not run")
    first, period = isf.edge_fit(edges, start, stop)
    instants = first + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    states = np.column_stack([np.interp(instants, data["time"], data["tankp"]),
                              np.interp(instants, data["time"], data["tankn"])])
    return {
        "frequency": frequency[0] / trap_factor(frequency[0], step),
        "amplitude": amplitude,
        "gains": dict(zip([p[0] for p in PUSHES], gains)),
        "condition": condition,
        "states": states,
        "tail_a": levels[0, 0],
    }


# kick run

def kick_plan(period, charge):
    """Kick centres and charges: KICK_PHASES kicks stepping evenly over the cycle, then every
    CHECK_EVERY-th phase again at CHECK_SCALE times the charge."""
    cycles = math.ceil((KICK_SETTLE + KICK_WINDOW + KICK_GUARD) / period)
    fractions = [k / KICK_PHASES for k in range(KICK_PHASES)]
    charges = [charge] * KICK_PHASES
    fractions += [k / KICK_PHASES for k in range(0, KICK_PHASES, CHECK_EVERY)]
    charges += [CHECK_SCALE * charge] * (len(fractions) - KICK_PHASES)
    # one more cycle before the checks, whose phases start again from the first
    centres = [KICK_FIRST + period * (k * cycles + fraction + (k >= KICK_PHASES))
               for k, fraction in enumerate(fractions)]
    return np.array(centres), np.array(charges)


def run_kicks(base, band, vctrl, run_deck, f_estimate, charge):
    step = 1.0 / (KICK_STEPS * f_estimate)
    centres, charges = kick_plan(1.0 / f_estimate, charge)
    peaks = charges / (0.5 * KICK_WIDTH)
    points = ["0 0"]
    for centre, peak in zip(centres, peaks):
        begin = centre - 0.5 * KICK_WIDTH
        points += [f"{begin:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{begin + KICK_WIDTH:.6e} 0"]
    t_stop = centres[-1] + KICK_SETTLE + KICK_WINDOW + 2 * KICK_GUARD
    parts = [settings(band, vctrl), f"Ikick tankn tankp PWL({' '.join(points)})",
             f".param tstop={t_stop:.6e} tstep={step:.6e}", (DECKS / "osc_kicks.cir").read_text()]
    run_deck(base / "kicks", "kicks", "dubcp jitter bench, oscillator charge kicks", parts)
    data = measure.read_wrdata(base / "kicks" / "kicks.dat", ["vd"])
    phases, shifts = isf.kick_response(data["time"], data["vd"], centres, KICK_SETTLE,
                                       KICK_WINDOW, KICK_GUARD)
    edges = isf.rising_edges(data["time"], data["vd"])
    frequency = isf.window_frequency(edges, KICK_FIRST - KICK_GUARD - KICK_WINDOW, t_stop)
    return {"phases": phases, "sensitivity": shifts / charges, "charges": charges,
            "frequency": frequency}


# bias points

def noise_control(states, f0):
    lines = [".control", "set filetype=ascii"]

    # every analysis starts from no plots, so its spectra are always noise1
    def analysis(output, sweep, name, source="iin"):
        lines.extend([f"noise {output} {source} {sweep}", "setplot noise1",
                      f"write {name}.raw", "destroy all"])

    grid = "dec 10 1e3 1e9 1"
    for index, (vp, vn) in enumerate(states):
        lines += [f"alter vpp dc = {vp:.6f}", f"alter vpn dc = {vn:.6f}"]
        analysis("v(tankp,tankn)", f"lin 1 {f0:.6e} {f0:.6e} 1", f"white{index}")
        if index % SLOW_EVERY == 0:
            analysis("v(tankp,tankn)", grid, f"slow{index}")
            analysis("v(ret)", grid, f"tail{index}", "vpp")
    lines += [f"alter vpp dc = {states[0][0]:.6f}", f"alter vpn dc = {states[0][1]:.6f}"]
    for quantity, node, _, _ in PUSHES[1:]:
        analysis(f"v({node})", grid, f"node_{quantity}", "vdd")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def held_deck(band, vctrl, vp, vn):
    return [settings(band, vctrl), f".param sense={SENSE_OHM} vpin={vp:.6f} vnin={vn:.6f}",
            (DECKS / "osc_pins.cir").read_text()]


def run_start(folder, band, vctrl, run_deck, states):
    level = float(np.mean(states))
    parts = held_deck(band, vctrl, level, level)
    parts.append("\n".join([".control", "set filetype=ascii", "op", "write start.raw", ".endc", ".end"]))
    log = run_deck(folder, "start", "dubcp jitter bench, oscillator held balanced", parts)
    if re.search(r"error", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice reported an error in {folder / 'start.log'}")
    vectors = isf.read_raw(folder / "start.raw")
    return isf.nodesets(vectors, START_NODES, START_PREFIXES)


def run_noise(base, band, vctrl, run_deck, states, f0):
    folder = base / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    start = run_start(folder, band, vctrl, run_deck, states)
    parts = held_deck(band, vctrl, *states[0]) + ["\n".join(start), noise_control(states, f0)]
    log = run_deck(folder, "noise", "dubcp jitter bench, oscillator noise at the bias points", parts)
    if re.search(r"error", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice reported an error in {folder / 'noise.log'}")

    # the raw files are read once and removed, because a call writes about 100 MB of them
    def spectra(name):
        path = folder / f"{name}.raw"
        vectors = isf.read_raw(path)
        path.unlink()
        return vectors

    def tank_current(name):
        vectors = spectra(name)
        transfer = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        return {device: psd / transfer ** 2 for device, psd in isf.device_noise(vectors).items()}

    def output(name, scale=1.0):
        vectors = spectra(name)
        return {device: psd / scale ** 2 for device, psd in isf.device_noise(vectors).items()}

    slow = range(0, len(states), SLOW_EVERY)
    return {
        "white": [tank_current(f"white{j}") for j in range(len(states))],
        "slow": [tank_current(f"slow{j}") for j in slow],
        "tail": [output(f"tail{j}", SENSE_OHM) for j in slow],
        "nodes": {quantity: output(f"node_{quantity}") for quantity, _, _, _ in PUSHES[1:]},
    }


# phase noise

def combine(noise, sensitivity, gains):
    sources = {}

    def add(device, s_phi):
        group = group_of(device)
        if group is not None:
            sources[group] = sources.get(group, 0.0) + s_phi

    devices = sorted(noise["white"][0])
    for device in devices:
        white = np.array([point[device][0] for point in noise["white"]])
        add(device, isf.white_phase_noise(OFFSETS, sensitivity, white))

    top = int(np.argmin(np.abs(OFFSETS - WHITE_REFERENCE_HZ)))
    for device in devices:
        if group_of(device) not in FLICKER_GROUPS:
            continue
        spectra = np.array([point[device] for point in noise["slow"]])
        excess = np.clip(spectra - spectra[:, top:top + 1], 0.0, None)
        add(device, isf.flicker_phase_noise(OFFSETS, sensitivity[::SLOW_EVERY], excess))

    for device in devices:
        if group_of(device) in PUSH_EXCLUDED:
            continue
        tail = np.mean([point[device] for point in noise["tail"]], axis=0)
        add(device, isf.pushing_phase_noise(OFFSETS, gains["tail"], tail))
        for quantity, spectra in noise["nodes"].items():
            add(device, isf.pushing_phase_noise(OFFSETS, gains[quantity], spectra[device]))

    if not sources:
        raise RuntimeError("no oscillator noise source found")
    return {name: sources[name] for name, _ in GROUPS if name in sources}


def oscillator(base, band, vctrl, run_deck):
    base = pathlib.Path(base)
    base.mkdir(parents=True, exist_ok=True)
    inductance = coil_inductance()

    push = run_push(base, band, vctrl, run_deck, 10e9)
    f_kick = push["frequency"] * trap_factor(push["frequency"], 1.0 / (KICK_STEPS * push["frequency"]))
    capacitance = 1.0 / ((2 * math.pi * f_kick) ** 2 * inductance)
    qmax = capacitance * push["amplitude"]

    # the kick run and the held points both need only the pushing run
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        kick_job = pool.submit(run_kicks, base, band, vctrl, run_deck, f_kick, KICK_FRACTION * qmax)
        noise_job = pool.submit(run_noise, base, band, vctrl, run_deck, push["states"], f_kick)
        kicks, noise = kick_job.result(), noise_job.result()

    base_kicks = slice(0, KICK_PHASES)
    gamma = kicks["sensitivity"] * qmax
    coefficients = isf.fourier_fit(kicks["phases"][base_kicks], gamma[base_kicks], HARMONICS)
    isf_dc, isf_rms = isf.isf_mean_rms(coefficients)
    fitted = isf.fourier_value(coefficients, kicks["phases"][KICK_PHASES:])
    scale = float(np.max(np.abs(isf.fourier_value(coefficients, np.linspace(0, 2 * math.pi, 97)))))
    linearity = float(np.max(np.abs(gamma[KICK_PHASES:] - fitted)) / scale)
    if linearity > LINEARITY_LIMIT:
        raise RuntimeError(f"kicks of two sizes disagree by {linearity:.1%} of the peak ISF")
    residual = gamma[base_kicks] - isf.fourier_value(coefficients, kicks["phases"][base_kicks])

    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sensitivity = isf.fourier_value(coefficients, phases) / qmax
    sources = combine(noise, sensitivity, push["gains"])

    figures = {
        "osc_f0_ghz": kicks["frequency"] / 1e9,
        "osc_amplitude_v": push["amplitude"],
        "osc_qmax_fc": qmax * 1e15,
        "osc_tail_ma": push["tail_a"] * 1e3,
        "osc_isf_rms": isf_rms,
        "osc_isf_dc": isf_dc,
        "osc_isf_linearity_pct": 100 * linearity,
        "osc_isf_fit_residual_pct": 100 * float(np.sqrt(np.mean(residual ** 2))) / scale,
        "osc_push_tail_mhz_per_ma": push["gains"]["tail"] / 1e9,
        "osc_push_condition": push["condition"],
    }
    for quantity, _, _, _ in PUSHES[1:]:
        figures[f"osc_push_{quantity}_mhz_per_v"] = push["gains"][quantity] / 1e6
    total = np.sum(list(sources.values()), axis=0)
    for offset in (1e5, 1e6, 1e7):
        figures[f"osc_l_{int(offset / 1e3)}k_dbc"] = float(np.interp(
            math.log10(offset), np.log10(OFFSETS), isf.ssb_dbc(total)))
    write_record(base, figures, sources, kicks, gamma, coefficients)

    return {
        "f0_hz": kicks["frequency"],
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "kicks": int(gamma.size),
        "offsets_hz": OFFSETS.copy(),
        "sources": sources,
        "figures": figures,
    }


def write_record(base, figures, sources, kicks, gamma, coefficients):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (base / "oscillator_figures.txt").write_text("\n".join(lines) + "\n")
    names = sorted(sources)
    rows = [" ".join(["offset_hz"] + names)]
    for k, offset in enumerate(OFFSETS):
        rows.append(" ".join([f"{offset:.6e}"] + [f"{sources[n][k]:.6e}" for n in names]))
    (base / "oscillator_sphi.txt").write_text("\n".join(rows) + "\n")
    rows = ["phase_rad gamma charge_c"]
    rows += [f"{p:.6f} {g:.6e} {q:.6e}" for p, g, q in zip(kicks["phases"], gamma, kicks["charges"])]
    rows.append("coefficients " + " ".join(f"{c:.6e}" for c in coefficients))
    (base / "oscillator_isf.txt").write_text("\n".join(rows) + "\n")


def main():
    import resource

    import loop as loopbench

    band = int(sys.argv[1]) if len(sys.argv) > 1 else 8
    vctrl = float(sys.argv[2]) if len(sys.argv) > 2 else 0.6
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "oscillator"
    result = oscillator(base, band, vctrl, loopbench.run_deck)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    for name, s_phi in sorted(result["sources"].items()):
        for offset in (1e5, 1e6, 1e7):
            level = float(np.interp(math.log10(offset), np.log10(OFFSETS), isf.ssb_dbc(s_phi)))
            print(f"{name}_l_{int(offset / 1e3)}k_dbc = {level:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"osc_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
