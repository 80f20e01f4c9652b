"""Arithmetic of the two-run loop bench: band choice, tuning curve, start phase and cycle checks."""

import math

import numpy as np

from tools import measure

# a lock point this far inside the 0.3 to 0.9 V window keeps the pump in saturation
VCTRL_LOW = 0.32
VCTRL_HIGH = 0.88


def _finite(*values):
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")


def read_tuning(path):
    """Band table written by the osc bench: {band: (vctrl array, frequency array)}."""
    table = {}
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["band", "vctrl_v", "frequency_hz"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected three fields")
            try:
                band, vctrl, frequency = int(fields[0]), float(fields[1]), float(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            _finite(vctrl, frequency)
            table.setdefault(band, []).append((vctrl, frequency))
    if sorted(table) != list(range(16)):
        raise ValueError(f"{path}: bands {sorted(table)} are not 0 to 15")
    result = {}
    for band, points in table.items():
        points.sort()
        if len(points) < 3:
            raise ValueError(f"{path}: band {band} has fewer than three points")
        result[band] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return result


def fit_band(vctrl, frequency):
    """Quadratic through the band's points: (a0, a1, a2) with f = a0 + a1 v + a2 v^2."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 3 or vctrl.size != frequency.size:
        raise ValueError("a band needs three or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("tuning points are not finite")
    a2, a1, a0 = np.polyfit(vctrl, frequency, 2)
    return a0, a1, a2


def lock_point(coefficients, target):
    """Control voltage in the window where the fitted band reaches target, or None."""
    a0, a1, a2 = coefficients
    _finite(a0, a1, a2, target)
    grid = np.linspace(0.2, 1.0, 801)
    error = a0 + a1 * grid + a2 * grid ** 2 - target
    change = np.where(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if change.size != 1:
        return None
    k = change[0]
    return float(grid[k] - error[k] * (grid[k + 1] - grid[k]) / (error[k + 1] - error[k]))


def choose_band(table, target, preset_v, distance_v):
    """Band whose lock point lies inside the window, at least distance_v from the preset,
    and otherwise nearest the preset. Returns (band, lock voltage)."""
    _finite(target, preset_v, distance_v)
    best = None
    for band in sorted(table):
        vlock = lock_point(fit_band(*table[band]), target)
        if vlock is None or not VCTRL_LOW <= vlock <= VCTRL_HIGH:
            continue
        distance = abs(vlock - preset_v)
        if distance < distance_v:
            continue
        if best is None or distance < best[2]:
            best = (band, vlock, distance)
    if best is None:
        raise ValueError(f"no band locks {target / 1e9:.4f} GHz inside the window")
    return best[0], best[1]


def start_phase(f_preset, ndiv, fref, t_release, first_ref_edge, lag_s):
    """Initial divided phase, in cycles, that puts a feedback rising edge lag_s after a
    reference edge at release, for a free-running feedback of f_preset / ndiv."""
    _finite(f_preset, fref, t_release, first_ref_edge, lag_s)
    if f_preset <= 0 or fref <= 0 or ndiv <= 0:
        raise ValueError("frequencies and the division must be positive")
    period = 1.0 / fref
    cycles = math.floor((t_release - first_ref_edge) / period) + 1
    edge = first_ref_edge + cycles * period + lag_s
    phase = -edge * f_preset / ndiv
    return phase - math.floor(phase)


def divider_counts(time, tank, fb_edges):
    """Oscillator cycles between consecutive feedback rising edges."""
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise ValueError("fewer than two feedback edges")
    counts = np.histogram(tank_edges, bins=fb_edges)[0]
    return counts.astype(int)


def correction(times, errors, vctrl_time, vctrl):
    """Sign check of the first cycles in lock: +1 when vctrl moves against the phase error
    (up for a lagging feedback), -1 when it moves with it."""
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    if errors.size < 3:
        raise ValueError("fewer than three cycles")
    start = float(np.interp(times[0], vctrl_time, vctrl))
    stop = float(np.interp(times[-1], vctrl_time, vctrl))
    moved = stop - start
    lag = float(np.mean(errors[:2]))
    if lag == 0 or moved == 0:
        raise ValueError("no phase error or no movement to judge")
    return 1 if (moved > 0) == (lag > 0) else -1


def sweep_table(time, tank, vctrl, start, slot, settle, points):
    """Control voltage and tank frequency in each slot of a stepped sweep."""
    if not (slot > settle > 0 and start >= 0 and points >= 2):
        raise ValueError("sweep schedule is inconsistent")
    if time[-1] < start + points * slot - 1e-12:
        raise ValueError("run ends before the last sweep point")
    volts, hertz = [], []
    for k in range(points):
        begin = start + k * slot + settle
        end = start + (k + 1) * slot
        inside = (time >= begin) & (time <= end)
        volts.append(float(np.mean(vctrl[inside])))
        hertz.append(measure.frequency(time, tank, 0.0, begin, end))
    return np.array(volts), np.array(hertz)


def table_lock_point(volts, hertz, target):
    """Control voltage where a measured, rising tuning curve crosses target (linear between points)."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 2 or volts.size != hertz.size:
        raise ValueError("a tuning curve needs two or more points")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError("tuning curve is not rising in control voltage")
    if not hertz[0] <= target <= hertz[-1]:
        return None
    return float(np.interp(target, hertz, volts))


def table_gain(volts, hertz, vlock):
    """Local gain in Hz/V of the segment that holds vlock."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    k = int(np.clip(np.searchsorted(volts, vlock) - 1, 0, volts.size - 2))
    return float((hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k]))


def ftune_line(volts, hertz):
    """ngspice .func of the tuning curve, held flat beyond its ends."""
    pairs = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in zip(volts, hertz))
    return f".func ftune(x) {{pwl(x, {pairs})}}"
