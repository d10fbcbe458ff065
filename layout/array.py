import math
import os

import klayout.db as db

# CANARY DEVICES
# Each row must agree with cells/canary_cell.spice (checked below). Rows with the same zone are drawn side by side;
# spine is the side of the strip that takes the gate contact. A PMOS whose body is not VDDAR gets its own n-well.
# name     kind  W    L     count  drain  gate   source   body     zone  spine
CANARY = [
    ("pul",   "p", 2.8, 0.16, 1,     "q",   "qb",  "VDDAR", "VDDAR", 0,    "r"),
    ("pur",   "p", 2.8, 0.15, 1,     "qb",  "q",   "VDDAR", "VDDAR", 1,    "l"),
    ("pgl",   "n", 1.0, 0.5,  1,     "BL",  "WL",  "q",     "VSS",   3,    "l"),
    ("pgr",   "n", 1.5, 0.15, 1,     "BLB", "WL",  "qb",    "VSS",   3,    "l"),
    ("pdl",   "n", 2.0, 0.5,  1,     "q",   "qb",  "VSS",   "VSS",   4,    "r"),
    ("pdr",   "n", 3.0, 0.15, 1,     "qb",  "q",   "VSS",   "VSS",   5,    "l"),
    ("src",   "p", 1.0, 5.0,  1,     "qb",  "SKP", "VDD",   "VDD",   7,    "l"),
    ("leaka", "n", 0.5, 4.0,  4,     "q",   "SKA", "VSS",   "VSS",   8,    "l"),
    ("leakc", "n", 0.5, 4.0,  2,     "q",   "SKC", "VSS",   "VSS",   9,    "l"),
    ("leakb", "n", 0.5, 4.0,  1,     "q",   "SKB", "VSS",   "VSS",   9,    "l"),
]
CANARY_NTAP_ZONE = 2
CANARY_PTAP_ZONE = 6
CANARY_ROWS = 14  # bitcell rows under the canary row; even, so the row mirroring carries on above it

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "array.gds")

WIDTH = 5.13   # column pitch
HEIGHT = 2.02  # row pitch
WORDS = 16
BITS = 16

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5), "met2.pin": (69, 16),
    "met3.label": (70, 5), "met3.pin": (70, 16), "boundary": (235, 4),
}


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    # CUTS
    def licon(self, x, y):
        self.square("licon", x, y, 0.085)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)

    def via_stack(self, x, y, vertical=False):
        # li1 to met2; the longer met1 side takes the 0.085 via enclosure
        self.mcon(x, y)
        self.via1(x, y)
        if vertical:
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            self.box("met1", x - 0.17, y - 0.13, x + 0.17, y + 0.13)


def rbox(x0, y0, x1, y1):
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


# BITCELL
# Rows are mirrored in pairs: y = 0 is the supply edge (sources, n-tap, VSS and VDDAR vias), y = HEIGHT the bit-line
# edge (bit-line contacts, p-taps). Shapes on an edge are drawn whole by both cells that share it.

def draw_bitcell(layout):
    cell = Drawing(layout, "bitcell")
    w, h, mid = WIDTH, HEIGHT, WIDTH / 2
    gate_r, gate_l = 2.31, 2.65   # contact columns of the right and left inverter gates

    # DIFFUSION
    # The left drain (q) runs from the low gate to the word line; a neck keeps its junction at 1.6 times the
    # right drain's instead of 2.8 times, so the two latch nodes stay near balance.
    cell.box("diff", 0.135, -0.145, 1.135, 0.86)
    cell.box("diff", 0.885, 0.86, 1.135, 1.26)
    cell.box("diff", 0.635, 1.26, 1.135, h + 0.145)
    cell.box("diff", w - 1.135, -0.145, w - 0.135, 1.40)
    cell.box("diff", w - 1.135, 1.40, w - 0.635, h + 0.145)
    cell.box("diff", 1.655, -0.145, 2.075, 0.875)
    cell.box("diff", w - 2.075, -0.145, w - 1.655, 1.415)

    # TAPS
    cell.box("tap", mid - 0.145, -0.205, mid + 0.145, 0.205)
    for x in (0, w):
        cell.box("tap", x - 0.205, h - 0.145, x + 0.205, h + 0.145)

    # POLY
    cell.box("poly", 0.005, 0.36, gate_l + 0.22, 0.61)
    cell.box("poly", gate_l - 0.05, 0.32, gate_l + 0.22, 0.65)
    cell.box("poly", gate_r - 0.05, 0.90, w - 0.005, 1.15)
    cell.box("poly", gate_r - 0.05, 0.86, gate_r + 0.22, 1.19)
    cell.box("poly", 0, 1.51, w, 1.76)
    cell.box("poly", mid - 0.165, 1.50, mid + 0.165, 1.77)
    cell.box("npc", gate_r - 0.1, 0.30, gate_l + 0.27, 1.82)

    # CONTACTS
    for x in (0.285, 0.625, 1.865, mid, w - 1.865, w - 0.625, w - 0.285):
        cell.licon(x, 0)
    cell.licon(1.01, 0.75)
    cell.licon(1.865, 0.75)
    cell.licon(w - 1.865, 1.29)
    cell.licon(w - 0.885, 1.29)
    cell.licon(gate_l + 0.085, 0.485)
    cell.licon(gate_r + 0.085, 1.025)
    cell.licon(mid, 1.635)
    for x in (0, 0.885, w - 0.885, w):
        cell.licon(x, h)

    # LOCAL INTERCONNECT
    cell.box("li1", -0.45, -0.085, 0.79, 0.085)
    cell.box("li1", w - 0.79, -0.085, w + 0.45, 0.085)
    cell.box("li1", 1.70, -0.085, w - 1.70, 0.085)
    cell.box("li1", 0.845, 0.665, gate_r + 0.17, 0.835)
    cell.box("li1", gate_r, 0.665, gate_r + 0.17, 1.19)
    cell.box("li1", gate_l, 1.205, w - 0.72, 1.375)
    cell.box("li1", gate_l, 0.32, gate_l + 0.17, 1.375)
    cell.box("li1", mid - 0.17, 1.55, mid + 0.17, 1.72)
    for x in (0.885, w - 0.885):
        cell.box("li1", x - 0.085, h - 0.17, x + 0.085, h + 0.17)
    for x in (0, w):
        cell.box("li1", x - 0.17, h - 0.085, x + 0.17, h + 0.085)

    # METAL
    for x, y in ((0, 0), (w, 0), (mid, 0), (0, h), (w, h), (0.885, h), (w - 0.885, h)):
        cell.via_stack(x, y)
    cell.mcon(mid, 1.635)
    cell.box("met1", 0, 1.52, w, 1.75)
    for x in (0, w, 0.885, mid, w - 0.885):
        cell.box("met2", x - 0.13, 0, x + 0.13, h)

    # WELL AND IMPLANTS
    # Poly contacts stay 0.11 um clear of p+ implant, so psdm covers the two PMOS only.
    cell.box("nwell", 1.475, -0.385, w - 1.475, h)
    cell.box("psdm", 1.53, -0.27, 2.2, 1.0)
    cell.box("psdm", w - 2.2, -0.27, w - 1.53, 1.54)
    cell.box("nsdm", mid - 0.27, -0.33, mid + 0.27, 0.33)
    for x in (0, w):
        cell.box("psdm", x - 0.33, h - 0.27, x + 0.33, h + 0.27)
    cell.box("nsdm", 0, -0.27, 1.475, h - 0.27)
    cell.box("nsdm", 0.33, h - 0.27, 1.475, h + 0.27)
    cell.box("nsdm", w - 1.475, -0.27, w, h - 0.27)
    cell.box("nsdm", w - 1.475, h - 0.27, w - 0.33, h + 0.27)
    return cell.cell


# CANARY
# Devices are vertical diffusion strips in horizontal zones stacked from the bottom. PMOS zones on VDDAR sit in the
# column's n-well, which runs on from the dummy row below; a PMOS with a body of its own gets a full-width well band.
# Each source or drain row of contacts has its own met1 connector to the met2 track of its net, and each gate its
# own connector from a contact below its strip.

MID = WIDTH / 2
TRACKS = {"VSS": (0.48, WIDTH - 0.48), "BL": (0.885,), "q": (1.285,), "VDDAR": (MID,), "qb": (WIDTH - 1.285,),
          "BLB": (WIDTH - 0.885,)}
SPARE_TRACKS = (1.685, WIDTH - 1.685)
PORT_COLUMNS = (2.155, WIDTH - 2.155)
RIGHT_DIFF = WIDTH - 0.505
PMOS_LEFT, PMOS_RIGHT = 1.655, WIDTH - 1.655
NWELL_LEFT, NWELL_RIGHT = 1.475, WIDTH - 1.475


def fold(width, limit):
    total = nm(width)
    for fingers in range(max(1, math.ceil(width / limit - 1e-9)), 64):
        if total % fingers == 0 and (total // fingers) % 5 == 0 and total / fingers <= nm(limit):
            return fingers, total / fingers / 1000
    raise SystemExit(f"array.py: no folding of W={width} within {limit} um")


class Canary:
    def __init__(self, layout, rows, ports):
        self.draw = Drawing(layout, "canary_cell")
        self.ports = set(ports) - {"BL", "BLB", "VDDAR", "VSS"}
        self.height = rows * HEIGHT
        self.connectors = []   # (net, x0, x1, y) met1 pieces, for the overlap check
        self.vias = {}         # met2 track x -> list of (y, net)
        self.port_lines = {}   # port -> met3 y
        self.column_use = {x: [] for x in PORT_COLUMNS}
        self.psdm = db.Region()
        self.nsdm = db.Region()
        self.wells = db.Region()
        self.spare = list(SPARE_TRACKS)

    # ROUTING
    def track(self, net, x):
        if net in TRACKS:
            return min(TRACKS[net], key=lambda t: abs(t - x))
        if not self.is_port(net):
            if not self.spare:
                raise SystemExit(f"array.py: no met2 track left for canary net {net}")
            TRACKS[net] = (self.spare.pop(0),)
            return TRACKS[net][0]
        return min(PORT_COLUMNS, key=lambda t: abs(t - x))

    def is_port(self, net):
        return net in self.ports

    def connect(self, net, x_from, x_to, y):
        """mcon at x_from on li1, met1 to the via at x_to."""
        d = self.draw
        if self.is_port(net):
            columns = sorted(PORT_COLUMNS, key=lambda c: abs(c - x_from))
            x_to = next((c for c in columns if self.port_via(net, c, y)), None)
            if x_to is None:
                raise SystemExit(f"array.py: no free canary port column for {net} at y={y:.2f}")
        d.mcon(x_from, y)
        d.via1(x_to, y)
        x0 = min(x_from - 0.145, x_to - 0.16)
        x1 = max(x_from + 0.145, x_to + 0.16)
        d.box("met1", x0, y - 0.13, x1, y + 0.13)
        self.connectors.append((net, x0, x1, y))
        self.vias.setdefault(x_to, []).append((y, net))

    def port_via(self, net, column, y):
        line = self.port_lines.get(net)
        if line is None:
            line = y
            for _ in range(20):
                if all(abs(line - other) >= 0.64 for other in self.port_lines.values()):
                    break
                line += 0.64
        low, high = min(y, line) - 0.185, max(y, line) + 0.185
        for other, a, b in self.column_use[column]:
            if other != net and a < high + 0.14 and low < b + 0.14:
                return False
        self.port_lines[net] = line
        self.column_use[column].append((net, low, high))
        self.draw.box("met2", column - 0.14, low, column + 0.14, high)
        self.draw.via2(column, line)
        return True

    def check_connectors(self):
        for i, (net, x0, x1, y) in enumerate(self.connectors):
            for other, a0, a1, b in self.connectors[i + 1:]:
                if other != net and abs(y - b) < 0.40 and x0 < a1 + 0.14 and a0 < x1 + 0.14:
                    raise SystemExit(f"array.py: canary connectors {net} and {other} clash near y={y:.2f}")

    # DEVICES
    @staticmethod
    def strips(device, limit):
        name, kind, width, length, count, drain, gate, source, body, zone, spine = device
        if count > 1:
            return [(width, 1)] * count
        fingers, finger_width = fold(width, min(limit, PMOS_RIGHT - PMOS_LEFT) if kind == "p" else limit)
        return [(finger_width, fingers)]

    @staticmethod
    def strip_height(fingers, length):
        return 0.29 + fingers * (length + 0.28)

    def draw_device(self, device, pieces, x_left, y_bottom):
        name, kind, width, length, count, drain, gate, source, body, zone, spine = device
        d = self.draw
        offset = self.spine_offset(kind)
        pitch = pieces[0][0] + 0.27
        x_right = x_left + pitch * (len(pieces) - 1) + pieces[0][0]

        # DIFFUSION AND CONTACT ROWS
        bars = {}
        for n, (finger_width, fingers) in enumerate(pieces):
            sl = x_left + n * pitch
            sr = sl + finger_width
            top = y_bottom + self.strip_height(fingers, length)
            d.box("diff", sl, y_bottom, sr, top)
            if kind == "p":
                self.psdm |= rbox(sl - 0.125, y_bottom - 0.125, sr + 0.125, top + 0.125)
            contacts = max(1, int((finger_width - 0.12 + 0.17) / 0.34 + 1e-9))
            span = (contacts - 1) * 0.34
            for row in range(fingers + 1):
                y = y_bottom + 0.145 + row * (length + 0.28)
                cx0 = (sl + sr) / 2 - span / 2
                for c in range(contacts):
                    d.licon(cx0 + c * 0.34, y)
                a, b = cx0 - 0.17, cx0 + span + 0.17
                net = source if row % 2 == 0 else drain
                if (row, net) in bars:
                    a = min(a, bars[(row, net)][0])
                    b = max(b, bars[(row, net)][1])
                bars[(row, net)] = (a, b, y)
            for g in range(fingers):
                y = y_bottom + 0.285 + g * (length + 0.28)
                left = x_left - offset - 0.27 if spine == "l" else sl - 0.13
                right = x_right + offset + 0.27 if spine == "r" else sr + 0.13
                d.box("poly", left, y, right, y + length)

        # WELL TAP FOR A BODY OF ITS OWN
        if kind == "p" and body != "VDDAR":
            if body != source or len(pieces) > 1 or spine != "l":
                raise SystemExit(f"array.py: {name} needs its body on its source and one strip, gate on the left")
            tap = x_right + 0.58
            y = y_bottom + 0.145
            d.box("tap", tap - 0.205, y - 0.145, tap + 0.205, y + 0.145)
            d.licon(tap, y)
            self.nsdm |= rbox(tap - 0.33, y - 0.27, tap + 0.33, y + 0.27)
            a, b, _ = bars[(0, source)]
            bars[(0, source)] = (a, tap + 0.17, y)

        # SOURCE AND DRAIN CONNECTORS
        for (row, net), (a, b, y) in bars.items():
            d.box("li1", a, y - 0.085, b, y + 0.085)
            t = self.track(net, (a + b) / 2)
            if a + 0.13 <= t <= b - 0.13:
                self.connect(net, t, t, y)
            else:
                end = a + 0.085 if t < (a + b) / 2 else b - 0.085
                self.connect(net, end, t, y)

        # GATE
        top_gate = y_bottom + 0.285 + (pieces[0][1] - 1) * (length + 0.28) + length
        gy = y_bottom - 0.28
        gx = x_left - offset - 0.135 if spine == "l" else x_right + offset + 0.135
        d.box("poly", gx - 0.135, gy - 0.165, gx + 0.135, top_gate)
        d.licon(gx, gy)
        d.box("npc", gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
        d.box("li1", gx - 0.17, gy - 0.085, gx + 0.17, gy + 0.085)
        self.connect(gate, gx, self.track(gate, gx), gy)
        return x_right

    @staticmethod
    def spine_offset(kind):
        # a poly contact keeps 0.19 um from n diffusion and 0.235 um from p diffusion
        return 0.14 if kind == "n" else 0.185

    @staticmethod
    def span(pieces):
        return (pieces[0][0] + 0.27) * (len(pieces) - 1) + pieces[0][0]

    # TAPS
    def ntap(self, y0):
        d = self.draw
        y = y0 + 0.35
        d.box("tap", MID - 0.205, y - 0.145, MID + 0.205, y + 0.145)
        d.licon(MID, y)
        d.box("li1", MID - 0.085, y - 0.165, MID + 0.085, y + 0.165)
        d.via_stack(MID, y)
        self.vias.setdefault(MID, []).append((y, "VDDAR"))
        return y0 + 0.7, y + 0.145 + 0.18, (MID - 0.33, y - 0.27, MID + 0.33, y + 0.145 + 0.18)

    def ptap(self, y0):
        d = self.draw
        y = y0 + 0.35
        for x in (0.71, WIDTH / 2, WIDTH - 0.71):
            d.box("tap", x - 0.205, y - 0.145, x + 0.205, y + 0.145)
            d.licon(x, y)
            d.box("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
            d.mcon(x, y)
            self.psdm |= rbox(x - 0.33, y - 0.27, x + 0.33, y + 0.27)
        d.box("met1", 0.32, y - 0.13, WIDTH - 0.32, y + 0.13)
        self.connectors.append(("VSS", 0.32, WIDTH - 0.32, y))
        for x in TRACKS["VSS"]:
            d.via1(x, y)
            self.vias.setdefault(x, []).append((y, "VSS"))
        return y0 + 0.7

    # CELL
    def build(self):
        d = self.draw
        w, h = WIDTH, self.height
        zones = sorted({row[9] for row in CANARY} | {CANARY_NTAP_ZONE, CANARY_PTAP_ZONE})
        y = 0.25
        well_top = None
        own_top = None
        ntap_box = None
        for zone in zones:
            if zone == CANARY_NTAP_ZONE:
                y, well_top, ntap_box = self.ntap(y)
                continue
            if zone == CANARY_PTAP_ZONE:
                if not self.psdm.is_empty():
                    y = max(y, self.psdm.bbox().top / 1000 + 0.30)
                y = self.ptap(y)
                continue
            devices = [row for row in CANARY if row[9] == zone]
            kinds = {row[1] for row in devices}
            if len(kinds) > 1:
                raise SystemExit(f"array.py: canary zone {zone} mixes NMOS and PMOS")
            y_bottom = y + 0.5
            for top_of_well in (well_top, own_top):
                if kinds == {"n"} and top_of_well is not None:
                    y_bottom = max(y_bottom, top_of_well + 0.34)
            if kinds == {"p"} and len(devices) > 1:
                raise SystemExit("array.py: one PMOS device to a canary zone")
            own_well = kinds == {"p"} and devices[0][8] != "VDDAR"
            x = 1.065 if devices[0][10] == "l" else 0.725
            height = 0
            for n, device in enumerate(devices):
                if n:
                    x += (0.41 if devices[n - 1][10] == "r" else 0.13) + 0.21 + (0.41 if device[10] == "l" else 0.13)
                right_limit = RIGHT_DIFF if device[10] == "l" else w - 0.62 - 0.445
                pieces = self.strips(device, right_limit - x if n == len(devices) - 1 else 3.25)
                if device[1] == "p" and not own_well:
                    x = PMOS_LEFT if device[10] == "r" else PMOS_RIGHT - self.span(pieces)
                    right_limit = PMOS_RIGHT
                elif own_well:
                    right_limit = RIGHT_DIFF - 0.785
                right = self.draw_device(device, pieces, x, y_bottom)
                if right > right_limit + 1e-6:
                    raise SystemExit(f"array.py: canary zone {zone} is too wide at {device[0]}")
                height = max(height, self.strip_height(pieces[0][1], device[3]))
                x = right
            y = y_bottom + height + 0.25
            if own_well:
                # a full-width band, which joins the bands of the canaries on either side
                if y_bottom - 0.4 < (well_top or 0) + 1.27:
                    raise SystemExit(f"array.py: canary zone {zone} is too close to the VDDAR well")
                self.wells |= rbox(-0.01, y_bottom - 0.4, w + 0.01, y_bottom + height + 0.18)
                own_top = y_bottom + height + 0.18
            elif kinds == {"p"}:
                well_top = y_bottom + height + 0.18
        if own_top is not None and own_top > h - 1.27:
            raise SystemExit("array.py: the canary's own n-well is too close to its top edge")
        if y > h - 0.65:
            raise SystemExit(f"array.py: the canary needs {y + 0.65:.2f} um, {h:.2f} um drawn; raise CANARY_ROWS")
        self.check_connectors()

        # VSS JUMPERS TO THE COLUMN EDGES
        # The dummy bitcells beside the canary keep met1 near the shared edge except in these windows.
        jumpers = []
        for row in range(1, CANARY_ROWS + 1):
            centre = (row - 1) * HEIGHT + (1.2 if row % 2 else 0.83)
            clear = all(abs(centre - yy) >= 0.40 or not (x0 < 0.78 or x1 > w - 0.78)
                        for _, x0, x1, yy in self.connectors)
            if clear:
                jumpers.append(centre)
        jumpers = [jumpers[0], jumpers[-1]]
        for yj in jumpers:
            d.box("met1", -0.16, yj - 0.13, 0.64, yj + 0.13)
            d.box("met1", w - 0.64, yj - 0.13, w + 0.16, yj + 0.13)
            for x in (0, 0.48, w - 0.48, w):
                d.via1(x, yj)
            for x in TRACKS["VSS"]:
                self.vias.setdefault(x, []).append((yj, "VSS"))

        # MET2 TRACKS
        for x in (0, w, 0.885, MID, w - 0.885):
            d.box("met2", x - 0.13, 0, x + 0.13, h)
        for x, hits in self.vias.items():
            if x in (0.885, MID, w - 0.885) or x in PORT_COLUMNS:
                continue
            ys = [y for y, _ in hits]
            d.box("met2", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)

        # PORT LINES
        lines = sorted(self.port_lines.items(), key=lambda item: item[1])
        for (net, y), (_, y_next) in zip(lines, lines[1:]):
            if y_next - y < 0.64:
                raise SystemExit(f"array.py: canary port line {net} is too close to the next")
        for net, y in lines:
            d.box("met3", 0, y - 0.17, w, y + 0.17)

        # WELL AND IMPLANTS
        well = rbox(NWELL_LEFT, 0, NWELL_RIGHT, well_top)
        ntap_region = rbox(*ntap_box)
        d.region("nwell", well | self.wells)
        d.region("psdm", self.psdm)
        nsdm = rbox(0.38, well_top, w - 0.38, h - 0.65) | ntap_region | self.nsdm
        d.region("nsdm", nsdm - self.psdm)
        return d.cell


# SCHEMATIC CHECKS
# The layout follows the netlists; a change there stops the build rather than giving a layout that fails LVS.

def read_spice(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
    return lines


def subckt(lines, name):
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise SystemExit(f"array.py: subcircuit {name} not found")


def check_canary():
    ports, body = subckt(read_spice(os.path.join(ROOT, "cells", "canary_cell.spice")), "canary_cell")
    found = {}
    for words in body:
        if not words[0].lower().startswith("x") or "fet" not in words[5]:
            continue
        size = dict(w.split("=") for w in words[6:] if "=" in w)
        key = ("p" if "pfet" in words[5] else "n", float(size["w"]), float(size["l"]), *words[1:5])
        found[key] = found.get(key, 0) + 1
    table = {}
    for name, kind, width, length, count, drain, gate, source, body, *_ in CANARY:
        key = (kind, width, length, drain, gate, source, body)
        table[key] = table.get(key, 0) + count
    if found != table:
        missing = {k: v for k, v in found.items() if table.get(k) != v}
        extra = {k: v for k, v in table.items() if found.get(k) != v}
        raise SystemExit(f"array.py: CANARY table differs from cells/canary_cell.spice\n"
                         f"  in the netlist: {missing}\n  in the table: {extra}")
    return ports


def array_ports(canary_ports):
    lines = read_spice(os.path.join(ROOT, "cells", "array.spice"))
    ports, body = subckt(lines, "array")
    mapping = None
    for words in body:
        if words[0] == "xcanary0":
            mapping = dict(zip(canary_ports, words[1:-1]))
    if mapping is None:
        raise SystemExit("array.py: xcanary0 not found in cells/array.spice")
    return ports, mapping


# ARRAY
# Rows from the bottom: dummy row, canary row, dummy row, words 0 to 15, dummy row. Columns: dummy, bits 0 to 15,
# dummy. Even rows are drawn as is and odd rows mirrored, so two rows share each edge.

def build():
    canary_ports = check_canary()
    ports, mapping = array_ports(canary_ports)
    layout = db.Layout()
    layout.dbu = 0.001
    bit = draw_bitcell(layout)
    canary = Canary(layout, CANARY_ROWS, canary_ports)
    canary_cell = canary.build()
    top = Drawing(layout, "array")
    w, h = WIDTH, HEIGHT
    columns = BITS + 2
    separator = CANARY_ROWS + 1
    first_word = CANARY_ROWS + 2
    rows = first_word + WORDS + 1
    width, height = columns * w, rows * h
    dummy_rows = (0, separator, rows - 1)

    # CELLS
    for row in range(rows):
        if 1 <= row <= CANARY_ROWS:
            continue
        for column in range(columns):
            if row % 2:
                trans = db.Trans(db.Trans.M0, nm(column * w), nm((row + 1) * h))
            else:
                trans = db.Trans(nm(column * w), nm(row * h))
            top.cell.insert(db.CellInstArray(bit.cell_index(), trans))
    for column in range(columns):
        top.cell.insert(db.CellInstArray(canary_cell.cell_index(), db.Trans(nm(column * w), nm(h))))

    def word_line_y(row):
        return row * h + (0.385 if row % 2 else 1.635)

    # SUPPLY STRAPS
    vss_y, vddar_y = -1.1, -0.65
    top.box("met1", -1.2, vss_y - 0.15, width + 0.66, vss_y + 0.15)
    top.box("met1", -1.2, vddar_y - 0.15, width - 0.3, vddar_y + 0.15)
    for column in range(columns + 1):
        x = column * w
        top.box("met2", x - 0.13, vss_y - 0.16, x + 0.13, 0)
        top.via1(x, vss_y)
    for column in range(columns):
        x = column * w + MID
        top.box("met2", x - 0.13, vddar_y - 0.16, x + 0.13, 0)
        top.via1(x, vddar_y)
    for column in (0, columns - 1):
        bl, blb = column * w + 0.885, column * w + w - 0.885
        top.box("met2", bl - 0.13, vddar_y - 0.16, bl + 0.13, 0)
        top.via1(bl, vddar_y)
        top.box("met2", blb - 0.13, vss_y - 0.16, blb + 0.13, 0)
        top.via1(blb, vss_y)

    # EDGE LINES FOR THE DUMMY WORD LINES
    for x in (-0.5, width + 0.5):
        top.box("met2", x - 0.13, vss_y - 0.16, x + 0.13, word_line_y(rows - 1) + 0.16)
        top.via1(x, vss_y)
        for row in dummy_rows:
            y = word_line_y(row)
            top.via1(x, y)
            top.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            x0, x1 = (x, 0) if x < 0 else (width, x)
            top.box("met1", x0, y - 0.115, x1, y + 0.115)

    # PINS
    top_edge = height
    for column in range(columns + 1):
        top.box("met2", column * w - 0.13, top_edge - 0.01, column * w + 0.13, top_edge + 0.25)
    for b in range(BITS):
        x = (b + 1) * w
        for name, offset in ((f"BL{b}", 0.885), (f"BLB{b}", w - 0.885)):
            top.pin("met2", name, x + offset - 0.13, top_edge - 0.01, x + offset + 0.13, top_edge + 1.0)
    for column in (0, columns - 1):
        for offset in (0.885, w - 0.885):
            x = column * w + offset
            top.box("met2", x - 0.13, top_edge - 0.01, x + 0.13, top_edge + 0.25)
    for word in range(WORDS):
        row = first_word + word
        y = word_line_y(row)
        top.pin("met1", f"WL{word}", -1.2, y - 0.115, 0.0, y + 0.115)
    top.pin("met1", "VSS", -1.2, vss_y - 0.15, -0.7, vss_y + 0.15)
    top.pin("met1", "VDDAR", -1.2, vddar_y - 0.15, -0.7, vddar_y + 0.15)
    for port, y in canary.port_lines.items():
        net = mapping[port]
        yy = h + y
        top.box("met3", -1.2, yy - 0.17, 0, yy + 0.17)
        top.pin("met3", net, -1.2, yy - 0.17, -0.7, yy + 0.17)
    drawn = {f"BL{b}" for b in range(BITS)} | {f"BLB{b}" for b in range(BITS)} | \
        {f"WL{n}" for n in range(WORDS)} | {"VSS", "VDDAR"} | {mapping[p] for p in canary.port_lines}
    if set(ports) != drawn:
        raise SystemExit(f"array.py: ports without a pin: {sorted(set(ports) - drawn)}, "
                         f"pins without a port: {sorted(drawn - set(ports))}")
    top.box("boundary", 0, 0, width, height)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    print(f"array.py: {OUT}, {width:.2f} x {height + 0:.2f} um, canary {CANARY_ROWS} rows")


if __name__ == "__main__":
    build()
