#!/usr/bin/env python3
"""Temperature travel budget of the oscillator bands from three osc bench tuning tables."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tools import twinrun  # noqa: E402

SPAN = (0.3, 0.6, 0.9)
MIDDLE = 0.6
WINDOW_V = 0.3
SPARE = 1.1


def read_tuning(path):
    """Read an osc_tuning.txt into {(band, vctrl): frequency in Hz}."""
    table = {}
    for band, (volts, hertz) in twinrun.read_tuning(path).items():
        for vctrl, value in zip(volts, hertz):
            key = (band, round(float(vctrl), 2))
            if not value > 0:
                raise ValueError(f"{path}: band {band} at {key[1]} V has no frequency")
            if key in table:
                raise ValueError(f"{path}: band {band} at {key[1]} V appears twice")
            table[key] = float(value)
    return table


def lookup(table, band, vctrl, name):
    try:
        return table[(band, vctrl)]
    except KeyError:
        raise ValueError(f"{name} table lacks band {band} at {vctrl} V") from None


def budget(room, cold, hot, bands, count_hz):
    """One row a band: step, gain, drift at each span point, need and window, all in Hz or Hz/V.

    The step is to the next faster band (one code lower) at 0.6 V, the gain is the 0.3 to 0.9 V
    chord at room temperature, and the drift is the cold frequency less the hot one at the same
    control voltage. The need takes the largest drift, half the step and one search count, with
    10% to spare, and the window is 0.3 V of the gain.
    """
    rows = []
    for band in bands:
        if band < 1:
            raise ValueError("band 0 has no faster neighbour")
        step = lookup(room, band - 1, MIDDLE, "room") - lookup(room, band, MIDDLE, "room")
        gain = (lookup(room, band, SPAN[-1], "room") - lookup(room, band, SPAN[0], "room")) / (SPAN[-1] - SPAN[0])
        drift = [lookup(cold, band, v, "cold") - lookup(hot, band, v, "hot") for v in SPAN]
        need = (step / 2 + count_hz + max(abs(value) for value in drift)) * SPARE
        window = WINDOW_V * gain
        rows.append({
            "band": band, "frequency": lookup(room, band, MIDDLE, "room"), "gain": gain, "step": step,
            "drift": drift, "need": need, "window": window, "margin": window - need,
        })
    return rows


def print_table(rows):
    print("| Band | f at 0.6 V (GHz) | Gain (MHz/V) | Step (MHz) | Drift at 0.3, 0.6, 0.9 V (MHz) "
          "| Need (MHz) | 0.3 V of gain (MHz) | Margin (MHz) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        drift = ", ".join(f"{value / 1e6:.1f}" for value in row["drift"])
        print(f"| {row['band']} | {row['frequency'] / 1e9:.4f} | {row['gain'] / 1e6:.0f} "
              f"| {row['step'] / 1e6:.1f} | {drift} | {row['need'] / 1e6:.1f} "
              f"| {row['window'] / 1e6:.1f} | {row['margin'] / 1e6:.1f} |")
    worst = min(rows, key=lambda row: row["margin"])
    print(f"margin_min_mhz = {worst['margin'] / 1e6:.1f}")
    print(f"worst_band = {worst['band']}")
    print(f"window_over_need_min = {min(row['window'] / row['need'] for row in rows):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("room", help="osc_tuning.txt at 27 C")
    parser.add_argument("cold", help="osc_tuning.txt at -40 C")
    parser.add_argument("hot", help="osc_tuning.txt at 125 C")
    parser.add_argument("--count-mhz", type=float, default=9.8)
    parser.add_argument("--bands", default="5-11", help="first-last band the search can pick")
    args = parser.parse_args(argv)
    first, last = (int(part) for part in args.bands.split("-"))
    if first > last:
        raise ValueError(f"band range {args.bands} is empty")
    tables = [read_tuning(path) for path in (args.room, args.cold, args.hot)]
    print_table(budget(*tables, range(first, last + 1), args.count_mhz * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"osc_budget: {error}", file=sys.stderr)
        sys.exit(1)
