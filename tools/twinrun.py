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


def preset_band(bands, corner, fref):
    """Band of a table {corner: {reference Hz: band}} for this corner and reference."""
    if corner not in bands:
        raise ValueError(f"no preset band for corner {corner!r}")
    by_reference = bands[corner]
    if fref not in by_reference:
        raise ValueError(f"no preset band for corner {corner!r} at {fref / 1e6:.6g} MHz")
    band = by_reference[fref]
    if not (isinstance(band, int) and 0 <= band <= 15):
        raise ValueError(f"preset band {band!r} for corner {corner!r} is not 0 to 15")
    return band


def band_miss(volts, hertz, target, preset_v, distance_v):
    """Lock point of a swept band and the way it misses: (vlock or None, 0 when vlock lies in the
    window and distance_v from the preset, +1 when a faster band is needed, -1 a slower one).
    A lock point too near the preset asks for the band that moves it across the preset, since
    that one lands about a band step minus the small distance away, inside the window."""
    _finite(target, preset_v, distance_v)
    vlock = table_lock_point(volts, hertz, target)
    if vlock is None:
        return None, (1 if target > hertz[-1] else -1)
    if vlock > VCTRL_HIGH:
        return vlock, 1
    if vlock < VCTRL_LOW:
        return vlock, -1
    if abs(vlock - preset_v) < distance_v:
        return vlock, (1 if vlock >= preset_v else -1)
    return vlock, 0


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
    """Oscillator cycles between consecutive feedback rising edges.

    The divider's delay can put every feedback edge within a picosecond of a tank edge, and
    then jitter moves single tank edges from one cycle to the next (31 and 33). The count
    boundaries are therefore moved by the mean lag so that they fall midway between tank edges.
    """
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    return edge_counts(tank_edges, fb_edges)


def edge_counts(tank_edges, fb_edges):
    """Tank edges in each feedback cycle, counted between boundaries midway between tank edges."""
    tank_edges = np.asarray(tank_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise ValueError("fewer than two feedback edges")
    if tank_edges.size < 3:
        raise ValueError("fewer than three tank edges")
    period = float(np.median(np.diff(tank_edges)))
    after = np.searchsorted(tank_edges, fb_edges)
    inside = (after > 0) & (after < tank_edges.size)
    if not np.any(inside):
        raise ValueError("no feedback edge lies between two tank edges")
    lag = (fb_edges[inside] - tank_edges[after[inside] - 1]) / period
    angle = np.angle(np.mean(np.exp(2j * np.pi * lag)))
    mean_lag = (angle / (2 * np.pi)) % 1.0
    boundaries = fb_edges + (0.5 - mean_lag) * period
    counts = np.histogram(tank_edges, bins=boundaries)[0]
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


def reference_starts(first_start, period, count, step_cycle, step_s):
    """Start times of the reference's rising edges, cycle 0 first, every edge from step_cycle
    on moved later by step_s."""
    _finite(first_start, period, step_s)
    if period <= 0 or count < 1 or not 0 < step_cycle < count:
        raise ValueError("reference schedule is inconsistent")
    cycles = np.arange(count)
    return first_start + cycles * period + np.where(cycles >= step_cycle, step_s, 0.0)


def reference_pwl(starts, period, high, edge=50e-12):
    """Points of a PWL reference with edge-long ramps and half a period high from each start."""
    starts = np.asarray(starts, dtype=float)
    if starts.size < 1 or starts[0] <= 0:
        raise ValueError("the first reference edge must start after time zero")
    if np.any(np.diff(starts) < period - 1e-15):
        raise ValueError("reference edges closer than a period")
    if not 0 < edge < period / 2:
        raise ValueError("edge must be shorter than half a period")
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, high), (start + period / 2, high),
                   (start + period / 2 + edge, 0.0)]
    return points


def pwl_source(name, positive, negative, points, per_line=4):
    """ngspice PWL voltage source over several lines."""
    pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    lines = [f"{name} {positive} {negative} pwl("]
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[k:k + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def reference_start(ref_edges, fb_edges, period, source_delay, edge, settle, release, start_error):
    """Start of the source edge for cycle 0, whose reference reaches the PFD start_error before
    the first feedback edge half a nanosecond after release, and the delay from the middle of a
    source edge to the PFD. The source's edges start at source_delay plus whole periods."""
    _finite(period, source_delay, edge, settle, release, start_error)
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    ref = ref[ref > settle]
    if ref.size < 3:
        raise ValueError("fewer than three reference edges after settling")
    middles = source_delay + edge / 2 + period * np.round((ref - source_delay - edge / 2) / period)
    delay = float(np.median(ref - middles))
    after = fb[fb > release + 0.5e-9]
    if after.size == 0:
        raise ValueError("no feedback edge after release")
    return float(after[0] - start_error - delay - edge / 2), delay


def step_errors(ref_edges, fb_edges, first_ref, count, step_cycle, step_s, jump_tolerance_s=None):
    """Reference edges at the PFD from cycle 0 (the one at first_ref) on, and fb minus ref in each
    of count cycles, checked for a feedback edge in every cycle and for the step at step_cycle,
    within a quarter of the step unless jump_tolerance_s is given (a run without the step)."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2:
        raise ValueError("fewer than two reference edges")
    period = float(np.median(np.diff(ref)))
    ref = ref[ref > first_ref - period / 2][:count]
    if ref.size != count:
        raise ValueError(f"{ref.size} reference edges from cycle 0 on, expected {count}")
    if abs(ref[0] - first_ref) > 20e-12:
        raise ValueError(f"cycle 0 reached the PFD {(ref[0] - first_ref) * 1e12:.1f} ps off its place")
    times, errors = measure.phase_errors(ref, fb_edges)
    if times.size != ref.size:
        raise ValueError(f"only {times.size} of {ref.size} cycles have a feedback edge within half a period")
    jump = errors[step_cycle] - errors[step_cycle - 1]
    tolerance = abs(step_s) / 4 if jump_tolerance_s is None else jump_tolerance_s
    if abs(jump + step_s) > tolerance:
        raise ValueError(f"the error moved {jump * 1e12:.1f} ps at the step cycle, "
                         f"not {-step_s * 1e12:.0f} ps")
    return times, errors


def sweep_pieces(points, size):
    """Set points in runs of size, each after the last point of the run before it as a lead-in:
    [(lead-in or None, points of the run), ...]."""
    points = [float(point) for point in points]
    _finite(*points)
    if size < 1 or len(points) < 2:
        raise ValueError("a sweep needs two or more points and a run of one or more")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("sweep points must rise")
    return [(points[k - 1] if k else None, points[k:k + size]) for k in range(0, len(points), size)]


def sweep_source(name, positive, negative, values, start, slot, ramp=1e-9):
    """Stepped PWL source: values[0] until start + slot, then each next value from the start of
    its slot, reached over ramp."""
    values = [float(value) for value in values]
    _finite(start, slot, ramp, *values)
    if not (values and start >= 0 and 0 < ramp < slot):
        raise ValueError("sweep schedule is inconsistent")
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], start=1):
        begin = start + k * slot
        points += [(begin - ramp, values[k - 1]), (begin, value)]
    return pwl_source(name, positive, negative, points)


def interpolate_control(points, target, largest_step=0.05):
    """Control voltage where the deck runs at target, from measured (vctrl, frequency) points.
    Linear between the nearest points below and above target; outside them, along the chord of
    the two points nearest target, at most largest_step beyond the nearer."""
    if len(points) < 2:
        raise ValueError("two or more measured points are needed")
    _finite(target, largest_step, *[value for point in points for value in point])
    below = [point for point in points if point[1] <= target]
    above = [point for point in points if point[1] > target]
    if below and above:
        (v1, f1), (v2, f2) = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
        return float(v1 + (target - f1) * (v2 - v1) / (f2 - f1))
    nearest = sorted(points, key=lambda point: abs(point[1] - target))
    (v1, f1), (v2, f2) = nearest[0], nearest[1]
    if v1 == v2 or (f1 - f2) / (v1 - v2) <= 0:
        raise ValueError("the two points nearest target do not rise with control voltage")
    step = (target - f1) * (v1 - v2) / (f1 - f2)
    return float(v1 + np.clip(step, -largest_step, largest_step))

