"""Reference spur from the ripple on vctrl, and the lock point's net charge."""

import math

import numpy as np

from tools.measure import _number as _finite, crossings, read_wrdata

MIN_SAMPLES_PER_CYCLE = 20


def _window(time, value, fref, start, cycles):
    """The samples inside [start, start + cycles / fref], with both ends added by interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite value")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"the window must hold a whole number of at least 2 cycles, not {cycles}")
    fref = _finite(fref, "fref", positive=True)
    start = _finite(start, "start")
    stop = start + cycles / fref
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is not inside the waveform "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_CYCLE * cycles:
        raise ValueError(f"{np.count_nonzero(inside)} samples in {cycles} cycles, too few")
    t = np.concatenate(([start], time[inside], [stop]))
    return t, np.interp(t, time, value)


def cycle_means(time, value, fref, start, cycles):
    """Mean of value over each reference cycle of the window, and the cycles' centres."""
    t, v = _window(time, value, fref, start, cycles)
    period = 1.0 / fref
    means, centres = [], []
    for k in range(int(cycles)):
        a = start + k * period
        b = a + period
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        means.append(np.trapezoid(np.interp(tt, t, v), tt) / period)
        centres.append(a + 0.5 * period)
    return np.array(centres), np.array(means)


def detrended(time, value, fref, start, cycles):
    """The window with its drift taken off: a straight line through the cycle means, so a
    periodic ripple keeps every harmonic and a steady ramp leaves none."""
    centres, means = cycle_means(time, value, fref, start, cycles)
    slope, intercept = np.polyfit(centres, means, 1)
    t, v = _window(time, value, fref, start, cycles)
    return t, v - (slope * t + intercept), float(slope)


def harmonics(time, value, fref, start, cycles, count):
    """Peak amplitude of the drift-free window at 1 to count times fref, as an array of count."""
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, not {count}")
    t, v, _ = detrended(time, value, fref, start, cycles)
    span = t[-1] - t[0]
    result = []
    for n in range(1, int(count) + 1):
        phase = np.exp(-2j * np.pi * n * fref * t)
        result.append(2.0 / span * abs(np.trapezoid(v * phase, t)))
    return np.array(result)


def sideband_dbc(amplitude, kvco, harmonic, fref):
    """Narrow-band FM: a ripple of peak amplitude A at n fref on a control input of gain Kvco
    (Hz/V) gives each sideband at Kvco A / (2 n fref) of the carrier."""
    amplitude = _finite(amplitude, "amplitude")
    kvco = _finite(kvco, "kvco", positive=True)
    fref = _finite(fref, "fref", positive=True)
    if int(harmonic) != harmonic or harmonic < 1:
        raise ValueError(f"harmonic must be a positive whole number, not {harmonic}")
    if amplitude < 0:
        raise ValueError("amplitude must not be negative")
    if amplitude == 0:
        return -math.inf
    return 20.0 * math.log10(kvco * amplitude / (2.0 * harmonic * fref))


def point_spur(amplitudes, kvco, fref):
    """Worst sideband of one point: (dBc, harmonic, amplitude) over amplitudes at 1, 2, ... fref."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise ValueError("no harmonic amplitudes")
    levels = [sideband_dbc(a, kvco, n, fref) for n, a in enumerate(amplitudes, start=1)]
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1, float(amplitudes[worst])


def worst_point(points):
    """The point with the highest sideband; each point is a dict with key dbc."""
    if not points:
        raise ValueError("no points")
    for point in points:
        if not isinstance(point.get("dbc"), float) or math.isnan(point["dbc"]):
            raise ValueError(f"point without a sideband level: {point}")
    return max(points, key=lambda point: point["dbc"])


def local_gain(volts_low, hertz_low, volts_high, hertz_high):
    """Slope in Hz/V between two tuning points; it must be positive."""
    dv = _finite(volts_high, "upper vctrl") - _finite(volts_low, "lower vctrl")
    df = _finite(hertz_high, "upper frequency") - _finite(hertz_low, "lower frequency")
    if dv <= 0:
        raise ValueError("the upper point must lie above the lower one")
    if df <= 0:
        raise ValueError(f"frequency does not rise with vctrl ({df / 1e6:.2f} MHz over {dv * 1e3:.0f} mV)")
    return df / dv


# lock: where the net charge per reference cycle is zero

def edge_offsets(time, ref, fb, level, fref):
    """Reference rising edges and fb minus ref for each, where an fb edge lies within a quarter
    period."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    period = 1.0 / fref
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError(f"{ref_edges.size} ref and {fb_edges.size} fb edges")
    if np.any(np.abs(np.diff(ref_edges) - period) > 0.02 * period):
        raise ValueError("reference edges are not one period apart")
    offsets = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > 0.25 * period:
            raise ValueError(f"no fb edge within a quarter period of the ref edge at {edge * 1e9:.3f} ns")
        offsets.append(nearest - edge)
    return ref_edges, np.array(offsets)


def net_charges(time, vctrl, vc1, ref_edges, c1, c2, fref):
    """Charge into the filter over each reference cycle, from C1 v(vc1) + C2 v(vctrl) a quarter
    period before each reference edge, where the pump is idle."""
    period = 1.0 / fref
    samples = np.asarray(ref_edges, dtype=float) - 0.25 * period
    if samples.size < 2:
        raise ValueError("need two reference edges for a cycle")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("waveform does not cover every charge sample")
    charge = c1 * np.interp(samples, time, vc1) + c2 * np.interp(samples, time, vctrl)
    return np.diff(charge)


def next_offset(tries, slope_guess, min_span=0.0):
    """Next fb offset toward zero net charge from (offset, charge) tries: a Newton step on
    slope_guess from one try, a secant through the two tries nearest zero from more, unless
    those lie closer than min_span."""
    if not tries:
        raise ValueError("no try to start from")
    slope_guess = _finite(slope_guess, "slope guess", positive=True)
    for offset, charge in tries:
        _finite(offset, "offset")
        _finite(charge, "charge")
    nearest = sorted(tries, key=lambda pair: abs(pair[1]))
    offset, charge = nearest[0]
    slope = slope_guess
    if len(nearest) > 1:
        other_offset, other_charge = nearest[1]
        if abs(other_offset - offset) >= max(min_span, 1e-18):
            chord = (charge - other_charge) / (offset - other_offset)
            # net charge rises with the fb delay; a chord that does not is noise between close tries
            if chord > 0:
                slope = chord
    return offset - charge / slope


def read_point(path):
    """A lock run's waveform file."""
    return read_wrdata(path, ["ref", "fb", "vctrl", "vc1", "cscale", "vddv"])
