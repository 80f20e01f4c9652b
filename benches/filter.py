#!/usr/bin/env python3
"""Filter bench: the model bench's vctrl node run and parameter path, in the loop at the trim's target gain."""

import os
import pathlib
import resource
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# by its package name, because a bare "model" can resolve to the model/ folder
from benches import model  # noqa: E402
from tools import model_fit  # noqa: E402

# The trim sees Kvco alone and aims at 12 uA a code at 1.2 V, the pump's design gain, whose step
# follows vdd as the trim span does.
UNIT_CURRENT = 12e-6
UNIT_VDD = 1.2
WINDOW = (0.3, 0.9)


def window_points(values):
    """The node table's points inside the control window."""
    if not values.node_c2:
        raise ValueError("the parameters hold no vctrl node table")
    volts = values.node_c2[0]
    inside = [float(v) for v in volts if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
    if len(inside) < 2:
        raise ValueError(f"the node table has {len(inside)} points inside {WINDOW[0]} to {WINDOW[1]} V")
    return inside


def target_loops(values, constant, references=model.REFERENCES):
    """Loop figures at the trim's target gain for each reference and each node point inside the
    window, from the parameters read back."""
    span = values.vctrl_high_v - values.vctrl_low_v
    if not span > 0:
        raise ValueError(f"the trim taps read {values.vctrl_low_v:.4f} and {values.vctrl_high_v:.4f} V")
    unit = UNIT_CURRENT * values.vdd / UNIT_VDD
    loops = []
    for fref in references:
        gain = model_fit.trim_target(fref, span, constant)
        for vctrl in window_points(values):
            c2 = values.c2_at(vctrl)
            figures = model_fit.loop_figures(unit, gain, values.r_ohm, values.c1_f, c2, model.NDIV)
            figures.update(fref=fref, vctrl=vctrl, c2=c2, icp_kvco=unit * gain, span=span, unit=unit)
            loops.append(figures)
    return loops


def report(loops):
    for loop in loops:
        print(f"# {loop['fref'] / 1e6:.6g} MHz at {loop['vctrl']:.2f} V: C2 {loop['c2'] * 1e12:.3f} pF, "
              f"crossover {loop['crossover'] / 1e6:.4f} MHz, bandwidth {loop['bandwidth'] / 1e6:.4f} MHz, "
              f"margin {loop['margin']:.3f} deg")
    for fref in sorted({loop["fref"] for loop in loops}):
        tag = f"{fref / 1e6:.0f}"
        mine = [loop for loop in loops if loop["fref"] == fref]
        first = mine[0]
        print(f"# {fref / 1e6:.6g} MHz: Icp x Kvco {first['icp_kvco'] * 1e-3:.2f} uA GHz/V, "
              f"{first['unit'] * 1e6:.2f} uA a code over a {first['span']:.4f} V trim span")
        print(f"icp_kvco_{tag}_ua_ghz_v = {first['icp_kvco'] * 1e-3:.3f}")
        print(f"bandwidth_{tag}_low_mhz = {min(loop['bandwidth'] for loop in mine) / 1e6:.4f}")
        print(f"bandwidth_{tag}_high_mhz = {max(loop['bandwidth'] for loop in mine) / 1e6:.4f}")
        print(f"phase_margin_{tag}_deg = {min(loop['margin'] for loop in mine):.3f}")
    least = min(loops, key=lambda loop: loop["margin"])
    print(f"# least margin at {least['fref'] / 1e6:.6g} MHz and {least['vctrl']:.2f} V")
    print(f"phase_margin_deg = {least['margin']:.3f}")
    print(f"bandwidth_low_mhz = {min(loop['bandwidth'] for loop in loops) / 1e6:.4f}")
    print(f"bandwidth_high_mhz = {max(loop['bandwidth'] for loop in loops) / 1e6:.4f}")


def node_values(base, site, taps, node):
    """The loaded node and the taps through the model's parameter writer and reader, printed,
    with the trim constant as the logic states it."""
    filt = model.node_filter(node, site["vdd"])
    model.print_blocks(taps, filt)
    values = model.write_block_params(base, site, taps, filt)
    constant = model_fit.trim_constant(ROOT / "rtl/dubcp_gain_code.sv")
    print(f"trim_constant = {constant}")
    print(f"trim_span_v = {values.vctrl_high_v - values.vctrl_low_v:.4f}")
    return values, constant


def report_time(started):
    """CPU of the bench's ngspice runs and its own, and its wall time."""
    spice = sum(model.loopbench.CPU_S.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_spice_s = {spice:.1f}")
    print(f"cpu_s = {spice + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    site = model.corner()
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")

    taps, node = model.run_filter(base, site["vdd"])
    values, constant = node_values(base, site, taps, node)
    report(target_loops(values, constant))

    report_time(started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"filter bench: {error}", file=sys.stderr)
        sys.exit(1)
