"""Waveform measurements on ngspice wrdata output."""

import math
import warnings

import numpy as np


def _vector(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def _sorted_vector(values, name, minimum=2, strict=False):
    array = _vector(values, name, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise ValueError(f"{name} is not sorted")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def read_wrdata(path, names, scale="time"):
    """The scale (time, or frequency for .ac) and the named columns of a wrdata file written with
    wr_singlescale and wr_vecnames."""
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    with open(path) as handle:
        header_line = ""
        for header_line in handle:
            if header_line.strip():
                break
        header = [field.lower() for field in header_line.split()]
        if not header:
            raise ValueError(f"{path}: empty file")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                table = np.loadtxt(handle, dtype=float, ndmin=2, comments=None)
        except (ValueError, UserWarning) as error:
            raise ValueError(f"{path}: unreadable data ({error})") from None

    if header[0] != scale:
        raise ValueError(f"{path}: first column is {header[0]!r}, not {scale}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name")
    if table.shape[1] != len(header):
        raise ValueError(f"{path}: {table.shape[1]} columns of data under {len(header)} names")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    # ngspice writes node voltages as v(name) when they are requested that way
    columns = {}
    for name in names:
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in header:
                columns[name] = header.index(candidate)
                break
        else:
            raise ValueError(f"{path}: no column {name!r} in {' '.join(header)}")

    result = {scale: _sorted_vector(table[:, 0], f"{path}: {scale}")}
    for name, index in columns.items():
        result[name] = table[:, index]
    return result


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level, on edge "rise" or "fall"."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = _sorted_vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    level = _number(level, "level")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency from the rising crossings between t_start and t_stop."""
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")

    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings in the window, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Reference edge times and fb minus ref for every pair closer than half a period."""
    ref = _sorted_vector(ref_edges, "ref_edges", strict=True)
    fb = _sorted_vector(fb_edges, "fb_edges", minimum=1, strict=True)
    half_period = 0.5 * np.median(np.diff(ref))

    # nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    error = nearest - ref

    keep = np.abs(error) < half_period
    return ref[keep], error[keep]


def lock_decision(times, errors, window_s, hold_cycles):
    """(True, start of the final quiet run) when it lasts hold_cycles, else (False, None)."""
    times = _sorted_vector(times, "times", strict=True)
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError("times and errors differ in length")
    window_s = _number(window_s, "window_s", positive=True)
    if isinstance(hold_cycles, bool) or not isinstance(hold_cycles, (int, np.integer)) or hold_cycles < 1:
        raise ValueError("hold_cycles must be a positive integer")
    hold_cycles = int(hold_cycles)

    # A missing cycle (no feedback edge near its reference edge) ends a quiet run as
    # an error outside the window would.
    period = np.median(np.diff(times))
    quiet = np.abs(errors) <= window_s
    joined = np.concatenate(([True], np.diff(times) < 1.5 * period))

    start = times.size
    while start > 0 and quiet[start - 1] and (start == times.size or joined[start]):
        start -= 1
    if times.size - start < hold_cycles:
        return False, None
    return True, float(times[start])
