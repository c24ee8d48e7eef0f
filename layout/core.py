# ==============================================================================
# core.py                          drawn comparator and one-shot core
# ==============================================================================
# Run as  klayout -zz -rd root=. -rd output=build/layout/core.gds -r layout/core.py
# with KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev loads.

import re

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0),
    "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

GATE_COLUMN = 0.65      # gate pad and its riser, left of each device
SLOT_GAP    = 0.40      # between the last stripe of a slot and the next gate
TRACK_PITCH = 0.50      # Metal3 tracks, 0.2 wide, 0.3 apart
RAIL_WIDTH  = 0.60      # VDD and VSS tracks
TAP_DEPTH   = 1.60      # tap strip, from the device edge to its far side
BLOCK_GAP   = 2.00      # between the comparator and the one-shot

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# NMOS sit under the routing channel and PMOS, mirrored, over it, each block
# over its own span. Each entry is DEVICE/PIECE/PIECES, one slot of a device
# split into equal parallel pieces, or "dummy". The entry "pair" marks where
# the matched input pair stands in its rings, and in the PMOS row where its
# loads stand over it. Devices not named here follow their block's entries in
# netlist order.

# The output branch of the pair takes the inner slots, so out1 stays short.
MATCHED = [
    "dummy", "comparator.XM2/0/2", "comparator.XM1/0/2",
    "comparator.XM1/1/2", "comparator.XM2/1/2", "dummy",
]

# PMOS loads of the pair, centred over it in the same order
LOADS = [
    "comparator.XM4/0/2", "comparator.XM3/0/2", "comparator.XM3/1/2", "comparator.XM4/1/2",
]

# The comparator runs from its offset pair and tail to the input pair, then
# the output stage, whose last inverter drives the decision net into the
# one-shot's first devices.
ORDER = {
    "comparator": {
        "nmos": [
            "comparator.XM11/0/1", "comparator.XM10/0/1", "comparator.XM6/3/4",
            "comparator.XM9/0/1", "comparator.XM6/2/4", "comparator.XM8/0/1",
            "comparator.XM6/1/4", "comparator.XM7/0/1", "comparator.XM6/0/4",
            "comparator.XM14/0/1", "comparator.XM5/0/2", "comparator.XM5/1/2",
            "comparator.XM24/0/1", "comparator.XM23/0/1",
            "pair",
            "comparator.XM21/0/1", "comparator.XM16/0/1", "comparator.XM17/0/1",
            "comparator.XM19/0/1",
        ],
        "pmos": [
            "comparator.XM12/0/1", "comparator.XM13/0/1",
            "pair",
            "comparator.XM22/0/1", "comparator.XM15/0/1", "comparator.XM18/0/1",
            "comparator.XM20/0/1",
        ],
    },
    # The one-shot runs from its start gate, next to the decision net, through
    # the bias line filter, the pulse and boost timers and the boost driver to
    # the spike, non-overlap and reset drivers, with the hold-off timer last.
    # Each timer's capacitor stands between its units and its reader.
    "oneshot": {
        "nmos": [
            "oneshot.XM4/0/1", "oneshot.XM3/0/1", "oneshot.XM8/0/1",
            "oneshot.XM1/0/1", "oneshot.XM2/0/1", "oneshot.XM10/0/1", "oneshot.XC1/0/1", "oneshot.XM11/0/1",
            "oneshot.XM14/0/1", "oneshot.XM16/0/1", "oneshot.XM19/0/1", "oneshot.XM18/0/1", "oneshot.XM23/0/1",
            "oneshot.XM25/0/1", "oneshot.XM26/0/1", "oneshot.XC2/0/1", "oneshot.XM27/0/1", "oneshot.XM30/0/1",
            "oneshot.XM64/0/1", "oneshot.XM63/0/1", "oneshot.XM67/0/1", "oneshot.XM68/0/1", "oneshot.XM71/0/1",
            "oneshot.XM70/0/1", "oneshot.XM75/0/1",
            "oneshot.XM77/0/1", "oneshot.XM79/0/1",
            "oneshot.XM33/0/1", "oneshot.XM32/0/1", "oneshot.XM36/0/1", "oneshot.XM37/0/1",
            "oneshot.XM40/0/1", "oneshot.XM39/0/1", "oneshot.XM44/0/1", "oneshot.XM46/0/1", "oneshot.XM48/0/1",
            "oneshot.XM49/0/1", "oneshot.XM52/0/1", "oneshot.XM53/0/1", "oneshot.XM55/0/1",
            "oneshot.XM59/0/1", "oneshot.XM58/0/1", "oneshot.XC3/0/1", "oneshot.XM60/0/1",
        ],
        "pmos": [
            "oneshot.XM5/0/1", "oneshot.XM7/0/1", "oneshot.XM6/0/1",
            "oneshot.XM9/0/1", "oneshot.XM12/0/1", "oneshot.XM13/0/1", "oneshot.XM15/0/1", "oneshot.XM17/0/1",
            "oneshot.XM20/0/1", "oneshot.XM21/0/1", "oneshot.XM22/0/1",
            "oneshot.XM24/0/1", "oneshot.XM28/0/1", "oneshot.XM29/0/1", "oneshot.XM31/0/1",
            "oneshot.XM66/0/1", "oneshot.XM65/0/1", "oneshot.XM69/0/1", "oneshot.XM72/0/1", "oneshot.XM73/0/1",
            "oneshot.XM74/0/1", "oneshot.XM76/0/1",
            "oneshot.XM78/0/1", "oneshot.XM80/0/1",
            "oneshot.XM35/0/1", "oneshot.XM34/0/1", "oneshot.XM38/0/1",
            "oneshot.XM41/0/1", "oneshot.XM42/0/1", "oneshot.XM43/0/1", "oneshot.XM45/0/1", "oneshot.XM47/0/1",
            "oneshot.XM50/0/1", "oneshot.XM51/0/1", "oneshot.XM54/0/1", "oneshot.XM56/0/1",
            "oneshot.XM57/0/1", "oneshot.XM61/0/1", "oneshot.XM62/0/1",
        ],
    },
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuits(paths):
    """Subcircuits of the given files as name -> (ports, element lines)."""
    subcircuits = {}
    for path in paths:
        lines = []
        for line in open(path):
            line = line.split("*", 1)[0].rstrip() if not line.startswith("*") else ""
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, top):
    """Transistors and capacitors of the top cell with its nets, wire loads left out."""
    devices = []
    ports, elements = subcircuits[top]
    for words in elements:
        if "cparasitic" in words:
            continue
        kind = words[-1]
        child_ports, child_elements = subcircuits[kind]
        instance = words[0][1:]
        mapping = dict(zip(child_ports, words[1:-1]))
        for element in child_elements:
            if "cparasitic" in element:
                continue
            model = next(word for word in element[1:] if word.startswith(("sg13_lv", "cap_cmim")))
            position = element.index(model)
            nets = [mapping.get(net, f"{instance}_{net}") for net in element[1:position]]
            params = {key: value(text) for key, text in
                      (word.split("=") for word in element[position + 1:])}
            devices.append({"name": f"{instance}.{element[0]}", "model": model,
                            "nets": nets, **params})
    return ports, devices


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.risers = []
        self.flip = None

    def box(self, layer, x1, y1, x2, y2):
        if self.flip is not None:
            y1, y2 = self.flip - y1, self.flip - y2
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        """A stack of vias from metal LOWER up to metal UPPER, with pads."""
        self.square("metal1" if lower == 1 else f"metal{lower}", x, y, 0.31 if lower == 1 else 0.29)
        for level in range(lower, upper):
            self.square(f"via{level}", x, y, 0.19)
            if level + 1 < upper:
                self.box(f"metal{level + 1}", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
            else:
                self.square(f"metal{level + 1}", x, y, 0.29)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} not made")
        if self.flip is None:
            trans = db.DTrans(x, y)
        else:
            trans = db.DTrans(db.DTrans.M0, x, self.flip - y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer, x, y):
        """Boxes of a PCell in the unflipped frame of the caller."""
        boxes = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            boxes.append(box.moved(x, y))
            iterator.next()
        return boxes

    def riser(self, x, y, net, layer):
        """A vertical wire from (x, y) to the channel track of its net."""
        if self.flip is not None:
            y = self.flip - y
        self.risers.append((x, y, net, layer))


def micron(value):
    return f"{value * 1e6:.3f}u"


def place_mos(drawing, x0, device, riser_layer):
    """One transistor in its slot: gate bar, pads and risers. Returns the slot's end."""
    model = "pmos" if "pmos" in device["model"] else "nmos"
    drain, gate, source, _ = device["nets"]
    upper = int(riser_layer[-1])
    params = {"w": micron(device["w"]), "l": micron(device["l"]), "ng": str(int(device.get("ng", 1)))}
    x = x0 + GATE_COLUMN
    cell = drawing.pcell(model, params, x, 0.0)
    stripes = sorted({(box.left, box.right, box.top) for box in
                      drawing.shapes_of(cell, "metal1", x, 0.0)})
    polys = drawing.shapes_of(cell, "gatpoly", x, 0.0)
    if len(stripes) != int(device.get("ng", 1)) + 1:
        raise RuntimeError(f"{device['name']}: {len(stripes)} stripes for ng={device.get('ng', 1)}")

    # gate bar and pad
    gate_x = x0 + 0.25
    right = max(box.right for box in polys)
    bar_top = min(-0.07, min(box.bottom for box in polys) + 0.05)
    drawing.box("gatpoly", x0 + 0.10, -0.58, right, bar_top)
    drawing.square("cont", gate_x, -0.35, 0.16)
    drawing.via(gate_x, -0.35, 1, upper)
    drawing.riser(gate_x, -0.35, gate, riser_layer)

    # drains strapped on Metal2 over their pads, sources on Metal1 above them
    top = max(stripe_top for _, _, stripe_top in stripes)
    centers = [0.5 * (left + stripe_right) for left, stripe_right, _ in stripes]
    sources, drains = centers[0::2], centers[1::2]
    for center in drains:
        drawing.box("metal1", center - 0.155, top - 0.10, center + 0.155, top + 0.21)
        drawing.via(center, top + 0.055, 1, 2)
    drawing.box("metal2", drains[0] - 0.145, top - 0.09, max(drains[-1] + 0.145, drains[0] + 0.355), top + 0.20)
    for center in sources:
        drawing.box("metal1", center - 0.08, top - 0.10, center + 0.08, top + 0.60)
    drawing.box("metal1", sources[0] - 0.155, top + 0.45, sources[-1] + 0.155, top + 0.76)

    drawing.via(drains[0], top + 0.055, 2, upper)
    drawing.riser(drains[0], top + 0.055, drain, riser_layer)
    drawing.via(sources[0], top + 0.605, 1, upper)
    drawing.riser(sources[0], top + 0.605, source, riser_layer)

    width = max(box.right for box in drawing.shapes_of(cell, "activ", x, 0.0)) - x
    return x0 + GATE_COLUMN + width + SLOT_GAP, top + 0.76


def contacts(drawing, x1, y1, x2, y2):
    """A row of contacts along a tap side, clear of the corners."""
    if x2 - x1 > y2 - y1:
        position, end = x1 + 0.20, x2 - 0.20
        while position <= end:
            drawing.square("cont", position, 0.5 * (y1 + y2), 0.16)
            position += 0.50
    else:
        position, end = y1 + 0.70, y2 - 0.70
        while position <= end:
            drawing.square("cont", 0.5 * (x1 + x2), position, 0.16)
            position += 0.50


def tap(drawing, x1, y1, x2, y2, kind):
    drawing.box("activ", x1, y1, x2, y2)
    drawing.box("metal1", x1, y1, x2, y2)
    contacts(drawing, x1, y1, x2, y2)
    if kind == "ptap":
        drawing.box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def ring(drawing, left, bottom, right, top, kind, rail):
    """A closed tap ring 0.3 wide, fed from the rail at its top left corner."""
    for side in ((left, bottom, right, bottom + 0.30), (left, top - 0.30, right, top),
                 (left, bottom, left + 0.30, top), (right - 0.30, bottom, right, top)):
        tap(drawing, *side, kind)
    drawing.via(left + 0.15, top - 0.15, 1, 2)
    drawing.riser(left + 0.15, top - 0.15, rail, "metal2")


def place_cap(drawing, x0, device):
    """A MIM unit in a slot of the NMOS tier, top plate brought out on TopMetal1."""
    top_net, bottom_net = device["nets"]
    width, length = device["w"] * 1e6, device["l"] * 1e6
    cell = drawing.pcell("cmim", {"w": micron(device["w"]), "l": micron(device["l"])},
                         x0 + 0.60, 0.60)
    plate = drawing.shapes_of(cell, "topmetal1", x0 + 0.60, 0.60)[0]

    # bottom plate
    drawing.via(x0 + 0.30, 0.30, 2, 5)
    drawing.riser(x0 + 0.30, 0.30, bottom_net, "metal2")

    # top plate through an island of Metal5
    island = x0 + width + 1.80
    top = max(plate.top, plate.bottom + 1.64)
    drawing.box("topmetal1", plate.left, plate.bottom, island + 1.20, top)
    drawing.box("metal5", island, 0.0, island + 1.00, top + 0.30)
    drawing.square("topvia1", island + 0.50, 0.5 * (plate.bottom + top), 0.42)
    drawing.via(island + 0.50, 0.30, 2, 5)
    drawing.riser(island + 0.50, 0.30, top_net, "metal2")
    return island + 1.00 + SLOT_GAP, length + 1.20


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def pack(nets, spans, pull):
    """Rows of nets whose spans keep 0.8 um apart, low rows for NMOS nets."""
    ends, members = [], []
    for net in sorted(nets, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        free = [number for number, end in enumerate(ends) if end + 0.8 < low]
        if free:
            ends[free[0]] = high
            members[free[0]].append(net)
        else:
            ends.append(high)
            members.append([net])
    members.sort(key=lambda row: (sum(pull[net] for net in row) / len(row), row))
    return members


def plan_channel(risers, blocks, floor):
    """Track heights of every net, and the top of the channel over each block.

    Nets that leave their block share rows from the floor up, between VSS at
    the bottom and VDD at the top of them. Each block then stacks its own nets
    above, so a block with few nets keeps a low channel and short risers.
    """
    spans, pull = {}, {}
    for x, _, net, layer in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        pull[net] = pull.get(net, 0) + (1 if layer == "metal4" else -1)

    def block_of(net):
        low, high = spans[net]
        inside = [name for name, (left, right) in blocks.items() if left <= low and high <= right]
        return inside[0] if inside and net not in ("VSS", "VDD") else None

    shared = [["VSS"]] + pack([net for net in spans if block_of(net) is None
                               and net not in ("VSS", "VDD")], spans, pull) + [["VDD"]]
    height, y = {}, floor + 0.5
    for row in shared:
        width = RAIL_WIDTH if row[0] in ("VSS", "VDD") else 0.20
        for net in row:
            height[net] = (y + width / 2, width)
        y += width + TRACK_PITCH - 0.20
    ceiling = {}
    for name in blocks:
        local = pack([net for net in spans if block_of(net) == name], spans, pull)
        top = y
        for row in local:
            for net in row:
                height[net] = (top + 0.10, 0.20)
            top += TRACK_PITCH
        ceiling[name] = top + 0.5
    return spans, height, ceiling


def draw_channel(drawing, spans, height, ports):
    """Tracks between the tiers, the risers to them, and the port labels."""
    left = min(low for low, _ in spans.values()) - 1.0
    right = max(high for _, high in spans.values()) + 1.0
    for net, (low, high) in spans.items():
        center, width = height[net]
        start, stop = (left, right) if net in ("VSS", "VDD") else (low - 0.145, high + 0.145)
        drawing.box("metal3", start, center - width / 2, stop, center + width / 2)
        if net in ports:
            drawing.box("metal3_pin", start, center - width / 2, start + 0.6, center + width / 2)
            drawing.top.shapes(drawing.index["metal3_pin"]).insert(
                db.DText(net, db.DTrans(start + 0.3, center)))

    # Landing pads on a track are no taller than the track, so two risers of
    # one net landing side by side leave no notch in Metal3.
    for x, y0, net, layer in drawing.risers:
        target = height[net][0]
        level = 3 if layer == "metal4" else 2
        drawing.box(layer, x - 0.10, y0, x + 0.10, target)
        drawing.square(layer, x, target, 0.29)
        drawing.square(f"via{level}", x, target, 0.19)
        drawing.box("metal3", x - 0.145, target - 0.10, x + 0.145, target + 0.10)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def slots(by_name, order, placed):
    """Slots of the placement table, each device split into equal pieces."""
    result = []
    for entry in order:
        if entry in ("dummy", "pair"):
            result.append(None if entry == "dummy" else entry)
            continue
        name, piece, pieces = entry.rsplit("/", 2)
        device, pieces = by_name[name], int(pieces)
        fingers = int(device.get("ng", 1))
        if fingers % pieces and fingers > 1:
            raise RuntimeError(f"{name}: {fingers} fingers do not split into {pieces}")
        result.append(dict(device, w=device["w"] / pieces, ng=max(fingers // pieces, 1)))
        placed.setdefault(name, []).append((int(piece), pieces))
    return result


def check_pieces(placed):
    """Check that the listed pieces of each device make the whole device."""
    for name, pieces in placed.items():
        if sorted(piece for piece, _ in pieces) != list(range(pieces[0][1])):
            raise RuntimeError(f"{name}: pieces {pieces} do not make the device")


def place_row(drawing, x, devices, riser_layer, anchors=None):
    """Devices left to right. With anchors (net -> x of the NMOS tier), each
    device moves right to the median place of the nets it shares there, so a
    PMOS stands over its partners."""
    height = 0.0
    for device in devices:
        device["place"] = x
        if anchors:
            places = anchors.get(device["name"]) or sorted(
                place for net in device["nets"] if net not in ("VDD", "VSS")
                for place in anchors.get(net, []))
            if places:
                x = max(x, places[len(places) // 2] - GATE_COLUMN)
                device["place"] = x
        if device["model"] == "cap_cmim":
            x, tall = place_cap(drawing, x, device)
        else:
            x, tall = place_mos(drawing, x, device, riser_layer)
        height = max(height, tall)
    return x, height


def place_strip(drawing, x0, devices):
    """NMOS devices over a substrate tap strip fed from VSS. Returns the
    strip's end and the row's height."""
    drawing.via(x0 + 0.30, -TAP_DEPTH + 0.15, 1, 2)
    drawing.riser(x0 + 0.30, -TAP_DEPTH + 0.15, "VSS", "metal2")
    end, height = place_row(drawing, x0 + 0.80, devices, "metal2")
    tap(drawing, x0, -TAP_DEPTH, end, -TAP_DEPTH + 0.30, "ptap")
    return end, height


def place_pair(drawing, x0, matched):
    """The matched input pair inside a substrate ring and an n-well guard
    ring. Returns the guard's right edge and top."""
    x, height = place_row(drawing, x0 + 2.0, matched, "metal2")
    ring(drawing, x0 + 1.2, -1.40, x + 0.30, height + 0.90, "ptap", "VSS")
    left, bottom, right, upper = x0, -2.60, x + 1.50, height + 2.10
    ring(drawing, left + 0.24, bottom + 0.24, right - 0.24, upper - 0.24, "ntap", "VDD")
    for box in ((left, bottom, right, bottom + 0.78), (left, upper - 0.78, right, upper),
                (left, bottom, left + 0.78, upper), (right - 0.78, bottom, right, upper)):
        drawing.box("nwell", *box)
    return right, upper


def place_upper(drawing, x, row, anchors, loads, center):
    """PMOS left to right, each over its partners, with the matched loads
    centred on CENTER where the row names "pair". Returns the row's end and
    height."""
    height = 0.0
    if "pair" in row:
        cut = row.index("pair")
        x, height = place_row(drawing, x, row[:cut], "metal4", anchors)
        width = place_row(Drawing("measure"), 0.0, loads, "metal4")[0]
        x, tall = place_row(drawing, max(x, center - width / 2), loads, "metal4")
        height = max(height, tall)
        row = row[cut + 1:]
    x, tall = place_row(drawing, x, row, "metal4", anchors)
    return x, max(height, tall)


def chain(devices, first):
    """Devices in an order that keeps those sharing nets side by side."""
    signal = lambda device: {net for net in device["nets"] if net not in ("VDD", "VSS")}
    order, left = [], list(devices)
    current = next((device for device in left if first in device["nets"]), left[0]) if left else None
    while left:
        order.append(current)
        left.remove(current)
        recent = set().union(*(signal(device) for device in order[-6:]))
        if left:
            current = max(left, key=lambda device: len(signal(device) & recent))
    return order


def partners(nmos, pmos):
    """Slot of the NMOS that each PMOS pairs with, keyed by the PMOS name.

    A PMOS pairs with the NMOS sharing its gate and drain, else with one
    driving the same node, else with one sharing its gate, so each gate of the
    one-shot stands as a column and its nets stay short in the channel.
    """
    places = {}
    for device in pmos:
        drain, gate = device["nets"][0], device["nets"][1]
        node = gate if drain == "VDD" else drain
        scored = [(3 if other["nets"][1] == gate and other["nets"][0] == drain else
                   2 if other["nets"][0] == node else
                   1 if other["nets"][1] == gate else 0, -index, other)
                  for index, other in enumerate(nmos) if "nets" in other]
        score, _, best = max(scored, key=lambda item: item[:2])
        if score:
            places[device["name"]] = [best["place"] + GATE_COLUMN]
    return places


def draw_core(root):
    subcircuits = read_subcircuits(
        [f"{root}/cells/{name}.spice" for name in ("core", "comparator", "oneshot")])
    ports, devices = flatten(subcircuits, "core")
    by_name = {device["name"]: device for device in devices}
    for device in devices:
        if device["model"] == "cap_cmim":
            continue
        expected = "VSS" if device["model"] == "sg13_lv_nmos" else "VDD"
        if device["nets"][3] != expected:
            raise RuntimeError(f"{device['name']}: body on {device['nets'][3]}, not {expected}")

    # rows of each block, listed entries first, then the rest by connection
    placed = {}
    matched = slots(by_name, MATCHED, placed)
    template = next(device for device in matched if device)
    # one-finger dummies at the pair's finger width and length
    dummy = dict(template, name="dummy", nets=["VSS"] * 4, ng=1,
                 w=template["w"] / int(template.get("ng", 1)))
    matched = [device or dummy for device in matched]
    loads = slots(by_name, LOADS, placed)
    rows = {}
    for block in ("comparator", "oneshot"):
        rows[block] = {kind: slots(by_name, ORDER[block][kind], placed) for kind in ("nmos", "pmos")}
    for block, first in (("comparator", "INP"), ("oneshot", "decision")):
        others = chain([device for device in devices if device["name"] not in placed
                        and device["name"].startswith(block + ".")], first)
        rows[block]["nmos"] += [device for device in others if device["model"] != "sg13_lv_pmos"]
        rows[block]["pmos"] += [device for device in others if device["model"] == "sg13_lv_pmos"]
    check_pieces(placed)

    drawing = Drawing("core")

    # NMOS tier, each block over its own substrate strips, the input pair in its rings
    starts, ends, centers, nmos_top, x = {}, {}, {}, 0.0, 0.0
    for block in ("comparator", "oneshot"):
        starts[block] = x
        row = rows[block]["nmos"]
        cut = row.index("pair") if "pair" in row else len(row)
        if row[:cut]:
            x, height = place_strip(drawing, x, row[:cut])
            nmos_top = max(nmos_top, height)
            x += 1.0
        if cut < len(row):
            left = x
            x, height = place_pair(drawing, x, matched)
            centers[block] = 0.5 * (left + x)
            nmos_top = max(nmos_top, height)
            x += 1.0
        if row[cut + 1:]:
            x, height = place_strip(drawing, x, row[cut + 1:])
            nmos_top = max(nmos_top, height)
        ends[block] = x
        # A PMOS may stand up to a gate column right of its NMOS partner, so
        # the next block starts 1 um later.
        x += BLOCK_GAP + 1.0

    # PMOS tier planned first, since its height follows each block's channel
    anchors = {}
    for x_riser, _, net, layer in drawing.risers:
        anchors.setdefault(net, []).append(x_riser)
    anchors.update(partners(rows["oneshot"]["nmos"], rows["oneshot"]["pmos"]))
    plan = Drawing("plan")
    tallest = {}
    for block in ("comparator", "oneshot"):
        end, tallest[block] = place_upper(plan, starts[block] + 0.80, rows[block]["pmos"], anchors,
                                          loads, centers.get(block))
        plan.risers.append((starts[block] + 0.30, 0.0, "VDD", "metal4"))
        ends[block] = max(ends[block], end)
        if block == "comparator" and end + BLOCK_GAP > starts["oneshot"]:
            raise RuntimeError("the comparator's PMOS run past the one-shot's NMOS")
    floor = nmos_top + 0.40
    blocks = {block: (starts[block] - 0.5, ends[block] + 0.5) for block in starts}
    spans, height, ceiling = plan_channel(
        drawing.risers + [(x_riser, floor, net, layer) for x_riser, _, net, layer in plan.risers],
        blocks, floor)

    # PMOS tier, mirrored over each block's channel, in an n-well of its own
    for block in ("comparator", "oneshot"):
        drawing.flip = ceiling[block] + 0.40 + tallest[block]
        start = starts[block]
        drawing.via(start + 0.30, -TAP_DEPTH + 0.15, 1, 4)
        drawing.riser(start + 0.30, -TAP_DEPTH + 0.15, "VDD", "metal4")
        end, _ = place_upper(drawing, start + 0.80, rows[block]["pmos"], anchors, loads,
                             centers.get(block))
        tap(drawing, start, -TAP_DEPTH, end, -TAP_DEPTH + 0.30, "ntap")
        drawing.box("nwell", start - 0.31, -TAP_DEPTH - 0.31, end + 0.31, tallest[block] + 0.31)
    drawing.flip = None

    draw_channel(drawing, spans, height, ports)
    return drawing


drawing = draw_core(root)
drawing.layout.write(output)
