#!/usr/bin/env python3
"""Phase noise by source and total from the jitter bench's data file, as a small PNG."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import jitter  # noqa: E402

SPAN = (1e3, 1e9)


def plot(data_path, out_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, columns = jitter.read_spectra(data_path)
    if "total" not in columns:
        raise ValueError(f"{data_path}: no total column")
    f = columns.pop("freq_hz")
    if f[0] > SPAN[0] * 1.001 or f[-1] < SPAN[1] * 0.999:
        raise ValueError(f"{data_path}: covers {f[0]:.3g} to {f[-1]:.3g} Hz, not 1 kHz to 1 GHz")
    total = columns.pop("total")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    ordered = sorted(columns.items(), key=lambda item: -np.max(item[1]))
    for index, (name, density) in enumerate(ordered):
        axes.semilogx(f, jitter.dbc(density), linewidth=1, linestyle="-" if index < 10 else "--", label=name)
    axes.semilogx(f, jitter.dbc(total), color="black", linewidth=2, label="total")
    axes.axvspan(*jitter.BAND, color="0.92", zorder=0)
    axes.set_xlim(*SPAN)
    peak = np.max(jitter.dbc(total))
    axes.set_ylim(peak - 90, peak + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{title}\nestimate from device noise", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.text(0.99, 0.01, run, fontsize=5, ha="right", va="bottom", wrap=True)
    figure.tight_layout()

    # a 64-colour palette keeps the committed plot small
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(out_path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="jitter_fNNN.dat from the jitter bench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("title", help="the run that made the data")
    options = parser.parse_args(argv)
    plot(options.data, options.out, options.title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
