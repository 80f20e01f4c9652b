#!/usr/bin/env python3
"""Loop bench, two-run form: settling around the fitted oscillator, then ten cycles on transistors."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure, twinrun  # noqa: E402
from tools.loop_post import analyse  # noqa: E402

NDIV = 32
FREF = 312.5e6
CODE = 20
TAP_MID = (1, 0)
T_RELEASE = 30e-9
SETTLE_STOP = 1.5e-6
START_LAG = 450e-12
CYCLE_LAG = 60e-12
CYCLES = 10
SWEEP_POINTS = 9
SWEEP_START = 4e-9
SWEEP_SLOT = 4e-9
SWEEP_SETTLE = 1.5e-9
PRESET_DISTANCE = 0.05
STARTUP_ATTEMPTS = 3
STARTUP_TOLERANCE = 2e6
START_WINDOW_PS = 100
WINDOW_PS = 30
HOLD_CYCLES = 64
KIT = "ihp-sg13g2"


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def controls(band, tref_delay, hold, t_release):
    b = bits(band, 4)
    c = bits(CODE, 5)
    return (f".param fref={FREF} tref_delay={tref_delay} trelease={t_release} hold={hold}\n"
            f".param b3={b[0]} b2={b[1]} b1={b[2]} b0={b[3]}\n"
            f".param c4={c[0]} c3={c[1]} c2={c[2]} c1={c[3]} c0={c[4]}\n"
            f".param s1={TAP_MID[0]} s0={TAP_MID[1]}\n"
            ".include benches/loop/controls.cir\n")


def run_deck(folder, name, title, parts):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + parts
    deck.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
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


def tuning(base):
    """The osc bench at this corner, run here because benches share no results."""
    folder = base / "tuning"
    body = (ROOT / "benches/osc.sp").read_text().split("\n", 1)[1]
    run_deck(folder, "osc", "dubcp loop bench, oscillator tuning at this corner", [body])
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "tools/osc_post.py")], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"osc_post failed: {result.stderr.strip()}")
    return twinrun.read_tuning(folder / "osc_tuning.txt")


def sweep(base, band):
    """Tuning curve of the whole transistor deck in the chosen band, at this corner."""
    folder = base / "sweep"
    points = np.linspace(0.3, 0.9, SWEEP_POINTS)
    values = " ".join(f"v{k}={v:.4f}" for k, v in enumerate(points))
    parts = [".include circuits/dubcp.spice", controls(band, 1e-9, 0, 1.0),
             f".param tstart={SWEEP_START} tslot={SWEEP_SLOT} {values}",
             (ROOT / "benches/loop/sweep.cir").read_text()]
    run_deck(folder, "sweep", "dubcp loop bench, control sweep of the whole deck", parts)
    data = measure.read_wrdata(folder / "sweep.dat", ["tank", "vctrl"])
    return twinrun.sweep_table(data["time"], data["tank"], data["vctrl"], SWEEP_START,
                               SWEEP_SLOT, SWEEP_SETTLE, SWEEP_POINTS)


def settle(base, vdd, band, volts, hertz):
    folder = base / "settle"
    f_preset = float(np.interp(0.5 * vdd, volts, hertz))
    first_edge = 1e-9 + 25e-12
    phi0 = twinrun.start_phase(f_preset, NDIV, FREF, T_RELEASE, first_edge, START_LAG)
    parts = [".include benches/behav/phase_osc.spice",
             twinrun.ftune_line(volts, hertz),
             controls(band, 1e-9, 1, T_RELEASE),
             f".param phi0={phi0} tstop={SETTLE_STOP}",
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


def startup(base, band, vlock, vdd, attempt):
    folder = base / f"cycles_pre{attempt}"
    parts = [".include circuits/dubcp.spice", controls(band, 1e-9, 0, T_RELEASE),
             f".param vlock={vlock} tstop={T_RELEASE + 2e-9}",
             (ROOT / "benches/loop/cycles.cir").read_text()]
    run_deck(folder, "cycles", "dubcp loop bench, transistor start-up", parts)
    data = measure.read_wrdata(folder / "cycles.dat", ["ref", "fb"])
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    fb = fb[fb > 0.5 * T_RELEASE]
    if fb.size < 3:
        raise RuntimeError("the feedback divider gave fewer than three edges before release")
    return ref, fb, NDIV * (fb.size - 1) / (fb[-1] - fb[0])


def cycles(base, vdd, band, vlock, gain):
    """Ten reference cycles on the whole transistor deck, started in lock."""
    target = NDIV * FREF
    for attempt in range(STARTUP_ATTEMPTS):
        ref, fb, f_pre = startup(base, band, vlock, vdd, attempt)
        if abs(f_pre - target) <= STARTUP_TOLERANCE:
            break
        vlock += (target - f_pre) / gain
    else:
        raise RuntimeError(f"start-up runs ended {(f_pre - target) / 1e6:.1f} MHz off target")
    ref_delay = ref[0] - (1e-9 + 25e-12)
    period = 1 / FREF
    ahead = fb[-1] + period * np.ceil((T_RELEASE - fb[-1]) / period)
    reference_edge = ahead - CYCLE_LAG
    tref_delay = (reference_edge - ref_delay - 25e-12) % period

    main = base / "cycles"
    stop = T_RELEASE + (CYCLES + 0.6) / FREF
    parts = [".include circuits/dubcp.spice", controls(band, tref_delay, 0, T_RELEASE),
             f".param vlock={vlock} tstop={stop}",
             (ROOT / "benches/loop/cycles.cir").read_text()]
    output = run_deck(main, "cycles", "dubcp loop bench, ten cycles on transistors", parts)
    seconds, points = analysis_time(output)

    data = measure.read_wrdata(main / "cycles.dat", ["ref", "fb", "vctrl", "tank", "supply_mw"])
    time = data["time"]
    ref = measure.crossings(time, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, data["fb"], vdd / 2, "rise")
    times, errors = measure.phase_errors(ref, fb)
    keep = times > T_RELEASE - 0.5 / FREF
    times, errors = times[keep], errors[keep]
    if times.size < CYCLES:
        raise RuntimeError(f"only {times.size} paired cycles after release")
    counts = twinrun.divider_counts(time, data["tank"], fb[fb > T_RELEASE - 2 / FREF])
    sign = twinrun.correction(times, errors, time, data["vctrl"])
    last = time > time[-1] - 5 / FREF
    power = float(np.trapezoid(data["supply_mw"][last], time[last]) / (time[last][-1] - time[last][0]))
    return {
        "vlock": vlock,
        "cycles": int(times.size),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "correction": sign,
        "error_first_ps": float(errors[0]) * 1e12,
        "error_last_ps": float(errors[-1]) * 1e12,
        "power_mw": power,
        "cpu_s_per_ns": seconds / (time[-1] * 1e9),
        "cpu_ms_per_step": 1e3 * seconds / points if points else float("nan"),
    }


def main():
    base = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = NDIV * FREF

    table = tuning(base)
    band, _ = twinrun.choose_band(table, target, 0.5 * vdd, PRESET_DISTANCE)
    volts, hertz = sweep(base, band)
    vlock = twinrun.table_lock_point(volts, hertz, target)
    if vlock is None:
        raise RuntimeError(f"band {band} does not reach {target / 1e9:.4f} GHz on the whole deck")
    gain = twinrun.table_gain(volts, hertz, vlock)
    settled = settle(base, vdd, band, volts, hertz)
    transistor = cycles(base, vdd, band, settled["vctrl_final_v"], gain)

    right_count = transistor["count_min"] == NDIV and transistor["count_max"] == NDIV
    in_lock = abs(transistor["error_first_ps"]) <= START_WINDOW_PS
    far_enough = abs(vlock - settled["vctrl_release_v"]) >= PRESET_DISTANCE
    locked = int(settled["locked"] and right_count and in_lock and far_enough
                 and transistor["correction"] == 1 and abs(settled["start_error_ps"]) >= 100)

    print(f"band = {band}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    for volt, hert in zip(volts, hertz):
        print(f"# sweep {volt:.4f} V {hert / 1e9:.5f} GHz")
    print(f"vctrl_lock_sweep_v = {vlock:.4f}")
    print(f"settle_vctrl_release_v = {settled['vctrl_release_v']:.4f}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.1f}")
    print(f"settle_locked = {int(settled['locked'])}")
    if settled["locked"]:
        print(f"lock_us = {settled['lock_us']:.4f}")
    print(f"settle_error_final_ps = {settled['phase_error_final_ps']:.2f}")
    print(f"settle_vctrl_final_v = {settled['vctrl_final_v']:.4f}")
    print(f"tr_vctrl_start_v = {transistor['vlock']:.4f}")
    print(f"tr_cycles = {transistor['cycles']}")
    print(f"tr_count_min = {transistor['count_min']}")
    print(f"tr_count_max = {transistor['count_max']}")
    print(f"tr_correction = {transistor['correction']}")
    print(f"tr_error_first_ps = {transistor['error_first_ps']:.2f}")
    print(f"tr_error_last_ps = {transistor['error_last_ps']:.2f}")
    print(f"power_mw = {transistor['power_mw']:.2f}")
    print(f"cpu_s_per_ns = {transistor['cpu_s_per_ns']:.3f}")
    print(f"cpu_ms_per_step = {transistor['cpu_ms_per_step']:.3f}")
    print(f"locked = {locked}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
