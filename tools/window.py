"""Window detector measurements: flag state, threshold search and the sampled-flag sequence."""

import numpy as np

from tools.measure import crossings

RAIL_FRACTION = 0.15


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time is not finite and sorted")
    arrays = []
    for wave in waves:
        array = np.asarray(wave, dtype=float)
        if array.shape != time.shape:
            raise ValueError("a wave differs in length from time")
        if not np.all(np.isfinite(array)):
            raise ValueError("a wave contains a non-finite value")
        arrays.append(array)
    return time, arrays


def flagged(time, flag, vdd, start):
    """True when the flag is set at the end of the run. It must be low at start, and its last
    point must sit near a rail."""
    time, (flag,) = _waves(time, flag)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the run")
    margin = RAIL_FRACTION * vdd
    if np.interp(start, time, flag) > margin:
        raise ValueError("the flag is not low at the start of the run")
    last = flag[-1]
    if margin < last < vdd - margin:
        raise ValueError(f"the flag ends at {last:.3f} V, between the rails")
    return bool(last >= vdd - margin)


def mean_offset(offsets, spread):
    """Mean of the per-cycle fb offsets, which must agree within spread."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 1 or not np.all(np.isfinite(offsets)):
        raise ValueError("no usable offsets")
    if np.ptp(offsets) > spread:
        raise ValueError(f"offsets wander by {np.ptp(offsets) * 1e12:.2f} ps")
    return float(np.mean(offsets))


def threshold(tries, sign):
    """Smallest offset magnitude that flags on one side, from [(measured offset, flagged), ...],
    and the largest magnitude below it that did not flag. The zero try counts on both sides, so
    the smallest can be a hair below zero. The tries must be monotonic: no flag below an offset
    that stays quiet."""
    if sign not in (1, -1):
        raise ValueError("sign must be 1 or -1")
    side = [(sign * offset, bool(hit)) for offset, hit in tries if sign * offset >= -1e-12]
    if not side:
        raise ValueError("no tries on this side")
    hits = [size for size, hit in side if hit]
    quiet = [size for size, hit in side if not hit]
    if not hits:
        raise ValueError(f"no try flags, the largest reaches {max(size for size, _ in side) * 1e12:.1f} ps")
    smallest = min(hits)
    if quiet and max(quiet) > smallest:
        raise ValueError(f"{max(quiet) * 1e12:.1f} ps stays quiet above a flag at {smallest * 1e12:.1f} ps")
    below = max([size for size in quiet if size < smallest], default=None)
    return smallest, below


def grid_steps(top, resolution):
    """Steps of the grid that halving 0 to top reaches once a step is within resolution."""
    if not top > 0 or not resolution > 0:
        raise ValueError("needs a positive top and resolution")
    steps = 1
    while top / steps > resolution:
        steps *= 2
    return steps


def search(run, sign, top, resolution, guess):
    """Threshold on one side: the smallest grid offset that flags, found from guess outward. run(offset) gives
    (measured offset, flagged). The grid is the one that bisecting 0 to top at this resolution
    lands on, so for a detector whose flag grows with the offset the last quiet and first
    flagged offsets are those that bisection from 0 and top would end with. Returns every try in
    order, the zero try first."""
    if sign not in (1, -1):
        raise ValueError("sign must be 1 or -1")
    steps = grid_steps(top, resolution)
    size = top / steps
    tries = {}

    def flags(k):
        if k not in tries:
            tries[k] = run(sign * k * size)
        return tries[k][1]

    if flags(0):
        return list(tries.values())

    # gallop away from the guess until a quiet and a flagged point bracket the threshold
    start = min(max(round(guess / size), 1), steps)
    reach = 1
    if flags(start):
        hit, quiet = start, None
        while quiet is None:
            k = max(hit - reach, 0)
            if flags(k):
                hit = k
                reach *= 2
            else:
                quiet = k
    else:
        quiet, hit = start, None
        while hit is None:
            if quiet == steps:
                raise ValueError(f"no flag at the top of the search, {tries[steps][0] * 1e12:.1f} ps")
            k = min(quiet + reach, steps)
            if flags(k):
                hit = k
            else:
                quiet = k
                reach *= 2

    # bisection inside the bracket
    while hit - quiet > 1:
        middle = (quiet + hit) // 2
        if flags(middle):
            hit = middle
        else:
            quiet = middle
    return list(tries.values())


def last_pulses(time, up, dn, vdd, after):
    """Widths of the last complete UP and DN pulses that start after `after`, and the time both
    are high."""
    time, (up, dn) = _waves(time, up, dn)
    level = 0.5 * vdd
    pulses = []
    for name, wave in (("UP", up), ("DN", dn)):
        rises = _rises(time, wave, level)
        falls = _falls(time, wave, level)
        rises = rises[rises > after]
        complete = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
        if not complete:
            raise ValueError(f"no complete {name} pulse after {after * 1e9:.3f} ns")
        pulses.append(complete[-1])
    (up_rise, up_fall), (dn_rise, dn_fall) = pulses
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    return up_fall - up_rise, dn_fall - dn_rise, overlap


def _rises(time, wave, level):
    return crossings(time, wave, level, "rise")


def _falls(time, wave, level):
    return crossings(time, wave, level, "fall")


def sampled_sequence(time, flag, sample, clear, clock, vdd, t_zero, t_stop):
    """The flag through the sampling flop: offset on until t_zero, removed until t_stop, then fb
    stopped. Returns the event times and the 0/1 outcomes."""
    time, (flag, sample, clear, clock) = _waves(time, flag, sample, clear, clock)
    if not time[0] < t_zero < t_stop < time[-1]:
        raise ValueError("t_zero and t_stop must lie in order inside the run")
    level = 0.5 * vdd
    edges = _rises(time, clock, level)
    if edges.size < 4:
        raise ValueError(f"{edges.size} clock edges, the run is too short")
    period = float(np.median(np.diff(edges)))
    flag_up, flag_down = _rises(time, flag, level), _falls(time, flag, level)
    sample_up = _rises(time, sample, level)
    clear_up = _rises(time, clear, level)

    result = {"caught": 0, "stopped": 0, "sets": int(flag_up.size)}
    first = flag_up[flag_up < t_zero]
    if first.size == 0:
        return result
    result["set_s"] = float(first[0])

    # caught: the sample rises on the first clock edge after the flag, the clear follows
    # one edge later and the flag falls while the clear is high
    catch = edges[edges > first[0]]
    taken = sample_up[sample_up > first[0]]
    if catch.size < 2 or taken.size == 0 or not 0 <= taken[0] - catch[0] < 0.25 * period:
        return result
    cleared = clear_up[clear_up > taken[0]]
    if cleared.size == 0 or not 0 <= cleared[0] - catch[1] < 0.25 * period:
        return result
    drop = flag_down[flag_down > cleared[0]]
    if drop.size == 0 or drop[0] - cleared[0] > period:
        return result
    result["clear_s"] = float(drop[0] - cleared[0])

    # stays clear: no flag, sample or clear rise in the last two clock periods before t_stop,
    # and all three low there
    quiet_from = t_stop - 2 * period
    window = (time >= quiet_from) & (time <= t_stop)
    events = np.concatenate([flag_up, sample_up, clear_up])
    low = all(np.max(wave[window]) < level for wave in (flag, sample, clear))
    stays = low and not np.any((events >= quiet_from) & (events <= t_stop))
    result["caught"] = int(stays)

    # stopped feedback flags and is sampled again
    again = flag_up[flag_up > t_stop]
    if again.size and np.any(sample_up > again[0]):
        result["stopped"] = 1
        result["stopped_s"] = float(again[0] - t_stop)
    return result


def cycle_flags(time, ref, fb, flag, clear, vdd, read_after):
    """(fb minus ref, flagged) for every reference cycle of a run that pulses window_clear
    between cycles. The flag is read read_after each ref edge, while clear is still low, and
    must be low again when the next cycle's first edge arrives."""
    time, (ref, fb, flag, clear) = _waves(time, ref, fb, flag, clear)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    level = 0.5 * vdd
    margin = RAIL_FRACTION * vdd
    ref_edges = _rises(time, ref, level)
    fb_edges = _rises(time, fb, level)
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, the run is too short")
    period = float(np.median(np.diff(ref_edges)))
    if not 0 < read_after < 0.75 * period:
        raise ValueError("the flag must be read inside the cycle")

    cycles = []
    for index, edge in enumerate(ref_edges):
        read = edge + read_after
        if read > time[-1]:
            break
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))] if fb_edges.size else np.inf
        offset = nearest - edge
        if abs(offset) > 0.25 * period:
            raise ValueError(f"no fb edge within a quarter period of the ref edge at {edge * 1e9:.3f} ns")
        start = min(edge, nearest)
        if read < max(edge, nearest) + 0.1 * period:
            raise ValueError(f"the flag is read too soon after the cycle at {edge * 1e9:.3f} ns")
        if index and np.interp(start, time, flag) > margin:
            raise ValueError(f"the flag is not low when the cycle at {edge * 1e9:.3f} ns starts")
        inside = (time >= start) & (time <= read)
        if np.max(clear[inside]) > margin:
            raise ValueError(f"clear is high during the cycle at {edge * 1e9:.3f} ns")
        value = np.interp(read, time, flag)
        if margin < value < vdd - margin:
            raise ValueError(f"the flag reads {value:.3f} V after the cycle at {edge * 1e9:.3f} ns")
        cycles.append((float(offset), bool(value >= vdd - margin)))
    if not cycles:
        raise ValueError("no complete cycle")
    return cycles


def fitted_window(cycles, sign, resolution):
    """Window on one side: midway between the largest quiet offset and the smallest flagged one,
    which must lie within resolution of each other."""
    smallest, below = threshold(cycles, sign)
    if below is None:
        raise ValueError("no quiet offset below the smallest flag")
    if smallest - below > resolution:
        raise ValueError(f"the flag is bracketed only to {(smallest - below) * 1e12:.1f} ps")
    return 0.5 * (smallest + below)


def bisect_both(run, top, resolution):
    """Bisection on both sides at once, for benches that pay per run rather than per cycle.
    run(offsets) gives (measured offset, flagged) for each commanded offset. The first run also
    holds zero offset. top is taken to flag on either side and is never run itself. Returns
    every try in order."""
    if not top > resolution > 0:
        raise ValueError("needs top above a positive resolution")
    brackets = {1: [0.0, top], -1: [0.0, top]}
    offsets = [0.0]
    tries = []
    while max(high - low for low, high in brackets.values()) > resolution:
        middles = {sign: 0.5 * sum(bracket) for sign, bracket in brackets.items()}
        offsets += [sign * middle for sign, middle in middles.items()]
        results = run(offsets)
        if len(results) != len(offsets):
            raise ValueError(f"{len(results)} results for {len(offsets)} offsets")
        tries += results
        for sign, (_, hit) in zip(middles, results[-2:]):
            brackets[sign][0 if not hit else 1] = middles[sign]
        offsets = []
    return tries
