#!/usr/bin/env python3
"""Control voltage and phase error of a loop run, as a PNG."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tools import loop_post, measure  # noqa: E402


def plot(data_path, settings_path, output, title):
    result = loop_post.analyse(data_path, settings_path)
    data = result["data"]
    settings = result["settings"]
    release_us = settings["t_preset_release"] * 1e6
    window_ps = settings["window_ps"]

    # every cycle, preset included, so the plot shows where the loop started
    level = settings["vdd"] / 2
    ref = measure.crossings(data["time"], data["ref"], level, "rise")
    fb = measure.crossings(data["time"], data["fb"], level, "rise")
    times, errors = measure.phase_errors(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=80)
    if result["locked"]:
        status = f"locked {result['lock_us']:.3f} us after release"
    else:
        status = "not locked"
    figure.suptitle(f"{title}\n{status}, final error {result['phase_error_final_ps']:.1f} ps")

    top.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")

    bottom.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    bottom.axhspan(-window_ps, window_ps, color="tab:green", alpha=0.2, label=f"window ±{window_ps:g} ps")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")

    for axes in (top, bottom):
        axes.axvline(release_us, color="gray", linestyle="--", linewidth=0.8, label="preset release")
        if result["locked"]:
            axes.axvline(release_us + result["lock_us"], color="tab:green", linewidth=0.8, label="lock")
        axes.grid(True, linewidth=0.3)
    bottom.legend(loc="upper right")

    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot vctrl and the phase error of a loop run.")
    parser.add_argument("data", help="loop.dat")
    parser.add_argument("settings", help="loop.env")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("title", help="which run made it, e.g. 'schematic loop bench, tt'")
    args = parser.parse_args(argv)

    try:
        plot(args.data, args.settings, args.output, args.title)
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
