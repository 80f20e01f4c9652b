"""Impulse sensitivity of the oscillator from charge kicks, and device noise into phase noise."""

import bisect
import math
import re

import numpy as np

from tools import measure

BOLTZMANN = 1.380649e-23
TOTAL_MATCH = 0.02


def _finite(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def rising_edges(t, v):
    """Interpolated rising zero crossings of a differential tank voltage."""
    edges = measure.crossings(t, v, 0.0, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings, need 2")
    return edges


def edge_fit(edges, start, stop, minimum=3):
    """Straight line t = first + period * n through the crossings in [start, stop], n counted
    over the whole record, as (first, period)."""
    edges = _finite(edges, "edges", 2)
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    if index.size < minimum:
        raise ValueError(f"{index.size} crossings between {start:.4g} and {stop:.4g} s, "
                         f"need {minimum}")
    period, first = np.polyfit(index.astype(float), edges[index], 1)
    if not period > 0:
        raise ValueError("crossings do not advance")
    return first, period


def kick_response(t, v, kicks, settle, window, guard):
    """Phase of every kick in the cycle (rad, 0 at the rising zero crossing) and the phase
    shift it leaves (rad, positive when the crossings come earlier).

    Each shift compares straight-line fits to the crossings in a window before the kick and
    in a window after it has settled. Both fits are taken to the point midway between the
    window centres, so a steady frequency drift cancels to first order."""
    edges = rising_edges(t, v)
    kicks = _finite(kicks, "kicks")
    phases, shifts = [], []
    for kick in kicks:
        first_b, period_b = edge_fit(edges, kick - guard - window, kick - guard)
        first_a, period_a = edge_fit(edges, kick + settle, kick + settle + window)
        middle = 0.5 * ((kick - guard - 0.5 * window) + (kick + settle + 0.5 * window))
        n_middle = (middle - first_b) / period_b
        delay = (first_a + period_a * n_middle) - (first_b + period_b * n_middle)
        period = 0.5 * (period_a + period_b)
        phases.append(2 * math.pi * (((kick - first_b) / period_b) % 1.0))
        shifts.append(-2 * math.pi * delay / period)
    return np.array(phases), np.array(shifts)


def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series [mean, cos 1..H, sin 1..H] through samples at any phases."""
    phase = _finite(phase, "phase")
    values = _finite(values, "values")
    if phase.size != values.size:
        raise ValueError("phase and values differ in length")
    if harmonics < 0 or phase.size < 2 * harmonics + 2:
        raise ValueError(f"{phase.size} samples cannot carry {harmonics} harmonics")
    matrix = _fourier_matrix(phase, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("phases too clustered for the Fourier fit")
    return coefficients


def _fourier_matrix(phase, harmonics):
    columns = [np.ones_like(phase)]
    columns += [np.cos(n * phase) for n in range(1, harmonics + 1)]
    columns += [np.sin(n * phase) for n in range(1, harmonics + 1)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase):
    coefficients = _finite(coefficients, "coefficients")
    harmonics = (coefficients.size - 1) // 2
    if coefficients.size != 2 * harmonics + 1:
        raise ValueError("a Fourier series has an odd number of coefficients")
    phase = np.atleast_1d(_finite(phase, "phase"))
    return _fourier_matrix(phase, harmonics) @ coefficients


def isf_mean_rms(coefficients):
    """Mean (Gamma_dc) and rms (Gamma_rms) of the series over one cycle."""
    coefficients = _finite(coefficients, "coefficients", 1)
    mean = coefficients[0]
    rms = math.sqrt(mean ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    return float(mean), rms


def white_phase_noise(offsets, sensitivity, white):
    """Single-sided S_phi (rad^2/Hz) of white current noise into the tank.

    sensitivity[j] is Gamma / qmax (rad/C) and white[j] the single-sided current noise
    (A^2/Hz) at the same evenly spaced phases of the cycle. The effective ISF squared is
    averaged over the cycle, S_phi = <Gamma^2 i^2> / (qmax^2 (2 pi f)^2)."""
    offsets = _positive(offsets, "offsets")
    sensitivity = _finite(sensitivity, "sensitivity", 2)
    white = _finite(white, "white", 2)
    if sensitivity.shape != white.shape:
        raise ValueError("sensitivity and white differ in length")
    if np.any(white < 0):
        raise ValueError("negative noise")
    level = float(np.mean(sensitivity ** 2 * white))
    return level / (2 * math.pi * offsets) ** 2


def flicker_phase_noise(offsets, sensitivity, excess):
    """Single-sided S_phi of slow current noise into the tank, excess[j, k] (A^2/Hz) at phase
    j and offset k: only the cycle's mean of Gamma times the noise amplitude converts,
    S_phi = <Gamma i>^2 / (qmax^2 (2 pi f)^2)."""
    offsets = _positive(offsets, "offsets")
    sensitivity = _finite(sensitivity, "sensitivity", 2)
    excess = np.asarray(excess, dtype=float)
    if excess.shape != (sensitivity.size, offsets.size):
        raise ValueError(f"excess is {excess.shape}, needs {(sensitivity.size, offsets.size)}")
    _finite(excess, "excess")
    if np.any(excess < 0):
        raise ValueError("negative noise")
    amplitude = np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0)
    return amplitude ** 2 / (2 * math.pi * offsets) ** 2


def pushing_phase_noise(offsets, gain, psd):
    """Single-sided S_phi of a slow quantity x with PSD psd (x^2/Hz) that moves the frequency
    by gain (Hz per unit of x): S_phi = gain^2 S_x / f^2."""
    offsets = _positive(offsets, "offsets")
    psd = _finite(psd, "psd")
    if psd.shape != offsets.shape:
        raise ValueError("psd and offsets differ in length")
    if np.any(psd < 0):
        raise ValueError("negative noise")
    gain = float(_finite([gain], "gain")[0])
    return gain ** 2 * psd / offsets ** 2


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from the single-sided phase PSD, L = S_phi / 2."""
    s_phi = _positive(s_phi, "S_phi")
    return 10 * np.log10(s_phi / 2)


def _positive(values, name):
    array = _finite(values, name)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    return array


def window_frequency(edges, start, stop):
    _, period = edge_fit(edges, start, stop)
    return 1.0 / period


def window_mean(t, y, edges, start, stop):
    """Time average of y over the whole cycles inside [start, stop]."""
    t = _finite(t, "t", 2)
    y = _finite(y, "y", 2)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(inside[0], inside[-1], 64 * (inside.size - 1) + 1)
    values = np.interp(grid, t, y)
    return float(np.mean(0.5 * (values[1:] + values[:-1])))


def pushing_gains(changes, shifts):
    """Gains (Hz per unit) of every slow quantity from steps: changes[m, i] is how far step m
    moved quantity i, shifts[m] how far it moved the frequency."""
    changes = np.asarray(changes, dtype=float)
    shifts = _finite(shifts, "shifts")
    if changes.ndim != 2 or changes.shape[0] != shifts.size or changes.shape[0] < changes.shape[1]:
        raise ValueError(f"{changes.shape} changes for {shifts.size} shifts")
    _finite(changes, "changes")
    gains, _, rank, _ = np.linalg.lstsq(changes, shifts, rcond=None)
    if rank < changes.shape[1]:
        raise ValueError("steps do not separate the quantities")
    return gains


def read_raw(path):
    """Every real vector of a one-plot ASCII raw file that ngspice's write made: {name: array}."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in header.get("flags", "").lower():
        raise ValueError(f"{path}: complex data")
    if index + count + 1 >= len(lines):
        raise ValueError(f"{path}: truncated variable list")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 2 or not fields[0].strip().isdigit():
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].strip())
    index += 1 + count
    if not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: no values")
    if len(set(names)) != len(names):
        names = _unique(names)

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise ValueError(f"{path}: unreadable value") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def _unique(names):
    seen = {}
    result = []
    for name in names:
        seen[name] = seen.get(name, 0) + 1
        result.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
    return result


def device_noise(vectors, output="onoise"):
    """Each device's noise power (V^2/Hz) at the output, from the densities (V/sqrt(Hz)) that
    ngspice lists for every device and its parts. A device's total is the vector whose name
    is followed by its parts' names; the totals must add up to the output's spectrum."""
    prefix = f"{output}_"
    spectrum = vectors.get(f"{output}_spectrum")
    if spectrum is None:
        raise ValueError(f"no {output}_spectrum")
    names = [name[len(prefix):] for name in vectors
             if name.startswith(prefix) and name != f"{output}_spectrum"]
    if not names:
        raise ValueError(f"no {output} device vectors")
    ordered = sorted(names)
    parts = set()
    for name in ordered:
        position = bisect.bisect_left(ordered, name + "_")
        if position < len(ordered) and ordered[position].startswith(name + "_"):
            parts.add(name)
    totals = {}
    for name in sorted(parts):
        if " " in name:
            continue
        totals[name] = np.asarray(vectors[prefix + name], dtype=float) ** 2
    if not totals:
        raise ValueError(f"no {output} device totals")

    total = np.sum(list(totals.values()), axis=0)
    reference = np.asarray(spectrum, dtype=float) ** 2
    if np.any(np.abs(total - reference) > TOTAL_MATCH * reference + 1e-60):
        worst = float(np.max(np.abs(total - reference) / np.maximum(reference, 1e-300)))
        raise ValueError(f"device totals miss the {output} spectrum by {worst:.1%}")
    return totals


def nodesets(vectors, nodes=(), prefixes=()):
    """.nodeset lines from an operating point that read_raw read, for the named nodes and every
    node under one of the prefixes. The models' internal nodes (named with #) cannot be named in a
    netlist, so they are left out."""
    found = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match is None or "#" in match.group(1):
            continue
        values = np.asarray(values, dtype=float)
        if values.shape != (1,):
            raise ValueError(f"{name} has {values.size} points, not one operating point")
        found[match.group(1)] = float(values[0])
    missing = [node for node in nodes if node not in found]
    missing += [prefix + "*" for prefix in prefixes if not any(node.startswith(prefix) for node in found)]
    if missing:
        raise ValueError(f"the operating point has no {', '.join(missing)}")
    chosen = [node for node in found if node in nodes or node.startswith(tuple(prefixes))]
    if not chosen:
        raise ValueError("no node chosen to start from")
    return [f".nodeset v({node})={found[node]:.9g}" for node in chosen]
