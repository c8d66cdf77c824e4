import os

import klayout.db as db

OUTPUT = os.environ.get("LAYOUT_OUT", "build/layout/comparator.gds")

PORTS = ["vdd", "vss", "pix", "ramp", "az", "ramp_rst", "vbp_cmp", "vbp_cmp2", "cmp"]

# the strip tiles at its width, so every port but the two edge ports runs on
# a line across the whole strip, where the neighbours join it
STRIP_WIDTH = 20.0
BOTTOM_PORT = "pix"
TOP_PORT = "cmp"

# input pair units, A for M1 on sum and B for M2 on hold; each pattern fills
# the row of that name, between two dummies. The pair and its dummies sit in
# an nwell on the tail, and every terminal of a dummy is on the tail, so that
# LVS drops it.
PAIR_UNIT_W = 1.5
PAIR_UNIT_L = 1.0
PAIR_BODY = "tail"
PAIR_ROWS = {"pair_lower": "BAAB", "pair_upper": "ABBA"}
DUMMY_NETS = ("tail", "tail", "tail")

# transistors: name, model, finger width, length, fingers, drain, gate, source,
# body. The fingers of a device are drawn as one PCell with that many gates;
# their total width is the schematic's w times m. XMclamp names out1 as its
# drain, which puts it on the middle stripe.
TRANSISTORS = [
    ("XMtail", "pmos", 1.0, 4.0, 8, "tail", "vbp_cmp", "vdd", "vdd"),
    ("XMboost", "pmos", 1.0, 4.0, 12, "boost", "vbp_cmp", "vdd", "vdd"),
    ("XMboost_sw", "pmos", 1.0, 0.13, 1, "tail", "az_n", "boost", "vdd"),
    ("XM3", "nmos", 1.25, 10.0, 1, "out1", "mirror", "vss", "vss"),
    ("XM4", "nmos", 1.25, 10.0, 1, "mirror", "mirror", "vss", "vss"),
    ("XMclamp_bias", "pmos", 0.3, 12.0, 1, "clamp_bias", "vbp_cmp", "vdd", "vdd"),
    ("XMclamp_mirror", "nmos", 0.3, 2.0, 1, "clamp_bias", "clamp_bias", "vss", "vss"),
    ("XMclamp_sink", "nmos", 0.15, 2.0, 1, "clamp_sense", "clamp_bias", "vss", "vss"),
    ("XMclamp_sense", "pmos", 1.0, 0.15, 3, "clamp_sense", "out1", "tail", "vdd"),
    ("XMclamp", "pmos", 2.0, 0.3, 2, "out1", "clamp_sense", "vss", "tail"),
    ("XMreset", "pmos", 0.5, 0.13, 1, "out1", "out1_reset_n", "tail", "vdd"),
    ("XM8", "nmos", 0.15, 6.0, 1, "out2", "out1", "vss", "vss"),
    ("XM9", "pmos", 1.0, 4.0, 1, "out2", "vbp_cmp2", "vdd", "vdd"),
    ("XMclear", "nmos", 0.3, 0.13, 1, "out2", "out1_reset", "vss", "vss"),
    ("XMbuffer_p", "pmos", 0.15, 10.0, 1, "out2_n", "out2", "vdd", "vdd"),
    ("XMbuffer_n", "nmos", 0.3, 3.0, 1, "out2_n", "out2", "vss", "vss"),
    ("XSsum3", "nmos", 0.15, 0.13, 1, "sum_tee", "az_n_late", "tee_level", "vss"),
    ("XShold3", "nmos", 0.15, 0.13, 1, "hold_tee", "az_n_late", "tee_level", "vss"),
    ("XMtee_source", "pmos", 0.3, 12.0, 1, "tee_level", "vbp_cmp", "vdd", "vdd"),
    ("XMtee_level1", "nmos", 0.15, 15.0, 1, "tee_level", "tee_level", "tee_step1", "vss"),
    ("XMtee_level2", "nmos", 0.15, 15.0, 1, "tee_step1", "tee_level", "tee_step2", "vss"),
    ("XMtee_level3", "nmos", 0.15, 15.0, 1, "tee_step2", "tee_level", "tee_step3", "vss"),
    ("XMtee_level4", "nmos", 0.15, 15.0, 1, "tee_step3", "tee_level", "vss", "vss"),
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
        ("XMp", "pmos", 0.6, 0.13, 1, "out", "in", "vdd", "vdd"),
        ("XMn", "nmos", 0.3, 0.13, 1, "out", "in", "vss", "vss"),
    ],
    "nand": [
        ("XMpa", "pmos", 0.6, 0.13, 1, "out", "a", "vdd", "vdd"),
        ("XMpb", "pmos", 0.6, 0.13, 1, "out", "b", "vdd", "vdd"),
        ("XMna", "nmos", 0.6, 0.13, 1, "out", "a", "stack", "vss"),
        ("XMnb", "nmos", 0.6, 0.13, 1, "stack", "b", "vss", "vss"),
    ],
    "switch": [
        ("XMn", "nmos", 0.3, 0.13, 1, "a", "on", "b", "vss"),
        ("XMp", "pmos", 0.3, 0.13, 1, "a", "on_n", "b", "vdd"),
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
    ("XCh5", 12.87, 12.87, "hold", "vss"),
    ("XCh6", 12.87, 12.87, "hold", "vss"),
    ("XCoffset", 1.14, 1.15, "hold", "az_n_late"),
    ("XCbl1", 12.0, 12.0, "out2", "vss"),
    ("XCbl2", 12.0, 12.0, "out2", "vss"),
]

# devices drawn in parts of equal fingers, placed as NAME.1, NAME.2 and so on
PARTS = {"XMtail": 4, "XMboost": 4}

# taps: kind and net
TAPS = {"ntap": ("ntap", "vdd"), "ptap": ("ptap", "vss"), "tail_tap": ("ntap", "tail")}

# rows from the bottom; "up" turns a row so that its gates face up. Taps,
# "pair" and "dummy" are fillers
ROWS = [
    ("pair_lower", "down", ["tail_tap", "pair"]),
    ("pair_upper", "up", ["tail_tap", "pair"]),
    ("switches", "up", ["ntap", "XShold1.XMp", "XShold2.XMp", "XSsum1.XMp", "XSsum2.XMp",
                        "XShold1.XMn", "XShold2.XMn", "XSsum1.XMn", "XSsum2.XMn", "XSsum3",
                        "XShold3", "ptap"]),
    ("mirror", "down", ["ptap", "XM4"]),
    ("mirror_out", "down", ["ptap", "XM3", "tail_tap", "XMclamp"]),
    ("clamp", "down", ["ntap", "XMreset", "XMclamp_sense"]),
    ("stage2_n", "down", ["XMclamp_mirror", "XMclamp_sink", "XMclear", "XM8", "ptap"]),
    ("tail_1", "down", ["ntap", "XMtail.1", "XMboost_sw"]),
    ("tail_2", "down", ["ntap", "XMtail.2"]),
    ("tail_3", "down", ["ntap", "XMtail.3"]),
    ("tail_4", "down", ["ntap", "XMtail.4"]),
    ("logic_p", "up", ["ntap", "XIaz1.XMp", "XIaz2.XMp", "XIaz3.XMp", "XNreset.XMpa",
                       "XNreset.XMpb", "XIreset.XMp"]),
    ("logic_n", "down", ["ptap", "XIaz1.XMn", "XIaz2.XMn", "XIaz3.XMn", "XNreset.XMna",
                         "XNreset.XMnb", "XIreset.XMn"]),
    ("boost_1", "down", ["ntap", "XMboost.1"]),
    ("boost_2", "down", ["ntap", "XMboost.2"]),
    ("boost_3", "down", ["ntap", "XMboost.3"]),
    ("boost_4", "down", ["ntap", "XMboost.4"]),
    ("clamp_bias", "down", ["ntap", "XMclamp_bias"]),
    ("stage2_p", "down", ["ntap", "XM9"]),
    ("buffer_p", "down", ["ntap", "XMbuffer_p", "XIbuffer.XMp"]),
    ("buffer_n", "down", ["ptap", "XMbuffer_n", "XIbuffer.XMn"]),
    ("tee_source", "down", ["ntap", "XMtee_source"]),
    ("tee_1", "down", ["ptap", "XMtee_level1"]),
    ("tee_2", "up", ["ptap", "XMtee_level2"]),
    ("tee_3", "down", ["ptap", "XMtee_level3"]),
    ("tee_4", "up", ["ptap", "XMtee_level4"]),
]

# rows against one side, which brings out1 near its spine
JUSTIFIED = {"clamp": "right"}

# rows that hold the pair are shifted so that its units line up
ALIGNED = ["pair_lower", "pair_upper"]

# capacitor columns, bottom unit first. The input column stands centred
# below the rows; the others lie over the rows from the bottom of the named
# row, at the left, the right or the centre, and their bottom plates shield
# the rows from the top plates. Small capacitors beside a column share its
# top plate and stand on the spine of their bottom plate's net.
INPUT_COLUMN = ["XCs1", "XCr1", "XCr2", "XCs2"]
COLUMNS = [
    ("switches", "left", ["XCh1", "XCh2", "XCh3", "XCh4", "XCh5", "XCh6"], ["XCoffset"]),
    ("tee_source", "right", ["XCbl1", "XCbl2"], []),
]

# nets on TopMetal1 bars, near these x; a bar joins its net's top plates and
# drops to the net's track in every channel
BARS = {"sum": 13.5, "hold": 2.5, "out2": 17.5}

# bars that descend only from the channel below the named row upwards; a
# spine joins the net's lower channels, which a column covers, to the bar
BAR_START = {"out2": "stage2_p"}

# nets that keep off the side of the other nets' exposed bars
NOISY = ["az", "ramp_rst", "az_n", "az_p", "az_n_late", "out1_reset_n", "out1_reset", "out2",
         "out2_n", "cmp", "clamp_sense"]

# spines that keep SEPARATION from the noisy ones
SENSITIVE = ["out1", "mirror"]

# supply spines along the sides
SIDE_SPINES = {"vss": 0.45, "vdd": STRIP_WIDTH - 0.45}

# spines drawn near this x rather than the middle of their terminals
SPINE_AT = {"out1": 16.2}

# tracks with an empty level on either side
ISOLATED = ["out1", "sum_tee"]

# of spines as hard to place, these go first
SPINE_FIRST = ["out1", "mirror", "tail", "boost3", "boost4", "boost"]

# geometry in um
EDGE = 0.9
GAP = 0.5
GAP_SAME = 0.4
WELL_SPACE = 1.8
CAP_GAP = 1.0
MIM_GAP = 0.6
BESIDE_GAP = 0.3
INPUT_BOTTOM = 2.0
INPUT_CLEAR = 1.5
COLUMN_LIFT = 0.2
COLUMN_CLEAR = 0.85
CHANNEL_MARGIN = 1.0
EMPTY_CHANNEL = 1.2
TRACK_PITCH = 0.6
TRACK_GAP = 0.5
SPINE_PITCH = 0.6
SPINE_CLEAR = 0.5
SPINE_STEP = 0.05
BAR = 1.64
BAR_CLEAR = 1.3
BAR_SPACE = 3.4
SEPARATION = 2.5
BAR_TAIL = 1.0
ISLAND = 0.8
TOPVIA = 0.42
LANE = 0.5
LANE_INSET = 1.5
LANE_PITCH = 1.5
LINE = 0.5
PLATE_PINS = 2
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


class LayoutError(Exception):
    pass


def fail(message):
    # klayout -r takes SystemExit for success, so errors are raised
    raise LayoutError(message)


def um(value):
    return int(round(value * 1000))


def fmt(value):
    return f"{value:g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Element:
    """One piece of a row, drawn in its own cell with its gates facing down.
    Terminals are (net, x, y, metal) in the cell; well is the net of its
    nwell, or None."""

    def __init__(self, cell, kind, upper, lower, well):
        self.cell = cell
        self.kind = kind
        self.upper = upper
        self.lower = lower
        self.well = well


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

    def label(self, layer, net, x0, y0, x1, y1):
        pin = self.layout.layer(LAYERS[layer][0], 2)
        self.top.shapes(pin).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        centre = db.Vector(um((x0 + x1) / 2), um((y0 + y1) / 2))
        self.top.shapes(pin).insert(db.Text(net, db.Trans(centre)))

    def pcell(self, name, params):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            fail(f"no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
        return variant

    def transistor(self, name, model, finger_w, length, fingers, drain, gate, source, body):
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
            fail(f"{name}: unexpected PCell geometry")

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
        return Element(cell, model, upper, [(gate, middle, -0.48, "metal2")],
                       body if model == "pmos" else None)

    def tap(self, name, kind, net):
        cell = self.layout.create_cell(name)
        device = self.pcell(kind + "1", {"w": "1u", "l": "0.78u"})
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        self.via(cell, "metal1", 0.5, 0.39)
        return Element(cell, kind, [(net, 0.5, 0.39, "metal2")], [],
                       net if kind == "ntap" else None)

    def capacitor(self, width, length, x, y):
        """One capacitor with the lower left corner of its metal5 plate at
        (x, y); gives the plate."""
        device = self.pcell("cmim", {"model": "cap_cmim", "w": fmt(width), "l": fmt(length)})
        self.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x + 0.6, y + 0.6))))
        return db.DBox(x, y, x + width + 1.2, y + length + 1.2)

    def top_inset(self, width, length):
        # the PCell sets its TopMetal1 on a grid of its own, so the inset
        # from the metal5 plate's edge depends on the size
        device = self.pcell("cmim", {"model": "cap_cmim", "w": fmt(width), "l": fmt(length)})
        return round(device.dbbox_per_layer(self.layer["topmetal1"]).left + 0.6, 3)

    def region(self, layer, region):
        self.top.shapes(self.layer[layer]).insert(region)

    def plate_drop(self, x, y):
        # metal5 plate down to a metal3 track
        self.square(self.top, "via3", x, y, VIA / 2)
        self.square(self.top, "via4", x, y, VIA / 2)
        self.rect(self.top, "metal4", x - PAD / 2, y - PAD_LONG / 2, x + PAD / 2, y + PAD_LONG / 2)

    def descent(self, x, y):
        # TopMetal1 bar down to a metal3 track through a metal5 island
        self.plate_drop(x, y)
        self.square(self.top, "metal5", x, y, ISLAND / 2)
        self.square(self.top, "topvia1", x, y, TOPVIA / 2)


def device_table():
    devices = {}
    for name, *columns in TRANSISTORS:
        devices[name] = tuple(columns)
    for name, kind, nets in GATES:
        pins = dict(zip(GATE_PINS[kind], nets), vdd="vdd", vss="vss")
        for sub, model, finger_w, length, fingers, *terminals in GATE_KINDS[kind]:
            nets = [pins.get(pin, f"{name}_{pin}") for pin in terminals]
            devices[f"{name}.{sub}"] = (model, finger_w, length, fingers, *nets)
    return devices


def pair_rows(devices):
    counts = {"A": 0, "B": 0}
    rows = {}
    for row_name, pattern in PAIR_ROWS.items():
        names = []
        for letter in pattern:
            counts[letter] += 1
            name = ("XM1" if letter == "A" else "XM2") + "abcdefghijklmnop"[counts[letter] - 1]
            drain, gate = ("out1", "sum") if letter == "A" else ("mirror", "hold")
            devices[name] = ("pmos", PAIR_UNIT_W, PAIR_UNIT_L, 1, drain, gate, "tail", PAIR_BODY)
            names.append(name)
        rows[row_name] = ["dummy"] + names + ["dummy"]
    if counts["A"] != counts["B"]:
        fail("the pair patterns must hold as many A as B")
    return rows


def draw_elements(drawing, capacitors):
    devices = device_table()
    pairs = pair_rows(devices)
    fillers = dict.fromkeys(list(TAPS) + ["dummy"], 0)
    stacked = INPUT_COLUMN + [name for _, _, names, beside in COLUMNS for name in names + beside]
    placed = set(stacked)
    if len(placed) < len(stacked):
        fail("a capacitor stands in two columns")
    rows = []
    for row_name, facing, tokens in ROWS:
        elements = []
        if "pair" in tokens and row_name not in pairs:
            fail(f"row {row_name} holds the pair but has no pattern in PAIR_ROWS")
        expanded = [name for token in tokens
                    for name in (pairs[row_name] if token == "pair" else [token])]
        for token in expanded:
            if token in fillers:
                fillers[token] += 1
                label = f"{token}_{fillers[token]}"
                if token == "dummy":
                    elements.append(drawing.transistor(label, "pmos", PAIR_UNIT_W, PAIR_UNIT_L,
                                                       1, *DUMMY_NETS, PAIR_BODY))
                    elements[-1].kind = "dummy"
                else:
                    elements.append(drawing.tap(label, *TAPS[token]))
                continue
            if token in placed:
                fail(f"{token} is placed twice")
            placed.add(token)
            base, _, part = token.rpartition(".")
            if part.isdigit() and base in PARTS:
                model, finger_w, length, fingers, *nets = devices[base]
                if fingers % PARTS[base]:
                    fail(f"{base} has {fingers} fingers, which {PARTS[base]} parts cannot share")
                fingers //= PARTS[base]
            elif token in devices:
                model, finger_w, length, fingers, *nets = devices[token]
            else:
                fail(f"{token} is not in the device table")
            elements.append(drawing.transistor(token, model, finger_w, length, fingers, *nets))
        rows.append((row_name, facing, elements))

    expected = set(capacitors)
    for name in devices:
        expected |= {f"{name}.{part + 1}" for part in range(PARTS[name])} if name in PARTS else {name}
    if placed != expected:
        fail(f"not placed: {sorted(expected - placed)}, unknown: {sorted(placed - expected)}")
    return rows


def gap(left, right):
    if left.well and right.well and left.well != right.well:
        return WELL_SPACE
    return GAP_SAME if bool(left.well) == bool(right.well) else GAP


def arrange_rows(rows):
    """Elements placed side by side, each row centred in the strip or
    against the side that JUSTIFIED names."""
    arranged = []
    for row_name, facing, elements in rows:
        x = 0.0
        items = []
        for index, element in enumerate(elements):
            bbox = element.cell.dbbox()
            if index:
                x += gap(elements[index - 1], element)
            items.append([element, x - bbox.left])
            x += bbox.width()
        if x > STRIP_WIDTH - 2 * EDGE:
            fail(f"row {row_name} is {x:.2f} um wide, over the {STRIP_WIDTH - 2 * EDGE:.2f} "
                 "um between the edges")
        shift = {"left": EDGE, "right": STRIP_WIDTH - EDGE - x}.get(JUSTIFIED.get(row_name),
                                                                   snap((STRIP_WIDTH - x) / 2))
        for item in items:
            item[1] = round(item[1] + shift, 3)
        arranged.append((row_name, facing == "up", items))
    anchors = {}
    for row_name, _, items in arranged:
        if row_name in ALIGNED:
            anchors[row_name] = next(x for element, x in items if element.kind == "dummy")
    for row_name, _, items in arranged:
        if row_name in ALIGNED:
            for item in items:
                item[1] += anchors[ALIGNED[0]] - anchors[row_name]
            left = min(x + element.cell.dbbox().left for element, x in items)
            right = max(x + element.cell.dbbox().right for element, x in items)
            if left < EDGE or right > STRIP_WIDTH - EDGE:
                fail(f"row {row_name} leaves the strip when aligned")
    return arranged


def row_sides(arranged, nwell):
    """Terminals of each row by side, in row coordinates (y from the row's
    origin), with the row's top and bottom and its nwells as (net, box)."""
    sides = []
    for _, mirror, items in arranged:
        upper, lower = [], []
        tops, bottoms = [], []
        wells = []
        last_well = None
        for element, x in items:
            trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, 0))
            box = trans * element.cell.dbbox()
            tops.append(box.top)
            bottoms.append(box.bottom)
            for terminals, faces_up in ((element.upper, not mirror), (element.lower, mirror)):
                for net, tx, ty, metal in terminals:
                    point = trans * db.DPoint(tx, ty)
                    (upper if faces_up else lower).append((net, point.x, point.y, metal))

            # one nwell over each run of elements on the same well net
            if element.well:
                box = trans * element.cell.dbbox_per_layer(nwell)
                if last_well == element.well:
                    wells[-1][1] += box
                else:
                    wells.append([element.well, box])
            last_well = element.well
        sides.append({"upper": upper, "lower": lower, "top": max(tops), "bottom": min(bottoms),
                      "wells": wells})
    return sides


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


def blocked_at(x, bands, net=None):
    """Whether a band blocks x. A stub of the spine's own net lets it run
    straight over the stub, so that their vias coincide."""
    return any(start < x < end and (owner != [net] or abs(x - (start + end) / 2) > 0.001)
               for band in bands for start, end, *owner in band)


def free_x(preferred, bands, low, high, net=None):
    """The x nearest the preferred one that no band blocks, on the spine
    grid or over a stub of the net."""
    centre = round(preferred / SPINE_STEP) * SPINE_STEP
    steps = round(2 * STRIP_WIDTH / SPINE_STEP)
    candidates = [round(centre + (step + 1) // 2 * SPINE_STEP * (1 if step % 2 else -1), 3)
                  for step in range(steps)]
    candidates += [round((start + end) / 2, 3) for band in bands for start, end, *owner in band
                   if owner == [net]]
    for x in sorted(candidates, key=lambda x: abs(x - preferred)):
        if low <= x <= high and not blocked_at(x, bands, net):
            return x
    return None


def column_left(side, width):
    """The left edge of a column's metal5 plates."""
    plate = width + 1.2
    return {"left": EDGE, "right": STRIP_WIDTH - EDGE - plate,
            "centre": snap((STRIP_WIDTH - plate) / 2)}[side]


def column_nets(names, capacitors):
    tops = {capacitors[name][2] for name in names}
    if len(tops) != 1 or next(iter(tops)) not in BARS:
        fail(f"the units {', '.join(names)} must share one top plate net with a bar")
    return next(iter(tops))


class Strip:
    """The rows, channels, spines, bars and columns of the drawing. Channel
    i lies below row i and the last one above the last row; in the bands
    that spines cross, channel i is band 2i and row i is band 2i + 1."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.capacitors = {name: tuple(columns) for name, *columns in CAPACITORS}
        self.arranged = arrange_rows(draw_elements(drawing, self.capacitors))
        self.sides = row_sides(self.arranged, drawing.layer["nwell"])
        self.row_index = {row_name: index for index, (row_name, _, _) in enumerate(self.arranged)}
        self.count = len(self.arranged)
        self.input_net = column_nets(INPUT_COLUMN, self.capacitors)

        sides = self.sides
        self.channels = [([], sides[0]["lower"])]
        for index in range(1, self.count):
            self.channels.append((sides[index - 1]["upper"], sides[index]["lower"]))
        self.channels.append((sides[-1]["upper"], []))
        self.presence = {}
        self.terminals = {}
        for index, (below, above) in enumerate(self.channels):
            for net, x, _, _ in below + above:
                self.presence.setdefault(net, set()).add(index)
                self.terminals.setdefault(net, []).append(x)
        self.descents = {}
        for net in BARS:
            start = self.row_index[BAR_START[net]] if net in BAR_START else 0
            self.descents[net] = {index for index in self.presence.get(net, ()) if index >= start}

    def block_stubs(self):
        # in each channel the side with fewer terminals stacks up to metal4
        # and the other stays on metal2, so that the stubs cross and the
        # busier row leaves room for spines
        self.lifted = [len(above) <= len(below) for below, above in self.channels]
        self.bands = [[] for _ in range(2 * self.count + 1)]
        self.noisy_bands = [[] for _ in self.bands]
        self.sensitive_bands = [[] for _ in self.bands]
        for index, (below, above) in enumerate(self.channels):
            for terminals, row_band in ((above, 2 * index + 1), (below, 2 * index - 1)):
                if self.lifted[index] != (terminals is above):
                    continue
                stubs = [(x - SPINE_CLEAR, x + SPINE_CLEAR, net) for net, x, _, _ in terminals]
                self.bands[2 * index] += stubs
                if 0 <= row_band < len(self.bands):
                    self.bands[row_band] += stubs

    def place_bars(self):
        # the band span of each bar, from its channels and columns, and the
        # part of it that no column plate covers
        self.bar_bands = {}
        bare_bands = {}
        for net in BARS:
            exposed = [2 * index for index in self.descents[net]]
            spots = list(exposed)
            if net == self.input_net:
                spots.append(-1)
            for anchor, _, names, _ in COLUMNS:
                if column_nets(names, self.capacitors) == net:
                    spots.append(2 * self.row_index[anchor] + 1)
            if exposed:
                self.bar_bands[net] = (max(min(spots), 0), max(spots))
                bare_bands[net] = (min(exposed), max(exposed))

        # a bar runs over the top plates of its columns
        reach = {net: [EDGE + BAR / 2, STRIP_WIDTH - EDGE - BAR / 2] for net in BARS}
        for side, names in [("centre", INPUT_COLUMN)] + [(side, names) for _, side, names, _ in COLUMNS]:
            net = column_nets(names, self.capacitors)
            for name in names:
                width, length = self.capacitors[name][:2]
                inset = self.drawing.top_inset(width, length)
                left = column_left(side, width) + inset + BAR / 2
                right = column_left(side, width) + width + 1.2 - inset - BAR / 2
                reach[net] = [max(reach[net][0], left), min(reach[net][1], right)]

        self.bar_x = {}
        for net, (first, last) in sorted(self.bar_bands.items(), key=lambda item: item[1]):
            blocked = [self.bands[2 * index] for index in self.descents[net]]
            blocked.append([(x - BAR_SPACE, x + BAR_SPACE) for other, x in self.bar_x.items()
                            if self.bar_bands[other][0] <= last and first <= self.bar_bands[other][1]])
            x = free_x(BARS[net], blocked, *reach[net])
            if x is None:
                fail(f"no room for the bar of {net}")
            self.bar_x[net] = x

            # spines keep clear of a bar where no column plate lies between
            # them, and noisy ones leave the side between the bar and its
            # edge as well
            first, last = bare_bands[net]
            side = (0.0, x + BAR_CLEAR) if x < STRIP_WIDTH / 2 else (x - BAR_CLEAR, STRIP_WIDTH)
            for band, noisy in zip(self.bands[first:last + 1], self.noisy_bands[first:last + 1]):
                band.append((x - BAR_CLEAR, x + BAR_CLEAR))
                if net not in NOISY:
                    noisy.append(side)

    def place_spines(self):
        # spines on metal4 for nets in several channels, and for the top
        # port. The side spines and those beside a column go first, then
        # always the spine with the fewest free columns left, at the free
        # column nearest the middle of its terminals.
        spined = [net for net, where in self.presence.items()
                  if (where - self.descents[net] if net in BARS
                      else len(where) > 1 or net == TOP_PORT)]
        self.spans = {}
        for net in spined:
            last = (len(self.bands) - 1 if net == TOP_PORT
                    else 2 * min(self.descents[net]) if net in BARS else 2 * max(self.presence[net]))
            self.spans[net] = (2 * min(self.presence[net]), last)

        # a capacitor beside a column stands on its bottom plate's spine,
        # which is kept to the free side of the column, as far out as it can
        # go, so that it keeps away from the top plate
        self.beside_range = {}
        for _, side, names, beside in COLUMNS:
            if beside and side == "centre":
                fail(f"a centred column leaves no side for {', '.join(beside)}")
            plate = max(self.capacitors[name][0] for name in names) + 1.2
            left = column_left(side, plate - 1.2)
            free = ((left + plate + BESIDE_GAP, STRIP_WIDTH - EDGE, STRIP_WIDTH - EDGE)
                    if side == "left" else (EDGE, left - BESIDE_GAP, EDGE))
            for name in beside:
                net = self.capacitors[name][3]
                if net not in spined or free[1] - free[0] < self.capacitors[name][0] + 1.2:
                    fail(f"{name} has no spine of {net} or no room beside its column")
                self.beside_range[net] = free

        self.spine_x = {}
        while len(self.spine_x) < len(spined):
            waiting = [net for net in spined if net not in self.spine_x]
            fixed = [net for net in waiting if net in SIDE_SPINES or net in self.beside_range]
            net = fixed[0] if fixed else min(waiting, key=lambda net: (
                self.columns_free(net),
                SPINE_FIRST.index(net) if net in SPINE_FIRST else len(SPINE_FIRST), net))
            if net in SIDE_SPINES:
                x = SIDE_SPINES[net]
            elif net in self.beside_range:
                low, high, far = self.beside_range[net]
                x = free_x(far, self.blocking(net), low + PAD, high - PAD, net)
            else:
                xs = sorted(self.terminals[net])
                x = free_x(SPINE_AT.get(net, xs[len(xs) // 2]), self.blocking(net), EDGE,
                           STRIP_WIDTH - EDGE, net)
            if x is None:
                fail(f"no room for the spine of {net}")
            self.spine_x[net] = x

            first, last = self.spans[net]
            for band in self.bands[first:last + 1]:
                band.append((x - SPINE_PITCH + 0.01, x + SPINE_PITCH - 0.01))
            others = (self.noisy_bands if net in SENSITIVE
                      else self.sensitive_bands if net in NOISY else [])
            for band in others[first:last + 1]:
                band.append((x - SEPARATION, x + SEPARATION))

    def blocking(self, net):
        first, last = self.spans[net]
        blocked = self.bands[first:last + 1]
        if net in NOISY:
            blocked = blocked + self.noisy_bands[first:last + 1]
        if net in SENSITIVE:
            blocked = blocked + self.sensitive_bands[first:last + 1]
        return blocked

    def columns_free(self, net):
        steps = round((STRIP_WIDTH - 2 * EDGE) / SPINE_STEP)
        return sum(not blocked_at(EDGE + step * SPINE_STEP, self.blocking(net), net)
                   for step in range(steps + 1))

    def pack_tracks(self):
        # port lines: the supplies in every channel, the other ports in the
        # channel that holds most of their terminals
        self.line_channel = {}
        for net in PORTS:
            if net in self.presence and net not in (BOTTOM_PORT, TOP_PORT) and net not in SIDE_SPINES:
                self.line_channel[net] = max(sorted(self.presence[net]), key=lambda index: sum(
                    other == net for other, *_ in self.channels[index][0] + self.channels[index][1]))

        self.channel_levels = []
        for index, (below, above) in enumerate(self.channels):
            spans = {}
            rank = {}
            for net, x, *_ in below + above:
                spans.setdefault(net, []).append(x)
            for net in spans:
                descends = index in self.descents.get(net, ())
                if net in self.spine_x and 2 * index <= self.spans[net][1]:
                    spans[net].append(self.spine_x[net])
                if descends:
                    spans[net].append(self.bar_x[net])
                if net in SIDE_SPINES or self.line_channel.get(net) == index:
                    spans[net] += [0.0, STRIP_WIDTH]
                up = sum(other == net for other, *_ in above)
                down = sum(other == net for other, *_ in below)
                rank[net] = round(up / (up + down), 1)

                # a bar that ends here puts its track at the side it comes
                # from, and the supplies sit in the middle, between the bars'
                # tracks
                if descends:
                    from_above = self.bar_bands[net][1] > 2 * index
                    if from_above != (self.bar_bands[net][0] < 2 * index):
                        rank[net] = 1.0 if from_above else 0.0
                elif net in SIDE_SPINES:
                    rank[net] = 0.5
            self.channel_levels.append(pack([(min(xs), max(xs), net) for net, xs in spans.items()],
                                            rank))

    def place_vertically(self):
        # the input column from the bottom, then channels and rows
        drawing = self.drawing
        self.input_units = []
        y = INPUT_BOTTOM
        for name in INPUT_COLUMN:
            width, length, _, bottom_net = self.capacitors[name]
            plate = drawing.capacitor(width, length, column_left("centre", width), y)
            self.input_units.append((bottom_net, plate))
            y = plate.top + CAP_GAP
        self.input_top = y - CAP_GAP

        # a channel where a bar drops to its track starts above any column
        # that would cover it
        heights = {}
        for anchor, _, names, _ in COLUMNS:
            heights[self.row_index[anchor]] = (sum(self.capacitors[name][1] + MIM_GAP for name in names)
                                               + 1.2 - MIM_GAP)
        column_tops = []

        y = self.input_top + INPUT_CLEAR
        self.channel_tracks = []
        self.origins = []
        for index in range(self.count + 1):
            levels = self.channel_levels[index]
            if any(index in self.descents.get(net, ()) for _, _, net in sum(levels, [])):
                y = max([y] + [top + COLUMN_CLEAR for top in column_tops])
            tracks = {}
            if levels:
                # an isolated net's track keeps an empty level on either side
                steps = [TRACK_PITCH * (2 if any(net in ISOLATED for _, _, net in upper + lower)
                                        else 1)
                         for upper, lower in zip(levels, levels[1:])]
                level_y = y + CHANNEL_MARGIN + sum(steps)
                for level, step in zip(levels, steps + [0]):
                    for start, end, net in level:
                        tracks[net] = (round(level_y, 3), start, end)
                    level_y -= step
                y += 2 * CHANNEL_MARGIN + sum(steps)
            elif index < self.count:
                y += EMPTY_CHANNEL
            self.channel_tracks.append(tracks)
            if index < self.count:
                origin = round(y - self.sides[index]["bottom"], 3)
                if index:
                    origin = max(origin, self.well_clearance(index))
                self.origins.append(origin)
                y = origin + self.sides[index]["top"]
                if index in heights:
                    column_tops.append(y - self.sides[index]["top"] + self.sides[index]["bottom"]
                                       + COLUMN_LIFT + heights[index])
        self.strip_top = y if self.channel_levels[-1] else y + CHANNEL_MARGIN

        self.track_ys = {}
        for tracks in self.channel_tracks:
            for net, (track_y, _, _) in tracks.items():
                self.track_ys.setdefault(net, []).append(track_y)

    def well_clearance(self, index):
        """The lowest origin of a row whose nwells keep the spacing of
        different nets from those of the row below."""
        lowest = 0.0
        below = self.origins[index - 1]
        for net, box in self.sides[index]["wells"]:
            for other, other_box in self.sides[index - 1]["wells"]:
                if (net != other and box.left < other_box.right + WELL_SPACE
                        and other_box.left < box.right + WELL_SPACE):
                    lowest = max(lowest, round(below + other_box.top + WELL_SPACE - box.bottom, 3))
        return lowest

    def draw_columns(self):
        # columns over the rows
        drawing = self.drawing
        top = drawing.top
        self.bar_spans = {self.input_net: [INPUT_BOTTOM - BAR_TAIL, self.input_top]}
        self.columns = []
        self.beside_plates = []
        for anchor, side, names, beside in COLUMNS:
            index = self.row_index[anchor]
            y = self.origins[index] + self.sides[index]["bottom"] + COLUMN_LIFT
            plates = []
            for name in names:
                width, length, _, _ = self.capacitors[name]
                plates.append(drawing.capacitor(width, length, column_left(side, width), y))
                y = plates[-1].top - 1.2 + MIM_GAP
            slab = plates[0]
            for plate in plates[1:]:
                slab += plate
            net = column_nets(names, self.capacitors)
            self.bar_spans.setdefault(net, []).extend([slab.bottom, slab.top])
            self.columns.append((slab, {self.capacitors[name][3] for name in names}))
            self.strip_top = max(self.strip_top, slab.top + CHANNEL_MARGIN)

            # the top plates are one piece too, as their gaps would be notches
            narrowest = min(names, key=lambda name: self.capacitors[name][0])
            margin = drawing.top_inset(*self.capacitors[narrowest][:2])
            inset = margin + (slab.width() - self.capacitors[narrowest][0] - 1.2) / 2
            drawing.rect(top, "topmetal1", slab.left + inset, slab.bottom + margin,
                         slab.right - inset, slab.top - margin)

            # a capacitor beside the column: its TopMetal1 covers exactly its
            # metal5 plate, because an edge of either over the other costs
            # more than the overlap, and a lead at mid height joins the
            # column's
            windows = []
            for name in beside:
                width, length, top_net, bottom_net = self.capacitors[name]
                if top_net != net:
                    fail(f"{name} does not share the top plate of its column")
                low, high, _ = self.beside_range[bottom_net]
                x = self.spine_x[bottom_net]
                plate = drawing.capacitor(width, length,
                                          snap(min(max(x - width / 2 - 0.6, low), high - width - 1.2)),
                                          snap(slab.center().y - length / 2 - 0.6))
                if not min(self.track_ys[bottom_net]) < plate.center().y < max(self.track_ys[bottom_net]):
                    fail(f"the spine of {bottom_net} does not reach {name}")
                edge = slab.right - inset if side == "left" else slab.left + inset
                if min(abs(plate.left - edge), abs(plate.right - edge)) < BAR:
                    fail(f"{name} stands too near its column, where the lead leaves a notch")
                drawing.rect(top, "topmetal1", plate.left, plate.bottom, plate.right, plate.top)
                drawing.square(top, "via4", x, plate.center().y, VIA / 2)
                drawing.rect(top, "topmetal1", edge, plate.center().y - BAR / 2,
                             plate.left if side == "left" else plate.right, plate.center().y + BAR / 2)
                self.beside_plates.append(plate)
                windows.append(plate.enlarged(db.DVector(BESIDE_GAP, BESIDE_GAP)))

            # the bottom plates are one piece of metal5, which reaches over
            # the free side too and shields the spines there, but for a
            # window around each capacitor beside the column
            shield = db.DBox(EDGE, slab.bottom, STRIP_WIDTH - EDGE, slab.top) if windows else slab
            metal5 = db.Region(db.Box(um(shield.left), um(shield.bottom), um(shield.right),
                                      um(shield.top)))
            for window in windows:
                metal5 -= db.Region(db.Box(um(window.left), um(window.bottom), um(window.right),
                                           um(window.top)))
            drawing.region("metal5", metal5)

    def draw_rows(self):
        drawing = self.drawing
        nwell = drawing.layer["nwell"]
        for (_, mirror, items), origin, sides in zip(self.arranged, self.origins, self.sides):
            for element, x in items:
                trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, origin))
                drawing.top.insert(db.DCellInstArray(element.cell.cell_index(), trans))
            for _, box in sides["wells"]:
                drawing.top.shapes(nwell).insert(box.moved(0, origin))

    def draw_wiring(self):
        drawing = self.drawing
        top = drawing.top

        # stubs from the terminals to the tracks
        for index, (below, above) in enumerate(self.channels):
            tracks = self.channel_tracks[index]
            low, high = ("metal2", "metal4") if self.lifted[index] else ("metal4", "metal2")
            for terminals, row, stub in ((below, index - 1, low), (above, index, high)):
                for net, x, ty, metal in terminals:
                    ty += self.origins[row]
                    track_y = tracks[net][0]
                    drawing.stack(top, x, ty, metal, stub)
                    drawing.rect(top, stub, x - WIRE / 2, ty, x + WIRE / 2, track_y)
                    drawing.via(top, "metal2" if stub == "metal2" else "metal3", x, track_y)

            # tracks, at least long enough for the minimum area
            for net, (track_y, start, end) in tracks.items():
                if start == 0.0 and end == STRIP_WIDTH:
                    reach = 0.0
                else:
                    reach = max(PAD / 2, snap((PAD_LONG - end + start) / 2 + 0.0025))
                drawing.rect(top, "metal3", start - reach, track_y - WIRE / 2,
                             end + reach, track_y + WIRE / 2)

        # spines
        for net, x in self.spine_x.items():
            track_ys = [tracks[net][0] for index, tracks in enumerate(self.channel_tracks)
                        if net in tracks and 2 * index <= self.spans[net][1]]
            ys = track_ys + ([self.strip_top] if net == TOP_PORT else [])
            drawing.rect(top, "metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
            for track_y in track_ys:
                drawing.via(top, "metal3", x, track_y)

    def draw_input_column(self):
        # one metal3 lane for each bottom plate net, under the plates and
        # away from the bar
        drawing = self.drawing
        left = min(plate.left for _, plate in self.input_units)
        right = max(plate.right for _, plate in self.input_units)
        lanes = {}
        for net, _ in self.input_units:
            if net not in lanes:
                offset = LANE_INSET + len(lanes) * LANE_PITCH
                lanes[net] = left + offset if self.bar_x[self.input_net] > STRIP_WIDTH / 2 else right - offset
        for net, x in lanes.items():
            centres = [plate.center().y for other, plate in self.input_units if other == net]
            end = PAD_LONG + PAD_LONG / 2
            low = 0.0 if net == BOTTOM_PORT else min(centres) - end
            drawing.rect(drawing.top, "metal3", x - LANE / 2, low, x + LANE / 2, max(centres) + end)
            for centre in centres:
                for offset in (-PAD_LONG, PAD_LONG):
                    drawing.plate_drop(x, centre + offset)

            # the bottom port leaves at the lane's end, and a port line
            # crosses the strip under the net's first plate
            if net == BOTTOM_PORT:
                drawing.label("metal3", net, x - LANE / 2, 0.0, x + LANE / 2, LANE)
            elif net in PORTS:
                line_y = centres[0]
                drawing.rect(drawing.top, "metal4", 0.0, line_y - LINE / 2, STRIP_WIDTH,
                             line_y + LINE / 2)
                drawing.label("metal4", net, 0.0, line_y - LINE / 2, LINE, line_y + LINE / 2)

    def draw_bars(self):
        drawing = self.drawing
        plates = [slab for slab, _ in self.columns] + self.beside_plates
        for net, x in self.bar_x.items():
            ys = self.bar_spans.get(net, [])
            for index in sorted(self.descents[net]):
                if net in self.channel_tracks[index]:
                    track_y = self.channel_tracks[index][net][0]
                    drawing.descent(x, track_y)
                    ys += [track_y - BAR / 2, track_y + BAR / 2]
                    island = db.DBox(x - ISLAND / 2, track_y - ISLAND / 2,
                                     x + ISLAND / 2, track_y + ISLAND / 2)
                    if any(plate.enlarged(db.DVector(0.6, 0.6)).overlaps(island) for plate in plates):
                        fail(f"a column covers the descent of {net}; start it higher")
            drawing.rect(drawing.top, "topmetal1", x - BAR / 2, min(ys), x + BAR / 2, max(ys))

    def drop_plates(self):
        # column plates down to a track of their net in the channels that
        # they cover
        for slab, nets in self.columns:
            for net in nets:
                found = 0
                for index, tracks in enumerate(self.channel_tracks):
                    if net not in tracks or found == PLATE_PINS:
                        continue
                    track_y, start, end = tracks[net]
                    if not slab.bottom + 1.0 < track_y < slab.top - 1.0:
                        continue
                    x = free_x(slab.center().x, [self.bands[2 * index]],
                               max(start, slab.left + 1.0), min(end, slab.right - 1.0))
                    if x is not None:
                        self.drawing.plate_drop(x, track_y)
                        self.bands[2 * index].append((x - SPINE_CLEAR, x + SPINE_CLEAR))
                        found += 1
                if not found:
                    fail(f"no channel under a column holds a track of {net}")

    def label_ports(self):
        drawing = self.drawing
        x = self.spine_x[TOP_PORT]
        drawing.label("metal4", TOP_PORT, x - WIRE / 2, self.strip_top - 0.5, x + WIRE / 2,
                      self.strip_top)
        lines = dict(self.line_channel)
        lines.update({net: min(self.presence[net]) for net in SIDE_SPINES})
        for net, index in lines.items():
            track_y = self.channel_tracks[index][net][0]
            drawing.label("metal3", net, 0.0, track_y - WIRE / 2, WIRE, track_y + WIRE / 2)


def main():
    drawing = Drawing()
    strip = Strip(drawing)
    for step in (strip.block_stubs, strip.place_bars, strip.place_spines, strip.pack_tracks,
                 strip.place_vertically, strip.draw_columns, strip.draw_rows, strip.draw_wiring,
                 strip.draw_input_column, strip.draw_bars, strip.drop_plates, strip.label_ports):
        step()

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print(f"wrote {OUTPUT}: {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main()
