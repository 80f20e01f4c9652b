#!/usr/bin/env python3
"""Gain bench: the pump's charge slope near lock at the codes the trim picks, and the loop
figures after trim that follow from it on the vctrl node as the top level loads it."""

import os
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# by its package name, because a bare "model" can resolve to the model/ folder
from benches import filter as filterbench  # noqa: E402
from benches import model  # noqa: E402
from tools import model_fit  # noqa: E402

# The codes the trim picks at tt, slow and fast (the model bench's cold starts and drift runs
# read 12 to 17), and the ends and middle of the control window.
CODES = tuple(range(12, 18))
POINTS = (0.3, 0.6, 0.9)


def after_trim(pulses, values, constant, references=model.REFERENCES):
    """Loop figures at each code, vctrl point and reference, with the pump's measured slope and
    the oscillator gain that makes the trim pick that code: Kvco = target / code, taken at both
    ends of the code's rounding (target / (code +- 1/2)), C2 of the node at the point."""
    span = values.vctrl_high_v - values.vctrl_low_v
    if not span > 0:
        raise ValueError(f"the trim taps read {values.vctrl_low_v:.4f} and {values.vctrl_high_v:.4f} V")
    unit = filterbench.UNIT_CURRENT * values.vdd / filterbench.UNIT_VDD
    loops = []
    for fref in references:
        target = model_fit.trim_target(fref, span, constant)
        for (code, vctrl), fit in sorted(pulses.items()):
            c2 = values.c2_at(vctrl)
            for end in (-0.5, 0.5):
                kvco = target / (code + end)
                figures = model_fit.loop_figures(fit["icp"], kvco, values.r_ohm, values.c1_f, c2, model.NDIV)
                figures.update(fref=fref, code=code, vctrl=vctrl, end=end, icp=fit["icp"],
                               ratio=fit["icp"] / (code * unit), kvco=kvco, c2=c2)
                loops.append(figures)
    return loops


def report(pulses, loops, unit):
    for (code, vctrl), fit in sorted(pulses.items()):
        print(f"# code {code} at {vctrl:.2f} V: slope {fit['icp'] * 1e6:.1f} uA "
              f"({fit['icp'] / (code * unit):.3f} of code x {unit * 1e6:.2f} uA) over {fit['points']} "
              f"offsets within {model.PULSE_SPAN * 1e12:.0f} ps of the zero at {fit['zero'] * 1e12:.2f} ps; "
              f"{fit['icp_wide'] * 1e6:.1f} uA over +-150 ps")
    ratios = [fit["icp"] / (code * unit) for (code, _), fit in pulses.items()]
    print(f"gain_unit_ua = {unit * 1e6:.3f}")
    print(f"slope_ratio_min = {min(ratios):.3f}")
    print(f"slope_ratio_max = {max(ratios):.3f}")
    print(f"zero_offset_min_ps = {min(fit['zero'] for fit in pulses.values()) * 1e12:.2f}")
    print(f"zero_offset_max_ps = {max(fit['zero'] for fit in pulses.values()) * 1e12:.2f}")
    for loop in loops:
        print(f"# {loop['fref'] / 1e6:.6g} MHz code {loop['code']}{loop['end']:+.1f} at {loop['vctrl']:.2f} V: "
              f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, C2 {loop['c2'] * 1e12:.3f} pF, bandwidth "
              f"{loop['bandwidth'] / 1e6:.4f} MHz, margin {loop['margin']:.3f} deg")
    high = max(loops, key=lambda loop: loop["bandwidth"])
    low = min(loops, key=lambda loop: loop["bandwidth"])
    least = min(loops, key=lambda loop: loop["margin"])
    for name, loop in (("widest", high), ("narrowest", low), ("least margin", least)):
        print(f"# {name}: {loop['fref'] / 1e6:.6g} MHz, code {loop['code']}{loop['end']:+.1f}, {loop['vctrl']:.2f} V")
    print(f"bandwidth_low_mhz = {low['bandwidth'] / 1e6:.4f}")
    print(f"bandwidth_high_mhz = {high['bandwidth'] / 1e6:.4f}")
    print(f"phase_margin_deg = {least['margin']:.3f}")


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    site = model.corner()
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")

    points = [(code, vctrl) for code in CODES for vctrl in POINTS]
    jobs = [(model.run_filter, (base, site["vdd"]))]
    jobs += [(model.run_pulses, (base, f"pulse{k}", group, site["vdd"]))
             for k, group in enumerate(model.split(points))]
    results = model.parallel(jobs)
    taps, node = results[0]
    pulses = {}
    for part in results[1:]:
        pulses.update(part)
    values, constant = filterbench.node_values(base, site, taps, node)
    unit = filterbench.UNIT_CURRENT * values.vdd / filterbench.UNIT_VDD
    report(pulses, after_trim(pulses, values, constant), unit)

    filterbench.report_time(started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"gain bench: {error}", file=sys.stderr)
        sys.exit(1)
