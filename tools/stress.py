#!/usr/bin/env python3
"""Device stress of every block from a transient of the whole deck."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

MOS_LIMIT_V = 1.32
VCE_LIMIT_V = 1.6
# thick-oxide devices are the kit's 3.3 V MOS
HV_MOS_LIMIT_V = 3.3

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
HV_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
HBT = {"npn13g2"}
# kit cells that carry no stress limit here
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic"}
GROUND = {"0", "gnd"}


class StressError(RuntimeError):
    pass


# netlist

def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped, lowercased."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|\s;|//", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split(line):
    """Tokens of a line, with braced, quoted and bracketed groups kept whole and the spaces
    around an equals sign removed."""
    tokens, word, depth, quote = [], "", 0, None
    for char in re.sub(r"\s*=\s*", "=", line):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                tokens.append(word)
            word = ""
            continue
        word += char
    if depth != 0 or quote:
        raise StressError(f"unbalanced brackets or quotes: {line}")
    if word:
        tokens.append(word)
    return tokens


def instance_parts(tokens):
    """Nodes and cell of an X line, parameters dropped."""
    words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(words) < 2:
        raise StressError(f"instance line without nodes: {' '.join(tokens)}")
    return words[:-1], words[-1]


def parse(texts):
    """Subcircuits, top-level instances and global nets of SPICE texts."""
    cells = {}
    top = []
    globals_ = set(GROUND)
    for text in texts:
        current = None
        in_control = False
        for line in logical_lines(text):
            tokens = split(line)
            keyword = tokens[0]
            if keyword == ".control":
                in_control = True
                continue
            if keyword == ".endc":
                in_control = False
                continue
            if in_control:
                continue
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"nested .subckt {tokens[1]} in {current['name']}")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = {"name": tokens[1], "ports": ports, "instances": []}
                continue
            if keyword == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                cells[current["name"]] = current
                current = None
                continue
            if keyword == ".global":
                globals_.update(tokens[1:])
                continue
            if keyword.startswith("."):
                continue
            if keyword[0] == "x":
                nodes, cell = instance_parts(tokens)
                (current["instances"] if current else top).append((keyword, nodes, cell))
            elif keyword[0] in "mq":
                raise StressError(f"primitive {keyword} is not a kit cell, no stress rule for it")
        if current is not None:
            raise StressError(f".subckt {current['name']} has no .ends")
    return cells, top, globals_


def flatten(texts):
    """Stress devices as (kind, path, nets), nets named as ngspice names them."""
    return hierarchy(texts)[0]


def hierarchy(texts):
    """Stress devices, and every block under the top instance in netlist order."""
    cells, top, globals_ = parse(texts)
    devices = []
    blocks = []

    def net(name, mapping, prefix):
        if name in globals_:
            return "0" if name in GROUND else name
        if name in mapping:
            return mapping[name]
        return prefix + name

    def expand(instances, mapping, prefix, path):
        for name, nodes, cell in instances:
            nets = [net(node, mapping, prefix) for node in nodes]
            here = path + [name]
            if len(here) == 2 and cell not in MOS | HV_MOS | HBT:
                blocks.append(name[1:] if name.startswith("x") else name)
            if cell in cells:
                definition = cells[cell]
                if len(nodes) != len(definition["ports"]):
                    raise StressError(f"{'.'.join(here)} has {len(nodes)} nodes, {cell} has "
                                      f"{len(definition['ports'])} ports")
                inner = dict(zip(definition["ports"], nets))
                expand(definition["instances"], inner, ".".join(here) + ".", here)
            elif cell in MOS | HV_MOS:
                if len(nets) < 4:
                    raise StressError(f"{'.'.join(here)} has fewer than four nets")
                devices.append(("mos" if cell in MOS else "hv", here, nets[:4]))
            elif cell in HBT:
                if len(nets) < 3:
                    raise StressError(f"{'.'.join(here)} has fewer than three nets")
                devices.append(("hbt", here, nets[:3]))
            elif cell not in PASSIVE:
                raise StressError(f"{'.'.join(here)} is a {cell}, which is neither defined "
                                  f"nor a known kit cell")

    expand(top, {}, "", [])
    return devices, blocks


def block(path):
    """The block instance under the top instance, without its x."""
    if len(path) < 3:
        return "top"
    return path[1][1:] if path[1].startswith("x") else path[1]


def save_lines(devices, width=8):
    nets = sorted({net for _, _, nets in devices for net in nets if net != "0"})
    return [".save " + " ".join(f"v({net})" for net in nets[start:start + width])
            for start in range(0, len(nets), width)]


# raw file

def read_raw(path):
    """Node voltages of an ngspice raw file, binary or ascii, by lowercase net name."""
    data = pathlib.Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count in the header")
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{path}: not a real-valued plot")
    if count != len(names) or count < 2 or names[0] != "time" or points < 2:
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared, "
                          f"{points} points")

    if kind == "binary":
        size = points * count * 8
        if len(data) - position != size:
            raise StressError(f"{path}: {len(data) - position} data bytes, {size} expected")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        values = values.reshape(points, count)
    else:
        fields = data[position:].decode("ascii", errors="replace").split()
        if len(fields) != points * (count + 1):
            raise StressError(f"{path}: {len(fields)} ascii fields, {points * (count + 1)} expected")
        try:
            table = np.array(fields, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise StressError(f"{path}: unreadable ascii value")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise StressError(f"{path}: ascii point numbers out of order")
        values = table[:, 1:]

    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: non-finite value in the data")
    time = np.abs(values[:, 0])
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time is not sorted")
    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            name = match.group(1)
        elif name.startswith("i(") or name.endswith("#branch"):
            continue
        voltages[name] = values[:, index]
    return time, voltages


# stress

def stress(devices, time, voltages):
    """Worst voltage of every block, kind by kind: value, device path, terminals and time."""
    zero = np.zeros_like(time)
    missing = sorted({net for _, _, nets in devices for net in nets
                      if net != "0" and net not in voltages})
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise StressError(f"{len(missing)} device nets are not in the raw file: {shown}")

    worst = {}
    for kind, path, nets in devices:
        waves = [zero if net == "0" else voltages[net] for net in nets]
        if kind in ("mos", "hv"):
            pairs = [(a, b) for a in range(4) for b in range(a + 1, 4)]
            spans = np.array([np.abs(waves[a] - waves[b]) for a, b in pairs])
            pair, index = np.unravel_index(np.argmax(spans), spans.shape)
            value = spans[pair, index]
            terminals = "dgsb"[pairs[pair][0]] + "dgsb"[pairs[pair][1]]
        else:
            vce = waves[0] - waves[2]
            index = int(np.argmax(vce))
            value = vce[index]
            terminals = "ce"
        key = (block(path), kind)
        if key not in worst or value > worst[key][0]:
            worst[key] = (float(value), ".".join(path), terminals, float(time[index]))
    return worst


def report(devices, worst, blocks=(), kinds=("mos", "hbt")):
    """Figure lines in netlist order of the blocks, then the worst over all of each kind in
    kinds, which must all be present."""
    order = list(blocks)
    for _, path, _ in devices:
        if block(path) not in order:
            order.append(block(path))
    figures = {}
    lines = []
    units = {"mos": "mos_max_v", "hbt": "vce_max_v", "hv": "hv_mos_max_v"}
    limits = {"mos": MOS_LIMIT_V, "hbt": VCE_LIMIT_V, "hv": HV_MOS_LIMIT_V}

    def worst_line(label, kind, value, device, terminals, when):
        above = f", above the {limits[kind]} V limit" if value > limits[kind] else ""
        return f"# worst {label}: {device} {terminals} at {when * 1e9:.4f} ns{above}"

    for name in order:
        if not any(key[0] == name for key in worst):
            lines.append(f"# {name} has no MOS or HBT device")
        for kind in ("mos", "hbt", "hv"):
            if (name, kind) not in worst:
                continue
            value, device, terminals, when = worst[(name, kind)]
            figures[f"stress_{name}_{units[kind]}"] = value
            lines.append(f"stress_{name}_{units[kind]} = {value:.4f}")
            lines.append(worst_line(f"{name} {kind}", kind, value, device, terminals, when))
    for kind in kinds:
        found = [(value, name) for (name, each), (value, *_) in worst.items() if each == kind]
        if not found:
            raise StressError(f"no {kind} device in the netlist")
        value, name = max(found)
        _, device, terminals, when = worst[(name, kind)]
        figures[f"stress_{units[kind]}"] = value
        lines.append(f"stress_{units[kind]} = {value:.4f}")
        lines.append(worst_line(kind, kind, value, device, terminals, when))
    return figures, lines


def evaluate(netlists, deck_text, raw, kinds=("mos", "hbt")):
    texts = [pathlib.Path(path).read_text() for path in netlists] + [deck_text]
    devices, blocks = hierarchy(texts)
    if not devices:
        raise StressError("no MOS or HBT device under the top level")
    time, voltages = read_raw(raw)
    return report(devices, stress(devices, time, voltages), blocks, kinds)


def netlist_files():
    return [os.environ["SIGNOFF_NETLIST"], str(ROOT / "circuits/dubcp.spice")]


def saves(fragment):
    """.save lines for every device net of the whole deck whose top instance is in fragment."""
    devices = flatten([pathlib.Path(path).read_text() for path in netlist_files()] + [fragment])
    if not devices:
        raise StressError("no MOS or HBT device under the top level")
    return save_lines(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the transient")
    parser.add_argument("deck", help="deck text with the top-level instance")
    parser.add_argument("netlists", nargs="+", help="files with the subcircuits")
    arguments = parser.parse_args(argv)
    try:
        figures, lines = evaluate(arguments.netlists, pathlib.Path(arguments.deck).read_text(),
                                  arguments.raw)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
