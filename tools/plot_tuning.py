#!/usr/bin/env python3
"""Plot the oscillator's 16 tuning curves from the osc bench's osc_tuning.txt."""

import argparse
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_tuning(path):
    """Return (bands, vctrl points, frequency in Hz with shape (bands, points))."""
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
    bands = sorted({row[0] for row in rows})
    points = sorted({row[1] for row in rows})
    table = np.full((len(bands), len(points)), np.nan)
    for band, vctrl, freq in rows:
        table[bands.index(band), points.index(vctrl)] = freq
    if np.any(~np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{path}: incomplete or invalid table")
    return bands, np.array(points), table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="osc_tuning.txt from an osc bench run folder")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "tuning_tt.png"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands, points, table = read_tuning(args.data)
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))
    for index, band in enumerate(bands):
        axes.plot(points, table[index] / 1e9, "o-", color=colours[index], markersize=3, linewidth=1)
        axes.annotate(str(band), (points[-1], table[index, -1] / 1e9), xytext=(4, 0),
                      textcoords="offset points", fontsize=7, va="center")
    axes.axhspan(9.9, 10.4, color="0.85", zorder=0, label="9.9 to 10.4 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(points[0] - 0.05, points[-1] + 0.1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Oscillator bands 0 to 15, schematic osc bench at {args.corner}", fontsize=10)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out} ({os.path.getsize(args.out)} bytes)")


if __name__ == "__main__":
    main()
