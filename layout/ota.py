import math
import os
import pya

SOURCE = "design/ota.cir"
OUTPUT = "build/layout/ota.gds"
CELL = "ota"

# rows from bottom to top, each centred on x = 0. A part right of the centre
# line is mirrored, cc:0 and cc:1 are the two rows of the input pair's
# common-centroid array, and NAME/2 is one half of a device's fingers. A row
# is turned upside down where that lets it share more tracks with its neighbours.
ROWS = [
    "tap Mbpcmt1 Mbpsrc1 Mbnin1 Mbntail/2 cc:1 Mbntail/2 Mbnin2 Mbpsrc2 Mbpcmt2 tap",
    "tap Mtail/2 cc:0 Mtail/2 tap",
    "tap Mrcasn1 Mcasn1 Mbnsink1 Mbnsink2 Mcasn2 Mrcasn2 tap",
    "tap Msink1 Mcmfb1 Mrsink Mbpcmd Mrcmfb Mcmfb2 Msink2 tap",
    "Cbnff1 Ccmref Cbnff2",
    "tap Mbpload1 Mbpin1 Mbncas1 Mbncmt1 Mbncm1 Mbncm2 Mbptail Mbncm4 Mbncm3 Mbncmt2 Mbncas2 Mbpin2 Mbpload2 tap",
    "tap Mbpcas1 Mbpcm1 Mbpcm2 Mbnlc1 Mbnload1 Mrcasp/2 Mrtop Mrcasp/2 Mbnload2 Mbnlc2 Mbpcm4 Mbpcm3 Mbpcas2 tap",
    "tap Mcasp1 Mbncmd Mcasp2 tap",
    "tap Mtop1 Mtop2 tap",
    "tap Mra1p Msa1p Msa2p Mra2p tap",
    "tap Mrb1n Msb1n Mra1n Msa1n Msa2n Mra2n Msb2n Mrb2n tap",
    "Crefresh1 Csense1 Csense2 Crefresh2",
]
CENTROID = ("M1", "M2")

GRID = 0.005
GAP = 0.4
TAP_GAP = 1.0
CAP_GAP = 1.2
TRACK_PITCH = 0.42
SPINE_PITCH = 0.5
WIRE = 0.2
GATE_DROP = 0.66

LABEL_LAYER = (30, 25)
BULK = {"nmos": "vss", "pmos": "avdd"}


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


def read_source(path):
    ports, devices, inside = None, {}, False
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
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
        if name[0] in "Mm" and nodes[4] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[name] = {
                "kind": nodes[4][-4:], "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
                "w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params.get("ng", 1)),
            }
            if nodes[3] != BULK[nodes[4][-4:]]:
                raise LayoutError(f"{name} has its bulk on {nodes[3]}, off the common {BULK[nodes[4][-4:]]}")
        elif name[0] in "Cc" and nodes[2] == "cap_cmim":
            devices[name] = {"kind": "cmim", "top": nodes[0], "bottom": nodes[1],
                             "w": microns(params["w"]), "l": microns(params["l"])}
        else:
            raise LayoutError(f"{name} in {path} is no device that this script draws")
    if ports is None:
        raise LayoutError(f"no subcircuit {CELL} in {path}")
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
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

    def pcell(self, name, x, y, flipped=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cells[key] = cell.cell_index()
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
        drawing.box("TopMetal1", strap - 0.82, place(-2.12), strap + 0.82, place(1.6))
        for layer in ("Metal3", "Metal4"):
            drawing.box(layer, strap - 0.15, place(-1.6), strap + 0.15, place(-1.0))


def centroid_pattern(count):
    half = ["AB"[(index + 1) // 2 % 2] for index in range(count // 2)]
    swap = {"A": "B", "B": "A"}
    first = half + [swap[letter] for letter in reversed(half)]
    return first, [swap[letter] for letter in first]


def centroid_parts(devices, row):
    first, second = (devices[name] for name in CENTROID)
    if (first["w"], first["l"], first["ng"], first["s"]) != (second["w"], second["l"], second["ng"], second["s"]):
        raise LayoutError(f"{CENTROID[0]} and {CENTROID[1]} differ, so they make no common-centroid pair")
    count = first["ng"] if first["ng"] % 2 == 0 else 2 * first["ng"]
    finger = first["w"] / count
    pattern = centroid_pattern(count)[row]
    parts = [Mos("dummy", first, finger, 1, ("avdd", "avdd", "avdd"))]
    for letter in pattern:
        name = CENTROID["AB".index(letter)]
        parts.append(Mos(name, devices[name], finger, 1))
    parts.append(Mos("dummy", first, finger, 1, ("avdd", "avdd", "avdd")))
    return parts


def row_parts(text, devices, placed):
    parts = []
    for name in text.split():
        name, pieces = (name.split("/") + ["1"])[:2]
        if name == "tap":
            parts.append(None)
        elif name == "cc:0" or name == "cc:1":
            parts.extend(centroid_parts(devices, int(name[3:])))
            for device in CENTROID:
                placed[device] = placed.get(device, 0) + 0.5
        elif name in devices:
            device = dict(devices[name])
            pieces = int(pieces)
            if device.get("ng", 1) % pieces:
                raise LayoutError(f"{name} has {device.get('ng', 1)} fingers, which do not split into {pieces}")
            device["w"] /= pieces
            device["ng"] = device.get("ng", 1) // pieces
            placed[name] = placed.get(name, 0) + 1 / pieces
            parts.append(Cap(name, device) if device["kind"] == "cmim" else Mos(name, device))
        else:
            raise LayoutError(f"{name} is placed but is no device of {SOURCE}")
    kinds = {part.kind for part in parts if part is not None}
    if len(kinds) != 1:
        raise LayoutError(f"row '{text}' mixes {sorted(kinds)}")
    kind = kinds.pop()
    height = max(part.height for part in parts if part is not None)
    parts = [part or Tap(kind, height, BULK[kind]) for part in parts]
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


def plan(devices, texts=ROWS):
    placed = {}
    rows = []
    for text in texts:
        kind, height, parts = row_parts(text, devices, placed)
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


def draw(ports, devices):
    rows = plan(devices)
    flips = row_flips(rows)
    partners = mirror_partners(rows)
    ends = [risers(row, flipped) for row, flipped in zip(rows, flips)]

    # one channel below each row and one above the last, shared by the rows on either side
    channels = []
    for gap in range(len(rows) + 1):
        lower = [(x, net) for x, y, net, side in ends[gap - 1] if side == "up"] if gap else []
        upper = [(x, net) for x, y, net, side in ends[gap] if side == "down"] if gap < len(rows) else []
        channels.append(channel(lower, upper, partners))

    # stack channels and rows, clear of the gate bars
    drawing = Drawing()
    tracks, origins, y = {}, [], 0.0
    for gap, order in enumerate(channels):
        if gap:
            y += (2.2 if rows[gap - 1][0] == "cmim" else 1.0) if flips[gap - 1] else 0.4
        else:
            y += TRACK_PITCH
        for index, (zone, net) in enumerate(order):
            tracks[(gap, zone, net)] = snap(y + index * TRACK_PITCH)
        y += max(len(order) - 1, 0) * TRACK_PITCH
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

    # one rectangular well over each run of pmos rows, with one implant over each row
    run = []
    for index, (kind, height, placement, width) in enumerate(rows + [("end", 0, [], 0)]):
        if kind == "pmos":
            left = min(x for part, x in placement) - 0.31
            right = max(x + part.width for part, x in placement) + 0.31
            run.append((left, origins[index] - 0.31, right, origins[index] + height + 0.31))
            inner = [(part, x) for part, x in placement if not isinstance(part, Tap)]
            drawing.box("pSD", min(x for part, x in inner) - 0.18, origins[index] - 0.3,
                        max(x + part.width for part, x in inner) + 0.18, origins[index] + height + 0.3)
        elif run:
            drawing.box("NWell", min(box[0] for box in run), run[0][1], max(box[2] for box in run), run[-1][3])
            run = []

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
    if isinstance(part, Cap):
        return [(part.bottom_net, "down"), (part.top_net, "down")]
    if isinstance(part, Tap):
        return [(part.net, "up")]
    return [(part.s, "up"), (part.d, "up"), (part.g, "down")]


if __name__ == "__main__":
    ports, devices = read_source(SOURCE)
    drawing = draw(ports, devices)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"ota.py: {OUTPUT}, {box.width():.1f} x {box.height():.1f} um")
