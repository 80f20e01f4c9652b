"""Phase-domain figures of the second-order charge-pump loop."""

import math

import numpy as np

GRID_POINTS = 4001
GRID_SPAN = (1e2, 1e11)
REFINE_STEPS = 200


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


class Loop:
    """Icp in A, Kvco in Hz/V, R in ohm, C1 in series with R, C2 across both, N the divide ratio."""

    def __init__(self, icp, kvco, r, c1, c2, n):
        self.icp = _positive(icp, "icp")
        self.kvco = _positive(kvco, "kvco")
        self.r = _positive(r, "r")
        self.c1 = _positive(c1, "c1")
        self.c2 = _positive(c2, "c2")
        self.n = _positive(n, "n")

    def impedance(self, s):
        c_total = self.c1 + self.c2
        c_series = self.c1 * self.c2 / c_total
        return (1 + s * self.r * self.c1) / (s * c_total * (1 + s * self.r * c_series))

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.icp / (2 * math.pi) * self.impedance(s) * 2 * math.pi * self.kvco / s / self.n

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)


def _grid():
    return np.logspace(math.log10(GRID_SPAN[0]), math.log10(GRID_SPAN[1]), GRID_POINTS)


def _bisect(function, low, high):
    """Root of function between low and high, where it changes sign, in log frequency."""
    f_low = function(low)
    for _ in range(REFINE_STEPS):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def crossover(loop):
    """Frequency in Hz where the open-loop gain falls through 1."""
    grid = _grid()
    magnitude = np.abs(loop.open_loop(grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("crossover outside the search span")
    index = below[0]
    return _bisect(lambda f: abs(loop.open_loop(f)) - 1, grid[index - 1], grid[index])


def phase_margin(loop):
    """Phase margin in degrees at the crossover."""
    gain = loop.open_loop(crossover(loop))
    return 180.0 + math.degrees(np.angle(gain))


def bandwidth(loop):
    """Closed-loop -3 dB frequency of the jitter transfer G/(1+G) in Hz."""
    grid = _grid()
    magnitude = np.abs(loop.closed_loop(grid))
    level = 1 / math.sqrt(2)

    # last fall through -3 dB, so a peaked response is measured past its peak
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("bandwidth outside the search span")
    index = above[-1]
    return _bisect(lambda f: abs(loop.closed_loop(f)) - level, grid[index], grid[index + 1])


def peaking(loop):
    """Largest gain of G/(1+G) in dB (0 when there is none)."""
    grid = _grid()
    magnitude = np.abs(loop.closed_loop(grid))
    index = int(np.argmax(magnitude))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]

    # golden-section refinement in log frequency
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    for _ in range(REFINE_STEPS):
        if b - a < 1e-9:
            break
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if abs(loop.closed_loop(math.exp(c))) > abs(loop.closed_loop(math.exp(d))):
            b = d
        else:
            a = c
    best = max(float(magnitude[index]), abs(loop.closed_loop(math.exp(0.5 * (a + b)))))
    return max(0.0, 20 * math.log10(best))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Crossover, margin, bandwidth and peaking of the charge-pump loop.")
    parser.add_argument("--icp", type=float, required=True, help="pump current in A")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain in Hz/V")
    parser.add_argument("--r", type=float, required=True, help="filter resistor in ohm")
    parser.add_argument("--c1", type=float, required=True, help="capacitor in series with R in F")
    parser.add_argument("--c2", type=float, required=True, help="capacitor across R and C1 in F")
    parser.add_argument("--n", type=float, default=32, help="divide ratio")
    args = parser.parse_args(argv)

    loop = Loop(args.icp, args.kvco, args.r, args.c1, args.c2, args.n)
    print(f"crossover_mhz = {crossover(loop) / 1e6:.4g}")
    print(f"phase_margin_deg = {phase_margin(loop):.4g}")
    print(f"bandwidth_mhz = {bandwidth(loop) / 1e6:.4g}")
    print(f"peaking_db = {peaking(loop):.4g}")


if __name__ == "__main__":
    main()
