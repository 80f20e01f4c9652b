"""Window slip run: DN lead per reference cycle, the logic's looks at each clk_dig edge and the
count of flagged looks in a row."""

import numpy as np

RAIL_FRACTION = 0.2
LOSS_LOOKS = 8


def dn_leads(ref_edges, fb_edges, period):
    """DN lead at each reference edge as a tri-state PFD sees it: the edge less the fb rise that
    started the DN pulse it ends. A reference edge that starts an UP pulse gets a negative lead,
    from the fb rise that ends it. An fb edge while DN is high is swallowed, as in a slip. fb
    edges more than a period before the first reference edge are ignored."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < 1 or fb_edges.ndim != 1 or fb_edges.size < 1:
        raise ValueError("needs reference and fb edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise ValueError("an edge time is not finite")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times are not sorted")
    if not period > 0:
        raise ValueError("period must be positive")

    events = [(edge, 0) for edge in ref_edges]
    events += [(edge, 1) for edge in fb_edges if edge > ref_edges[0] - period]
    events.sort()
    leads = {}
    state, started, up_ref = None, 0.0, None
    for when, is_fb in events:
        if not is_fb:
            if state == "dn":
                leads[when] = when - started
                state = None
            elif state is None:
                state, started, up_ref = "up", when, when
            else:
                raise ValueError(f"the reference edge at {when * 1e9:.3f} ns is swallowed, fb runs slow")
        else:
            if state == "up":
                leads[up_ref] = started - when
                state = None
            elif state is None:
                state, started = "dn", when
    missing = [edge for edge in ref_edges if edge not in leads]
    if missing:
        raise ValueError(f"no fb edge ends the pulse from the reference edge at {missing[0] * 1e9:.3f} ns")
    return np.array([leads[edge] for edge in ref_edges])


def levels(time, wave, times, vdd):
    """Logic levels (0 or 1) of wave at times, each of which must sit near a rail."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    times = np.asarray(times, dtype=float)
    if time.ndim != 1 or time.size < 2 or wave.shape != time.shape:
        raise ValueError("wave and time differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) < 0):
        raise ValueError("time or wave is garbled")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise ValueError("a read time lies outside the run")
    values = np.interp(times, time, wave)
    margin = RAIL_FRACTION * vdd
    between = (values > margin) & (values < vdd - margin)
    if np.any(between):
        where = times[np.argmax(between)]
        raise ValueError(f"{values[np.argmax(between)]:.3f} V between the rails at {where * 1e9:.3f} ns")
    return (values >= vdd - margin).astype(int)


def rtl_looks(synced, blank):
    """dubcp_window_sample's looks from the synchronized flag that each clk_dig edge reads:
    a look where no blanking runs, a flagged look sets blank to `blank`, and every edge
    after it counts down. Returns (look, seen) for each edge, from reset."""
    if blank < 1:
        raise ValueError("blank must be at least 1")
    state = 0
    result = []
    for value in synced:
        if value not in (0, 1):
            raise ValueError(f"synchronized flag {value!r} is not 0 or 1")
        look = state == 0
        seen = look and value == 1
        result.append((int(look), int(seen)))
        state = blank if seen else max(state - 1, 0)
    return result


def check_logic(sample, synced, look, seen, clear, blank):
    """Compares the kit-cell logic, read just before each clk_dig edge, with the RTL: the second
    synchronizer flop follows the first, look and seen follow rtl_looks, and window_clear is high
    for exactly the cycle after each flagged look."""
    arrays = [np.asarray(values, dtype=int) for values in (sample, synced, look, seen, clear)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size < 3:
        raise ValueError("the logic's readings differ in length or are too short")
    sample, synced, look, seen, clear = arrays
    for index in range(1, synced.size):
        if synced[index] != sample[index - 1]:
            raise ValueError(f"edge {index}: the synchronizer does not follow its first flop")
    expected = rtl_looks(synced, blank)
    for index, (want_look, want_seen) in enumerate(expected):
        if look[index] != want_look or seen[index] != want_seen:
            raise ValueError(f"edge {index}: look {look[index]} seen {seen[index]} where the RTL "
                             f"gives look {want_look} seen {want_seen}")
        if index and clear[index] != expected[index - 1][1]:
            raise ValueError(f"edge {index}: window_clear {clear[index]} after seen {expected[index - 1][1]}")
    return expected


def in_a_row(outcomes):
    """The sequencer's loss count after each look: a flagged look adds one, a clean one clears."""
    counts = []
    count = 0
    for flagged in outcomes:
        if flagged not in (0, 1):
            raise ValueError(f"look outcome {flagged!r} is not 0 or 1")
        count = count + 1 if flagged else 0
        counts.append(count)
    return counts
