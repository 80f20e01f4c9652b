"""Fits and figures of the model bench: filter, pump, preset, dividers, tuning and the loop."""

import math
import pathlib
import re

import numpy as np

from tools import loopcalc


def _array(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs {minimum} or more values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def read_table(path, scale, names):
    """Columns of a wrdata file whose first column is the analysis scale (v-sweep, frequency)."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if not header or header[0].lower() != scale:
        raise ValueError(f"{path}: first column is not {scale}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    lower = [name.lower() for name in header]
    result = {scale: table[:, 0]}
    for name in names:
        if name.lower() not in lower[1:]:
            raise ValueError(f"{path}: no column {name}")
        result[name] = table[:, lower.index(name.lower(), 1)]
    return result


# filter

def filter_admittance(frequency, r, c1, c2):
    """Admittance of C2 across R in series with C1."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def _filter_caps(s, admittance, tau):
    """C1 and C2 by least squares for a fixed R C1, from Y / s = C2 + C1 / (1 + s tau)."""
    target = admittance / s
    basis = np.column_stack((1 / (1 + s * tau), np.ones_like(s)))
    stacked = np.vstack((basis.real, basis.imag))
    values = np.concatenate((target.real, target.imag))
    (c1, c2), *_ = np.linalg.lstsq(stacked, values, rcond=None)
    model = s * c2 + s * c1 / (1 + s * tau)
    error = np.max(np.abs(model - admittance) / np.abs(admittance))
    return c1, c2, error


def fit_filter(frequency, admittance):
    """R, C1, C2 and the largest relative admittance error from an AC run of the filter.

    R C1 is searched in log steps and refined by golden section; C1 and C2 are linear for
    each R C1, so the fit holds whichever of them is the larger.
    """
    frequency = _array(frequency, "frequency", 6)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("admittance must be finite and one value a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must rise from above zero")
    if np.any(np.abs(admittance) == 0):
        raise ValueError("admittance is zero somewhere")
    s = 2j * math.pi * frequency

    grid = np.logspace(math.log10(0.01 / frequency[-1]), math.log10(100 / frequency[0]), 400)
    errors = [_filter_caps(s, admittance, tau)[2] for tau in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if _filter_caps(s, admittance, math.exp(first))[2] < _filter_caps(s, admittance, math.exp(second))[2]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    c1, c2, error = _filter_caps(s, admittance, tau)
    if not (c1 > 0 and c2 > 0):
        raise ValueError(f"filter fit gives C1 = {c1:.3g} F, C2 = {c2:.3g} F")
    return {"r": tau / c1, "c1": float(c1), "c2": float(c2), "residual": float(error)}


# straight lines: preset source, pulsed charge, DC slope

def line_fit(x, y):
    """Slope, intercept and the largest residual of a least-squares line."""
    x = _array(x, "x")
    y = _array(y, "y")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + intercept))))
    return float(slope), float(intercept), residual


def tap_source(volts, currents):
    """Open-circuit voltage and source resistance of a tap, from the current it drives into
    a node held at each voltage (positive into the node)."""
    slope, intercept, residual = line_fit(volts, currents)
    if not slope < 0:
        raise ValueError(f"tap current rises with the node voltage (slope {slope:.3g} A/V)")
    return {"volts": -intercept / slope, "ohms": -1 / slope, "residual": residual}


def pulse_fit(offsets, charges):
    """Effective pump current and the offset of zero net charge.

    offsets are fb edge minus ref edge in s (fb late is positive, which gives UP, so charge
    rises with the offset); charges are the net charge into the filter per cycle in C.
    """
    slope, intercept, residual = line_fit(offsets, charges)
    if not slope > 0:
        raise ValueError(f"net charge falls with the fb delay (slope {slope:.3g} A)")
    return {"icp": slope, "offset": -intercept / slope, "residual": residual}


def near_lock_fit(offsets, charges, span=10e-12, least=3):
    """Charge slope about the offset of zero net charge, where the loop sits in lock.

    offsets and charges as pulse_fit's. The zero is read where the charges, taken in order of
    offset, change sign (linear between the two points); the line is fitted through the points
    within span of it, at least `least` of them, and gives the slope and its own zero.
    """
    offsets = _array(offsets, "offsets", 2)
    charges = _array(charges, "charges", 2)
    if offsets.size != charges.size:
        raise ValueError("offsets and charges differ in length")
    order = np.argsort(offsets)
    x, y = offsets[order], charges[order]
    if np.any(np.diff(x) == 0):
        raise ValueError("two charges at one offset")
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    falling = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if falling.size or rising.size != 1:
        raise ValueError(f"the net charge does not cross zero once, rising, over {x[0] * 1e12:.1f} "
                         f"to {x[-1] * 1e12:.1f} ps")
    k = int(rising[0])
    zero = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    if zero - span < x[0] or zero + span > x[-1]:
        raise ValueError(f"the zero at {zero * 1e12:.2f} ps lies within {span * 1e12:.0f} ps of the "
                         "measured offsets' end")
    inner = np.abs(x - zero) <= span * (1 + 1e-9)
    if np.count_nonzero(inner) < least:
        raise ValueError(f"{np.count_nonzero(inner)} offsets lie within {span * 1e12:.0f} ps of the zero")
    fit = pulse_fit(x[inner], y[inner])
    fit["zero"] = float(zero)
    fit["points"] = int(np.count_nonzero(inner))
    return fit


def outer_lines(offsets, charges, beyond=50e-12):
    """Lines of charge against offset through the points beyond `beyond` on each side, where the
    curve is flatter than near lock: {"up": (slope, charge at zero offset), "dn": (...)}, "up" for
    fb late (positive offsets), at least two points a side."""
    offsets = _array(offsets, "offsets", 4)
    charges = _array(charges, "charges", 4)
    if offsets.size != charges.size:
        raise ValueError("offsets and charges differ in length")
    lines = {}
    for side, pick in (("up", offsets >= beyond), ("dn", offsets <= -beyond)):
        if np.count_nonzero(pick) < 2:
            raise ValueError(f"{np.count_nonzero(pick)} offsets lie beyond {beyond * 1e12:.0f} ps on the {side} side")
        slope, intercept, _ = line_fit(offsets[pick], charges[pick])
        if not slope > 0:
            raise ValueError(f"net charge falls with the fb delay on the {side} side (slope {slope:.3g} A)")
        lines[side] = (slope, intercept)
    return lines


def knee(near, offset, line):
    """Offset at which the near-lock line near * (e - offset) meets an outer line (slope, charge
    at zero offset), or None where they meet on the zero's far side or not at all."""
    if near == line[0]:
        return None
    return (line[1] + near * offset) / (near - line[0])


def two_line_charge(error, near, offset, up, dn):
    """Net charge of a cycle at fb offset `error`: the near-lock line near * (error - offset) from
    its zero out to where it meets the outer line of that side (up for fb late, dn for fb early,
    each (slope, charge at zero offset)), and the outer line beyond. The model's pump takes the
    same law."""
    line = up if error >= offset else dn
    meet = knee(near, offset, line)
    if meet is not None and (meet - offset) * (error - meet) > 0:
        return line[0] * error + line[1]
    return near * (error - offset)


def held_charges(time, current, ref_edges, period):
    """Net charge into a node held by a source over each reference cycle: the source's current
    (positive into the node) integrated between samples a quarter period before each reference
    edge, where the pump is idle."""
    time = _array(time, "time", 2)
    current = _array(current, "current", 2)
    if time.size != current.size:
        raise ValueError("time and current differ in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    ref_edges = _array(ref_edges, "reference edges", 2)
    samples = ref_edges - 0.25 * period
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("waveform does not cover every charge sample")
    total = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.diff(np.interp(samples, time, total))


# dividers

def stage_delay(input_edges, output_edges, input_period):
    """Mean delay from the last input crossing (either direction) to each output edge.

    Each delay must be shorter than half the input period, or the stage could have been
    triggered by the crossing before, and the spread must be small.
    """
    input_edges = _array(input_edges, "input edges", 2)
    output_edges = _array(output_edges, "output edges", 1)
    output_edges = output_edges[output_edges > input_edges[0]]
    if output_edges.size == 0:
        raise ValueError("no output edge follows an input crossing")
    index = np.searchsorted(input_edges, output_edges) - 1
    delays = output_edges - input_edges[index]
    mean = float(np.mean(delays))
    if mean >= 0.45 * input_period:
        raise ValueError(f"stage delay {mean * 1e12:.1f} ps is near half the input period")
    if np.ptp(delays) > 0.1 * input_period:
        raise ValueError(f"stage delay spreads over {np.ptp(delays) * 1e12:.1f} ps")
    return mean


# tuning

def band_step(table, band):
    """Mid-window frequency step to the neighbouring bands (the larger of the two)."""
    steps = []
    for other in (band - 1, band + 1):
        if other in table:
            steps.append(abs(np.interp(0.6, *table[band]) - np.interp(0.6, *table[other])))
    if not steps:
        raise ValueError(f"band {band} has no neighbour")
    return max(steps)


def search_bands(table, targets, low=0.3, high=0.9):
    """Bands whose low to high range comes within one band step of a target."""
    picked = []
    for band in sorted(table):
        volts, hertz = table[band]
        bottom, top = np.interp(low, volts, hertz), np.interp(high, volts, hertz)
        step = band_step(table, band)
        if any(bottom - step <= target <= top + step for target in targets):
            picked.append(band)
    if not picked:
        raise ValueError("no band comes near a target")
    return picked


def local_slope(volts, hertz, vctrl):
    """Slope in Hz/V of the table segment that holds vctrl."""
    volts = _array(volts, "volts")
    hertz = _array(hertz, "hertz")
    if volts.size != hertz.size or np.any(np.diff(volts) <= 0):
        raise ValueError("table voltages must rise, one frequency each")
    if not volts[0] <= vctrl <= volts[-1]:
        raise ValueError(f"{vctrl:.3f} V is outside the table")
    k = int(np.clip(np.searchsorted(volts, vctrl, side="right") - 1, 0, volts.size - 2))
    return float((hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k]))


def trim_code(f_low, f_high, fref, constant):
    """Code the logic's trim picks: the nearest integer to its constant K over the difference of
    the two both-edge counts over 1024 reference cycles (64 times the frequency step over fref)."""
    difference = 64.0 * (f_high - f_low) / fref
    if not difference > 0:
        raise ValueError("the band does not tune between the trim taps")
    return int(np.clip(round(constant / difference), 1, 31))


def trim_target(fref, span, constant):
    """Code times band-average gain in Hz/V that the trim aims at: trim_code's rule solved for
    an exact code, K / code = 64 (f_high - f_low) / fref with f_high - f_low = Kvco span."""
    for value, name in ((fref, "fref"), (span, "span"), (constant, "constant")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return constant * fref / (64.0 * span)


def trim_constant(path):
    """The trim constant K as the logic states it (localparam int K in rtl/dubcp_gain_code.sv)."""
    found = re.findall(r"localparam\s+int\s+K\s*=\s*([0-9]+)\s*;", pathlib.Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"no single trim constant K in {path}")
    return int(found[0])


# pump table

def interpolate_pulse(rows, code, vctrl):
    """Effective current at (code, vctrl), linear in vctrl then in code, from
    {code: (vctrl array, current array)}. code must lie inside the measured codes."""
    codes = sorted(rows)
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} is outside the measured codes {codes[0]} to {codes[-1]}")

    def at(measured):
        volts, currents = rows[measured]
        if not volts[0] <= vctrl <= volts[-1]:
            raise ValueError(f"{vctrl:.3f} V is outside the pulsed points")
        return float(np.interp(vctrl, volts, currents))

    upper = min(c for c in codes if c >= code)
    lower = max(c for c in codes if c <= code)
    if upper == lower:
        return at(lower)
    weight = (code - lower) / (upper - lower)
    return (1 - weight) * at(lower) + weight * at(upper)


# loop

def loop_figures(icp, kvco, r, c1, c2, n=32):
    loop = loopcalc.Loop(icp, kvco, r, c1, c2, n)
    return {
        "bandwidth": loopcalc.bandwidth(loop),
        "margin": loopcalc.phase_margin(loop),
        "crossover": loopcalc.crossover(loop),
    }


def linear_step(icp, kvco, r, c1, c2, fref, step_s, cycles, n=32, substeps=40):
    """Phase error (fb edge minus ref edge, s) of the continuous linear loop after the
    reference edges move later by step_s, sampled once a reference cycle from the step on.

    The pump's average current is icp times the error over the period, into C2 at vctrl,
    with R to C1; the oscillator runs kvco Hz/V from its lock point.
    """
    for value, name in ((icp, "icp"), (kvco, "kvco"), (r, "r"), (c1, "c1"), (c2, "c2"), (fref, "fref")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive")
    period = 1 / fref
    # state: error e, vctrl deviation v, C1 deviation u
    matrix = np.array([
        [0.0, -kvco / (n * fref), 0.0],
        [icp * fref / c2, -1 / (r * c2), 1 / (r * c2)],
        [0.0, 1 / (r * c1), -1 / (r * c1)],
    ])
    state = np.array([-step_s, 0.0, 0.0])
    dt = period / substeps
    out = [state[0]]
    for _ in range(cycles):
        for _ in range(substeps):
            k1 = matrix @ state
            k2 = matrix @ (state + 0.5 * dt * k1)
            k3 = matrix @ (state + 0.5 * dt * k2)
            k4 = matrix @ (state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        out.append(state[0])
    return np.array(out)


def step_deviation_pct(model_errors, linear_errors, step_s):
    """Largest difference of two error sequences, cycle by cycle, in percent of the step."""
    model_errors = _array(model_errors, "model errors")
    linear_errors = _array(linear_errors, "linear errors")
    if model_errors.size != linear_errors.size:
        raise ValueError("the responses differ in length")
    if step_s == 0 or not math.isfinite(step_s):
        raise ValueError("the step must be finite and not zero")
    return float(100 * np.max(np.abs(model_errors - linear_errors)) / abs(step_s))


# harness output

def read_result(text, keys, may_be_nan=()):
    """The `name = value` lines of a testbench run, every key required and numeric; only the
    keys in may_be_nan may read nan."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in keys:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} reads {match.group(2)!r}") from None
            if math.isinf(value) or (math.isnan(value) and match.group(1) not in may_be_nan):
                raise ValueError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return found


def farthest_from(values, centre):
    """The value farthest from centre (the first of equals)."""
    values = _array(values, "values", 1)
    return float(values[int(np.argmax(np.abs(values - centre)))])
