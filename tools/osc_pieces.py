"""The osc bench's deck cut into pieces that run side by side, and their waves joined again."""

import re

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# times closer than this are one breakpoint
EPS = 1e-15
SCHEDULE_KEYS = ("start_s", "slot_s", "settle_s", "points")
SOURCE = re.compile(r"^(V\w+)\s+(\S+)\s+(\S+)\s+PWL\((.*)\)\s*$", re.IGNORECASE)
ECHO = re.compile(r'^echo\s+"(\w+)\s+([^"$&]+)"\s*>', re.MULTILINE)


def seconds(text):
    """SPICE time such as 163.050n or 3e-9, in seconds."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?", text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a time")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_pwl(text):
    """Points of a PWL list as (time in seconds, value as written)."""
    fields = text.split()
    if not fields or len(fields) % 2:
        raise ValueError("a PWL needs pairs of time and value")
    points = [(seconds(fields[k]), fields[k + 1]) for k in range(0, len(fields), 2)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("PWL times must rise")
    return points


def parse_deck(text):
    """Circuit lines, PWL sources, analysis lines and point schedule of the osc bench's deck."""
    head, found, tail = text.partition("\n.tran")
    if not found:
        raise ValueError("the deck has no .tran line")
    analysis, found, control = ("\n.tran" + tail).partition("\n.control")
    if not found:
        raise ValueError("the deck has no control section")

    circuit, sources = [], {}
    for line in head.splitlines():
        match = SOURCE.match(line)
        if match:
            name, positive, negative, pwl = match.groups()
            sources[name] = (positive, negative, parse_pwl(pwl))
            circuit.append(f"@{name}")
        elif not line.lower().startswith(".save"):
            circuit.append(line)
    if not sources:
        raise ValueError("the deck has no PWL source")

    schedule = {}
    for key, value in ECHO.findall(control):
        if key in SCHEDULE_KEYS:
            schedule[key] = float(value)
    missing = [key for key in SCHEDULE_KEYS if key not in schedule]
    if missing:
        raise ValueError(f"the deck's schedule lacks {', '.join(missing)}")
    schedule["points"] = int(schedule["points"])
    return {"circuit": circuit, "sources": sources, "analysis": analysis.strip().splitlines(),
            "schedule": schedule}


def plan(points, count):
    """Inclusive (first, last) point numbers of count pieces of nearly equal length."""
    if not 1 <= count <= points:
        raise ValueError(f"cannot cut {points} points into {count} pieces")
    parts = np.array_split(np.arange(points), count)
    return [(int(part[0]), int(part[-1])) for part in parts]


def value_at(points, time):
    """Value as written at time, which must fall on a breakpoint or a flat part of the PWL."""
    before = [point for point in points if point[0] <= time + EPS]
    if not before:
        return points[0][1]
    last = before[-1]
    following = points[len(before)] if len(before) < len(points) else None
    if abs(last[0] - time) > EPS and following is not None and following[1] != last[1]:
        raise ValueError(f"{time:.4e} s falls inside a ramp of the PWL")
    return last[1]


def shifted(points, begin, warmup):
    """The PWL held at its value at begin for warmup, then as from begin on."""
    held = value_at(points, begin)
    shift = warmup - begin
    later = [(time + shift, value) for time, value in points if time > begin + EPS]
    return [(0.0, held), (warmup, held)] + later


def pwl_line(name, positive, negative, points):
    pairs = " ".join(f"{time * 1e9:.3f}n {value}" for time, value in points)
    return f"{name} {positive} {negative} PWL({pairs})"


def piece(deck, first, last, tail):
    """Deck text of the points first to last, and the shift from the deck's time to the piece's.

    A piece after the first starts with the deck's start time at the conditions where the slot
    before first begins, then runs that slot as a lead-in that is not read, so its first read
    point follows the same step as in the whole deck.
    """
    schedule = deck["schedule"]
    start, slot = schedule["start_s"], schedule["slot_s"]
    if not 0 <= first <= last < schedule["points"]:
        raise ValueError(f"points {first} to {last} are outside the schedule")
    if first == 0:
        shift = 0.0
    else:
        shift = start - (start + (first - 1) * slot)
    stop = start + (last + 1) * slot + shift

    lines = []
    for line in deck["circuit"]:
        if line.startswith("@"):
            positive, negative, points = deck["sources"][line[1:]]
            if first > 0:
                points = shifted(points, start + (first - 1) * slot, start)
            lines.append(pwl_line(line[1:], positive, negative, points))
        else:
            lines.append(line)
    for line in deck["analysis"]:
        if line.startswith(".tran"):
            fields = line.split()
            if len(fields) < 3:
                raise ValueError(f"cannot read the stop time of {line!r}")
            fields[2] = f"{stop * 1e9:.3f}n"
            line = " ".join(fields)
        lines.append(line)
    lines.append(tail)
    return "\n".join(lines) + "\n", shift, stop


def join(waves, pieces, shifts, schedule):
    """One wave in the deck's time from the pieces' waves, each from its first point's slot on."""
    if not (len(waves) == len(pieces) == len(shifts)) or not waves:
        raise ValueError("one wave, one piece and one shift each")
    start, slot = schedule["start_s"], schedule["slot_s"]
    names = list(waves[0])
    parts = {name: [] for name in names}
    for k, (wave, (first, last), shift) in enumerate(zip(waves, pieces, shifts)):
        if sorted(wave) != sorted(names):
            raise ValueError(f"piece {k} has columns {sorted(wave)}")
        time = wave["time"] - shift
        low = -np.inf if k == 0 else start + first * slot
        high = np.inf if k == len(waves) - 1 else start + (last + 1) * slot
        keep = (time >= low) & (time < high)
        if time[0] > start + first * slot or time[-1] < start + (last + 1) * slot - 1e-12:
            raise ValueError(f"piece {k} does not cover its points")
        for name in names:
            parts[name].append(time[keep] if name == "time" else wave[name][keep])
    joined = {name: np.concatenate(parts[name]) for name in names}
    if np.any(np.diff(joined["time"]) <= 0):
        raise ValueError("the pieces overlap")
    return joined
