#!/usr/bin/env python3
"""Loop bench, two-run form: settling around the fitted oscillator, then a phase step on the
whole transistor deck, compared cycle by cycle with the model."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import cores, measure, slots, stepcompare, stress, twinrun  # noqa: E402
from tools.loop_post import analyse  # noqa: E402

NDIV = 32
FREF = 312.5e6
CODE = 20
TAP_MID = (1, 0)
T_RELEASE = 30e-9
SETTLE_STOP = 1.5e-6
START_LAG = 450e-12
SWEEP_POINTS = 9
SWEEP_PIECE = 3
SWEEP_START = 4e-9
SWEEP_SLOT = 4e-9
SWEEP_SETTLE = 1.5e-9
PRESET_DISTANCE = 0.05
START_WINDOW_PS = 100
WINDOW_PS = 30
HOLD_CYCLES = 64
KIT = "ihp-sg13g2"

# free-running runs of the whole deck, pump and preset off
FREE_SETTLE = 4e-9
FREE_STOP = 24e-9
FREE_TOLERANCE = 0.1e6
FREE_ROUNDS = 3
# The sweep reads low and puts its lock point 5 to 7 mV high, so the bracket reaches 10 mV down.
# A target outside it is reached along the chord of the two runs.
FREE_BRACKET = (-0.01, 0.0)

# phase step on the whole deck
STEP_RELEASE = 10e-9
STEP_S = 200e-12
STEP_CYCLE = 4
CYCLES_AFTER = 32
# A second run takes a step that keeps the PFD within the near-lock line's 10 ps, where the loop
# sits, since the 200 ps step runs mostly on the pump's flatter outer lines.
SMALL_STEP_S = 10e-12
SMALL_CYCLES_AFTER = 24
# Neither side starts at rest to a tenth of the step (the pump's release kicks vctrl, and the
# start sits a few ps off the pump's zero of net charge), so each side also runs from the same
# start without the step, and the responses (with less without) are compared.
START_ERROR = 0.0
SIGN_CYCLES = 8
POWER_CYCLES = 5
REFERENCE_EDGE = 50e-12
REFERENCE_DELAY = 1e-9

# Band of each corner and reference from twinrun.choose_band on the osc bench's table at that
# corner (doc/notes/loop-bench-schedule.md, doc/notes/osc-temperature-travel.md). The whole-deck
# sweep confirms it. The bench runs at 312.5 MHz only.
BANDS = {
    "tt": {312.5e6: 7, 322.265625e6: 5},
    "slow": {312.5e6: 4, 322.265625e6: 2},
    "fast": {312.5e6: 14, 322.265625e6: 9},
}
# a higher band number is a slower band
FASTER = -1

MODEL_DIR = ROOT / "model"
RUNS = slots.run_count(os.environ.get("DUBCP_RUNS"))
SLOTS = slots.Slots(RUNS)

# CPU seconds of every ngspice run, by deck
CPU_S = {}
CPU_LOCK = threading.Lock()


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def parameters(band, hold, t_release):
    b = bits(band, 4)
    c = bits(CODE, 5)
    return (f".param trelease={t_release} hold={hold}\n"
            f".param b3={b[0]} b2={b[1]} b1={b[2]} b0={b[3]}\n"
            f".param c4={c[0]} c3={c[1]} c2={c[2]} c1={c[3]} c0={c[4]}\n"
            f".param s1={TAP_MID[0]} s0={TAP_MID[1]}\n")


def controls(band, tref_delay, hold, t_release):
    return (parameters(band, hold, t_release)
            + f".param fref={FREF} tref_delay={tref_delay}\n"
            + ".include benches/loop/controls.cir\n")


def run_deck(folder, name, title, parts):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + parts
    deck.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with SLOTS, open(log, "w") as handle:
        with cores.RUNS.starting():
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            cores.RUNS.finished()
        process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU_S[deck] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {deck}, see {log}")
    return output


def write_spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def analysis_time(output):
    found = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", output)
    points = re.findall(r"Transient timepoints = ([0-9]+)", output)
    if not found:
        raise RuntimeError("no transient analysis time in the log")
    return float(found[-1]), (int(points[-1]) if points else None)


def sweep_piece(folder, band, lead, values):
    """Whole deck stepped through values after an optional lead-in point: (volts, hertz)."""
    steps = ([lead] if lead is not None else []) + list(values)
    source = twinrun.sweep_source("Vsweep", "sweep", "0", steps, SWEEP_START, SWEEP_SLOT)
    stop = SWEEP_START + len(steps) * SWEEP_SLOT
    parts = [".include circuits/dubcp.spice", controls(band, 1e-9, 0, 1.0),
             f".param v0={steps[0]:.4f} tstop={stop}", source,
             (ROOT / "benches/loop/sweep.cir").read_text()]
    run_deck(folder, "sweep", "dubcp loop bench, control sweep of the whole deck", parts)
    data = measure.read_wrdata(folder / "sweep.dat", ["tank", "vctrl"])
    skipped = len(steps) - len(values)
    volts, hertz = twinrun.sweep_table(data["time"], data["tank"], data["vctrl"],
                                       SWEEP_START + skipped * SWEEP_SLOT, SWEEP_SLOT,
                                       SWEEP_SETTLE, len(values))
    return volts, hertz


def sweep(base, band):
    """Tuning curve of the whole transistor deck in band, at this corner, in pieces run side by
    side."""
    points = np.round(np.linspace(0.3, 0.9, SWEEP_POINTS), 4)
    pieces = twinrun.sweep_pieces(points, SWEEP_PIECE)
    folder = base / "sweep" / f"band{band}"
    with concurrent.futures.ThreadPoolExecutor(len(pieces)) as pool:
        parts = list(pool.map(lambda k: SLOTS.urgent(sweep_piece, folder / f"part{k}", band,
                                                     *pieces[k]), range(len(pieces))))
    return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])


def lock_band(base, corner, vdd):
    """Sweep of the preset band and, where its lock point misses the window or lies near the
    preset, of its neighbour toward the target: [(band, volts, hertz, vlock), ...], the band to
    use last."""
    target = NDIV * FREF
    preset = 0.5 * vdd
    band = twinrun.preset_band(BANDS, corner, FREF)
    volts, hertz = sweep(base, band)
    vlock, move = twinrun.band_miss(volts, hertz, target, preset, PRESET_DISTANCE)
    swept = [(band, volts, hertz, vlock)]
    if not move:
        return swept

    neighbour = band + FASTER * move
    if not 0 <= neighbour <= 15:
        raise RuntimeError(f"preset band {band} misses with {lock_text(vlock)} and has no "
                           f"neighbour toward the target")
    volts, hertz = sweep(base, neighbour)
    vlock, move = twinrun.band_miss(volts, hertz, target, preset, PRESET_DISTANCE)
    swept.append((neighbour, volts, hertz, vlock))
    if move:
        raise RuntimeError("the preset band and its neighbour both miss: "
                           + ", ".join(f"band {each[0]} with {lock_text(each[3])}" for each in swept))
    return swept


def lock_text(vlock):
    return "no lock point in 0.3 to 0.9 V" if vlock is None else f"its lock point at {vlock:.4f} V"


def settle(base, vdd, band, volts, hertz, cin):
    folder = base / "settle"
    f_preset = float(np.interp(0.5 * vdd, volts, hertz))
    first_edge = 1e-9 + 25e-12
    phi0 = twinrun.start_phase(f_preset, NDIV, FREF, T_RELEASE, first_edge, START_LAG)
    parts = [".include benches/behav/phase_osc.spice",
             twinrun.ftune_line(volts, hertz),
             controls(band, 1e-9, 1, T_RELEASE),
             f".param phi0={phi0} cin={cin:.6e} tstop={SETTLE_STOP}",
             (ROOT / "benches/loop/settle.cir").read_text()]
    run_deck(folder, "settle", "dubcp loop bench, settling run", parts)
    (folder / "loop.env").write_text(f"vdd = {vdd}\nwindow_ps = {WINDOW_PS}\n"
                                     f"hold_cycles = {HOLD_CYCLES}\n"
                                     f"t_preset_release = {T_RELEASE}\n")
    figures = analyse(folder / "loop.dat", folder / "loop.env")
    figures["start_error_ps"] = float(figures["errors"][0]) * 1e12
    data = figures["data"]
    figures["vctrl_release_v"] = float(np.interp(T_RELEASE, data["time"], data["vctrl"]))
    return figures


def free_run(base, band, vctrl, tag):
    """Whole deck with pump and preset off, both filter nodes at vctrl: tank frequency after
    FREE_SETTLE, and the edges for placing the reference."""
    folder = base / "free" / f"run{tag}"
    parts = [".include circuits/dubcp.spice", controls(band, REFERENCE_DELAY, 0, 1.0),
             f".param vlock={vctrl:.6f} tstop={FREE_STOP}",
             (ROOT / "benches/loop/cycles.cir").read_text()]
    run_deck(folder, "cycles", "dubcp loop bench, free-running whole deck", parts)
    data = measure.read_wrdata(folder / "cycles.dat", ["ref", "fb", "tank"])
    frequency = measure.frequency(data["time"], data["tank"], 0.0, FREE_SETTLE, FREE_STOP)
    return {"vctrl": vctrl, "frequency": frequency, "data": data}


def free_round(base, band, volts, first):
    """Free-running runs at volts, side by side."""
    with concurrent.futures.ThreadPoolExecutor(len(volts)) as pool:
        return list(pool.map(lambda k: SLOTS.urgent(free_run, base, band, volts[k], first + k),
                              range(len(volts))))


def refine(base, band, vlock):
    """Rounds of free-running runs until one is within FREE_TOLERANCE of target: a bracket about
    the sweep's lock point, then the point interpolated from every run so far. Returns the run
    nearest target, every run and the number of rounds."""
    target = NDIV * FREF
    runs = free_round(base, band, [vlock + offset for offset in FREE_BRACKET], 0)
    ordered = sorted(runs, key=lambda run: run["vctrl"])
    volts = [run["vctrl"] for run in ordered]
    hertz = [run["frequency"] for run in ordered]
    if any(b <= a for a, b in zip(hertz, hertz[1:])):
        raise RuntimeError("the bracket's free-running frequencies do not rise with vctrl: "
                           + ", ".join(f"{f / 1e6:.3f} MHz" for f in hertz))
    rounds = 1
    while True:
        best = min(runs, key=lambda run: abs(run["frequency"] - target))
        if abs(best["frequency"] - target) <= FREE_TOLERANCE:
            return best, runs, rounds
        if rounds >= FREE_ROUNDS:
            raise RuntimeError(f"after {rounds} rounds of free-running runs the whole deck is still "
                               f"{(best['frequency'] - target) / 1e6:.3f} MHz off target")
        points = [(run["vctrl"], run["frequency"]) for run in runs]
        vctrl = twinrun.interpolate_control(points, target)
        if not 0.2 <= vctrl <= 1.0:
            raise RuntimeError(f"the interpolation left the control range at {vctrl:.3f} V")
        runs += free_round(base, band, [vctrl], len(runs))
        rounds += 1


def reference_placement(run, vdd):
    data = run["data"]
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    return twinrun.reference_start(ref, fb, 1 / FREF, REFERENCE_DELAY, REFERENCE_EDGE, FREE_SETTLE,
                                   STEP_RELEASE, START_ERROR)


def step(base, vdd, band, vctrl, first_start, delay, step_s=STEP_S, cycles_after=CYCLES_AFTER,
         name="step", jump_tolerance_s=None):
    """The whole deck released in lock at STEP_RELEASE, with the reference moved later by step_s
    from cycle STEP_CYCLE on."""
    period = 1 / FREF
    earlier = int((first_start - REFERENCE_DELAY) // period)
    last = STEP_CYCLE + cycles_after
    starts = twinrun.reference_starts(first_start - earlier * period, period, earlier + last + 2,
                                      earlier + STEP_CYCLE, step_s)
    source = twinrun.pwl_source("Vref", "refsrc", "0",
                                twinrun.reference_pwl(starts, period, vdd, REFERENCE_EDGE))
    stop = first_start + REFERENCE_EDGE / 2 + delay + (last + 0.5) * period + step_s
    folder = base / name
    fragment = (ROOT / "benches/loop/step.cir").read_text()
    parts = [".include circuits/dubcp.spice", parameters(band, 0, STEP_RELEASE),
             "* reference, 50 ohm source with 50 ps edges, later by the step from the step cycle on",
             source, "Rref refsrc ref_in 50", ".include benches/loop/static.cir",
             f".param vlock={vctrl:.6f} tstop={stop}",
             "* stress nets, generated by tools/stress.py"] + stress.saves(fragment) + [fragment]
    (folder / "step.raw").unlink(missing_ok=True)
    output = run_deck(folder, "cycles", "dubcp loop bench, phase step on the whole deck", parts)
    seconds, points = analysis_time(output)
    _, stress_lines = stress.evaluate(stress.netlist_files(), fragment, folder / "step.raw")

    data = measure.read_wrdata(folder / "cycles.dat", ["ref", "fb", "vctrl", "tank", "supply_mw"])
    time = data["time"]
    ref = measure.crossings(time, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, data["fb"], vdd / 2, "rise")
    first_ref = first_start + REFERENCE_EDGE / 2 + delay
    times, errors = twinrun.step_errors(ref, fb, first_ref, last + 1, STEP_CYCLE, step_s,
                                        jump_tolerance_s)

    edges = times + errors
    counted = fb[(fb > edges[0] - 1.5 * period) & (fb <= edges[-1])]
    counts = twinrun.divider_counts(time, data["tank"], counted)
    window = slice(STEP_CYCLE, STEP_CYCLE + SIGN_CYCLES)
    sign = twinrun.correction(times[window], errors[window], time, data["vctrl"])
    tail = time > times[-1] - POWER_CYCLES * period
    power = float(np.trapezoid(data["supply_mw"][tail], time[tail]) / (time[tail][-1] - time[tail][0]))

    sequence = folder / "step_transistor.txt"
    stepcompare.write_sequence(sequence, np.arange(times.size), times, edges,
                               np.interp(times, time, data["vctrl"]))
    return {
        "sequence": sequence,
        "cycles": int(times.size),
        "cycles_after_step": int(times.size - 1 - STEP_CYCLE),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "correction": sign,
        "errors": errors,
        "power_mw": power,
        "cpu_s": seconds,
        "cpu_s_per_ns": seconds / (time[-1] * 1e9),
        "cpu_ms_per_step": 1e3 * seconds / points if points else float("nan"),
        "stress_lines": stress_lines,
    }


def model_step(base, params, band, vctrl, error0, cycles, step_s=STEP_S, name="model_step",
               step_cycle=STEP_CYCLE):
    """The model's step_tb from the transistors' start, one line a reference cycle."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    files = [path for path in sorted(MODEL_DIR.glob("*.sv"))
             if not path.name.endswith("_tb.sv") or path.name == "step_tb.sv"]
    if not any(path.name == "step_tb.sv" for path in files):
        raise RuntimeError(f"no step_tb.sv in {MODEL_DIR}")
    # packages compile first
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.M)]
    sources = [str(path) for path in packages + [path for path in files if path not in packages]]
    program = folder / "step_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "step_tb", "-o", str(program), *sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {built.stderr.strip()}")

    output = folder / "step_model.txt"
    output.unlink(missing_ok=True)
    arguments = [f"+params={params}", f"+fref_hz={FREF:.1f}", f"+band={band}", f"+code={CODE}",
                 f"+vctrl0={vctrl:.6f}", f"+error0_s={error0:.6e}", f"+step_s={step_s:.6e}",
                 f"+step_cycle={step_cycle}", f"+cycles={cycles}", f"+out={output}"]
    log = folder / "vvp.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(program), *arguments], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or "FATAL" in text or not output.exists():
        raise RuntimeError(f"the model's step run failed, see {log}")
    settled = re.search(r"^step_settled = ([01])$", text, re.MULTILINE)
    return output, (int(settled.group(1)) if settled else None), usage.ru_utime + usage.ru_stime


def stand_in_load(node, vctrl):
    """What the settling run's deck leaves off vctrl (the oscillator's tuning input and vctrl_mon):
    the top-level node's C2 less the pump, filter and preset node's, at vctrl."""
    volts = node["volts"]
    load = float(np.interp(vctrl, volts, node["top"]["c2"]) - np.interp(vctrl, volts, node["pulse"]["c2"]))
    if not load > 0:
        raise RuntimeError(f"the oscillator's tuning input reads {load * 1e12:.3f} pF at {vctrl:.3f} V")
    return load


def main(characterise, run_node):
    """The loop bench at the corner in SIGNOFF_*, with characterise(base, bands, codes) giving
    the model's parameter file and run_node(base) the vctrl node's admittance."""
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = NDIV * FREF

    # lock point on the whole deck, then the free-running start, on the critical path
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        node_job = pool.submit(run_node, base / "node_load")
        swept = lock_band(base, os.environ["SIGNOFF_CORNER"], vdd)
        node = node_job.result()
    band, volts, hertz, vlock = swept[-1]
    gain = twinrun.table_gain(volts, hertz, vlock)
    chosen, free_runs, rounds = refine(base, band, vlock)
    first_start, delay = reference_placement(chosen, vdd)

    # The step runs are the longest, so they take their slots before the runs beside them are queued.
    with concurrent.futures.ThreadPoolExecutor(5) as pool:
        stepping = pool.submit(SLOTS.urgent, step, base, vdd, band, chosen["vctrl"], first_start,
                               delay)
        SLOTS.wait_busy(1, stepping)
        stepping_small = pool.submit(SLOTS.urgent, step, base, vdd, band, chosen["vctrl"], first_start,
                                     delay, SMALL_STEP_S, SMALL_CYCLES_AFTER, "step_small")
        SLOTS.wait_busy(2, stepping_small)
        stepping_still = pool.submit(SLOTS.urgent, step, base, vdd, band, chosen["vctrl"], first_start,
                                     delay, 0.0, SMALL_CYCLES_AFTER, "step_small_still", SMALL_STEP_S / 4)
        SLOTS.wait_busy(3, stepping_still)
        cin = stand_in_load(node, vlock)
        settling = pool.submit(settle, base, vdd, band, volts, hertz, cin)
        fitted = pool.submit(characterise, base / "model_fit", bands=[band], codes=[CODE])
        transistor = stepping.result()
        small = stepping_small.result()
        still = stepping_still.result()
        settled = settling.result()
        params = fitted.result()

    error0 = float(transistor["errors"][0])
    model_file, model_settled, model_cpu = model_step(base, params, band, chosen["vctrl"], error0,
                                                      transistor["cycles"])
    transistor_sequence = stepcompare.read_sequence(transistor["sequence"])
    model_sequence = stepcompare.read_sequence(model_file)
    agreement = stepcompare.compare(transistor_sequence, model_sequence, STEP_CYCLE)
    small_files, small_cpu = [], 0.0
    for step_s, name in ((SMALL_STEP_S, "model_step_small"), (0.0, "model_step_small_still")):
        path, _, seconds = model_step(base, params, band, chosen["vctrl"], float(small["errors"][0]),
                                      small["cycles"], step_s, name)
        small_files.append(path)
        small_cpu += seconds
    small_agreement = stepcompare.compare_responses(
        stepcompare.read_sequence(small["sequence"]), stepcompare.read_sequence(still["sequence"]),
        *[stepcompare.read_sequence(path) for path in small_files], STEP_CYCLE)

    # error drift before the step, which shows a start off the model's own lock point
    def drift(sequence):
        return (sequence["error_s"][STEP_CYCLE - 1] - sequence["error_s"][0]) / (STEP_CYCLE - 1)

    right_count = transistor["count_min"] == NDIV and transistor["count_max"] == NDIV
    in_lock = abs(error0) * 1e12 <= START_WINDOW_PS
    far_enough = abs(vlock - settled["vctrl_release_v"]) >= PRESET_DISTANCE
    locked = int(settled["locked"] and right_count and in_lock and far_enough
                 and transistor["correction"] == 1 and abs(settled["start_error_ps"]) >= 100)

    def cpu(folder):
        return sum(seconds for deck, seconds in CPU_S.items() if deck.is_relative_to(base / folder))

    first = swept[0]
    if len(swept) > 1:
        print(f"# preset band {first[0]} swept first, {lock_text(first[3])}")
        for volt, hert in zip(first[1], first[2]):
            print(f"# sweep band {first[0]} {volt:.4f} V {hert / 1e9:.5f} GHz")
    print(f"band_preset = {first[0]}")
    print(f"band_neighbour = {int(len(swept) > 1)}")
    print(f"band = {band}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    for volt, hert in zip(volts, hertz):
        print(f"# sweep {volt:.4f} V {hert / 1e9:.5f} GHz")
    print(f"vctrl_lock_sweep_v = {vlock:.4f}")
    print(f"settle_osc_load_pf = {cin * 1e12:.4f}")
    print("# settling run: the phase-domain oscillator loads vctrl with the top-level node's C2 less the "
          "pump, filter and preset node's at the lock point")
    print(f"settle_vctrl_release_v = {settled['vctrl_release_v']:.4f}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.1f}")
    print(f"settle_locked = {int(settled['locked'])}")
    if settled["locked"]:
        print(f"lock_us = {settled['lock_us']:.4f}")
    print(f"settle_error_final_ps = {settled['phase_error_final_ps']:.2f}")
    print(f"settle_vctrl_final_v = {settled['vctrl_final_v']:.4f}")
    for k, run in enumerate(free_runs):
        print(f"# free run {k}: {run['vctrl']:.6f} V {(run['frequency'] - target) / 1e6:+.3f} MHz")
    print(f"tr_free_runs = {len(free_runs)}")
    print(f"tr_free_rounds = {rounds}")
    print(f"tr_vctrl_start_v = {chosen['vctrl']:.6f}")
    print(f"tr_free_running_error_mhz = {(chosen['frequency'] - target) / 1e6:.4f}")
    print(f"tr_step_ps = {STEP_S * 1e12:.0f}")
    print(f"tr_step_cycle = {STEP_CYCLE}")
    print(f"tr_cycles = {transistor['cycles']}")
    print(f"tr_cycles_after_step = {transistor['cycles_after_step']}")
    print(f"tr_count_min = {transistor['count_min']}")
    print(f"tr_count_max = {transistor['count_max']}")
    print(f"tr_correction = {transistor['correction']}")
    print(f"tr_error_first_ps = {error0 * 1e12:.2f}")
    print(f"tr_error_step_ps = {transistor['errors'][STEP_CYCLE] * 1e12:.2f}")
    print(f"tr_error_last_ps = {transistor['errors'][-1] * 1e12:.2f}")
    print(f"power_mw = {transistor['power_mw']:.2f}")
    print(f"tr_drift_before_step_ps = {drift(transistor_sequence) * 1e12:.3f}")
    print(f"model_drift_before_step_ps = {drift(model_sequence) * 1e12:.3f}")
    if model_settled is not None:
        print(f"model_step_settled = {model_settled}")
    print(f"step_peak_ps = {agreement['peak_s'] * 1e12:.2f}")
    print(f"step_difference_ps = {agreement['difference_s'] * 1e12:.2f}")
    print(f"step_worst_cycle = {agreement['worst_cycle']}")
    print(f"step_error_pct = {agreement['step_error_pct']:.2f}")
    print(f"small_step_ps = {SMALL_STEP_S * 1e12:.0f}")
    print(f"small_error_first_ps = {small['errors'][0] * 1e12:.2f}")
    print(f"small_error_step_ps = {small['errors'][STEP_CYCLE] * 1e12:.2f}")
    print(f"small_cycles_after_step = {small['cycles_after_step']}")
    print(f"small_runs_apart_before_step_ps = {small_agreement['apart_before_s'] * 1e12:.4f}")
    print(f"small_tr_drift_before_step_ps = {small_agreement['transistor_drift_s'] * 1e12:.3f}")
    print(f"small_model_drift_before_step_ps = {small_agreement['model_drift_s'] * 1e12:.3f}")
    print(f"small_step_peak_ps = {small_agreement['peak_s'] * 1e12:.3f}")
    print(f"small_step_difference_ps = {small_agreement['difference_s'] * 1e12:.3f}")
    print(f"small_step_worst_cycle = {small_agreement['worst_cycle']}")
    print(f"small_step_error_pct = {small_agreement['step_error_pct']:.2f}")
    print(f"cpu_s_per_ns = {transistor['cpu_s_per_ns']:.3f}")
    print(f"cpu_ms_per_step = {transistor['cpu_ms_per_step']:.3f}")
    print(f"cpu_sweep_s = {cpu('sweep'):.0f}")
    print(f"cpu_settle_s = {cpu('settle'):.0f}")
    print(f"cpu_free_runs_s = {cpu('free'):.0f}")
    print(f"cpu_step_s = {cpu('step'):.0f}")
    print(f"cpu_small_step_s = {cpu('step_small'):.0f}")
    print(f"cpu_small_still_s = {cpu('step_small_still'):.0f}")
    print(f"cpu_model_fit_s = {cpu('model_fit'):.0f}")
    print(f"cpu_model_step_s = {model_cpu + small_cpu:.2f}")
    # device stress of every block, from the step run
    for line in transistor["stress_lines"]:
        print(line)
    print(f"runs_at_once = {RUNS}")
    print(f"wall_min = {(time.monotonic() - started) / 60:.1f}")
    print(f"locked = {locked}")


def characterise_from_model_bench(base, bands, codes):
    import model
    return model.characterise(base, bands=bands, codes=codes)


def node_from_model_bench(base):
    import model
    return model.run_node(base)


if __name__ == "__main__":
    # The model bench imports this file as loop, and its runs must share our slots.
    sys.modules.setdefault("loop", sys.modules["__main__"])
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        main(characterise_from_model_bench, node_from_model_bench)
    except (OSError, ValueError, RuntimeError, KeyError, ImportError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
