#!/usr/bin/env python3
"""Band, code, vctrl and lock against time from a cold-start trace of the model bench, as a PNG."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time_s", "state", "band", "code", "vctrl", "vc1", "locked")


def read_trace(path):
    """One row a clk_dig cycle: time_s state band code vctrl vc1 locked."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable trace ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected rows of {len(COLUMNS)} columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: time must rise and every value be finite")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def plot(trace, output, title):
    time_us = trace["time_s"] * 1e6
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.0), dpi=80,
                                  gridspec_kw={"height_ratios": [1, 1, 2, 0.6]})
    figure.suptitle(title, fontsize=10)
    panels[0].step(time_us, trace["band"], where="post", linewidth=0.9)
    panels[0].set_ylabel("band")
    panels[1].step(time_us, trace["code"], where="post", linewidth=0.9, color="tab:orange")
    panels[1].set_ylabel("code")
    panels[2].plot(time_us, trace["vctrl"], linewidth=0.8, label="vctrl")
    panels[2].plot(time_us, trace["vc1"], linewidth=0.8, label="C1 node")
    panels[2].axhspan(0.35, 0.85, color="tab:green", alpha=0.12, label="0.35 to 0.85 V")
    panels[2].set_ylabel("volts")
    panels[2].legend(loc="upper right", fontsize=7)
    panels[3].step(time_us, trace["locked"], where="post", linewidth=0.9, color="tab:green")
    panels[3].set_ylabel("locked")
    panels[3].set_xlabel("time (us)")
    for axes in panels:
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="trace_tt.txt from the model bench's cold folder")
    parser.add_argument("output", nargs="?", default="doc/plots/cold_start_tt.png")
    parser.add_argument("--title", default="cold start at tt, model fitted to the schematic")
    args = parser.parse_args(argv)
    try:
        plot(read_trace(args.trace), pathlib.Path(args.output), args.title)
    except (OSError, ValueError) as error:
        print(f"plot_cold_start: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
