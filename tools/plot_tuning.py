#!/usr/bin/env python3
"""Plot the oscillator's 16 tuning curves from the osc bench's osc_tuning.txt."""

import argparse
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_tuning(path):
    """Return {band: (vctrl points, frequency in Hz)}, points ascending."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["band", "vctrl_v", "frequency_hz"]:
            raise ValueError(f"{path}: unexpected header {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected three fields")
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if not rows:
        raise ValueError(f"{path}: no data")
    curves = {}
    for band in sorted({row[0] for row in rows}):
        points = sorted((vctrl, freq) for b, vctrl, freq in rows if b == band)
        vctrl = np.array([point[0] for point in points])
        freq = np.array([point[1] for point in points])
        if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0) or np.any(~np.isfinite(freq)) or np.any(freq <= 0):
            raise ValueError(f"{path}: band {band} has a repeated, missing or invalid point")
        curves[band] = (vctrl, freq)
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="an osc bench run folder or its osc_tuning.txt")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "doc", "plots", "tuning_tt.png"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if os.path.isdir(args.data):
        args.data = os.path.join(args.data, "osc_tuning.txt")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_tuning(args.data)
    detailed = [band for band, (vctrl, _) in curves.items() if len(vctrl) > 3]
    columns = 2 if detailed else 1
    figure, panels = plt.subplots(1, columns, figsize=(6.4 * columns, 4.6), dpi=100, squeeze=False)
    axes = panels[0, 0]
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))
    for index, (band, (vctrl, freq)) in enumerate(curves.items()):
        axes.plot(vctrl, freq / 1e9, "o-", color=colours[index], markersize=3, linewidth=1)
        axes.annotate(str(band), (vctrl[-1], freq[-1] / 1e9), xytext=(4, 0),
                      textcoords="offset points", fontsize=7, va="center")
    axes.axhspan(9.9, 10.4, color="0.85", zorder=0, label="9.9 to 10.4 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    low = min(vctrl[0] for vctrl, _ in curves.values())
    high = max(vctrl[-1] for vctrl, _ in curves.values())
    axes.set_xlim(low - 0.05, high + 0.1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Oscillator bands 0 to 15, schematic osc bench at {args.corner}", fontsize=10)

    # local gain of the bands with more than three points, against each band's own average
    if detailed:
        gain_axes = panels[0, 1]
        for index, band in enumerate(detailed):
            vctrl, freq = curves[band]
            average = (freq[-1] - freq[0]) / (vctrl[-1] - vctrl[0])
            gain_axes.stairs(np.diff(freq) / np.diff(vctrl) / average, vctrl, label=f"band {band}",
                             color=plt.cm.tab10(index))
        gain_axes.axhspan(0.92, 1.08, color="0.9", zorder=0, label="0.92 to 1.08")
        gain_axes.axvspan(low, 0.4, color="0.97", zorder=0)
        gain_axes.axvspan(0.8, high, color="0.97", zorder=0)
        gain_axes.set_xlim(low, high)
        gain_axes.set_ylim(0, 1.5)
        gain_axes.set_xlabel("vctrl (V)")
        gain_axes.set_ylabel("local gain / band average")
        gain_axes.grid(True, linewidth=0.3)
        gain_axes.legend(loc="lower center", fontsize=8)
        gain_axes.set_title("gain over each step against the 0.3 to 0.9 V average", fontsize=10)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out} ({os.path.getsize(args.out)} bytes)")


if __name__ == "__main__":
    main()
