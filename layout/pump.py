# Charge pump layout from the kit's PCells, written to build/layout/pump.gds
import os
import re

import pya

SCHEMATIC = "circuits/pump.spice"
OUTPUT = "build/layout/pump.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

PAD = 0.40          # metal square around every contact and via
STUB = 0.32         # vertical Metal3 from a terminal into its channel
TRACK_SPACE = 0.45
TRUNK_SPACE = 0.8
PIECE_GAP = 1.5
STUB_PITCH = 8.0    # stubs along a wide bus, so no bus carries its whole current far

# Metal2 track widths in um for the nets with real current, trunks 1.5 times as wide
WIDTHS = {"vdd": 2.0, "vss": 2.0, "ftn": 1.0, "ftp": 1.0, "dump": 0.8, "fa": 0.8, "fpl": 0.8,
          "xp": 0.6, "xn": 0.6, "xpr": 0.6, "xnr": 0.6, "out": 0.6, "vctrl": 0.6, "vbp": 0.6}

# extra room beside the vctrl tracks, so that the switching nodes next to them couple less
CLEARANCE = {"vctrl": 1.0}

PORTS = "up upb dn dnb code4 code3 code2 code1 code0 en vctrl vref vdd vss".split()


def microns(text):
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_devices(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        for i, token in enumerate(tokens):
            if token in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"):
                break
        params = dict(t.split("=") for t in tokens[i + 1:])
        devices[tokens[0][1:]] = {"nets": tokens[1:i], "model": token, "params": params}
    return devices


# layout and drawing helpers

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pump")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def draw(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, low, high):
    """Vias and pads from metal `low` up to metal `high` (1 to 5) at one point."""
    cuts = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
    for level in range(low, high + 1):
        square("Metal%d" % level, x, y, PAD)
    for level in range(low, high):
        square(cuts[level], x, y, 0.19)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s: KLAYOUT_PATH must name the kit's klayout folder" % name)
    return cell


def boxes(cell, layer):
    found = []
    shapes = cell.begin_shapes_rec(index[layer])
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def fmt(value):
    return "%gu" % round(value, 4)


# pieces: one PCell each, with their own wiring and the terminals that leave them

class Piece:
    """Placed PCell with local shapes and terminals (net, x, y, direction) in local um."""

    def __init__(self):
        self.shapes = []
        self.terminals = []
        self.cell = None
        self.trans = pya.DTrans()

    def bbox(self):
        box = self.cell.dbbox().transformed(self.trans)
        for _, x1, y1, x2, y2 in self.shapes:
            box += pya.DBox(x1, y1, x2, y2)
        return box

    def place(self, dx, dy):
        self.dx, self.dy = dx, dy
        for layer, x1, y1, x2, y2 in self.shapes:
            draw(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        if self.cell is not None:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(dx, dy) * self.trans))

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def add_stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.add("Metal%d" % level, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        cuts = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
        for level in range(low, high):
            self.add(cuts[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Mos(Piece):
    """A transistor: lower strips to a bottom bus, upper strips to a top bus, gates to a pad."""

    def __init__(self, kind, width, length, fingers, bottom, gate, top_net,
                 gate_side="left", gate_dir="up"):
        super().__init__()
        self.cell = pcell(kind, {"w": fmt(width), "l": fmt(length), "ng": str(fingers)})
        active = pya.DBox()
        for box in boxes(self.cell, "Activ"):
            active += box
        height = active.height()
        strips = sorted({round(b.left, 3) for b in boxes(self.cell, "Metal1")
                         if abs(b.height() - height) < 1e-3})
        gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes(self.cell, "GatPoly")})
        assert len(strips) == fingers + 1 and len(gates) == fingers, (kind, strips, gates)
        bus = 0.4 if active.width() < 20 else 0.8
        bottom_top, top_bottom = -0.35, height + 0.95

        # strips to their buses, even strips down and odd strips up
        for k, x in enumerate(strips):
            if k % 2 == 0:
                self.add("Metal1", x, bottom_top, x + 0.16, 0)
            else:
                self.add("Metal1", x, height, x + 0.16, top_bottom)
        even, odd = strips[0::2], strips[1::2]
        self.add("Metal1", even[0], bottom_top - bus, even[-1] + 0.16, bottom_top)
        self.add("Metal1", odd[0], top_bottom, odd[-1] + 0.16, top_bottom + bus)
        for x in self.spread(even):
            self.add_stack(x + 0.08, bottom_top - bus / 2, 1, 3)
            self.terminals.append((bottom, x + 0.08, bottom_top - bus / 2, "down"))
        for x in self.spread(odd):
            self.add_stack(x + 0.08, top_bottom + bus / 2, 1, 3)
            self.terminals.append((top_net, x + 0.08, top_bottom + bus / 2, "up"))

        # gate fingers joined by a poly bar above the active, contacted beside the device
        bar_low, bar_high = height + 0.25, height + 0.59
        for x1, x2 in gates:
            self.add("GatPoly", x1, height, x2, bar_high)
        if gate_side == "left":
            gx = active.left - 0.55
            self.add("GatPoly", gx - 0.15, bar_low, gates[-1][1], bar_high)
        else:
            gx = active.right + 0.55
            self.add("GatPoly", gates[0][0], bar_low, gx + 0.15, bar_high)
        gy = (bar_low + bar_high) / 2
        self.add("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        self.add_stack(gx, gy, 1, 3)
        self.terminals.append((gate, gx, gy, gate_dir))

    @staticmethod
    def spread(strips):
        if len(strips) <= 3:
            return strips
        chosen = [strips[0]]
        for x in strips[1:]:
            if x - chosen[-1] >= STUB_PITCH:
                chosen.append(x)
        if strips[-1] - chosen[-1] > STUB_PITCH / 2:
            chosen.append(strips[-1])
        return chosen


class Resistor(Piece):
    """An rppd laid along the row, its heads contacted at both ends."""

    def __init__(self, width, length, nets, dirs=("up", "up")):
        super().__init__()
        self.cell = pcell("rppd", {"w": fmt(width), "l": fmt(length), "b": "0"})
        self.trans = pya.DTrans(pya.DTrans.R90)
        heads = sorted(boxes(self.cell, "Metal1"), key=lambda b: b.center().y)
        heads = [heads[0], heads[-1]]
        for net, head, direction in zip(nets, heads, dirs):
            center = self.trans * head.center()
            self.add_stack(center.x, center.y, 1, 3)
            self.terminals.append((net, center.x, center.y, direction))


class Capacitor(Piece):
    """A cap_cmim with both plates brought out to Metal4 below it."""

    def __init__(self, width, length, top_net, bottom_net):
        super().__init__()
        self.cell = pcell("cmim", {"w": fmt(width), "l": fmt(length)})
        self.add("Metal5", 0.5, -2.4, 1.5, -0.5)
        self.add_stack(1.0, -1.8, 4, 5)
        self.terminals.append((bottom_net, 1.0, -1.8, "strap"))
        plate = boxes(self.cell, "TopMetal1")[0]
        tx = plate.right - 0.85
        self.add("TopMetal1", tx - 0.85, -5.0, tx + 0.85, plate.bottom + 1.0)
        self.add("TopVia1", tx - 0.21, -4.51, tx + 0.21, -4.09)
        self.add("Metal5", tx - 0.65, -4.8, tx + 0.65, -2.6)
        self.add_stack(tx, -3.0, 4, 5)
        self.terminals.append((top_net, tx, -3.0, "strap"))


# floor plan, bottom row first

devices = read_devices(SCHEMATIC)
RAIL = {"nmos": "vss", "pmos": "vdd"}


def parts(name, count, **options):
    """Instance `name` split into `count` equal parallel PCells."""
    device = devices[name]
    kind = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
    d, g, s, b = device["nets"]
    assert b == RAIL[kind], (name, b)
    fingers = int(device["params"].get("ng", "1"))
    assert fingers % count == 0, (name, fingers, count)
    width = microns(device["params"]["w"]) / count
    length = microns(device["params"]["l"])
    flip = options.pop("flip", False)
    bottom, top_net = (d, s) if flip else (s, d)
    return [("mos", name, kind, width, length, fingers // count, bottom, g, top_net, options)
            for _ in range(count)]


def dummy(name, fingers=1, **options):
    """Shorted dummy with the finger of `name`, every terminal on the rail."""
    device = devices[name]
    kind = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
    finger = microns(device["params"]["w"]) / int(device["params"].get("ng", "1"))
    rail = RAIL[kind]
    options.pop("flip", None)
    return [("mos", None, kind, finger * fingers, microns(device["params"]["l"]), fingers,
             rail, rail, rail, options)]


def resistor(name, dirs=("up", "up")):
    device = devices[name]
    return [("res", name, microns(device["params"]["w"]), microns(device["params"]["l"]),
             device["nets"][:2], dirs)]


def capacitor(name):
    device = devices[name]
    return [("cap", name, microns(device["params"]["w"]), microns(device["params"]["l"]),
             device["nets"][0], device["nets"][1])]


def interleave(first, second, count, **options):
    """A B B A ... of `count` parts each, so both have one centroid."""
    a, b = parts(first, count, **dict(options)), parts(second, count, **dict(options))
    order = []
    for i in range(count):
        order += [a[i], b[i]] if i % 2 == 0 else [b[i], a[i]]
    return order


def unit_order():
    """DAC units mirrored about the lsb, the heavy bits spread along the row."""
    half = ["mb4", "mb3", "mb4", "mb2", "mb4", "mb3", "mb4", "mpd",
            "mb4", "mb3", "mb4", "mb1", "mb4", "mb3", "mb4", "mpd", "mb2"]
    return half + ["mb0"] + half[::-1]


def dac_units():
    row = dummy("mb0", gate_dir="down")
    pieces = {name: parts(name, int(devices[name]["params"].get("ng", "1")), gate_dir="down")
              for name in ("mpd", "mb0", "mb1", "mb2", "mb3", "mb4")}
    for name in unit_order():
        row.append(pieces[name].pop())
    assert not any(pieces.values())
    return row + dummy("mb0", gate_dir="down")


down = {"flip": True, "gate_dir": "down"}
ROWS = [
    ("nmos", dummy("mfl3", 2) + interleave("mfl3", "mfl4", 2) + dummy("mfl3", 2)),
    ("nmos", resistor("Rtail", ("down", "up")) + parts("mvi", 1) + parts("mcopy", 1)
     + parts("mota1", 1) + parts("mota2", 1) + parts("msk1", 1) + parts("msk2", 1) + parts("mftn", 1)
     + dummy("mfn1", 1) + interleave("mfn1", "mfn2", 2) + dummy("mfn1", 1)),
    ("nmos", dummy("mno", 1) + parts("mnm", 2)[:1] + interleave("mno", "mnr", 4)
     + parts("mnm", 2)[1:] + dummy("mno", 1)),
    # both switch rows face the channel between them with out and dump alone, pairs mirrored,
    # replica pair stacked
    ("nmos", parts("mgdn", 1, gate_dir="down") + parts("mgon", 1, gate_dir="down")
     + parts("snd", 1, gate_side="left", gate_dir="down")
     + parts("sno", 1, gate_side="right", gate_dir="down")
     + parts("snr", 1, gate_side="right")),
    ("pmos", parts("mload1", 1) + parts("mload2", 1) + parts("mout1", 1) + parts("mout2", 1)
     + dummy("mfp1", 1) + interleave("mfp1", "mfp2", 2, flip=True) + dummy("mfp1", 1)
     + parts("mgdp", 1, flip=True) + parts("mgop", 1, flip=True)
     + parts("spd", 1, gate_side="left", flip=True) + parts("spo", 1, gate_side="right", flip=True)
     + parts("spr", 1, gate_side="right", flip=True)),
    # output and replica sources in two rows, checkered for one centroid
    ("pmos", dummy("mpo", 1) + interleave("mpo", "mpr", 6, **down)[:6] + dummy("mpo", 1)),
    ("pmos", dummy("mpo", 1) + interleave("mpr", "mpo", 6, **down)[:6] + dummy("mpo", 1)),
    ("pmos", interleave("mfl1", "mfl2", 4)[:4]),
    ("pmos", interleave("mfl2", "mfl1", 4)[:4]),
    ("pmos", dummy("mftp", 2) + parts("mftp", 2) + dummy("mftp", 2)),
    # code inverters and switches beside the units, so b0..b4 and cb0..cb4 stay in one channel
    ("pmos", sum((parts("mic%dp" % i, 1) for i in range(5)), [])
     + sum((parts("ms%d" % i, 1) for i in range(5)), []) + parts("mpen", 1) + dac_units(), 1.0),
    ("nmos", sum((parts("mic%dn" % i, 1, **down) for i in range(5)), [])
     + parts("mnen", 1, **down) + resistor("Rvi")),
]

# the two MIM plates sit in the room left of the switch rows, strapped on Metal4 to the trunks
# over the sink row, so that no strap passes over the switches
CAPACITORS = capacitor("Cc") + capacitor("Cd")
BESIDE = (3, 4)
STRAPS_OVER = 2


placed = {}


def build(spec):
    if spec[0] == "mos":
        _, name, kind, width, length, fingers, bottom, gate, top_net, options = spec
        placed[name] = placed.get(name, 0) + fingers
        return Mos(kind, width, length, fingers, bottom, gate, top_net, **options)
    placed[spec[1]] = placed.get(spec[1], 0) + 1
    if spec[0] == "res":
        return Resistor(*spec[2:])
    return Capacitor(*spec[2:])


rows = [(row[0], [build(spec) for spec in row[1]]) for row in ROWS]
gaps = [row[2] if len(row) > 2 else PIECE_GAP for row in ROWS]

# rows right-justified, so the switches of both polarities line up beside the trunks
widths = [sum(p.bbox().width() for p in pieces) + gap * (len(pieces) - 1)
          for (_, pieces), gap in zip(rows, gaps)]
right_edge = max(widths)
TAP_HEIGHT, TAP_GAP = 1.0, 0.8
for (kind, pieces), width, gap in zip(rows, widths, gaps):
    cursor = right_edge - width
    for piece in pieces:
        piece.x = cursor - piece.bbox().left
        cursor += piece.bbox().width() + gap

# stubs: channel k lies below row k, channel k + 1 above it
channels = [[] for _ in range(len(rows) + 1)]
for k, (kind, pieces) in enumerate(rows):
    for piece in pieces:
        for net, x, y, direction in piece.terminals:
            channel = k if direction == "down" else k + 1
            channels[channel].append({"net": net, "x": piece.x + x, "y": y, "piece": piece,
                                      "from": "above" if direction == "down" else "below"})

# substrate and well ties along the bottom of every row, stubs clear of the others
taps = []
for k, (kind, pieces) in enumerate(rows):
    left = min(p.x + p.bbox().left for p in pieces)
    taken = [s["x"] for s in channels[k]]
    net = "vss" if kind == "nmos" else "vdd"
    points, x = [], left + 1.0
    while x < right_edge - 0.5:
        if all(abs(x - t) > 1.0 for t in taken):
            points.append(x)
            x += 10.0
        else:
            x += 0.5
    taps.append((left, points))
    for x in points:
        channels[k].append({"net": net, "x": x, "y": None, "piece": None, "from": "above"})


def order_tracks(stubs):
    """Nets of one channel bottom up: a stub from below must end under any stub from above
    that it would otherwise cross."""
    nets = sorted({s["net"] for s in stubs}, key=lambda n: (-WIDTHS.get(n, 0), n))
    below = [s for s in stubs if s["from"] == "below"]
    above = [s for s in stubs if s["from"] == "above"]
    under = {n: set() for n in nets}
    for b in below:
        for a in above:
            if b["net"] != a["net"] and abs(b["x"] - a["x"]) < STUB + 0.45:
                under[a["net"]].add(b["net"])
    ordered = []
    while len(ordered) < len(nets):
        ready = [n for n in nets if n not in ordered and under[n] <= set(ordered)]
        if not ready:
            raise RuntimeError("tracks cannot be ordered in a channel: %s"
                             % sorted(n for n in nets if n not in ordered))
        ordered.append(ready[0])
    return ordered


# vertical positions: channel, row, channel, ...
y = 0.0
tracks = []
row_y = []
for k in range(len(rows) + 1):
    order = order_tracks(channels[k])
    cursor = y + 0.8
    assigned = {}
    for net in order:
        width = WIDTHS.get(net, STUB)
        cursor += CLEARANCE.get(net, 0.0)
        assigned[net] = (cursor + width / 2, width)
        cursor += width + TRACK_SPACE + CLEARANCE.get(net, 0.0)
    tracks.append(assigned)
    y = max(cursor + 0.35, y + 2.0)
    if k < len(rows):
        row_y.append(y)
        pieces = rows[k][1]
        bottom = y + TAP_HEIGHT + TAP_GAP
        for piece in pieces:
            piece.y = bottom - piece.bbox().bottom
        y = max(p.y + p.bbox().top for p in pieces) + 0.6

# pieces, taps and wells
for k, (kind, pieces) in enumerate(rows):
    for piece in pieces:
        piece.place(piece.x, piece.y)
    left, points = taps[k]
    tap = pcell("ptap1" if kind == "nmos" else "ntap1",
                {"w": fmt(round(right_edge - left, 2)), "l": "1u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(left, row_y[k])))
    for x in points:
        via_stack(x, row_y[k] + 0.5, 1, 3)
        for stub in channels[k]:
            if stub["x"] == x and stub["piece"] is None:
                stub["y"] = row_y[k] + 0.5
    if kind == "pmos":
        top_y = max(p.y + p.bbox().top for p in pieces)
        draw("NWell", left - 0.6, row_y[k] - 0.4, right_edge + 0.6, top_y + 0.2)

for channel in channels:
    for stub in channel:
        if stub["piece"] is not None:
            stub["y"] += stub["piece"].y

# trunks for nets that use more than one channel, the switch nodes nearest to the rows
# The enable lines go last, behind the wide vss trunk, because next to vctrl or a bias
# trunk their edges kick that node when the pump is enabled.
use = {}
for k, channel in enumerate(channels):
    for stub in channel:
        use.setdefault(stub["net"], set()).add(k)
ORDER = ["out", "dump", "xp", "xn", "xpr", "xnr", "vbp", "vbn", "vctrl"]
LAST = ["vdd", "vss", "en", "enb"]


def trunk_place(net):
    if net in ORDER:
        return (0, ORDER.index(net), net)
    if net in LAST:
        return (2, LAST.index(net), net)
    return (1, 0, net)


trunk_nets = sorted((n for n in use if len(use[n]) > 1), key=trunk_place)
trunks = {}
cursor = right_edge + 3.0
for net in trunk_nets:
    width = max(WIDTHS.get(net, 0.0) * 1.5, 0.6)
    trunks[net] = (cursor + width / 2, width)
    cursor += width + TRUNK_SPACE


def via_array(layer, box, pitch=0.5):
    nx = max(1, int((box.width() - 0.19) // pitch) + 1)
    ny = max(1, int((box.height() - 0.19) // pitch) + 1)
    x0 = box.center().x - (nx - 1) * pitch / 2
    y0 = box.center().y - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            square(layer, x0 + i * pitch, y0 + j * pitch, 0.19)


# tracks, stubs and trunks
labels = {}
for k, channel in enumerate(channels):
    for net, (ty, width) in tracks[k].items():
        xs = [s["x"] for s in channel if s["net"] == net]
        x1, x2 = min(xs) - PAD / 2, max(xs) + PAD / 2
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        if net in trunks:
            tx, tw = trunks[net]
            x2 = tx + tw / 2
            via_array("Via2", pya.DBox(tx - tw / 2 + 0.1, ty - width / 2 + 0.1,
                                       tx + tw / 2 - 0.1, ty + width / 2 - 0.1))
        draw("Metal2", x1, ty - width / 2, x2, ty + width / 2)
        labels.setdefault(net, ("Metal2.pin", (x1 + x2) / 2, ty, min(width, 0.4)))
    vias = {}
    for stub in sorted(channel, key=lambda s: s["x"]):
        net, x = stub["net"], stub["x"]
        ty, width = tracks[k][net]
        draw("Metal3", x - STUB / 2, stub["y"], x + STUB / 2, ty)
        square("Metal3", x, ty, PAD)
        last = vias.get(net)
        if last is not None and x - last < 0.8:
            # two stubs of one net side by side share a pad, to avoid a notch
            draw("Metal3", last, ty - PAD / 2, x, ty + PAD / 2)
            if x - last < 0.45:
                continue
        square("Via2", x, ty, 0.19)
        vias[net] = x

# capacitors right-aligned in the room beside the switch rows, the smaller one lower so
# that the straps of the larger one pass under it
beside = [p for k in BESIDE for p in rows[k][1]]
room_right = min(p.x + p.bbox().left for p in beside) - 3.0
sinks = rows[STRAPS_OVER][1]
strap_middle = (min(p.y + p.bbox().bottom for p in sinks)
                + max(p.y + p.bbox().top for p in sinks)) / 2
caps = [build(spec) for spec in CAPACITORS]
cursor = room_right
straps = {}
for n, cap in enumerate(reversed(caps)):
    box = cap.bbox()
    cap.place(cursor - box.right, strap_middle + 3.6 - 2.4 * (len(caps) - 1 - n))
    cursor -= box.width() + 3.0
    for net, x, y, _ in cap.terminals:
        if net not in trunks:
            raise RuntimeError("capacitor net %s has no trunk" % net)
        tx, tw = trunks[net]
        draw("Metal4", cap.dx + x - PAD / 2, cap.dy + y - 0.3, tx + tw / 2, cap.dy + y + 0.3)
        via_array("Via3", pya.DBox(tx - tw / 2 + 0.1, cap.dy + y - 0.2,
                                   tx + tw / 2 - 0.1, cap.dy + y + 0.2))
        straps.setdefault(net, []).append(cap.dy + y)
if cursor + 3.0 < min(p.x + p.bbox().left for _, pieces in rows for p in pieces):
    raise RuntimeError("capacitors do not fit beside the switch rows")

# every device of the schematic drawn, each finger once
placed.pop(None, None)
for name, device in devices.items():
    expected = int(device["params"].get("ng", "1"))
    if placed.get(name) != expected:
        raise RuntimeError("%s: %s of %d fingers drawn" % (name, placed.get(name, 0), expected))
if set(placed) - set(devices):
    raise RuntimeError("drawn but not in the schematic: %s" % sorted(set(placed) - set(devices)))

for net, (tx, tw) in trunks.items():
    ys = [tracks[k][net][0] for k in use[net]] + straps.get(net, [])
    half = max(tracks[k][net][1] for k in use[net]) / 2
    draw("Metal3", tx - tw / 2, min(ys) - half, tx + tw / 2, max(ys) + half)
    labels[net] = ("Metal3.pin", tx, (min(ys) + max(ys)) / 2, min(tw, 0.4))

# port labels on metal in this cell
for net in PORTS:
    if net not in labels:
        raise RuntimeError("port %s has no wire" % net)
    layer, x, y, size = labels[net]
    square(layer, x, y, size)
    top.shapes(index[layer]).insert(pya.DText(net, pya.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
