#!/usr/bin/env python3
"""Drift bench: oscillator tuning at -40 and 125 C in the bands the search can pick, and the travel budget."""

import concurrent.futures
import os
import pathlib
import resource
import shutil
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
from benches import model  # noqa: E402
from tools import model_fit, osc_budget  # noqa: E402

TEMPERATURES = model.TEMPERATURES
TARGETS = tuple(model.NDIV * fref for fref in model.REFERENCES)
# one search count: both edges of fb over 512 reference cycles read 1024 at the target
SEARCH_COUNT_HZ = max(model.NDIV * fref / 1024 for fref in model.REFERENCES)
GAIN_POINTS = (0.4, 0.5, 0.6, 0.7, 0.8)
BANDS = 16
PLACING_BANDS = (0, 5, 10, 15)
PLACING_TEMPERATURE = TEMPERATURES[0]
# a band not measured yet is drawn flat about its mid-window frequency over this gain
GUESS_GAIN = 400e6
ROUNDS = 3
# the kit's npn13G2 diode at 100 uA, about -1 mV/K in the tt run
VBE_TEMPCO = (-2.0e-3, -0.5e-3)


def band_points(vdd):
    """The window's ends and middle and the local-gain points, rising."""
    return sorted({round(value, 4) for value in (0.25 * vdd, 0.5 * vdd, 0.75 * vdd, *GAIN_POINTS)})


def mid_plan(bands, vdd):
    return [(band, [round(0.5 * vdd, 4)]) for band in bands]


def placed_bands(mid):
    """Mid-window frequency of every band from a few measured ones, linear in 1 / f^2 between them,
    since the bank adds capacitance in equal steps."""
    measured = sorted(mid)
    if len(measured) < 2:
        raise ValueError("the bands are placed from two or more measured bands")
    inverse = np.array([mid[band] ** -2 for band in measured])
    if np.any(np.diff(inverse) <= 0):
        raise ValueError("the placing bands do not fall in frequency with the band code")
    return {band: float(np.interp(band, measured, inverse) ** -0.5) if measured[0] <= band <= measured[-1]
            else float(_extrapolate(band, measured, inverse) ** -0.5) for band in range(BANDS)}


def _extrapolate(band, measured, inverse):
    k = 0 if band < measured[0] else -2
    slope = (inverse[k + 1] - inverse[k]) / (measured[k + 1] - measured[k])
    return inverse[k] + slope * (band - measured[k])


def placed_at(placed, tables, vdd):
    """Mid-window frequencies at both temperatures from those placed at PLACING_TEMPERATURE. The
    other temperature takes the drift at half vdd of the nearest band measured at both, and no
    drift before any band is measured."""
    middle = osc_budget.window_points(vdd)[1]
    measured = sorted(tables[PLACING_TEMPERATURE])
    mids = {PLACING_TEMPERATURE: dict(placed)}
    for temperature in TEMPERATURES:
        if temperature == PLACING_TEMPERATURE:
            continue
        if sorted(tables[temperature]) != measured:
            raise ValueError(f"bands measured at {temperature:g} C differ from those at {PLACING_TEMPERATURE:g} C")
        drift = {band: np.interp(middle, *tables[temperature][band])
                 - np.interp(middle, *tables[PLACING_TEMPERATURE][band]) for band in measured}
        mids[temperature] = {}
        for band, hertz in placed.items():
            shift = drift[min(measured, key=lambda other: (abs(other - band), other))] if measured else 0.0
            mids[temperature][band] = hertz + shift
    return mids


def pickable(curves, mid, vdd):
    """Bands the search can pick (model_fit.search_bands over the control window), with a band
    not measured yet drawn flat about its placed frequency."""
    bottom, _, top = osc_budget.window_points(vdd)
    spans = [np.interp(top, *curve) - np.interp(bottom, *curve) for curve in curves.values()]
    span = 1.2 * max(spans) if spans else GUESS_GAIN * (top - bottom)
    table = {}
    for band in range(BANDS):
        if band in curves:
            table[band] = curves[band]
        else:
            table[band] = (np.array([bottom, top]), mid[band] + np.array([-0.5 * span, 0.5 * span]))
    return model_fit.search_bands(table, TARGETS, bottom, top)


def measure(base, pool, name, plan_for, bands, workers, temperatures=TEMPERATURES):
    """Run plan_for(bands) at each temperature in up to `workers` runs a temperature."""
    jobs = []
    for temperature in temperatures:
        for k, group in enumerate(model.split(list(bands), workers)):
            tag = f"{name}_{'m' if temperature < 0 else ''}{abs(temperature):.0f}_{k}"
            jobs.append((temperature, pool.submit(model.run_tuning, base, tag, plan_for(group),
                                                  model.STEP_SETTLE, temperature)))
    found = {temperature: {} for temperature in temperatures}
    for temperature, job in jobs:
        found[temperature].update(job.result())
    return found


def tuning(base, vdd):
    """Tables at both temperatures in every band the search can pick at either, and those bands."""
    workers = max(1, loopbench.RUNS)
    points = band_points(vdd)
    turn = model.turn_point(vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # band placing at one end only
        placing = model.booked("placing", measure, base, pool, "place", lambda group: mid_plan(group, vdd),
                               PLACING_BANDS, 1, (PLACING_TEMPERATURE,))
        placed = placed_bands({band: float(hertz[0]) for band, (_, hertz) in placing[PLACING_TEMPERATURE].items()})

        tables = {temperature: {} for temperature in TEMPERATURES}
        picked = set()
        for round_index in range(ROUNDS):
            mids = placed_at(placed, tables, vdd)
            picked = set()
            for temperature in TEMPERATURES:
                picked |= set(pickable(tables[temperature], mids[temperature], vdd))
            todo = sorted(picked - set(tables[TEMPERATURES[0]]))
            if not todo:
                break
            found = model.booked("bands", measure, base, pool, f"bands{round_index}",
                                 lambda group: model.tuning_plan(group, points, True, turn), todo, workers)
            for temperature in TEMPERATURES:
                tables[temperature].update(model.without_point(found[temperature], turn))
        else:
            mids = placed_at(placed, tables, vdd)
            picked = set()
            for temperature in TEMPERATURES:
                picked |= set(pickable(tables[temperature], mids[temperature], vdd))
            missing = sorted(picked - set(tables[TEMPERATURES[0]]))
            if missing:
                raise RuntimeError(f"bands {missing} may be picked but were not measured after {ROUNDS} rounds")
    return tables, sorted(picked)


def thermometers():
    """The temperature every run read, and the npn13G2 diode's tempco between the two ends."""
    readings = {}
    for name, (reads, vbe) in model.THERMOMETERS.items():
        readings.setdefault(round(reads), []).append(vbe)
    if sorted(readings) != sorted(round(t) for t in TEMPERATURES):
        raise RuntimeError(f"thermometers read {sorted(readings)} C")
    cold, hot = (float(np.mean(readings[round(t)])) for t in TEMPERATURES)
    for values in readings.values():
        if np.ptp(values) > 1e-6:
            raise RuntimeError("the npn13G2 diode reads differently in runs at one temperature")
    tempco = (hot - cold) / (TEMPERATURES[1] - TEMPERATURES[0])
    if not VBE_TEMPCO[0] <= tempco <= VBE_TEMPCO[1]:
        raise RuntimeError(f"the npn13G2 diode moves {tempco * 1e3:.3f} mV/K between the two temperatures")
    return tempco, len(model.THERMOMETERS)


def report(tables, picked, vdd):
    bottom, middle, top = osc_budget.window_points(vdd)
    for temperature in TEMPERATURES:
        unmeasured = [band for band in picked if band not in tables[temperature]]
        if unmeasured:
            raise RuntimeError(f"bands {unmeasured} were not measured at {temperature:g} C")
    print(f"drift_bands = {len(picked)}")
    print("# bands the search can pick at -40 or 125 C: " + " ".join(str(band) for band in picked))
    print(f"# window {bottom:.4f} to {top:.4f} V, landing at {middle:.4f} V, one search count "
          f"{SEARCH_COUNT_HZ / 1e6:.2f} MHz")

    rows = osc_budget.travel({t: tables[t] for t in TEMPERATURES}, picked, SEARCH_COUNT_HZ, vdd)
    print("# | Band | Calibrated at (C) | f at half vdd (GHz) | Gain (MHz/V) | Step (MHz) | Drift at "
          "bottom, middle, top (MHz) | Largest drift (MHz) | Need (MHz) | Window (MHz) | Margin (MHz) |")
    for row in rows:
        drift = ", ".join(f"{value / 1e6:.1f}" for value in row["drift"])
        print(f"# | {row['band']} | {row['calibration']:g} | {row['frequency'] / 1e9:.4f} | {row['gain'] / 1e6:.0f} "
              f"| {row['step'] / 1e6:.1f} | {drift} | {row['largest'] / 1e6:.1f} | {row['need'] / 1e6:.1f} "
              f"| {row['window'] / 1e6:.1f} | {row['margin'] / 1e6:.1f} |")
    worst = min(rows, key=lambda row: row["margin"])
    print(f"step_max_mhz = {max(row['step'] for row in rows) / 1e6:.2f}")
    print(f"drift_max_mhz = {max(abs(row['largest']) for row in rows) / 1e6:.2f}")
    print(f"drift_budget_margin_mhz = {worst['margin'] / 1e6:.2f}")
    print(f"drift_budget_band = {worst['band']}")
    print(f"drift_budget_calibration_c = {worst['calibration']:g}")
    print(f"window_over_need_min = {min(row['window'] / row['need'] for row in rows):.3f}")

    for temperature in TEMPERATURES:
        tag = f"{'m' if temperature < 0 else ''}{abs(temperature):.0f}"
        gains = osc_budget.local_gain(tables[temperature], picked, vdd, GAIN_POINTS, f"{temperature:g} C")
        low = min(gains, key=lambda band: gains[band].min())
        high = max(gains, key=lambda band: gains[band].max())
        print(f"kvco_local_min_{tag} = {gains[low].min():.4f}")
        print(f"kvco_local_max_{tag} = {gains[high].max():.4f}")
        print(f"# local gain at {temperature:g} C over {GAIN_POINTS[0]} to {GAIN_POINTS[-1]} V in 0.1 V steps, against the "
              f"{bottom:.3f} to {top:.3f} V chord: lowest in band {low}, highest in band {high}")


def main():
    started = time.monotonic()
    site = model.corner()
    vdd = site["vdd"]
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    print(f"# corner {site['name']}: process and supplies of the corner, tuning at {TEMPERATURES[0]:g} "
          f"and {TEMPERATURES[1]:g} C (schematic)")

    tables, picked = tuning(base, vdd)
    tempco, runs = thermometers()
    print(f"# every one of {runs} tuning runs read its temperature on the resistor thermometer within 0.01 K")
    print(f"vbe_tempco_mv_k = {tempco * 1e3:.3f}")
    print(f"tuning_up_down_max_mhz = {max(model.TUNING_SPREAD.values()) / 1e6:.2f}")
    report(tables, picked, vdd)

    model.print_cpu()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"drift bench: {error}", file=sys.stderr)
        sys.exit(1)
