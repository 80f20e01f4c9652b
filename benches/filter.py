#!/usr/bin/env python3
"""Filter bench: the model bench's filter run and parameter path, in the loop at the trim's target gain."""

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

# The trim sees Kvco alone. K = 660 was centred on the pulsed pump current near lock, about
# 12 uA a code at 1.2 V, and the pump's step follows vdd as the trim span does.
UNIT_CURRENT = 12e-6
UNIT_VDD = 1.2


def target_loops(values, constant, references=model.REFERENCES):
    """Loop figures at the trim's target gain for each reference, from the parameters read back."""
    span = values.vctrl_high_v - values.vctrl_low_v
    if not span > 0:
        raise ValueError(f"the trim taps read {values.vctrl_low_v:.4f} and {values.vctrl_high_v:.4f} V")
    unit = UNIT_CURRENT * values.vdd / UNIT_VDD
    loops = []
    for fref in references:
        gain = model_fit.trim_target(fref, span, constant)
        figures = model_fit.loop_figures(unit, gain, values.r_ohm, values.c1_f, values.c2_f, model.NDIV)
        figures.update(fref=fref, icp_kvco=unit * gain, span=span, unit=unit)
        loops.append(figures)
    return loops


def report(loops):
    for loop in loops:
        tag = f"{loop['fref'] / 1e6:.0f}"
        print(f"# {loop['fref'] / 1e6:.6g} MHz: Icp x Kvco {loop['icp_kvco'] * 1e-3:.2f} uA GHz/V, "
              f"{loop['unit'] * 1e6:.2f} uA a code over a {loop['span']:.4f} V trim span")
        print(f"icp_kvco_{tag}_ua_ghz_v = {loop['icp_kvco'] * 1e-3:.3f}")
        print(f"crossover_{tag}_mhz = {loop['crossover'] / 1e6:.4f}")
        print(f"bandwidth_{tag}_mhz = {loop['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_{tag}_deg = {loop['margin']:.3f}")
    print(f"phase_margin_deg = {min(loop['margin'] for loop in loops):.3f}")
    print(f"bandwidth_low_mhz = {min(loop['bandwidth'] for loop in loops) / 1e6:.4f}")
    print(f"bandwidth_high_mhz = {max(loop['bandwidth'] for loop in loops) / 1e6:.4f}")


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    site = model.corner()
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")

    taps, filt = model.run_filter(base, site["vdd"])
    model.print_blocks(taps, filt)
    values = model.write_block_params(base, site, taps, filt)
    constant = model_fit.trim_constant(ROOT / "rtl/dubcp_gain_code.sv")
    print(f"trim_constant = {constant}")
    print(f"trim_span_v = {values.vctrl_high_v - values.vctrl_low_v:.4f}")
    report(target_loops(values, constant))

    spice = sum(model.loopbench.CPU_S.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_spice_s = {spice:.1f}")
    print(f"cpu_s = {spice + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"filter bench: {error}", file=sys.stderr)
        sys.exit(1)
