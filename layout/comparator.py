import os
import sys

import klayout.db as db

OUTPUT = os.environ.get("LAYOUT_OUT", "build/layout/comparator.gds")

PORTS = ["vdd", "vss", "pix", "ramp", "az", "ramp_rst", "vbp_cmp", "vbp_cmp2", "cmp"]

# input pair units, A for M1 and B for M2, common-centroid over two rows
PAIR_UNIT_W = 1.0
PAIR_UNIT_L = 1.0
PAIR_UPPER = "ABBA"
PAIR_LOWER = "BAAB"

# transistors: name, model, finger width, length, fingers, drain, gate, source
# several fingers are drawn as one device with that many gates, which the
# schematic lists with m
TRANSISTORS = [
    ("XMtail", "pmos", 1.0, 4.0, 6, "tail", "vbp_cmp", "vdd"),
    ("XMboost", "pmos", 1.0, 4.0, 12, "boost", "vbp_cmp", "vdd"),
    ("XMboost_sw", "pmos", 1.0, 0.13, 1, "tail", "az_n", "boost"),
    ("XM3b", "nmos", 0.5, 10.0, 2, "out1", "mirror", "boost3"),
    ("XM4b", "nmos", 0.5, 10.0, 2, "mirror", "mirror", "boost4"),
    ("XM3b_sw", "nmos", 0.5, 0.13, 1, "boost3", "az_p", "vss"),
    ("XM4b_sw", "nmos", 0.5, 0.13, 1, "boost4", "az_p", "vss"),
    ("XM3", "nmos", 0.5, 10.0, 1, "out1", "mirror", "vss"),
    ("XM4", "nmos", 0.5, 10.0, 1, "mirror", "mirror", "vss"),
    ("XMreset", "pmos", 0.5, 0.13, 1, "out1", "out1_reset_n", "tail"),
    ("XM8", "nmos", 0.3, 6.0, 1, "out2", "out1", "vss"),
    ("XM9", "pmos", 1.0, 4.0, 2, "out2", "vbp_cmp2", "vdd"),
    ("XMclear", "nmos", 0.3, 0.13, 1, "out2", "out1_reset", "vss"),
    ("XMbuffer_limit", "pmos", 1.0, 4.0, 1, "buffer_source", "vbp_cmp2", "vdd"),
    ("XMbuffer_p", "pmos", 0.5, 0.13, 1, "out2_n", "out2", "buffer_source"),
    ("XMbuffer_n", "nmos", 0.3, 4.0, 1, "out2_n", "out2", "vss"),
    ("XSsum3", "nmos", 0.15, 0.13, 1, "sum_tee", "az_n_late", "mirror"),
    ("XShold3", "nmos", 0.15, 0.13, 1, "hold_tee", "az_n_late", "mirror"),
]

# subcircuit instances: name, kind, nets in the subcircuit's pin order
GATES = [
    ("XIaz1", "inverter", ["az_n", "az"]),
    ("XIaz2", "inverter", ["az_p", "az_n"]),
    ("XIaz3", "inverter", ["az_n_late", "az_p"]),
    ("XNreset", "nand", ["out1_reset_n", "ramp_rst", "az_n"]),
    ("XIreset", "inverter", ["out1_reset", "out1_reset_n"]),
    ("XIbuffer", "inverter", ["cmp", "out2_n"]),
    ("XSsum1", "switch", ["sum", "sum_tee", "az_p", "az_n"]),
    ("XSsum2", "switch", ["sum_tee", "out1", "az_p", "az_n"]),
    ("XShold1", "switch", ["hold", "hold_tee", "az_p", "az_n"]),
    ("XShold2", "switch", ["hold_tee", "mirror", "az_p", "az_n"]),
]

GATE_PINS = {
    "inverter": ["out", "in"],
    "nand": ["out", "a", "b"],
    "switch": ["a", "b", "on", "on_n"],
}
GATE_KINDS = {
    "inverter": [
        ("XMp", "pmos", 0.6, 0.13, 1, "out", "in", "vdd"),
        ("XMn", "nmos", 0.3, 0.13, 1, "out", "in", "vss"),
    ],
    "nand": [
        ("XMpa", "pmos", 0.6, 0.13, 1, "out", "a", "vdd"),
        ("XMpb", "pmos", 0.6, 0.13, 1, "out", "b", "vdd"),
        ("XMna", "nmos", 0.6, 0.13, 1, "out", "a", "stack"),
        ("XMnb", "nmos", 0.6, 0.13, 1, "stack", "b", "vss"),
    ],
    "switch": [
        ("XMn", "nmos", 0.3, 0.13, 1, "a", "on", "b"),
        ("XMp", "pmos", 0.3, 0.13, 1, "a", "on_n", "b"),
    ],
}

# capacitors: name, width, length, top plate, bottom plate
CAPACITORS = [
    ("XCs1", 12.87, 12.87, "sum", "pix"),
    ("XCs2", 12.87, 12.87, "sum", "pix"),
    ("XCr1", 12.87, 12.87, "sum", "ramp"),
    ("XCr2", 12.87, 12.87, "sum", "ramp"),
    ("XCh1", 12.87, 12.87, "hold", "vss"),
    ("XCh2", 12.87, 12.87, "hold", "vss"),
    ("XCh3", 12.87, 12.87, "hold", "vss"),
    ("XCh4", 12.87, 12.87, "hold", "vss"),
    ("XCoffset", 1.14, 1.15, "hold", "az_n_late"),
    ("XCbl", 17.0, 17.0, "out2", "vss"),
]

# devices drawn in parts of equal fingers, placed as NAME.1, NAME.2 and so on
PARTS = {"XMboost": 2}

# rows from the top; "up" turns a row so that its gates or plates face up.
# ntap, ptap and dummy are fillers, and pair_upper and pair_lower expand to
# the pair's units between two dummies
ROWS = [
    ("input_caps", "down", ["XCh1", "XCh2", "XCs1", "XCr1", "XCr2", "XCs2", "XCh3",
                                  "XCh4"]),
    ("pair_upper", "up", ["ntap", "XMtail", "ntap", "pair_upper", "ntap"]),
    ("pair_lower", "down", ["ntap", "XMboost.1", "ntap", "pair_lower", "ntap", "XMboost.2",
                            "ntap"]),
    ("switches", "down", ["ntap", "XSsum1.XMp", "XSsum2.XMp", "XShold1.XMp", "XShold2.XMp",
                          "ntap", "ptap", "XSsum1.XMn", "XSsum2.XMn", "XSsum3", "XShold1.XMn",
                          "XShold2.XMn", "XShold3", "ptap"]),
    ("pmos_misc", "down", ["ntap", "XMboost_sw", "XMreset", "XM9", "ntap", "XMbuffer_limit",
                           "XMbuffer_p", "XIbuffer.XMp", "ntap", "XIaz1.XMp", "XIaz2.XMp",
                           "XIaz3.XMp", "XNreset.XMpa", "XNreset.XMpb", "XIreset.XMp", "ntap"]),
    ("nmos_misc", "up", ["ptap", "XM8", "XMclear", "XMbuffer_n", "XIbuffer.XMn", "ptap",
                         "XIaz1.XMn", "XIaz2.XMn", "XIaz3.XMn", "XNreset.XMna", "XNreset.XMnb",
                         "XIreset.XMn", "ptap"]),
    ("mirror", "down", ["ptap", "XM3b", "ptap", "XM3", "XM4", "ptap", "XM4b", "ptap",
                        "XM3b_sw", "XM4b_sw", "ptap"]),
    ("load_caps", "up", ["XCoffset", "XCbl"]),
]

# rows that hold the pair are shifted so that its units line up
ALIGNED = ["pair_lower", "pair_upper"]

# nets that get their spines first, so nearest their devices
SPINE_FIRST = ["sum", "hold", "out1", "mirror", "tail", "sum_tee", "hold_tee", "out2"]

# geometry in um
GAP = 1.0
CAP_GAP = 3.0
CHANNEL_MARGIN = 1.0
TRACK_PITCH = 0.6
TRACK_GAP = 0.5
SPINE_PITCH = 0.6
SPINE_CLEAR = 0.55
SPINE_STEP = 0.05
VIA = 0.19
PAD = 0.29
WIRE = PAD
PAD_LONG = 0.5

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}


def um(value):
    return int(round(value * 1000))


def fmt(value):
    return f"{value:g}u"


class Element:
    """One piece of a row, drawn in its own cell with its gates or plates
    facing down. Terminals are (net, x, y, metal) in the cell."""

    def __init__(self, cell, kind, upper, lower, spacing=GAP):
        self.cell = cell
        self.kind = kind
        self.upper = upper
        self.lower = lower
        self.spacing = spacing


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("comparator")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def rect(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layer[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, cell, layer, x, y, half):
        self.rect(cell, layer, x - half, y - half, x + half, y + half)

    def via(self, cell, lower, x, y, height=PAD):
        self.square(cell, VIAS[lower], x, y, VIA / 2)
        for metal in (lower, METALS[METALS.index(lower) + 1]):
            self.rect(cell, metal, x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2)

    def stack(self, cell, x, y, one, other):
        # the pads in between carry nothing else, so they are drawn long
        # enough for the minimum area
        low, high = sorted((METALS.index(one), METALS.index(other)))
        for index in range(low, high):
            self.via(cell, METALS[index], x, y, PAD_LONG)

    def pcell(self, name, params):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            sys.exit(f"no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
        return variant

    def transistor(self, name, model, finger_w, length, fingers, drain, gate, source):
        cell = self.layout.create_cell(name.replace(".", "_"))
        params = {"model": f"sg13_lv_{model}", "w": fmt(round(finger_w * fingers, 3)),
                  "ws": fmt(finger_w), "l": fmt(length), "ng": str(fingers)}
        device = self.pcell(model, params)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        # stripes and fingers as the PCell drew them
        stripes = sorted({(s.bbox().left + s.bbox().right) / 2000
                          for s in device.shapes(self.layer["cont"]).each()})
        fingers_x = sorted({(s.bbox().left / 1000, s.bbox().right / 1000)
                            for s in device.shapes(self.layer["gatpoly"]).each()})
        poly_bottom = device.dbbox_per_layer(self.layer["gatpoly"]).bottom
        stripe_top = device.dbbox_per_layer(self.layer["metal1"]).top
        if len(stripes) != fingers + 1 or len(fingers_x) != fingers:
            sys.exit(f"{name}: unexpected PCell geometry")

        # sources on the even stripes, drains on the odd
        upper = []
        for index, x in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            self.rect(cell, "metal1", x - PAD / 2, stripe_top - 0.04, x + PAD / 2, stripe_top + 0.25)
            self.via(cell, "metal1", x, stripe_top + 0.105)
            upper.append((net, x, stripe_top + 0.105, "metal2"))

        # gate strap and contacts below the active area
        centres = [(left + right) / 2 for left, right in fingers_x]
        strap_left = min(fingers_x[0][0], centres[0] - 0.15)
        strap_right = max(fingers_x[-1][1], centres[-1] + 0.15)
        for left, right in fingers_x:
            self.rect(cell, "gatpoly", left, -0.30, right, poly_bottom + 0.01)
        self.rect(cell, "gatpoly", strap_left, -0.66, strap_right, -0.30)
        for x in centres:
            self.square(cell, "cont", x, -0.48, 0.08)
        middle = round((centres[0] + centres[-1]) / 2, 3)
        self.rect(cell, "metal1", min(centres[0] - 0.13, middle - 0.18), -0.625,
                  max(centres[-1] + 0.13, middle + 0.18), -0.335)
        self.via(cell, "metal1", middle, -0.48)
        if model == "pmos":
            self.rect(cell, "psd", strap_left - 0.1, -0.76, strap_right + 0.1, 0)
        return Element(cell, model, upper, [(gate, middle, -0.48, "metal2")])

    def tap(self, name, kind):
        cell = self.layout.create_cell(name)
        device = self.pcell(kind + "1", {"w": "1u", "l": "0.78u"})
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        self.via(cell, "metal1", 0.5, 0.39)
        net = "vdd" if kind == "ntap" else "vss"
        return Element(cell, kind, [(net, 0.5, 0.39, "metal2")], [])

    def capacitor(self, name, width, length, top_net, bottom_net):
        cell = self.layout.create_cell(name)
        device = self.pcell("cmim", {"model": "cap_cmim", "w": fmt(width), "l": fmt(length)})
        side = min(width, length)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        # bottom plate: a metal5 tab below the plate, down to metal4
        bottom_x = 0.8
        self.rect(cell, "metal5", bottom_x - 0.6, -2.4, bottom_x + 0.6, -0.6)
        self.rect(cell, "metal4", bottom_x - 0.6, -2.4, bottom_x + 0.6, -1.5)
        for x in (bottom_x - 0.25, bottom_x + 0.25):
            self.square(cell, "via4", x, -1.95, VIA / 2)

        # top plate: a topmetal1 strap past the bottom plate to a metal5 island
        top_x = max(side - 0.82, bottom_x + 3.0)
        plate = device.dbbox_per_layer(self.layer["topmetal1"])
        reach = min(plate.top, 2.0)
        self.rect(cell, "topmetal1", top_x - 0.82, -3.6, top_x + 0.82, reach)
        if top_x - 0.82 > plate.right:
            self.rect(cell, "topmetal1", plate.left, reach - 1.64, top_x + 0.82, reach)
        self.square(cell, "topvia1", top_x, -2.9, 0.21)
        self.rect(cell, "metal5", top_x - 0.5, -3.4, top_x + 0.5, -2.4)
        self.rect(cell, "metal4", top_x - 0.5, -3.4, top_x + 0.5, -2.4)
        for x in (top_x - 0.25, top_x + 0.25):
            self.square(cell, "via4", x, -2.9, VIA / 2)

        lower = [(top_net, top_x, -2.9, "metal4"), (bottom_net, bottom_x, -1.95, "metal4")]
        return Element(cell, "cap", [], lower, CAP_GAP)


def device_table():
    devices = {}
    for name, *columns in TRANSISTORS:
        devices[name] = tuple(columns)
    for name, kind, nets in GATES:
        pins = dict(zip(GATE_PINS[kind], nets), vdd="vdd", vss="vss")
        for sub, model, finger_w, length, fingers, *terminals in GATE_KINDS[kind]:
            drain, gate, source = (pins.get(pin, f"{name}_{pin}") for pin in terminals)
            devices[f"{name}.{sub}"] = (model, finger_w, length, fingers, drain, gate, source)
    return devices


def pair_rows(devices):
    counts = {"A": 0, "B": 0}
    rows = []
    for pattern in (PAIR_UPPER, PAIR_LOWER):
        names = []
        for letter in pattern:
            counts[letter] += 1
            name = ("XM1" if letter == "A" else "XM2") + "abcdefghijklmnop"[counts[letter] - 1]
            drain, gate = ("out1", "sum") if letter == "A" else ("mirror", "hold")
            devices[name] = ("pmos", PAIR_UNIT_W, PAIR_UNIT_L, 1, drain, gate, "tail")
            names.append(name)
        rows.append(["dummy"] + names + ["dummy"])
    if counts["A"] != counts["B"]:
        sys.exit("the pair patterns must hold as many A as B")
    return {"pair_upper": rows[0], "pair_lower": rows[1]}


def draw_elements(drawing):
    devices = device_table()
    groups = pair_rows(devices)
    capacitors = {name: columns for name, *columns in CAPACITORS}
    fillers = {"ntap": 0, "ptap": 0, "dummy": 0}
    placed = set()
    rows = []
    for row_name, facing, tokens in ROWS:
        elements = []
        for token in [name for token in tokens for name in groups.get(token, [token])]:
            if token in fillers:
                fillers[token] += 1
                label = f"{token}_{fillers[token]}"
                if token == "dummy":
                    elements.append(drawing.transistor(label, "pmos", PAIR_UNIT_W, PAIR_UNIT_L,
                                                       1, "vdd", "vdd", "vdd"))
                    elements[-1].kind = "dummy"
                else:
                    elements.append(drawing.tap(label, token))
                continue
            if token in placed:
                sys.exit(f"{token} is placed twice")
            placed.add(token)
            if token in capacitors:
                elements.append(drawing.capacitor(token, *capacitors[token]))
                continue
            base, _, part = token.rpartition(".")
            if part.isdigit() and base in PARTS:
                model, finger_w, length, fingers, *nets = devices[base]
                fingers //= PARTS[base]
            elif token in devices:
                model, finger_w, length, fingers, *nets = devices[token]
            else:
                sys.exit(f"{token} is not in the device table")
            elements.append(drawing.transistor(token, model, finger_w, length, fingers, *nets))
        rows.append((row_name, facing, elements))

    expected = set(capacitors)
    for name in devices:
        expected |= {f"{name}.{part + 1}" for part in range(PARTS[name])} if name in PARTS else {name}
    if placed != expected:
        sys.exit(f"not placed: {sorted(expected - placed)}, unknown: {sorted(placed - expected)}")
    return rows


def pack(intervals, rank):
    """Tracks (start, end, net) in levels from the top. A net whose terminals
    are mostly in the row above gets a higher level, which keeps stubs short
    and crossings few; nets whose spans do not overlap share a level."""
    levels = []
    for start, end, net in sorted(intervals, key=lambda item: (-rank[item[2]], item[0])):
        floor = max([index for index, level in enumerate(levels)
                     if any(rank[other] > rank[net] for _, _, other in level)], default=0)
        for level in levels[floor:]:
            if all(end + TRACK_GAP + PAD < other_start or other_end + TRACK_GAP + PAD < start
                   for other_start, other_end, _ in level):
                level.append((start, end, net))
                break
        else:
            levels.append([(start, end, net)])
    return levels


def place_spines(arranged, sides, presence, spined):
    """A metal4 spine for each net with tracks in several channels, at the
    free column nearest the middle of its terminals. Bands alternate rows and
    channels from the top; metal4 is found at the terminals that face down,
    which stack up to it, and over the capacitors."""
    bands = []
    for index, ((_, _, items, _), (upper, lower, _, _)) in enumerate(zip(arranged, sides)):
        blocked = [(x - SPINE_CLEAR, x + SPINE_CLEAR) for _, x, _, _ in lower]
        blocked += [(x - SPINE_CLEAR, x + SPINE_CLEAR) for _, x, _, metal in upper if metal == "metal4"]
        for element, x in items:
            if element.kind == "cap":
                bbox = element.cell.dbbox()
                blocked.append((x + bbox.left - SPINE_CLEAR, x + bbox.right + SPINE_CLEAR))
        bands.append(blocked)
        if index < len(sides) - 1:
            bands.append([(x - SPINE_CLEAR, x + SPINE_CLEAR) for _, x, _, _ in lower])
    terminals = {}
    for upper, lower, _, _ in sides:
        for net, x, _, _ in upper + lower:
            terminals.setdefault(net, []).append(x)
    spine_x = {}
    for net in spined:
        first, last = 2 * min(presence[net]) + 1, 2 * max(presence[net]) + 1
        xs = sorted(terminals[net])
        centre = round(xs[len(xs) // 2] / SPINE_STEP) * SPINE_STEP
        for step in range(100000):
            x = centre + (step + 1) // 2 * SPINE_STEP * (1 if step % 2 else -1)
            if all(not start < x < end for band in bands[first:last + 1] for start, end in band):
                break
        spine_x[net] = round(x, 3)
        for band in bands[first:last + 1]:
            band.append((x - SPINE_PITCH + 0.01, x + SPINE_PITCH - 0.01))
    return spine_x


def main():
    drawing = Drawing()
    top = drawing.top
    rows = draw_elements(drawing)

    # horizontal placement, rows centred on the widest
    arranged = []
    for row_name, facing, elements in rows:
        x = 0.0
        items = []
        for index, element in enumerate(elements):
            bbox = element.cell.dbbox()
            if index:
                x += max(elements[index - 1].spacing, element.spacing)
            items.append([element, x - bbox.left])
            x += bbox.width()
        arranged.append((row_name, facing == "up", items, x))
    width = max(row[3] for row in arranged)
    for _, _, items, row_width in arranged:
        for item in items:
            item[1] += round((width - row_width) / 2, 2)
    anchors = {}
    for row_name, _, items, _ in arranged:
        if row_name in ALIGNED:
            anchors[row_name] = next(x for element, x in items if element.kind == "dummy")
    for row_name, _, items, _ in arranged:
        if row_name in ALIGNED:
            for item in items:
                item[1] += anchors[ALIGNED[0]] - anchors[row_name]

    # terminals per row and side, in row coordinates (y from the row's origin)
    sides = []
    for _, mirror, items, _ in arranged:
        upper, lower = [], []
        tops, bottoms = [], []
        for element, x in items:
            trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, 0))
            box = trans * element.cell.dbbox()
            tops.append(box.top)
            bottoms.append(box.bottom)
            for terminals, faces_up in ((element.upper, not mirror), (element.lower, mirror)):
                for net, tx, ty, metal in terminals:
                    point = trans * db.DPoint(tx, ty)
                    (upper if faces_up else lower).append((net, point.x, point.y, metal))
        sides.append((upper, lower, max(tops), min(bottoms)))

    # channels between rows: the lower side of one row meets the upper side of the next
    channels = []
    for index in range(len(arranged) - 1):
        channels.append((sides[index][1], sides[index + 1][0]))
    if sides[0][0] or sides[-1][1]:
        sys.exit("the first row must face down and the last up")
    presence = {}
    for index, (above, below) in enumerate(channels):
        for net, *_ in above + below:
            presence.setdefault(net, set()).add(index)
    spined = sorted(net for net, where in presence.items() if len(where) > 1)
    spined.sort(key=lambda net: SPINE_FIRST.index(net) if net in SPINE_FIRST else len(SPINE_FIRST))
    spine_x = place_spines(arranged, sides, presence, spined)

    # tracks in each channel
    channel_levels = []
    for above, below in channels:
        spans = {}
        rank = {}
        for net, x, *_ in above + below:
            spans.setdefault(net, []).append(x)
            if net in spine_x:
                spans[net].append(spine_x[net])
        for net in spans:
            up = sum(other == net for other, *_ in above)
            down = sum(other == net for other, *_ in below)
            rank[net] = round(up / (up + down), 1)
        levels = pack([(min(xs), max(xs), net) for net, xs in spans.items()], rank)
        channel_levels.append(levels)

    # vertical placement
    y = 0.0
    origins = []
    channel_tracks = []
    for index, (upper, lower, row_top, row_bottom) in enumerate(sides):
        origin = y - row_top
        origins.append(origin)
        y = origin + row_bottom
        if index < len(channels):
            levels = channel_levels[index]
            tracks = {}
            level_y = y - CHANNEL_MARGIN
            for level in levels:
                for start, end, net in level:
                    tracks[net] = (level_y, start, end)
                level_y -= TRACK_PITCH
            channel_tracks.append(tracks)
            y = level_y + TRACK_PITCH - CHANNEL_MARGIN

    # place the rows
    nwell = drawing.layer["nwell"]
    for (_, mirror, items, _), origin in zip(arranged, origins):
        run = None
        for element, x in items:
            trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, origin))
            top.insert(db.DCellInstArray(element.cell.cell_index(), trans))

            # one nwell over each run of pmos and ntap
            if element.kind in ("pmos", "dummy", "ntap"):
                box = trans * element.cell.dbbox_per_layer(nwell)
                run = box if run is None else run + box
            elif run is not None:
                top.shapes(nwell).insert(run)
                run = None
        if run is not None:
            top.shapes(nwell).insert(run)

    # stubs from the terminals to the tracks: metal4 from the row above, metal2 from below
    track_ys = {}
    for index, (above, below) in enumerate(channels):
        tracks = channel_tracks[index]
        for terminals, row, stub in ((above, index, "metal4"), (below, index + 1, "metal2")):
            for net, x, ty, metal in terminals:
                ty += origins[row]
                track_y = tracks[net][0]
                drawing.stack(top, x, ty, metal, stub)
                drawing.rect(top, stub, x - WIRE / 2, ty, x + WIRE / 2, track_y)
                drawing.via(top, "metal2" if stub == "metal2" else "metal3", x, track_y)
        for net, (track_y, start, end) in tracks.items():
            drawing.rect(top, "metal3", start - PAD / 2, track_y - WIRE / 2,
                         end + PAD / 2, track_y + WIRE / 2)
            track_ys.setdefault(net, []).append(track_y)

    # spines
    for net, x in spine_x.items():
        ys = track_ys[net]
        drawing.rect(top, "metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
        for track_y in ys:
            drawing.via(top, "metal3", x, track_y)

    # port labels on the first track of each port
    for net in PORTS:
        for tracks in channel_tracks:
            if net in tracks:
                track_y, start, _ = tracks[net]
                pin = drawing.layout.layer(LAYERS["metal3"][0], 2)
                top.shapes(pin).insert(db.Box(um(start - PAD / 2), um(track_y - WIRE / 2),
                                              um(start + PAD / 2), um(track_y + WIRE / 2)))
                top.shapes(pin).insert(db.Text(net, db.Trans(db.Vector(um(start), um(track_y)))))
                break
        else:
            sys.exit(f"port {net} has no track")

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = top.dbbox()
    print(f"wrote {OUTPUT}: {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main()
