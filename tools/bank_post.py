#!/usr/bin/env python3
"""Tank capacitance of every band code and the uniformity of its steps, from the bank bench's run folder."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tools import measure  # noqa: E402

CODES = 16
BITS = 4
COLUMNS = ("frequency", "zr", "zi", "cr", "ci")


def read_sweep(path):
    """Frequency, tank impedance and coil impedance of one code's .ac sweep."""
    with open(path) as handle:
        header = handle.readline().lower().split()
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}: columns {' '.join(header) or 'none'}, expected {' '.join(COLUMNS)}")
    data = measure.read_wrdata(path, COLUMNS[1:], scale=COLUMNS[0])
    frequency = data["frequency"]
    if len(frequency) < 3 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not positive and rising over at least three points")
    tank = data["zr"] + 1j * data["zi"]
    coil = data["cr"] + 1j * data["ci"]
    if np.any(tank == 0) or np.any(coil == 0):
        raise ValueError(f"{path}: zero impedance")
    return frequency, tank, coil


def resonance(frequency, tank, coil):
    """(f0, C) of one code: f0 where the whole tank's susceptance crosses zero upwards, and the
    capacitance that resonates there with the coil, C = -Im(Y_coil(f0)) / (2 pi f0).

    At f0 the susceptance of everything but the coil cancels the coil's exactly, so C holds the
    coil's loss and its own capacitance out without a model of either. Both susceptances are
    interpolated linearly over the same interval, so a C that does not vary with frequency comes
    back exactly at any sweep step.
    """
    susceptance = (1 / tank).imag
    crossings = np.nonzero(np.diff(np.sign(susceptance)) != 0)[0]
    if len(crossings) != 1:
        raise ValueError(f"{len(crossings)} zero crossings of the tank's susceptance, expected one")
    k = crossings[0]
    if not susceptance[k] < 0 < susceptance[k + 1]:
        raise ValueError("the tank's susceptance falls through zero, so the sweep holds no LC resonance")
    f0 = frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k])
    coil_susceptance = np.interp(f0, frequency, (1 / coil).imag)
    capacitance = -coil_susceptance / (2 * math.pi * f0)
    if not capacitance > 0:
        raise ValueError("the coil's admittance is not inductive at resonance")
    return f0, capacitance


def read_codes(path):
    """Band bit levels that the deck set for every code, checked against the code."""
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] == "*":
                continue
            if len(fields) != BITS + 2:
                raise ValueError(f"{path}:{number}: bad line")
            try:
                code = int(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: bad line") from None
            if not all(math.isfinite(value) for value in values) or code in levels:
                raise ValueError(f"{path}:{number}: non-finite or repeated code")
            levels[code] = values
    if sorted(levels) != list(range(CODES)):
        raise ValueError(f"{path}: codes {sorted(levels)}, expected 0 to {CODES - 1}")
    for code, (high, *bits) in levels.items():
        if not high > 0:
            raise ValueError(f"{path}: code {code} has no high level")
        read = sum(1 << (BITS - 1 - index) for index, bit in enumerate(bits) if bit > high / 2)
        if read != code or any(min(bit, high - bit) > 1e-6 * high for bit in bits):
            raise ValueError(f"{path}: code {code} was set as bits {bits} of {high} V")
    return levels


def step_figures(capacitance):
    """Steps between adjacent codes and the largest deviation of a step from their mean.

    The band code adds capacitance, so the mean step must be positive. The deviation keeps its
    sign (a step larger than the mean is positive) and the pick is by size.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.shape != (CODES,) or not np.all(np.isfinite(capacitance)):
        raise ValueError(f"need {CODES} finite capacitances")
    steps = np.diff(capacitance)
    mean = float(np.mean(steps))
    if not mean > 0:
        raise ValueError(f"mean step {mean:.4g} F: the capacitance does not rise with the band code")
    deviations = steps - mean
    worst = int(np.argmax(np.abs(deviations)))
    return {
        "steps": steps,
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "step_mean": mean,
        "deviation": float(deviations[worst]),
        "deviation_pct": float(abs(deviations[worst]) / mean * 100),
        "worst_step": worst,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    read_codes(os.path.join(folder, "bank_codes.txt"))
    resonances = [resonance(*read_sweep(os.path.join(folder, f"bank_ac_code{code}")))
                  for code in range(CODES)]
    f0 = np.array([value[0] for value in resonances])
    capacitance = np.array([value[1] for value in resonances])
    figures = step_figures(capacitance)
    fsteps = -np.diff(f0)

    print("# code  f0_ghz  c_ff  step_ff  fstep_mhz")
    for code in range(CODES):
        step = f"{figures['steps'][code - 1] * 1e15:8.3f}  {fsteps[code - 1] / 1e6:7.1f}" if code else ""
        print(f"# {code:4d}  {f0[code] / 1e9:.4f}  {capacitance[code] * 1e15:.3f}  {step}")
    for code in range(CODES):
        print(f"c_code{code}_ff = {capacitance[code] * 1e15:.3f}")
    print(f"step_min_ff = {figures['step_min'] * 1e15:.3f}")
    print(f"step_max_ff = {figures['step_max'] * 1e15:.3f}")
    print(f"step_mean_ff = {figures['step_mean'] * 1e15:.3f}")
    worst = figures["worst_step"]
    print(f"# largest deviation {figures['deviation'] * 1e15:+.3f} fF, "
          f"step from code {worst} to {worst + 1}")
    print(f"step_deviation_ff = {abs(figures['deviation']) * 1e15:.3f}")
    print(f"step_deviation_pct = {figures['deviation_pct']:.2f}")
    print(f"fstep_min_mhz = {fsteps.min() / 1e6:.1f}")
    print(f"fstep_max_mhz = {fsteps.max() / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"bank_post: {error}", file=sys.stderr)
        sys.exit(1)
