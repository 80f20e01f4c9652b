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
SETTLE_STOP = 1.6e-6
START_LAG = 250e-12
CYCLE_LAG = 60e-12
CYCLES = 10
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


def settle(base, vdd, band, coefficients, vlock):
    folder = base / "settle"
    f0, kvco, k2 = twinrun.local_model(coefficients, vlock)
    vpreset = 0.5 * vdd
    a0, a1, a2 = coefficients
    f_preset = a0 + a1 * vpreset + a2 * vpreset ** 2
    first_edge = 1e-9 + 25e-12
    phi0 = twinrun.start_phase(f_preset, NDIV, FREF, T_RELEASE, first_edge, START_LAG)
    parts = [".include benches/behav/phase_osc.spice",
             controls(band, 1e-9, 1, T_RELEASE),
             f".param f0={f0} v0={vlock} kvco={kvco} k2={k2} phi0={phi0} tstop={SETTLE_STOP}",
             (ROOT / "benches/loop/settle.cir").read_text()]
    run_deck(folder, "settle", "dubcp loop bench, settling run", parts)
    (folder / "loop.env").write_text(f"vdd = {vdd}\nwindow_ps = {WINDOW_PS}\n"
                                     f"hold_cycles = {HOLD_CYCLES}\n"
                                     f"t_preset_release = {T_RELEASE}\n")
    figures = analyse(folder / "loop.dat", folder / "loop.env")
    figures["start_error_ps"] = float(figures["errors"][0]) * 1e12
    data = figures["data"]
    figures["vctrl_release_v"] = float(np.interp(T_RELEASE, data["time"], data["vctrl"]))
    return figures, kvco


def cycles(base, vdd, band, vlock):
    """Ten reference cycles on the whole transistor deck, started in lock."""
    stop_pre = T_RELEASE + 2e-9
    pre = base / "cycles_pre"
    parts = [".include circuits/dubcp.spice", controls(band, 1e-9, 0, T_RELEASE),
             f".param vlock={vlock} tstop={stop_pre}",
             (ROOT / "benches/loop/cycles.cir").read_text()]
    run_deck(pre, "cycles", "dubcp loop bench, transistor start-up", parts)
    data = measure.read_wrdata(pre / "cycles.dat", ["ref", "fb"])
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    ref_delay = ref[0] - (1e-9 + 25e-12)
    fb = fb[fb > 0.5 * T_RELEASE]
    if fb.size < 3:
        raise RuntimeError("the feedback divider gave fewer than three edges before release")
    period = float(np.mean(np.diff(fb)))
    ahead = fb[-1] + period * np.ceil((T_RELEASE - fb[-1]) / period)
    reference_edge = ahead - CYCLE_LAG
    tref_delay = (reference_edge - ref_delay - 25e-12) % (1 / FREF)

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
    power = float(np.mean(data["supply_mw"][last]))
    return {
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
    band, vlock = twinrun.choose_band(table, target, 0.5 * vdd, 0.06)
    coefficients = twinrun.fit_band(*table[band])
    settled, kvco = settle(base, vdd, band, coefficients, vlock)
    transistor = cycles(base, vdd, band, settled["vctrl_final_v"])

    right_count = transistor["count_min"] == NDIV and transistor["count_max"] == NDIV
    locked = int(settled["locked"] and right_count and transistor["correction"] == 1
                 and abs(settled["start_error_ps"]) >= 100)

    print(f"band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"vctrl_lock_fit_v = {vlock:.4f}")
    print(f"settle_vctrl_release_v = {settled['vctrl_release_v']:.4f}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.1f}")
    print(f"settle_locked = {int(settled['locked'])}")
    if settled["locked"]:
        print(f"lock_us = {settled['lock_us']:.4f}")
    print(f"settle_error_final_ps = {settled['phase_error_final_ps']:.2f}")
    print(f"settle_vctrl_final_v = {settled['vctrl_final_v']:.4f}")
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
