#!/usr/bin/env python3
"""Window slip run: fb 1% fast on the window bench's deck, with the logic's flag sampling, clear
and blanking built from kit cells, at three blanked looks and at release 1.0's two."""

import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
import window as windowbench  # noqa: E402
from tools import window_slip  # noqa: E402
from tools.measure import crossings, read_wrdata  # noqa: E402

PERIOD = windowbench.PERIOD
T_REF = windowbench.T_REF

# The reference stepped from 322.27 to 312.5 MHz with the oscillator held in band 5, so fb runs
# 1% fast and DN's lead grows by 33 ps a reference cycle from zero.
DRIFT = 33e-12
CYCLES = {3: 180, 2: 130}
STEP = 10e-12
BLANKS = (3, 2)
RESET_RELEASE = windowbench.RESET_RELEASE
READ_BEFORE = 0.1
LOOKS_NEEDED = 10

NETS = ["ref", "fb", "window_flag", "window_clear", "clk_dig", "sample", "synced", "look", "seen", "vdd"]


def logic(library, blank):
    """dubcp_window_sample in kit cells: the two synchronizer flops, look and seen, the
    window_clear flop and the two blank bits. The blank bits load 3 (11) after a flagged look
    and count down, or load 2 (10) with b0's reload tied low."""
    reload = "seen" if blank == 3 else "tied"
    lines = [
        f"* window_sample logic in kit cells, {blank} blanked looks",
        f".include {library}",
        "Vrst rsts 0 PWL(0 0 {:.4f}n 0 {:.4f}n {{vdd}})".format(RESET_RELEASE * 1e9, RESET_RELEASE * 1e9 + 0.1),
        "Rrst rsts rstb 1k",
        "Xsample sample sampleb clk_dig window_flag rstb vdd 0 sg13g2_dfrbp_1",
        "Xsynced synced syncedb clk_dig sample rstb vdd 0 sg13g2_dfrbp_1",
        "Xlook look b1 b0 vdd 0 sg13g2_nor2_1",
        "Xseen seen look synced vdd 0 sg13g2_and2_1",
        "Xclear window_clear clearb clk_dig seen rstb vdd 0 sg13g2_dfrbp_1",
        "Xnext1 n1 b1 b0 seen vdd 0 sg13g2_a21o_1",
        f"Xnext0 n0 b1 b0b {reload} vdd 0 sg13g2_a21o_1",
        "Xtie tied vdd 0 sg13g2_tielo",
        "Xb1 b1 b1b clk_dig n1 rstb vdd 0 sg13g2_dfrbp_1",
        "Xb0 b0 b0b clk_dig n0 rstb vdd 0 sg13g2_dfrbp_1",
        "XCwdig clk_dig 0 cparasitic c=20f",
    ]
    lines += [f"XCw{net} {net} 0 cparasitic c=3f" for net in ("sample", "synced", "look", "seen", "n1", "n0", "b1", "b0", "b0b")]
    lines.append(".save " + " ".join(f"v({net})" for net in NETS))
    return "\n".join(lines)


def slip_run(base, lead, blank):
    folder = base / f"blank{blank}"
    rises = [T_REF + k * (PERIOD - DRIFT) for k in range(CYCLES[blank])]
    stop = rises[-1] + 0.9 * (PERIOD - DRIFT)
    output = ["wrdata slip.dat " + " ".join(f"v({net})" for net in NETS)]
    parts = windowbench.deck_parts(rises, lead, logic(windowbench.stdcell_library(), blank), stop, STEP, output)
    loopbench.run_deck(folder, "slip", f"dubcp window slip run, fb 1% fast, {blank} blanked looks", parts)
    return analyse(folder, blank, rises[-1])


def analyse(folder, blank, last_rise):
    data = read_wrdata(folder / "slip.dat", NETS)
    times = data["time"]
    vdd = float(np.median(data["vdd"]))
    level = 0.5 * vdd

    # leads at the PFD pins
    ref_edges = crossings(times, data["ref"], level, "rise")
    fb_edges = crossings(times, data["fb"], level, "rise")
    ref_edges = ref_edges[ref_edges <= last_rise]
    leads = window_slip.dn_leads(ref_edges, fb_edges, PERIOD)

    # the logic read just before each clk_dig edge after reset
    edges = crossings(times, data["clk_dig"], level, "rise")
    edges = edges[(edges > RESET_RELEASE + 0.3e-9) & (edges <= last_rise)]
    if edges.size < 8:
        raise RuntimeError(f"{folder}: {edges.size} clk_dig edges")
    period = float(np.median(np.diff(edges)))
    reads = edges - READ_BEFORE * period
    state = {net: window_slip.levels(times, data[net], reads, vdd)
             for net in ("sample", "synced", "look", "seen", "window_clear")}
    expected = window_slip.check_logic(state["sample"], state["synced"], state["look"], state["seen"],
                                       state["window_clear"], blank)

    flag_rises = crossings(times, data["window_flag"], level, "rise")
    if not flag_rises.size:
        raise RuntimeError(f"{folder}: the flag never rose")
    first_flag = flag_rises[0]

    # a look at edge n reads the flag that the first flop took at edge n - 2
    looks = []
    for index, (look, seen) in enumerate(expected):
        if not look or index < 2 or edges[index - 2] <= first_flag:
            continue
        sampled_at = edges[index - 2]
        cycle = (ref_edges > sampled_at - period) & (ref_edges <= sampled_at)
        looks.append({"edge": index, "time": edges[index], "sampled_at": sampled_at,
                      "leads": leads[cycle], "seen": seen})
    if len(looks) < LOOKS_NEEDED:
        raise RuntimeError(f"{folder}: {len(looks)} looks after the flag first rose, {LOOKS_NEEDED} needed")
    counts = window_slip.in_a_row([entry["seen"] for entry in looks])
    return {"looks": looks, "counts": counts, "first_flag": first_flag,
            "first_lead": leads[ref_edges < first_flag][-1], "period": period}


def report(blank, result):
    print(f"# {blank} blanked looks: the flag first rose at {result['first_flag'] * 1e9:.3f} ns, "
          f"DN lead {result['first_lead'] * 1e12:.1f} ps in the last reference cycle before it")
    print("#  look  edge  time_ns  sampled_ns  dn_lead_ps (reference cycles of the sampled clk_dig cycle)  sampled  in_a_row")
    for number, (entry, count) in enumerate(zip(result["looks"], result["counts"]), 1):
        leads = "/".join(f"{lead * 1e12:.0f}" for lead in entry["leads"])
        print(f"#  {number:4d}  {entry['edge']:4d}  {entry['time'] * 1e9:8.3f}  {entry['sampled_at'] * 1e9:8.3f}  "
              f"{leads:>24}  {entry['seen']:7d}  {count:8d}")
    counts = result["counts"]
    clean = sum(1 for entry in result["looks"] if not entry["seen"])
    print(f"blank{blank}_looks = {len(counts)}")
    print(f"blank{blank}_clean_looks = {clean}")
    print(f"blank{blank}_flagged_in_a_row = {max(counts)}")
    print(f"blank{blank}_loss_of_lock = {int(max(counts) >= window_slip.LOSS_LOOKS)}")


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[variable]).is_file():
            raise RuntimeError(f"{variable} names no file")

    lead = windowbench.find_lead(base)
    print(f"lead_ps = {lead * 1e12:.2f}")
    for blank in BLANKS:
        report(blank, slip_run(base, lead, blank))
    print(f"cpu_s = {sum(loopbench.CPU_S.values()):.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"window slip run: {error}", file=sys.stderr)
        sys.exit(1)
