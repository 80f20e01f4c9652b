"""Random jitter budget: device noise of every block through the fitted loop, over 10 kHz to 100 MHz."""

import math

import numpy as np

from tools.loopcalc import _positive

BAND = (10e3, 100e6)
GRID_POINTS = 2001
KINDS = ("edge", "pump", "control", "oscillator")

# a folded spectrum needs the source well past the sample rate, or the aliases are lost
FOLD_REACH = 10


def spectrum(freq, psd, name="spectrum"):
    """Checked copy of a one-sided spectral density on a rising grid of positive frequencies."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or psd.shape != freq.shape:
        raise ValueError(f"{name}: needs two or more frequencies and one density each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name}: frequencies must rise from above zero")
    if np.any(psd <= 0):
        raise ValueError(f"{name}: a density is zero or negative")
    return freq, psd


def loglog(freq, psd, at, name="spectrum"):
    """Density at the frequencies at, straight lines in log-log between the given points."""
    freq, psd = spectrum(freq, psd, name)
    at = np.asarray(at, dtype=float)
    low, high = freq[0] * (1 - 1e-9), freq[-1] * (1 + 1e-9)
    if np.any(at < low) or np.any(at > high):
        raise ValueError(f"{name}: covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {at.min():.3g} to {at.max():.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(psd)))


# sampling and switching

def alias(at, rate):
    """Baseband image of each frequency, in 0 to rate / 2."""
    at = np.asarray(at, dtype=float)
    return np.abs(np.mod(at + 0.5 * rate, rate) - 0.5 * rate)


def folded(freq, psd, rate, at, name="spectrum"):
    """One-sided density of a stationary noise sampled once a period of 1 / rate:
    S(fa) + sum over k >= 1 of S(k rate - fa) + S(k rate + fa), with fa the baseband image."""
    freq, psd = spectrum(freq, psd, name)
    rate = _positive(rate, "sample rate")
    if freq[-1] < FOLD_REACH * rate:
        raise ValueError(f"{name}: reaches {freq[-1]:.3g} Hz, short of {FOLD_REACH} times the sample rate")
    base = np.maximum(alias(at, rate), freq[0])
    total = loglog(freq, psd, base, name)
    for k in range(1, int(freq[-1] / rate) + 1):
        for image in (k * rate - base, k * rate + base):
            inside = (image >= freq[0]) & (image <= freq[-1])
            total[inside] += loglog(freq, psd, image[inside], name)
    return total


def windowed(freq, psd, duty, rate, at, name="spectrum"):
    """Average density of a noise current that reaches the output only for a fraction duty of
    every period (the pump in its UP/DN overlap). The window's mean passes duty^2 of the slow
    part, and its harmonics fold duty - duty^2 of the density near the rate down to baseband."""
    duty = _positive(duty, "duty")
    if duty > 1:
        raise ValueError(f"duty {duty} is above 1")
    rate = _positive(rate, "rate")
    return duty ** 2 * loglog(freq, psd, at, name) + (duty - duty ** 2) * loglog(freq, psd, rate, name)


def integrated_current(freq, psd, current, duration):
    """Timing density of an edge made by a current charging its node for duration: the noise
    current's mean over the transition, over the current. The mean's sinc^2 is replaced by the
    Lorentzian 1 / (1 + (pi f duration)^2), which has the same low-frequency value and area and
    no zeros, so S_t = S_i (duration / I)^2 / (1 + (pi f duration)^2)."""
    freq, psd = spectrum(freq, psd, "current noise")
    current = _positive(current, "current")
    duration = _positive(duration, "duration")
    return psd * (duration / current) ** 2 / (1 + (math.pi * freq * duration) ** 2)


# loop transfers, output phase density over source density

def reference_side(loop, f):
    """N^2 |H|^2: phase at the PFD input to the oscillator's phase."""
    return loop.n ** 2 * np.abs(loop.closed_loop(f)) ** 2


def oscillator_side(loop, f):
    """|1 - H|^2: the free-running oscillator's phase to the locked output."""
    return np.abs(1 - loop.closed_loop(f)) ** 2


def control_side(loop, f):
    """(Kvco / f)^2 |1 - H|^2: a voltage on vctrl, through the oscillator's 2 pi Kvco / s."""
    f = np.asarray(f, dtype=float)
    return (loop.kvco / f) ** 2 * oscillator_side(loop, f)


def loaded_resistor_noise(freq, psd, r, c1, c2_alone, c2_node):
    """Open-circuit noise on vctrl of the filter's resistor, read on the filter alone (C2 of
    c2_alone), moved onto the node as the top level loads it (C2 of c2_node). The resistor's
    source reaches vctrl through Z_C2 / (R + Z_C1 + Z_C2)."""
    freq, psd = spectrum(freq, psd, "resistor noise")
    for value, label in ((r, "r"), (c1, "c1"), (c2_alone, "c2_alone"), (c2_node, "c2_node")):
        _positive(value, label)
    s = 2j * math.pi * freq

    def divider(c2):
        return (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))

    return freq, psd * np.abs(divider(c2_node) / divider(c2_alone)) ** 2


def output_phase(source, loop, fref, f, name="source"):
    """Output phase density in rad^2/Hz of one source, given as a dict with kind, freq, psd
    (and duty for the pump):
        edge        s^2/Hz of an edge time at the PFD input, before sampling at fref
        pump        A^2/Hz of the pump's output current with UP and DN both on
        control     V^2/Hz on vctrl, with the pump's output open
        oscillator  rad^2/Hz of the free-running oscillator"""
    kind = source.get("kind")
    if kind not in KINDS:
        raise ValueError(f"{name}: kind {kind!r} is none of {', '.join(KINDS)}")
    freq, psd = source.get("freq"), source.get("psd")
    if freq is None or psd is None:
        raise ValueError(f"{name}: no freq or psd")
    if kind == "edge":
        timing = folded(freq, psd, fref, f, name)
        return reference_side(loop, f) * (2 * math.pi * fref) ** 2 * timing
    if kind == "pump":
        if "duty" not in source:
            raise ValueError(f"{name}: the pump needs its duty")
        current = windowed(freq, psd, source["duty"], fref, f, name)
        kpd = loop.icp / (2 * math.pi)
        return reference_side(loop, f) * current / kpd ** 2
    if kind == "control":
        return control_side(loop, f) * loglog(freq, psd, f, name)
    return oscillator_side(loop, f) * loglog(freq, psd, f, name)


# integration

def grid(span=BAND, points=GRID_POINTS):
    low, high = _positive(span[0], "band start"), _positive(span[1], "band stop")
    if not high > low:
        raise ValueError("the band must rise")
    return np.logspace(math.log10(low), math.log10(high), int(points))


def integral(f, psd):
    """Trapezoid of psd df on a log grid, as psd f d(ln f)."""
    f, psd = np.asarray(f, dtype=float), np.asarray(psd, dtype=float)
    y = psd * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def rms_jitter(variance, f0):
    """Time jitter in s from the phase variance in rad^2 (the integral of one-sided S_phi)."""
    if not (math.isfinite(variance) and variance >= 0):
        raise ValueError(f"phase variance {variance!r} is not a finite non-negative number")
    return math.sqrt(variance) / (2 * math.pi * _positive(f0, "f0"))


def budget(loop, fref, sources, span=BAND, points=GRID_POINTS):
    """Each source's output phase density, variance and jitter, and the total, at f0 = N fref."""
    if not sources:
        raise ValueError("no noise source")
    fref = _positive(fref, "fref")
    f = grid(span, points)
    f0 = loop.n * fref
    result = {"f": f, "f0": f0, "sources": {}}
    total = 0.0
    for name, source in sources.items():
        density = output_phase(source, loop, fref, f, name)
        variance = integral(f, density)
        result["sources"][name] = {"density": density, "variance": variance, "rj": rms_jitter(variance, f0)}
        total += variance
    result["variance"] = total
    result["rj"] = rms_jitter(total, f0)
    for entry in result["sources"].values():
        entry["share"] = 100 * entry["variance"] / total if total > 0 else 0.0
    return result


def worse(results):
    """Key of the budget with the larger total jitter (the first of equals)."""
    if not results:
        raise ValueError("no budget to compare")
    keys = list(results)
    return max(keys, key=lambda key: (results[key]["rj"], -keys.index(key)))


def dbc(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi, L = S_phi / 2 for small phase."""
    return 10 * np.log10(0.5 * np.asarray(s_phi, dtype=float))


# per-source data files

def write_spectra(path, title, f, columns):
    names = list(columns)
    if not names:
        raise ValueError("no column to write")
    table = np.column_stack([np.asarray(f, dtype=float)] + [np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write("freq_hz " + " ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def read_spectra(path):
    """(title, {name: array}) of a file from write_spectra; freq_hz first, every value positive."""
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    if len(lines) < 4 or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no title line or too few rows")
    header = lines[1].split()
    if not header or header[0] != "freq_hz" or len(header) < 2 or len(set(header)) != len(header):
        raise ValueError(f"{path}: header must be freq_hz and distinct column names")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{path}: a value is not finite and positive")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return lines[0][2:], {name: table[:, k] for k, name in enumerate(header)}
