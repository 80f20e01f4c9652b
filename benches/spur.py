#!/usr/bin/env python3
"""Spur bench: the ripple on vctrl in lock, and the oscillator's local gain at this corner."""

import concurrent.futures
import os
import pathlib
import shutil
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
from tools import model_fit, osc_post, spur  # noqa: E402
from tools.pump_post import C1, vctrl_capacitance  # noqa: E402
from tools.measure import read_wrdata  # noqa: E402

# the loop bench's ngspice runner, with its three slots
run_deck = loopbench.run_deck
CPU_S = loopbench.CPU_S
WORKERS = loopbench.RUNS

NDIV = 32
# The lock runs use the lower reference: a ripple of the same size gives the higher sideband there.
FREF = 312.5e6
PERIOD = 1 / FREF
TARGETS = (NDIV * 312.5e6, NDIV * 322.265625e6)
CODES = (13, 17)
VCTRL_POINTS = (0.3, 0.6, 0.9)
HARMONICS = 10

# lock runs
T_REF = 2.0e-9
LEAD_GUESS = 0.14e-9
TCLK_RANGE = (1.1e-9, 2.6e-9)
SHORT_CYCLES = 5
SHORT_RUNS = 4
SETTLE_CYCLES = 2
WINDOW_CYCLES = 8
MAX_RUNS = 8
OFFSET_TOLERANCE = 0.5e-12
SLOPE_SPAN = 2e-12
NEWTON_SPAN = 1.5e-12
MAX_STEP = 20e-12
UNIT_GUESS = 14e-6

# tuning runs
DELTA = 0.025
BAND_RAMP = 1.0e-9
BAND_SETTLE = 3.5e-9
MID_SWITCH = 0.05e-9
MID_SETTLE = 2.5e-9
LARGE_RAMP = 1.5e-9
LARGE_SETTLE = 4.0e-9
SMALL_RAMP = 0.2e-9
SMALL_SETTLE = 3.0e-9
WINDOW = 1.0e-9
START = 3e-9
CANDIDATE_STEPS = 2.0
BANDS = 16


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def tag(code, vctrl):
    return f"c{code}_v{round(vctrl * 100):02d}"


# lock

def lock_control(stop):
    # fb's level at the operating point decides the extra clock pulse, as in the pump bench
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "tran 1p 2p",
        "if v(fb)[0] gt v(vdd)[0]/2",
        "  alterparam extra=1",
        "end",
        "reset",
        f"tran {MAX_STEP * 1e12:.0f}p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:.0f}p",
        "let ref = v(ref)",
        "let fb = v(fb)",
        "let vctrl = v(vctrl)",
        "let vc1 = v(vc1)",
        "let cscale = v(cscale)",
        "let vddv = v(vdd)",
        "wrdata lock.dat ref fb vctrl vc1 cscale vddv",
        ".endc",
        ".end",
    ])


def lock_run(folder, code, vset, tclk, cycles):
    """One run of the lock deck: fb offset and net charge per cycle after the first cycle."""
    # stop short of the next reference edge, after the end of the Fourier window
    stop = T_REF + cycles * PERIOD - 0.5e-9
    parts = [f".param code={code} vset={vset} tclk={tclk:.6e} extra=0 tper={PERIOD:.6e} tref={T_REF:.6e}",
             (ROOT / "benches/spur/lock.cir").read_text(), lock_control(stop)]
    run_deck(folder, "lock", f"dubcp spur bench, lock at code {code} and {vset} V", parts)
    data = spur.read_point(folder / "lock.dat")
    level = 0.5 * float(np.median(data["vddv"]))
    if np.interp(T_REF - 0.8e-9, data["time"], data["fb"]) > level:
        raise RuntimeError(f"{folder}: fb is not low before the first cycle")
    ref, offsets = spur.edge_offsets(data["time"], data["ref"], data["fb"], level, FREF)
    if ref.size != cycles:
        raise RuntimeError(f"{folder}: {ref.size} reference edges where {cycles} were sent")
    scale = float(np.median(data["cscale"]))
    if not 0.5 < scale < 1.5:
        raise RuntimeError(f"{folder}: capacitor scale reads {scale}")
    charges = spur.net_charges(data["time"], data["vctrl"], data["vc1"], ref, scale * C1,
                               vctrl_capacitance(vset, scale), FREF)
    offsets = offsets[1:]
    if np.ptp(offsets) > 2e-12:
        raise RuntimeError(f"{folder}: fb offset wanders by {np.ptp(offsets) * 1e12:.2f} ps")
    return {"offset": float(np.mean(offsets)), "charge": float(np.mean(charges[1:])), "data": data}


def find_lead(base):
    """Divider delay less refbuf's: the clock start that puts fb on ref at the PFD pins is
    T_REF - lead. It does not depend on the code or vctrl, so one short run serves every point."""
    tclk = T_REF - LEAD_GUESS
    result = lock_run(base / "lead", CODES[0], 0.6, tclk, SHORT_CYCLES)
    return result["offset"] + T_REF - tclk


def lock_point(base, code, vset, lead):
    """Secant on the fb offset until the net charge per cycle is zero, then the ripple."""
    folder = base / f"lock_{tag(code, vset)}"
    tclk = T_REF - lead
    slope = code * UNIT_GUESS
    chord = False
    tries = []
    long_run = False
    for count in range(MAX_RUNS):
        # short runs place the offset, and once the next one is expected close every later run
        # is long enough for the Fourier
        cycles = SETTLE_CYCLES + WINDOW_CYCLES if long_run else SHORT_CYCLES
        if not TCLK_RANGE[0] <= tclk <= TCLK_RANGE[1]:
            raise RuntimeError(f"code {code}, {vset} V: the fb clock would start at {tclk * 1e9:.3f} ns")
        result = lock_run(folder / f"run{count}", code, vset, tclk, cycles)
        tries.append((result["offset"], result["charge"]))
        if len(tries) > 1:
            # the charge noise between two close tries would swamp their chord
            (o0, q0), (o1, q1) = tries[-2:]
            if abs(o1 - o0) >= SLOPE_SPAN and (q1 - q0) / (o1 - o0) > 0:
                slope = (q1 - q0) / (o1 - o0)
                chord = True
        close = abs(result["charge"] / slope) <= OFFSET_TOLERANCE
        if long_run and close:
            return ripple(result, code, vset, slope, count + 1)
        target = spur.next_offset(tries, slope, SLOPE_SPAN)

        # A secant step lands within the tolerance, and so does a short Newton step, because the
        # guessed slope is within about a quarter of the chord at every point.
        near = chord or abs(target - result["offset"]) <= NEWTON_SPAN
        long_run = long_run or close or near or count >= SHORT_RUNS - 1
        tclk += target - result["offset"]
    raise RuntimeError(f"code {code}, {vset} V: net charge still {tries[-1][1] * 1e15:.3f} fC a cycle "
                       f"after {MAX_RUNS} runs")


def ripple(result, code, vset, slope, runs):
    data = result["data"]
    start = T_REF + SETTLE_CYCLES * PERIOD - 0.25 * PERIOD
    amplitudes = spur.harmonics(data["time"], data["vctrl"], FREF, start, WINDOW_CYCLES, HARMONICS)
    window = (data["time"] >= start) & (data["time"] <= start + WINDOW_CYCLES * PERIOD)
    return {"code": code, "vset": vset, "offset": result["offset"],
            "residual": result["charge"] / slope, "icp": slope, "amplitudes": amplitudes,
            "vctrl": float(np.mean(data["vctrl"][window])), "runs": runs}


# tuning

def tuning_schedule(plan):
    """Source lines and measurement windows for [(band, vctrl, ramp, settle), ...] in one run."""
    vctrl_pwl = [(0.0, plan[0][1])]
    bit_pwl = {bit: [(0.0, bits(plan[0][0], 4)[bit])] for bit in range(4)}
    windows = []
    now = START - BAND_RAMP
    band = plan[0][0]
    for index, (step_band, vctrl, ramp, settle) in enumerate(plan):
        if step_band != band:
            for bit, level in enumerate(bits(step_band, 4)):
                bit_pwl[bit] += [(now, bit_pwl[bit][-1][1]), (now + 50e-12, level)]
            band = step_band
        if index:
            vctrl_pwl += [(now, vctrl_pwl[-1][1]), (now + ramp, vctrl)]
        begin = now + ramp + settle
        windows.append((step_band, vctrl, begin, begin + WINDOW))
        now = begin + WINDOW
    stop = now + 0.05e-9
    text = " ".join(f"{t * 1e9:.4f}n {value:.4f}" for t, value in vctrl_pwl)
    lines = [f"Vctl vc0 0 PWL({text})"]
    for bit in range(4):
        pairs = " ".join(f"{t * 1e9:.4f}n {{{level}*vdd}}" for t, level in bit_pwl[bit])
        lines.append(f"Vb{3 - bit} b{3 - bit} 0 PWL({pairs})")
    lines.append(f".param tstop={stop:.6e}")
    return windows, "\n".join(lines)


def run_tuning(base, name, plan):
    """Frequency of every step of plan, from one transient: {(band, vctrl): hertz}."""
    windows, sources = tuning_schedule(plan)
    folder = base / name
    parts = [sources, (ROOT / "benches/spur/tuning.cir").read_text()]
    run_deck(folder, "tuning", f"dubcp spur bench, tuning {name}", parts)
    wave = read_wrdata(folder / "tuning.dat", ["vd", "vctrl"])
    table = {}
    for band, vctrl, begin, end in windows:
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        seen = float(np.mean(wave["vctrl"][inside]))
        if abs(seen - vctrl) > 0.005:
            raise RuntimeError(f"{name}: band {band} vctrl reads {seen:.4f} V where {vctrl} V was set")
        table[(band, vctrl)] = osc_post.window_frequency(wave["time"], wave["vd"], begin, end)
    return table


def mid_plan(bands, vmid):
    # vctrl stays put, so after the first band only the band switch needs settling
    return [(band, vmid, BAND_RAMP, BAND_SETTLE) if k == 0 else (band, vmid, MID_SWITCH, MID_SETTLE)
            for k, band in enumerate(bands)]


def slope_plan(band):
    """+-25 mV about each control point, rising. Each band runs on its own from the operating
    point, because a band switch leaves a drift of several MHz for longer than a pair of readings."""
    plan = []
    for k, centre in enumerate(VCTRL_POINTS):
        plan += [(band, centre - DELTA, BAND_RAMP if k == 0 else LARGE_RAMP, BAND_SETTLE if k == 0 else LARGE_SETTLE),
                 (band, centre + DELTA, SMALL_RAMP, SMALL_SETTLE)]
    return plan


def split(items, parts=WORKERS):
    return [items[k::parts] for k in range(parts) if items[k::parts]]


def pickable(curves, mid, spans):
    """Bands the search can pick: model_fit.search_bands over the measured curves, with a band not
    yet measured drawn flat about its mid-window frequency over 1.2 times the widest measured span."""
    span = 1.2 * max(spans) if spans else 0.0
    table = {}
    for band in range(BANDS):
        if band in curves:
            table[band] = curves[band]
        else:
            table[band] = (np.array(VCTRL_POINTS),
                           mid[band] + np.array([-0.5 * span, 0.0, 0.5 * span]))
    return model_fit.search_bands(table, TARGETS)


def gains(base):
    """Local gain at each control point in every band the search can pick, from a mid-window pass
    over all bands and a slope pass over those near a target."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return gain_passes(base, pool)


def gain_passes(base, pool):
    vmid = 0.6
    mid = {}
    jobs = [(f"mid{k}", mid_plan(group, vmid)) for k, group in enumerate(split(list(range(BANDS)), 2))]
    for part in pool.map(lambda job: run_tuning(base, *job), jobs):
        mid.update({band: hertz for (band, _), hertz in part.items()})
    step = float(np.median(np.abs(np.diff([mid[band] for band in range(BANDS)]))))
    todo = [band for band in range(BANDS)
            if min(abs(mid[band] - target) for target in TARGETS) <= CANDIDATE_STEPS * step]

    readings, curves = {}, {}
    for _ in range(3):
        jobs = [(f"slope_b{band}", slope_plan(band)) for band in todo]
        for part in pool.map(lambda job: run_tuning(base, *job), jobs):
            readings.update(part)
        for band in todo:
            f = [0.5 * (readings[(band, c - DELTA)] + readings[(band, c + DELTA)]) for c in VCTRL_POINTS]
            curves[band] = (np.array(VCTRL_POINTS), np.array(f))
        spans = [hertz[-1] - hertz[0] for _, hertz in curves.values()]
        picked = pickable(curves, mid, spans)
        todo = sorted(set(picked) - set(curves))
        if not todo:
            break
    else:
        raise RuntimeError(f"bands {todo} may be picked but were not measured after three rounds")

    kvco = {}
    for centre in VCTRL_POINTS:
        local = {band: spur.local_gain(centre - DELTA, readings[(band, centre - DELTA)],
                                       centre + DELTA, readings[(band, centre + DELTA)]) for band in picked}
        band = max(local, key=local.get)
        kvco[centre] = (local[band], band, local)
    return kvco, picked, curves


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")

    points = [(code, vset) for code in CODES for vset in VCTRL_POINTS]
    with concurrent.futures.ThreadPoolExecutor(len(points) + 1) as pool:
        tuning = pool.submit(gains, base)
        lead = find_lead(base)
        locks = [pool.submit(lock_point, base, code, vset, lead) for code, vset in points]
        kvco, picked, table = tuning.result()
        results = [future.result() for future in locks]

    # Kvco is the largest local gain over every band the search can pick at either reference. It
    # is the static slope over +-25 mV, which the varactor's slow gate taps only lower at the
    # reference rate, so it is the conservative choice.
    print(f"lead_ps = {lead * 1e12:.2f}")
    print("# bands the search can pick: " + " ".join(str(band) for band in picked))
    for band in picked:
        volts, hertz = table[band]
        print(f"# band {band}: " + " ".join(f"{v:.1f} V {h / 1e9:.5f} GHz" for v, h in zip(volts, hertz)))
    for centre in VCTRL_POINTS:
        value, band, local = kvco[centre]
        print(f"# local gain at {centre} V (MHz/V): " + " ".join(f"band {b} {g / 1e6:.1f}"
                                                              for b, g in sorted(local.items())))
        print(f"kvco_v{round(centre * 100):02d}_mhz_v = {value / 1e6:.1f}")
        print(f"kvco_v{round(centre * 100):02d}_band = {band}")

    for point in results:
        level, harmonic, amplitude = spur.point_spur(point["amplitudes"], kvco[point["vset"]][0], FREF)
        point.update(dbc=level, harmonic=harmonic, amplitude=amplitude, kvco=kvco[point["vset"]][0])
        name = tag(point["code"], point["vset"])
        print(f"spur_{name}_dbc = {level:.2f}")
        print(f"ripple_{name}_uv = {amplitude * 1e6:.3f}")
        print(f"harmonic_{name} = {harmonic}")
        print(f"kvco_{name}_mhz_v = {point['kvco'] / 1e6:.1f}")
        print(f"lock_offset_{name}_ps = {point['offset'] * 1e12:.2f}")
        print(f"lock_residual_{name}_ps = {point['residual'] * 1e12:.3f}")
        print(f"charge_slope_{name}_ua = {point['icp'] * 1e6:.1f}")
        print(f"lock_runs_{name} = {point['runs']}")
        print(f"vctrl_{name}_v = {point['vctrl']:.4f}")
        print(f"# {name} ripple (uV) at 1 to {HARMONICS} fref: "
              + " ".join(f"{a * 1e6:.2f}" for a in point["amplitudes"]))

    worst = spur.worst_point(results)
    print(f"# worst: code {worst['code']} at {worst['vset']} V, harmonic {worst['harmonic']}, "
          f"ripple {worst['amplitude'] * 1e6:.3f} uV, Kvco {worst['kvco'] / 1e6:.1f} MHz/V")
    print(f"cpu_lock_s = {sum(v for deck, v in CPU_S.items() if deck.name == 'lock.sp'):.0f}")
    print(f"cpu_tuning_s = {sum(v for deck, v in CPU_S.items() if deck.name == 'tuning.sp'):.0f}")
    print(f"cpu_s = {sum(CPU_S.values()):.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"spur_dbc = {worst['dbc']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        sys.exit(1)
