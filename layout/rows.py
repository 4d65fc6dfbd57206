import math
import os

import pya

GRID = 0.005
GAP = 0.4
TAP_GAP = 1.0
CAP_GAP = 1.2
TRACK_PITCH = 0.42
SPINE_PITCH = 0.5
WIRE = 0.2
GATE_DROP = 0.66
STRAP_REACH = 2.12
PLATE_INSET = 0.73
SMALL_CAP = 6.0
TM1_SPACE = 1.64

LABEL_LAYER = (30, 25)
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SIZES = {"nmos": {"w", "l", "ng"}, "pmos": {"w", "l", "ng"}, "cmim": {"w", "l"}, "rppd": {"w", "l"}}


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def source_lines(path):
    lines = []
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_source(path, cell):
    """ports and devices of one subcircuit, every terminal taken from the source, body included"""
    ports, devices, inside = None, {}, False
    for line in source_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        name = words[0]
        if name[0] in "Mm" and len(nodes) == 5 and nodes[4] in MOS_MODELS:
            device = {"kind": MOS_MODELS[nodes[4]], "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
                      "w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params.get("ng", 1))}
            if device["kind"] == "nmos" and device["b"] != "vss":
                raise LayoutError(f"{name} has its body on {device['b']}, but an nmos sits on the substrate, vss")
        elif name[0] in "Cc" and len(nodes) == 3 and nodes[2] == "cap_cmim":
            device = {"kind": "cmim", "top": nodes[0], "bottom": nodes[1],
                      "w": microns(params["w"]), "l": microns(params["l"])}
        elif name[0] in "Rr" and len(nodes) == 4 and nodes[3] == "rppd":
            device = {"kind": "rppd", "plus": nodes[0], "minus": nodes[1], "b": nodes[2],
                      "w": microns(params["w"]), "l": microns(params["l"])}
            if device["b"] != "vss":
                raise LayoutError(f"{name} has its body on {device['b']}, but an rppd sits on the substrate, vss")
        else:
            raise LayoutError(f"{name} in {path} is no device that this script draws")

        # a parameter that is not drawn would be lost without notice
        extra = sorted(set(params) - SIZES[device["kind"]])
        if extra:
            raise LayoutError(f"{name} has {' '.join(extra)}, which this script does not draw")
        devices[name] = device
    if ports is None:
        raise LayoutError(f"no subcircuit {cell} in {path}")
    return ports, devices


class Drawing:
    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.cells = {}
        self.layers = {}

    def layer(self, name):
        numbers = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
                   "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
                   "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0)}
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*numbers[name])
        return self.layers[name]

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)

    def pcell(self, name, x, y, flipped=False, turn=None, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cells[key] = cell.cell_index()
        if turn is None:
            turn = pya.DTrans.M0 if flipped else pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(self.cells[key], pya.DTrans(turn, snap(x), snap(y))))

    def via(self, bottom, top, x, y, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=rows)

    def label(self, text, x, y):
        index = self.layout.layer(*LABEL_LAYER)
        self.top.shapes(index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


class Mos:
    """one device of the source, or one finger of it, with its gate contacts"""

    def __init__(self, name, device, w=None, ng=None, nets=None):
        self.name = name
        self.kind = device["kind"]
        self.l = device["l"]
        self.ng = ng or device["ng"]
        self.w = w or device["w"]
        self.finger = snap(self.w / self.ng)
        if self.finger < 0.15 or (self.finger < 0.3 and round(self.finger * 100, 6) % 1):
            raise LayoutError(f"{name} has fingers of {self.finger:g} um, which the kit's PCell draws broken")
        self.d, self.g, self.s = nets or (device["d"], device["g"], device["s"])
        self.b = device["b"]
        self.pitch = self.l + 0.38
        self.width = snap(0.3 + self.ng * self.pitch)
        self.height = self.finger

        # vias at the far end of each finger only, because second metal along
        # the whole finger adds coupling
        self.via_rows = max(1, min(3, int((self.finger + 0.12) / 0.41 + 1e-9)))
        self.via_centre = self.finger - (0.41 * self.via_rows - 0.12) / 2

    def gates(self, x0):
        return [x0 + 0.34 + finger * self.pitch + self.l / 2 for finger in range(self.ng)]

    def terminals(self, x0, mirrored):
        ends = []
        for stripe in range(self.ng + 1):
            index = self.ng - stripe if mirrored else stripe
            net = self.s if index % 2 == 0 else self.d
            ends.append((x0 + 0.15 + stripe * self.pitch, self.via_centre, net, "up"))
        middle = x0 + self.width / 2
        gate = min(self.gates(x0),
                   key=lambda centre: (round(abs(centre - middle), 3), -centre if mirrored else centre))
        ends.append((gate, 0.15 - GATE_DROP, self.g, "down"))
        return ends

    def draw(self, drawing, x0, place, mirrored):
        drawing.pcell(self.kind, x0, place(0), place(1) < place(0), model=f"sg13_lv_{self.kind}",
                      w=f"{self.w:g}u", l=f"{self.l:g}u", ng=str(self.ng))
        for x, y, net, side in self.terminals(x0, mirrored):
            drawing.via("Metal1", "Metal2", x, place(y), self.via_rows if side == "up" else 1)

        # gate bar beside the fingers
        centres = self.gates(x0)
        bottom, top = place(-GATE_DROP), place(0.3 - GATE_DROP)
        for centre in centres:
            drawing.box("GatPoly", centre - self.l / 2, bottom, centre + self.l / 2, place(0))
            drawing.box("Cont", centre - 0.08, place(0.07 - GATE_DROP), centre + 0.08, place(0.23 - GATE_DROP))
        drawing.box("GatPoly", min(centres[0] - 0.15, x0 + 0.34), bottom,
                    max(centres[-1] + 0.15, centres[-1] + self.l / 2), top)
        drawing.box("Metal1", centres[0] - 0.16, bottom, centres[-1] + 0.16, top)


class Tap:
    def __init__(self, kind, height, net):
        self.name = "tap"
        self.kind = kind
        self.net = net
        self.width = 1.0 if kind == "pmos" else 0.5
        self.height = max(height, 1.0)

    def terminals(self, x0, mirrored):
        return [(x0 + self.width / 2, self.height / 2, self.net, "up")]

    def draw(self, drawing, x0, place, mirrored):
        cell = "ntap1" if self.kind == "pmos" else "ptap1"
        drawing.pcell(cell, x0, min(place(0), place(self.height)), w=f"{self.width:g}u", l=f"{self.height:g}u")
        rows = max(1, int((self.height - 0.4 + 0.22) / 0.41 + 1e-9))
        drawing.via("Metal1", "Metal2", x0 + self.width / 2, place(self.height / 2), rows)


class Cap:
    def __init__(self, name, device):
        self.name = name
        self.kind = "cmim"
        self.w, self.l = device["w"], device["l"]
        self.top_net, self.bottom_net = device["top"], device["bottom"]
        self.width = snap(self.w + 1.2)
        self.height = snap(self.l + 1.2)

    def terminals(self, x0, mirrored):
        tab, strap = snap(0.6 + 0.2 * self.w), snap(0.6 + 0.7 * self.w)
        if mirrored:
            tab, strap = self.width - tab, self.width - strap
        return [(x0 + tab, -0.5, self.bottom_net, "down"), (x0 + strap, -1.3, self.top_net, "down")]

    def draw(self, drawing, x0, place, mirrored):
        drawing.pcell("cmim", x0 + 0.6, place(0.6), place(1) < place(0), w=f"{self.w:g}u", l=f"{self.l:g}u")
        (tab, _, _, _), (strap, _, _, _) = self.terminals(x0, mirrored)

        # bottom plate tab
        drawing.box("Metal5", tab - 0.15, place(-0.6), tab + 0.15, place(0.3))
        drawing.via("Metal2", "Metal5", tab, place(-0.5))
        for layer in ("Metal3", "Metal4"):
            drawing.box(layer, tab - 0.15, place(-0.8), tab + 0.15, place(-0.2))

        # top plate strap
        drawing.via("Metal2", "TopMetal1", strap, place(-1.3))
        left, right = strap - 0.82, strap + 0.82
        if self.w < SMALL_CAP:
            # the plate of a small capacitor is set in from its edge by more than on a large one, and a
            # strap that ends near that edge leaves a sliver (TM1.a), so it covers the whole width
            left, right = min(left, x0 + 0.6), max(right, x0 + 0.6 + self.w)
        drawing.box("TopMetal1", left, place(-STRAP_REACH), right, place(1.6))
        for layer in ("Metal3", "Metal4"):
            drawing.box(layer, strap - 0.15, place(-1.6), strap + 0.15, place(-1.0))


class Res:
    """an rppd turned on its side, so that a long one lies along its row"""

    def __init__(self, name, device):
        self.name = name
        self.kind = "rppd"
        self.w, self.l = device["w"], device["l"]
        self.plus, self.minus = device["plus"], device["minus"]
        self.width = snap(self.l + 1.22)
        self.height = snap(self.w + 0.4)

    def terminals(self, x0, mirrored):
        ends = [(x0 + self.width - 0.33, self.height / 2, self.plus, "down"),
                (x0 + 0.33, self.height / 2, self.minus, "down")]
        return ends[::-1] if mirrored else ends

    def draw(self, drawing, x0, place, mirrored):
        # the PCell's body runs up from its plus contact, so a quarter turn lays it along the row
        bottom = min(place(0), place(self.height))
        drawing.pcell("rppd", x0 + self.width - 0.61, bottom + 0.2, turn=pya.DTrans.R90,
                      w=f"{self.w:g}u", l=f"{self.l:g}u")
        for x, y, net, side in self.terminals(x0, False):
            drawing.via("Metal1", "Metal2", x, bottom + self.height / 2)


def centroid_pattern(count):
    half = ["AB"[(index + 1) // 2 % 2] for index in range(count // 2)]
    swap = {"A": "B", "B": "A"}
    first = half + [swap[letter] for letter in reversed(half)]
    return first, [swap[letter] for letter in first]


def centroid_parts(devices, row, centroid):
    if not centroid:
        raise LayoutError("a common-centroid row needs a pair of devices")
    first, second = (devices[name] for name in centroid)
    if (first["w"], first["l"], first["ng"], first["s"], first["b"]) != \
            (second["w"], second["l"], second["ng"], second["s"], second["b"]):
        raise LayoutError(f"{centroid[0]} and {centroid[1]} differ, so they make no common-centroid pair")
    count = first["ng"] if first["ng"] % 2 == 0 else 2 * first["ng"]
    finger = first["w"] / count
    pattern = centroid_pattern(count)[row]
    parts = [Mos("dummy", first, finger, 1, ("avdd", "avdd", "avdd"))]
    for letter in pattern:
        name = centroid["AB".index(letter)]
        parts.append(Mos(name, devices[name], finger, 1))
    parts.append(Mos("dummy", first, finger, 1, ("avdd", "avdd", "avdd")))
    return parts


def row_parts(text, devices, placed, centroid=None):
    parts = []
    for name in text.split():
        name, pieces = (name.split("/") + ["1"])[:2]
        if name.endswith("?"):
            # placed where the source has it, so one script draws the block with or without it
            name = name[:-1]
            if name not in devices:
                continue
        if name == "tap":
            parts.append(None)
        elif name == "cc:0" or name == "cc:1":
            parts.extend(centroid_parts(devices, int(name[3:]), centroid))
            for device in centroid:
                placed[device] = placed.get(device, 0) + 0.5
        elif name.startswith("dummy:"):
            # a copy of a device with every terminal on one net, drawn but not in the source
            model, net = (name.split(":") + [""])[1:3]
            if model not in devices or not net:
                raise LayoutError(f"{name} names no device of the source and net")
            device = dict(devices[model])
            for terminal in ("d", "g", "s", "top", "bottom"):
                if terminal in device:
                    device[terminal] = net
            parts.append({"cmim": Cap, "rppd": Res}.get(device["kind"], Mos)("dummy", device))
        elif name in devices:
            device = dict(devices[name])
            pieces = int(pieces)
            if device.get("ng", 1) % pieces:
                raise LayoutError(f"{name} has {device.get('ng', 1)} fingers, which do not split into {pieces}")
            device["w"] /= pieces
            device["ng"] = device.get("ng", 1) // pieces
            placed[name] = placed.get(name, 0) + 1 / pieces
            if device["kind"] == "rppd" and pieces != 1:
                raise LayoutError(f"{name} is a resistor, which is not split")
            parts.append({"cmim": Cap, "rppd": Res}.get(device["kind"], Mos)(name, device))
        else:
            raise LayoutError(f"{name} is placed but is no device of the source")
    kinds = {part.kind for part in parts if part is not None}
    if not parts:
        return None
    if len(kinds) != 1:
        raise LayoutError(f"row '{text}' mixes {sorted(kinds)}")
    kind = kinds.pop()
    height = max(part.height for part in parts if part is not None)

    # the ties of a row carry the body of its transistors, so one row holds one body net
    bodies = {part.b for part in parts if isinstance(part, Mos)}
    if len(bodies) > 1:
        raise LayoutError(f"row '{text}' mixes the bodies {' '.join(sorted(bodies))}")
    if None in parts and not bodies:
        raise LayoutError(f"row '{text}' has ties but no transistor")
    if bodies and None not in parts:
        raise LayoutError(f"row '{text}' has no tie for its body")
    body = bodies.pop() if bodies else None
    parts = [part or Tap(kind, height, body) for part in parts]
    return kind, height, parts


def place_row(parts):
    spans, x = [], 0.0
    for index, part in enumerate(parts):
        if index:
            gap = CAP_GAP if part.kind == "cmim" else GAP
            if isinstance(part, Tap) or isinstance(parts[index - 1], Tap):
                gap = TAP_GAP
            x += gap
        spans.append(x)
        x += part.width
    shift = snap(-x / 2)
    placement = [(part, snap(start + shift)) for part, start in zip(parts, spans)]

    # latch-up: every transistor within 20 um of a tie in its own row (LU.a, LU.b)
    ties = [x + part.width / 2 for part, x in placement if isinstance(part, Tap)]
    for part, x in placement:
        if isinstance(part, Mos):
            far = max(min((abs(edge - tie) for tie in ties), default=math.inf) for edge in (x, x + part.width))
            if far > 20:
                raise LayoutError(f"{part.name} lies {far:.1f} um from the nearest tie of its row")
    return placement, snap(x)


def mirror_partners(rows):
    partners = {}
    for kind, height, placement, width in rows:
        by_right_edge = {round(x + part.width, 3): part for part, x in placement}
        for part, x in placement:
            other = by_right_edge.get(round(-x, 3))
            if other is None or other is part:
                continue
            if part.name.rstrip("0123456789") != other.name.rstrip("0123456789"):
                continue
            for (net, side), (mate, other_side) in zip(terminals_of(part), terminals_of(other)):
                if net != mate:
                    partners[net] = mate
    return partners


def track_order(nets, partners):
    """pairs nested in the middle of the channel and single nets outside them, so both nets of a pair
    see mirrored neighbours"""
    pairs = sorted({tuple(sorted((net, partners[net]))) for net in nets if partners.get(net) in nets})
    single = sorted(net for net in nets if partners.get(net) not in nets)
    middle = len(single) // 2
    return (single[:middle] + [pair[0] for pair in pairs] + [pair[1] for pair in reversed(pairs)]
            + single[middle:])


def spine_slots(nets, bands_of, desired, partners, limit, blocked):
    taken, slots = set(), {}
    order = sorted(nets, key=lambda net: (-len(bands_of[net]), net))

    def free(slot, net):
        return slot not in taken and abs(slot) * SPINE_PITCH <= limit and not blocked(net, slot * SPINE_PITCH)

    for net in order:
        if net in slots:
            continue
        partner = partners.get(net)
        if partner not in nets or partner in slots or bands_of[partner] != bands_of[net]:
            partner = None
        target = round((abs(desired[net]) if partner else desired[net]) / SPINE_PITCH)
        for step in range(0, 4 * int(limit / SPINE_PITCH) + 2):
            for slot in (target + step, target - step):
                if partner:
                    sign = 1 if desired[net] >= desired[partner] else -1
                    if slot > 0 and free(sign * slot, net) and free(-sign * slot, partner):
                        slots[net], slots[partner] = sign * slot, -sign * slot
                        taken.update((slot, -slot))
                        break
                elif free(slot, net):
                    slots[net] = slot
                    taken.add(slot)
                    break
            if net in slots:
                break
        else:
            raise LayoutError(f"no room for a vertical wire of {net}")
    return {net: slot * SPINE_PITCH for net, slot in slots.items()}


def plan(devices, texts, centroid=None):
    placed = {}
    rows = []
    for text in texts:
        found = row_parts(text, devices, placed, centroid)
        if found is None:
            continue
        kind, height, parts = found
        placement, width = place_row(parts)
        rows.append((kind, height, placement, width))
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise LayoutError(f"no place for {' '.join(missing)}")
    wrong = sorted(name for name, share in placed.items() if abs(share - 1) > 1e-6)
    if wrong:
        raise LayoutError(f"placed more or less than once: {' '.join(wrong)}")
    return rows


def risers(row, flipped):
    """(x, height over the row origin, net, side) of every terminal of a row"""
    kind, height, placement, width = row
    ends = []
    for part, x in placement:
        for tx, ty, net, side in part.terminals(x, x + part.width / 2 > 1e-6):
            if flipped:
                ty, side = part.height - ty, "down" if side == "up" else "up"
            ends.append((tx, ty, net, side))
    return ends


def row_flips(rows):
    """rows turned upside down where facing rows then share more channel tracks"""
    nets = {}
    for index, row in enumerate(rows):
        for flipped in (False, True):
            for x, y, net, side in risers(row, flipped):
                nets.setdefault((index, flipped, side), set()).add(net)
    best = None
    for choice in range(2 ** len(rows)):
        flips = [bool(choice >> index & 1) for index in range(len(rows))]
        count = sum(len((nets.get((gap - 1, flips[gap - 1], "up"), set()) if gap else set())
                        | (nets.get((gap, flips[gap], "down"), set()) if gap < len(rows) else set()))
                    for gap in range(len(rows) + 1))
        if best is None or (count, sum(flips)) < best[0]:
            best = ((count, sum(flips)), flips)
    return best[1]


def channel(lower, upper, partners):
    """tracks from the bottom up as (zone, net): nets of the row below, of both rows, of the row above"""
    below = {net for x, net in lower}
    above = {net for x, net in upper}
    # a net shares its track only where its risers from either side land clear of each other
    shared = {net for net in below & above
              if not any(abs(x_low - x_high) < 0.5 for x_low, low in lower if low == net
                         for x_high, high in upper if high == net)}
    while True:
        # both nets of a pair share, or neither does
        shared = {net for net in shared if partners.get(net) not in below & above or partners[net] in shared}

        # a riser coming up must end below every riser coming down close beside it
        over = {net: set() for net in shared}
        for x_low, low in lower:
            for x_high, high in upper:
                if low != high and low in shared and high in shared and abs(x_low - x_high) < 0.5:
                    over[low].add(high)
        order, left = [], set(shared)
        while left:
            ready = [net for net in track_order(left, partners) if not any(net in over[other] for other in left)]
            if not ready:
                break
            order.append(ready[0])
            left.remove(ready[0])
        if not left:
            break
        shared.remove(max(sorted(left), key=lambda net: len(over[net] & left)))
    return ([(0, net) for net in track_order(below - shared, partners)] + [(1, net) for net in order]
            + [(2, net) for net in track_order(above - shared, partners)])


def draw(ports, devices, texts, cell, centroid=None, pairs=()):
    rows = plan(devices, texts, centroid)
    flips = row_flips(rows)
    partners = mirror_partners(rows)
    for first, second in pairs:
        partners[first], partners[second] = second, first
    ends = [risers(row, flipped) for row, flipped in zip(rows, flips)]

    # one channel below each row and one above the last, shared by the rows on either side
    channels = []
    for gap in range(len(rows) + 1):
        lower = [(x, net) for x, y, net, side in ends[gap - 1] if side == "up"] if gap else []
        upper = [(x, net) for x, y, net, side in ends[gap] if side == "down"] if gap < len(rows) else []
        channels.append(channel(lower, upper, partners))

    # stack channels and rows, clear of the gate bars
    drawing = Drawing(cell)
    tracks, origins, y = {}, [], 0.0
    for gap, order in enumerate(channels):
        if gap:
            y += (2.2 if rows[gap - 1][0] == "cmim" else 1.0) if flips[gap - 1] else 0.4
        else:
            y += TRACK_PITCH
        for index, (zone, net) in enumerate(order):
            tracks[(gap, zone, net)] = snap(y + index * TRACK_PITCH)
        y += max(len(order) - 1, 0) * TRACK_PITCH
        if 0 < gap < len(rows) and rows[gap - 1][0] == rows[gap][0] == "cmim":
            # a top plate strap reaches into its channel, and the plate of a capacitor row
            # facing away stops short of its edge, so two capacitor rows may need more room
            below = STRAP_REACH if flips[gap - 1] else -PLATE_INSET
            above = -PLATE_INSET if flips[gap] else STRAP_REACH
            room = (2.2 if flips[gap - 1] else 0.4) + max(len(order) - 1, 0) * TRACK_PITCH \
                + (0.4 if flips[gap] else 2.2)
            y += max(0.0, snap(below + above + TM1_SPACE - room))
        if gap < len(rows):
            kind = rows[gap][0]
            y += 0.4 if flips[gap] else 2.2 if kind == "cmim" else 1.0
            origins.append(snap(y))
            y += rows[gap][1]

    # devices and risers
    reach = {}
    for index, ((kind, height, placement, width), flipped) in enumerate(zip(rows, flips)):
        origin = origins[index]
        for part, x in placement:
            def place(local, part=part):
                return origin + (part.height - local if flipped else local)
            part.draw(drawing, x, place, x + part.width / 2 > 1e-6)
        for tx, ty, net, side in ends[index]:
            gap = index + (side == "up")
            key = (gap, 1, net) if (gap, 1, net) in tracks else (gap, 0 if side == "up" else 2, net)
            drawing.box("Metal2", tx - WIRE / 2, origin + ty, tx + WIRE / 2, tracks[key])
            drawing.via("Metal2", "Metal3", tx, tracks[key])
            reach.setdefault(key, []).append(tx)

    # one rectangular well over each run of pmos rows on one body net, with one implant over each row
    run, well = [], None
    for index, (kind, height, placement, width) in enumerate(rows + [("end", 0, [], 0)]):
        body = next((part.b for part, x in placement if isinstance(part, Mos)), None)
        if run and (kind != "pmos" or body != well):
            drawing.box("NWell", min(box[0] for box in run), run[0][1], max(box[2] for box in run), run[-1][3])
            run = []
        if kind == "pmos":
            well = body
            left = min(x for part, x in placement) - 0.31
            right = max(x + part.width for part, x in placement) + 0.31
            run.append((left, origins[index] - 0.31, right, origins[index] + height + 0.31))
            inner = [(part, x) for part, x in placement if not isinstance(part, Tap)]
            drawing.box("pSD", min(x for part, x in inner) - 0.18, origins[index] - 0.3,
                        max(x + part.width for part, x in inner) + 0.18, origins[index] + height + 0.3)

    # vertical wires for nets on more than one track
    bands_of = {}
    for gap, zone, net in reach:
        bands_of.setdefault(net, set()).add((gap, zone))
    multi = [net for net in bands_of if len(bands_of[net]) > 1]
    desired = {net: sum(x for (gap, zone, other), xs in reach.items() if other == net for x in xs)
               / sum(len(xs) for (gap, zone, other), xs in reach.items() if other == net) for net in multi}
    limit = max(width for kind, height, placement, width in rows) / 2 - 0.5
    levels = {net: [tracks[(gap, zone, net)] for gap, zone in bands_of[net]] for net in multi}

    # vertical wires pass capacitor rows clear of their plate contacts
    contacts = [(tx, origins[index] - 2.2, origins[index] + rows[index][1] + 2.2)
                for index, row in enumerate(rows) if row[0] == "cmim"
                for tx, ty, net, side in ends[index]]

    def blocked(net, x):
        return any(abs(x - tx) < 0.5 and min(levels[net]) < top and max(levels[net]) > bottom
                   for tx, bottom, top in contacts)

    spines = spine_slots(multi, {net: frozenset(bands_of[net]) for net in multi}, desired, partners, limit,
                         blocked)
    for net, x in spines.items():
        drawing.box("Metal4", x - WIRE / 2, min(levels[net]) - WIRE / 2, x + WIRE / 2, max(levels[net]) + WIRE / 2)
        for level in levels[net]:
            drawing.via("Metal3", "Metal4", x, level)
        for gap, zone in bands_of[net]:
            reach[(gap, zone, net)].append(x)

    # horizontal tracks, long enough for the minimum metal area
    for key, xs in reach.items():
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        drawing.box("Metal3", left, tracks[key] - WIRE / 2, right, tracks[key] + WIRE / 2)

    # every net labelled, for the ports and for probes of inner nets
    named = set()
    for key, xs in sorted(reach.items()):
        if key[2] not in named:
            drawing.label(key[2], min(xs), tracks[key])
            named.add(key[2])
    absent = [port for port in ports if port not in named]
    if absent:
        raise LayoutError(f"ports {' '.join(absent)} reach no wire")
    return drawing


def terminals_of(part):
    if isinstance(part, Res):
        return [(net, side) for x, y, net, side in part.terminals(0, False)]
    if isinstance(part, Cap):
        return [(part.bottom_net, "down"), (part.top_net, "down")]
    if isinstance(part, Tap):
        return [(part.net, "up")]
    return [(part.s, "up"), (part.d, "up"), (part.g, "down")]


def write(drawing, path, script):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f"{script}: {path}, {box.width():.1f} x {box.height():.1f} um")
