#!/usr/bin/env python3
"""Window bench: the detector's threshold on the real PFD for both signs, and its flag through
the clk_dig sampling flops."""

import concurrent.futures
import os
import pathlib
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop as loopbench  # noqa: E402
from tools import spur, stress, window  # noqa: E402
from tools.measure import read_wrdata  # noqa: E402

run_deck = loopbench.run_deck
CPU_S = loopbench.CPU_S

FREF = 312.5e6
PERIOD = 1 / FREF
T_REF = 2.0e-9
LEAD_GUESS = 0.14e-9
KIT = "ihp-sg13g2"

# threshold search
SEARCH_CYCLES = 4
TOP = 250e-12
RESOLUTION = 2.5e-12
SEARCH_STEP = 5e-12
OFFSET_SPREAD = 1.5e-12
# first guess of the threshold from the overlap at zero offset
GUESS_SLOPE = 1.16
GUESS_OFFSET = -45.5e-12

# sampled-flag run: offset on, offset removed, then fb stopped
BIG = 200e-12
BIG_CYCLES = 8
ZERO_CYCLES = 20
STOP_CYCLES = 6
CAUGHT_STEP = 10e-12
RESET_RELEASE = 1.5e-9

WINDOW_LINE = "Xwindow up dn window_clear window_flag vdd 0 window"


def stdcell_library():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise RuntimeError(f"no standard-cell netlist at {path}")
    return path


def edge(t, start):
    return f"{(t - 25e-12) * 1e9:.5f}n {{{start}*vdd}} {(t + 25e-12) * 1e9:.5f}n {{{1 - start}*vdd}}"


def clock_source(rises, lead):
    """Vckrun for fb rising at the PFD pins at each time in rises: the clock edge at r - lead
    sets the rise and the one half a period later the fall."""
    points = ["0 0"]
    for rise in rises:
        start = rise - lead
        points += [edge(start, 0), edge(start + 0.25 * PERIOD, 1),
                   edge(start + 0.5 * PERIOD, 0), edge(start + 0.75 * PERIOD, 1)]
    lines = ["Vckrun ckmid 0 PWL(" + points[0]]
    lines += ["+ " + point for point in points[1:]]
    lines.append("+ )")
    return "\n".join(lines)


def control(stop, step, output):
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
        f"tran {step * 1e12:.0f}p {stop * 1e9:.4f}n 0 {step * 1e12:.0f}p",
    ] + output + [".endc", ".end"])


def deck_parts(rises, lead, logic, stop, step, output):
    return [f".param tper={PERIOD:.6e} tref={T_REF:.6e} extra=0",
            (ROOT / "benches/window/detector.cir").read_text(),
            "* fb clock from the bench",
            clock_source(rises, lead),
            logic,
            control(stop, step, output)]


# clear held low by the logic in the search runs
HELD_CLEAR = "\n".join([
    "* window_clear held low by the logic's output",
    "Vclear clears 0 0",
    "Rclear clears window_clear 1k",
    ".save v(ref) v(fb) v(up) v(dn) v(window_flag) v(vdd)",
])

SEARCH_OUTPUT = [
    "let ref = v(ref)",
    "let fb = v(fb)",
    "let up = v(up)",
    "let dn = v(dn)",
    "let flag = v(window_flag)",
    "let vddv = v(vdd)",
    "wrdata search.dat ref fb up dn flag vddv",
]


class Search:
    """Runs at a commanded fb offset, each once."""

    def __init__(self, base, lead):
        self.base = base
        self.lead = lead
        self.results = {}
        self.lock = threading.Lock()

    def run(self, offset):
        key = round(offset * 1e15)
        with self.lock:
            if key in self.results:
                return self.results[key]["try"]
        result = search_run(self.base / f"offset_{key / 1e3:+.1f}ps", offset, self.lead)
        with self.lock:
            self.results[key] = result
        return result["try"]

    def at(self, measured):
        with self.lock:
            for result in self.results.values():
                if result["try"][0] == measured:
                    return result
        raise KeyError(measured)

    def flagging(self, sign, size):
        """The flagged run whose offset on this side is size."""
        with self.lock:
            for result in self.results.values():
                offset, hit = result["try"]
                if hit and abs(sign * offset - size) < 1e-15:
                    return result
        raise KeyError(size)


def search_run(folder, offset, lead):
    rises = [T_REF + k * PERIOD + offset for k in range(SEARCH_CYCLES)]
    stop = T_REF + (SEARCH_CYCLES - 0.25) * PERIOD
    parts = deck_parts(rises, lead, HELD_CLEAR, stop, SEARCH_STEP, SEARCH_OUTPUT)
    run_deck(folder, "search", f"dubcp window bench, fb offset {offset * 1e12:.1f} ps", parts)
    data = read_wrdata(folder / "search.dat", ["ref", "fb", "up", "dn", "flag", "vddv"])
    vdd = float(np.median(data["vddv"]))
    level = 0.5 * vdd
    if np.interp(T_REF - 0.8e-9, data["time"], data["fb"]) > level:
        raise RuntimeError(f"{folder}: fb is not low before the first cycle")
    _, offsets = spur.edge_offsets(data["time"], data["ref"], data["fb"], level, FREF)
    if offsets.size != SEARCH_CYCLES:
        raise RuntimeError(f"{folder}: {offsets.size} cycles where {SEARCH_CYCLES} were sent")
    measured = window.mean_offset(offsets, OFFSET_SPREAD)
    hit = window.flagged(data["time"], data["flag"], vdd, T_REF - 0.5e-9)
    up, dn, overlap = window.last_pulses(data["time"], data["up"], data["dn"], vdd,
                                         T_REF + (SEARCH_CYCLES - 1.5) * PERIOD)
    return {"try": (measured, hit), "up": up, "dn": dn, "overlap": overlap}


def find_lead(base):
    """Divider delay less refbuf's, from one run with the clock placed by the guess."""
    result = search_run(base / "lead", 0.0, LEAD_GUESS)
    return LEAD_GUESS + result["try"][0]


def side(search, sign, guess):
    tries = window.search(search.run, sign, TOP, RESOLUTION, guess)
    size, below = window.threshold(tries, sign)
    return {"size": size, "below": below, "runs": len(tries), "hit": search.flagging(sign, size)}


# sampled flag

def sampling_logic(library):
    return "\n".join([
        "* the logic's sampling flop and the flop that returns window_clear, kit cells on clk_dig",
        f".include {library}",
        "Vrst rsts 0 PWL(0 0 {:.4f}n 0 {:.4f}n {{vdd}})".format(RESET_RELEASE * 1e9, RESET_RELEASE * 1e9 + 0.1),
        "Rrst rsts rstb 1k",
        "Xsample sample sampleb clk_dig window_flag rstb vdd 0 sg13g2_dfrbp_1",
        "Xclear window_clear clearb clk_dig sample rstb vdd 0 sg13g2_dfrbp_1",
        "XCwdig clk_dig 0 cparasitic c=20f",
        "XCwsample sample 0 cparasitic c=5f",
    ])


def caught_run(base, lead):
    folder = base / "caught"
    library = stdcell_library()
    rises = [T_REF + k * PERIOD + (BIG if k < BIG_CYCLES else 0.0) for k in range(BIG_CYCLES + ZERO_CYCLES)]
    t_zero = T_REF + (BIG_CYCLES - 0.5) * PERIOD
    t_stop = T_REF + (BIG_CYCLES + ZERO_CYCLES - 0.25) * PERIOD
    stop = t_stop + STOP_CYCLES * PERIOD

    texts = [pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), WINDOW_LINE]
    devices = stress.flatten(texts)
    if not devices:
        raise RuntimeError("no devices in the window cell")
    nets = sorted({net for _, _, nets in devices for net in nets if net != "0"}
                  | {"ref", "fb", "clk_dig", "sample"})
    saves = [".save " + " ".join(f"v({net})" for net in nets[k:k + 8]) for k in range(0, len(nets), 8)]
    output = ["set filetype=binary", "write caught.raw"]
    parts = deck_parts(rises, lead, "\n".join([sampling_logic(library)] + saves), stop, CAUGHT_STEP, output)
    (folder / "caught.raw").unlink(missing_ok=True)
    run_deck(folder, "caught", "dubcp window bench, flag through the sampling flops", parts)
    times, volts = stress.read_raw(folder / "caught.raw")
    vdd = float(np.median(volts["vdd"]))
    sequence = window.sampled_sequence(times, volts["window_flag"], volts["sample"],
                                       volts["window_clear"], volts["clk_dig"], vdd, t_zero, t_stop)

    # device stress of the cell, its devices placed under a block named window
    placed = [(kind, ["xbench"] + path, nets) for kind, path, nets in devices]
    worst = stress.stress(placed, times, volts)
    sequence["stress"] = worst[("window", "mos")]
    return sequence


def main():
    started = time.monotonic()
    base = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[variable]).is_file():
            raise RuntimeError(f"{variable} names no file")

    lead = find_lead(base)
    search = Search(base, lead)

    # one thread for each chain of runs, the slots hold the runs at once to DUBCP_RUNS
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        caught = pool.submit(caught_run, base, lead)
        zero = search.run(0.0)

        # The window and the overlap both follow the gate delay, so the overlap places the first
        # try. The search lands on the bisection's grid, so the guess changes only the run count.
        guess = GUESS_SLOPE * search.at(zero[0])["overlap"] + GUESS_OFFSET
        sides = {sign: pool.submit(side, search, sign, guess) for sign in (1, -1)}
        sides = {sign: future.result() for sign, future in sides.items()}
        caught = caught.result()

    zero_result = search.at(zero[0])
    print(f"lead_ps = {lead * 1e12:.2f}")
    print(f"zero_offset_ps = {zero[0] * 1e12:.2f}")
    print(f"zero_flag = {int(zero[1])}")
    print(f"overlap_ps = {zero_result['overlap'] * 1e12:.1f}")
    print(f"# first try of the search from the overlap: {guess * 1e12:.1f} ps")
    for sign, name in ((1, "up"), (-1, "dn")):
        found = sides[sign]
        hit = found["hit"]
        print(f"window_{name}_ps = {max(found['size'], 0.0) * 1e12:.2f}")
        if found["below"] is not None:
            print(f"window_{name}_quiet_ps = {found['below'] * 1e12:.2f}")
        print(f"window_{name}_width_difference_ps = {(hit['up'] - hit['dn']) * 1e12:.2f}")
        print(f"window_{name}_runs = {found['runs']}")
    sizes = [max(sides[sign]["size"], 0.0) for sign in (1, -1)]
    steps = [found["size"] - found["below"] for found in sides.values() if found["below"] is not None]
    if steps:
        print(f"window_resolution_ps = {max(steps) * 1e12:.2f}")

    value, device, terminals, when = caught["stress"]
    print(f"stress_window_mos_max_v = {value:.4f}")
    print(f"# worst window mos: {device} {terminals} at {when * 1e9:.3f} ns")
    print(f"flag_sets = {caught['sets']}")
    if "clear_s" in caught:
        print(f"clear_ps = {caught['clear_s'] * 1e12:.1f}")
    if "stopped_s" in caught:
        print(f"stopped_flag_ns = {caught['stopped_s'] * 1e9:.3f}")
    print(f"stopped_flag = {caught['stopped']}")
    print(f"cpu_s = {sum(CPU_S.values()):.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"window_min_ps = {min(sizes) * 1e12:.2f}")
    print(f"window_max_ps = {max(sizes) * 1e12:.2f}")
    print(f"flag_caught = {caught['caught']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, KeyError, stress.StressError) as error:
        print(f"window bench: {error}", file=sys.stderr)
        sys.exit(1)
