# Output core layout

import os
import sys
from pathlib import Path

# device sizes as in the schematic: PCell, w and l in um, ng (segments of a resistor), m
# XMR and XMO are the output units that the array draws one by one.
SIZES = {
    "XMR": ("nmos", 5.66, 0.7, 2, 2),
    "XMO": ("nmos", 5.66, 0.7, 2, 100),
    "XMC": ("nmosHV", 1000, 0.6, 50, 1),
    "XNSW": ("nmos", 20, 0.13, 4, 1),
    "XPSW": ("pmos", 40, 0.13, 8, 1),
    "XNOF": ("nmos", 4, 0.13, 1, 1),
    "XNY": ("nmos", 2, 0.13, 1, 1),
    "XPY": ("pmos", 2, 0.13, 1, 1),
    "XNX": ("nmos", 2, 0.13, 1, 1),
    "XPX": ("pmos", 2, 0.13, 1, 1),
    "XRP": ("nmos", 1, 0.5, 1, 1),
    "XRD": ("rppd", 0.5, 92, 8, 1),
    "XPB0": ("pmos", 10, 1, 1, 1),
    "XPB1": ("pmos", 10, 1, 1, 1),
    "XNB1": ("nmos", 8, 2, 1, 1),
    "XPB2": ("pmos", 5, 1, 1, 1),
    "XNB2": ("nmos", 1, 4, 1, 1),
    "XNB3": ("nmos", 4, 2, 1, 1),
    "XPB3": ("pmos", 1, 4, 1, 1),
    "XPT": ("pmos", 8, 1.15, 1, 1),
    "XP1": ("pmos", 56, 0.7, 4, 1),
    "XP2": ("pmos", 56, 0.7, 4, 1),
    "XPC": ("pmos", 20, 1, 2, 1),
    "XND": ("nmos", 8, 2, 1, 1),
    "XNT": ("nmos", 8, 2, 1, 1),
    "XM1": ("nmos", 10, 1, 2, 1),
    "XM2": ("nmos", 10, 1, 2, 1),
    "XN1": ("nmos", 18, 8, 1, 1),
    "XN2": ("nmos", 18, 8, 1, 1),
    "XN3": ("nmos", 10, 0.5, 1, 1),
    "XN4": ("nmos", 10, 0.5, 1, 1),
    "XP3": ("pmos", 10, 0.5, 1, 1),
    "XP4": ("pmos", 10, 0.5, 1, 1),
    "XP5": ("pmos", 16, 4, 1, 1),
    "XP6": ("pmos", 16, 4, 1, 1),
    "XPO": ("pmos", 80, 0.5, 8, 1),
    "XNO": ("nmos", 8, 2, 1, 8),
    "XCC1": ("cmim", 63.2, 63.2, 1, 1),
    "XCC2": ("cmim", 63.2, 63.2, 1, 1),
    "XRZ": ("rppd", 0.5, 4, 1, 1),
    "XPS": ("pmos", 10, 0.13, 1, 1),
    "XPTB": ("pmos", 10, 1, 1, 5),
    "XNS": ("nmos", 10, 0.13, 1, 1),
    "XN1B": ("nmos", 8, 2, 1, 3),
    "XN2B": ("nmos", 8, 2, 1, 3),
    "XRDL": ("rppd", 0.5, 115, 10, 1),
    "XCDL": ("cmim", 20, 20, 1, 1),
    "XNDR": ("nmos", 1, 0.13, 1, 1),
    "XPDI": ("pmos", 1, 0.5, 1, 1),
    "XNDI": ("nmos", 0.5, 0.5, 1, 1),
    "XPN1": ("pmos", 2, 0.13, 1, 1),
    "XPN2": ("pmos", 2, 0.13, 1, 1),
    "XNN1": ("nmos", 2, 0.13, 1, 1),
    "XNN2": ("nmos", 2, 0.13, 1, 1),
    "XPPI": ("pmos", 2, 0.3, 1, 1),
    "XNPI": ("nmos", 1, 0.13, 1, 1),
    "XPV": ("pmos", 30, 0.3, 2, 1),
    "XCV": ("cmim", 12, 12, 1, 1),
    "XRNB": ("rppd", 0.5, 63, 6, 1),
    "XNRB": ("nmos", 2, 0.25, 1, 1),
    "XSR": ("nmos", 8, 0.13, 1, 1),
    "XNR": ("nmos", 2, 0.25, 1, 16),
    "XPR": ("pmos", 320, 0.5, 32, 1),
    "XSN": ("nmos", 8, 0.13, 1, 1),
    "XSP": ("pmos", 16, 0.13, 2, 1),
    "XNG2": ("nmos", 4, 0.13, 1, 1),
    "XRNK": ("rppd", 1, 28, 4, 1),
    "XNK": ("nmos", 8, 2, 1, 12),
    "XSK": ("nmos", 4, 0.13, 1, 1),
    "XZI": ("pmos", 1, 0.13, 1, 1),
    "XZN": ("nmos", 0.5, 0.13, 1, 1),
    "XPD0": ("pmos", 1, 0.13, 1, 1),
    "XPD1": ("pmos", 1, 0.13, 1, 1),
    "XPD2": ("pmos", 2, 0.13, 1, 1),
    "XPD3": ("pmos", 2, 0.13, 1, 1),
    "XND1": ("nmos", 1, 0.13, 1, 1),
    "XND2": ("nmos", 1, 0.13, 1, 1),
    "XNG0": ("nmos", 4, 0.13, 1, 1),
    "XNG1": ("nmos", 4, 0.13, 1, 1),
}

# amplifier rows, left to right: device, drain, gate, source, share of the device
# The input pair and the mirror loads are split in halves and placed ABBA. A matched pair has a
# one-finger dummy at each end, every terminal on the row's rail. The enable presets follow at the right.
DUMMY = (None, None, None, None)
NMOS_ROW = [
    ("XNSW", "G", "ENI", "GS1", 1), ("XNOF", "GS1", "ENB", "VSS", 1),
    ("XNSW", "G", "RNGI", "GS2", 1), ("XNOF", "GS2", "RNGB", "VSS", 1),
    ("XRP", "R", "ENB", "VSS", 1), ("XNY", "VY", "SENSEB", "INN", 1), ("XNX", "X", "SENSE", "INN", 1),
    ("XNB1", "nb1", "nb1", "VSS", 1), ("XNK", "nk", "nk", "VSS", 1),
    ("XNB2", "nb2", "nb2", "VSS", 1), ("XNB3", "pb2", "nb1", "VSS", 1),
    ("XND1", "nb1", "ENB", "VSS", 1), ("XND2", "nb2", "ENB", "VSS", 1),
    ("XND", "nsw", "nsw", "VSS", 1), ("XNT", "ntail", "nsw", "VSS", 1),
    ("XM1", *DUMMY), ("XM1", "la", "INN", "ntail", 0.5), ("XM2", "lb", "R", "ntail", 0.5),
    ("XM2", "lb", "R", "ntail", 0.5), ("XM1", "la", "INN", "ntail", 0.5), ("XM1", *DUMMY),
    ("XN1", *DUMMY), ("XN1", "fa", "nb1", "VSS", 1), ("XN2", "fb", "nb1", "VSS", 1), ("XN1", *DUMMY),
    ("XN1B", *DUMMY), ("XN1B", "fa", "nb1", "bs", 1), ("XN2B", "fb", "nb1", "bs", 1), ("XN1B", *DUMMY),
    ("XNS", "bs", "SENSEB", "VSS", 1),
    ("XN3", *DUMMY), ("XN3", "ca", "nb2", "fa", 1), ("XN4", "o1", "nb2", "fb", 1), ("XN3", *DUMMY),
    ("XRZ", "o1", None, "cm", 1),
    ("XNO", "GA", "nb1", "VSS", 1), ("XNG0", "GA", "ENB", "VSS", 1), ("XNG1", "GA", "ZERO", "VSS", 1),
    ("XNG2", "GA", "pp", "VSS", 1), ("XZN", "zb", "ZERO", "VSS", 1),
    ("XNDR", "dl", "ENB", "VSS", 1), ("XNDI", "dlb", "dl", "VSS", 1),
    ("XNN1", "pn", "ENI", "nn", 1), ("XNN2", "nn", "dlb", "VSS", 1), ("XNPI", "pp", "pn", "VSS", 1),
    ("XNRB", "nr", "nr", "VSS", 1), ("XNR", "rs", "nr", "VSS", 1), ("XSR", "rd", "pp", "rs", 1),
    ("XSN", "cm", "pp", "rd", 1), ("XSK", "nb1", "pp", "nk", 1),
]
PMOS_ROW = [
    ("XPSW", "G", "ENB", "GS1", 1), ("XPSW", "G", "RNGB", "GS2", 1),
    ("XPY", "VY", "SENSE", "INN", 1), ("XPX", "X", "SENSEB", "INN", 1),
    ("XZI", "zb", "ZERO", "VDD", 1), ("XPD0", "IBEA", "ENI", "VDD", 1), ("XPD1", "pb2", "ENI", "VDD", 1),
    ("XPD2", "o1", "ENI", "VDD", 1), ("XPD3", "o1", "zb", "VDD", 1),
    ("XPB0", "IBEA", "IBEA", "VDD", 1), ("XPB1", "nb1", "IBEA", "VDD", 1), ("XPB2", "nb2", "IBEA", "VDD", 1),
    ("XPB3", "pb2", "pb2", "VDD", 1), ("XPS", "bt", "SENSE", "VDD", 1),
    ("XPT", "tail", "IBEA", "VDD", 1), ("XPTB", "tail", "IBEA", "bt", 1),
    ("XP3", *DUMMY), ("XP3", "ca", "pb2", "la", 1), ("XP4", "o1", "pb2", "lb", 1), ("XP3", *DUMMY),
    ("XP5", *DUMMY), ("XP5", "la", "ca", "VDD", 0.5), ("XP6", "lb", "ca", "VDD", 0.5),
    ("XP6", "lb", "ca", "VDD", 0.5), ("XP5", "la", "ca", "VDD", 0.5), ("XP5", *DUMMY),
    ("XPO", "GA", "o1", "VDD", 1),
    ("XPN1", "pn", "ENI", "VDD", 1), ("XPN2", "pn", "dlb", "VDD", 1), ("XPDI", "dlb", "dl", "VDD", 1),
    ("XPPI", "pp", "pn", "VDD", 1), ("XPV", "vp", "pn", "VDD", 1), ("XSP", "cm", "pn", "rd", 1),
    ("XPR", "rd", "rd", "VDD", 1),
]
# own n-well on the tail, right of the VDD well
TAIL_ROW = [
    ("XPC", "nsw", "nb2", "tail", 1),
    ("XP1", *DUMMY), ("XP1", "fa", "INN", "tail", 0.5), ("XP2", "fb", "R", "tail", 0.5),
    ("XP2", "fb", "R", "tail", 0.5), ("XP1", "fa", "INN", "tail", 0.5), ("XP1", *DUMMY),
]
# poly resistors on the substrate, right of the wells: device, first end, last end
RESISTOR_ROW = [("XRD", "R", "INN"), ("XRDL", "ENI", "dl"), ("XRNB", "vp", "nr"), ("XRNK", "vp", "nk")]
# MIM capacitors right of the array: device, top plate, bottom plate
# The Miller capacitor's two halves stand alone, each in its own column, and the others are stacked on
# VSS from the bottom up in the last column, narrowest first to save width.
CAPACITORS = [("XCC1", "cm", "GA"), ("XCC2", "cm", "GA"), ("XCV", "vp", "VSS"), ("XCDL", "dl", "VSS")]

# channel tracks between the rows, top down
# The capacitors' nets come first, so that their drops from above stay clear of the lower row's stubs.
TRACKS = ["GA", "cm", "dl", "vp", "GS1", "GS2", "G", "X", "R", "INN", "VY", "ENI", "ENB", "RNGI", "RNGB",
          "SENSE", "SENSEB", "ZERO", "zb", "IBEA", "nb1", "nk", "nb2", "pb2", "nsw", "ntail", "la", "lb", "fa",
          "fb", "bs", "bt", "tail", "ca", "o1", "pp", "pn", "nn", "dlb", "nr", "rs", "rd"]

# output array: 3 rows of 68 units, MREF's units at the centre, a ring of dummies
ROWS, COLUMNS = 3, 68
ROW_PITCH = 4.4
X0, Y0 = 10.0, 0.0

# amplifier rows: the tallest finger
ROW_HEIGHT = 10.0

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# maximum current density at 105 C, mA per um of width (SG13G2 Process Specification, section 2.15)
CURRENT_DENSITY = {"Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
FULL_SCALE_MA = 25.2

# cut size, cut space, enclosure below, enclosure above
CUTS = {"Via1": (0.19, 0.31, 0.05, 0.05), "Via2": (0.19, 0.31, 0.05, 0.05), "Via3": (0.19, 0.31, 0.05, 0.05),
        "Via4": (0.19, 0.31, 0.05, 0.05), "TopVia1": (0.42, 0.48, 0.1, 0.42), "TopVia2": (0.9, 1.1, 0.5, 0.5)}
CUT_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
               ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}


def fail(message):
    print(f"hb_core.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, db, layout, top):
        self.db, self.layout, self.top = db, layout, top
        self.tracks, self.track_y, self.rail_y = {}, {}, {}
        self.stubs = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(self.db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(self.db.DText(text, snap(x), snap(y)))

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with an array of cuts, centred, at least one."""
        size, space, _, _ = CUTS[cut]
        nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
        sx = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        sy = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over a box, with cuts between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last):
            lower, upper = METALS[level], METALS[level + 1]
            cut = CUT_BETWEEN[(lower, upper)]
            size, _, below, above = CUTS[cut]
            inset = max(below, above)
            self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None or cell.is_empty():
            fail(f"the PCell {name} of SG13_dev did not load or drew nothing with {params}")
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(snap(x), snap(y))))
        return cell

    def extent(self, cell, layer):
        region = self.db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        if region.is_empty():
            fail(f"the PCell {cell.name} drew nothing on {layer}")
        return region.bbox().to_dtype(self.layout.dbu)

    def track(self, net, x):
        if net not in self.track_y:
            fail(f"the net {net} has no channel track")
        low, high = self.tracks.get(net, (x, x))
        self.tracks[net] = (min(low, x), max(high, x))


def check_strap(name, width, layers):
    capacity = sum(width * CURRENT_DENSITY[layer] for layer in layers)
    if capacity < FULL_SCALE_MA:
        fail(f"the {name} strap carries {capacity:.1f} mA at most, less than {FULL_SCALE_MA} mA")
    print(f"hb_core: {name} strap {width:.1f} um on {' and '.join(layers)}, {capacity:.0f} mA at most")


def check_sizes():
    for name, entry in SIZES.items():
        numbers = entry[1:] if len(entry) == 5 else ()
        if (not numbers or not all(isinstance(value, (int, float)) and value > 0 for value in numbers)
                or not all(isinstance(value, int) for value in numbers[2:])):
            fail(f"the size of {name} must be PCell, w, l, ng and m, positive, ng and m whole: {entry}")


def entry(name):
    if name not in SIZES:
        fail(f"no size for {name}")
    return SIZES[name]


def size_of(name, share=1):
    kind, w, l, ng, m = entry(name)

    # a dummy is one finger as wide as the device's own
    if share is None:
        _, total, _, fingers = size_of(name)
        return kind, snap(total / fingers), l, 1

    # a part keeps the finger width where the fingers divide, else it keeps the fingers
    fingers = ng * m * share
    if abs(fingers - round(fingers)) > 1e-9 or fingers < 1:
        fingers = ng * m
    fingers = round(fingers)
    width = snap(w * m * share)

    # fold fingers taller than the row; LVS merges the parallel fingers again
    while width / fingers > ROW_HEIGHT + 1e-9:
        fingers *= 2
    if abs(snap(width / fingers) * fingers - width) > 1e-6:
        fail(f"{name}: {width} um does not split into {fingers} fingers on the grid")
    return kind, width, l, fingers


def um(value):
    return f"{value:g}u"


# lv transistor of the amplifier rows, with its gate bar on the channel side
def transistor(d, name, drain, gate, source, share, x, edge, facing_down, rail):
    if share is None:
        drain = gate = source = rail
    kind, w, l, fingers = size_of(name, share)
    finger = snap(w / fingers)
    pitch = l + 0.38
    y = edge if facing_down else edge - finger
    cell = d.pcell(kind, {"w": um(w), "l": um(l), "ng": fingers}, x, y)
    drawn = d.extent(cell, "Activ")
    if abs(drawn.height() - finger) > 0.01 or abs(drawn.width() - (fingers * pitch + 0.3)) > 0.01:
        fail(f"{name}: the PCell's active area {drawn} is not {fingers} fingers of {finger} um at {l} um")
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    last = strips[-1]
    rail_y = d.rail_y[kind]

    # gate bar and contact beyond the last strip
    if facing_down:
        bar_low, bar_high = y - 0.54, y - 0.18
    else:
        bar_low, bar_high = y + finger + 0.18, y + finger + 0.54
    d.box("GatPoly", x + 0.34, bar_low, last + 0.66, bar_high)
    gate_x = last + 0.51
    gate_y = (bar_low + bar_high) / 2
    d.box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    d.box("Metal1", gate_x - 0.155, gate_y - 0.155, gate_x + 0.155, gate_y + 0.155)
    if gate == rail:
        d.box("Metal1", gate_x - 0.155, min(gate_y, rail_y), gate_x + 0.155, max(gate_y, rail_y))
    else:
        terminal(d, gate, gate_x, gate_y, facing_down)

    # source and drain strips to the rail or the channel
    for i, strip in enumerate(strips):
        net = source if i % 2 == 0 else drain
        if net == rail:
            d.box("Metal1", strip - 0.08, min(rail_y, y), strip + 0.08, max(rail_y, y + finger))
            continue
        end = y + 0.145 if facing_down else y + finger - 0.145
        d.box("Metal1", strip - 0.125, end - 0.145, strip + 0.125, end + 0.145)
        terminal(d, net, strip, end, facing_down)
    return last + 1.0 - x


# a terminal to its channel track: M2 stub from the upper row, M4 stub from the lower row
def terminal(d, net, x, y, facing_down):
    d.track(net, x)
    track = d.track_y[net]
    if facing_down:
        d.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        d.box("Metal2", x - 0.1, track - 0.15, x + 0.1, y + 0.145)
        d.box("Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
    else:
        d.stubs.append((net, x, track))
        for cut in ("Via1", "Via2", "Via3"):
            d.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in ("Metal2", "Metal3"):
            d.box(metal, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        d.box("Metal4", x - 0.1, y - 0.145, x + 0.1, track + 0.15)
        d.box("Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


# poly resistor of series segments, both ends on the channel side
def resistor(d, name, first, last, x, edge, facing_down, room):
    kind, w, l, segments, _ = entry(name)
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        fail(f"{name}: {l} um does not split into {segments} segments on the grid")
    if length + 0.86 > room + 1e-6:
        fail(f"{name}: segments of {length} um and their terminals exceed the {room} um of the row")
    pitch = w + 1.5
    inward = 1 if facing_down else -1
    near, far = edge, edge + inward * (length + 0.86)
    low = min(near, far)
    for i in range(segments):
        cell = d.pcell(kind, {"w": um(w), "l": um(length), "b": 0}, x + i * pitch, low + 0.43)
        pads = d.extent(cell, "Metal1")
        if abs(pads.height() - (length + 0.86)) > 0.01:
            fail(f"{name}: the PCell's terminals are not at the ends of {length} um")

    # links alternate between the far ends and the near ends
    for i in range(segments - 1):
        end = far if i % 2 == 0 else near
        toward_near = -inward if i % 2 == 0 else inward
        d.box("Metal1", x + i * pitch + 0.02, end, x + (i + 1) * pitch + w - 0.02, end + 0.3 * toward_near)
    ends = [(first, x + w / 2, near + 0.15 * inward)]
    if segments % 2 == 0:
        ends.append((last, x + (segments - 1) * pitch + w / 2, near + 0.15 * inward))
    else:
        # bring the far end beside the body
        side = x + (segments - 1) * pitch + w + 0.8
        d.box("Metal1", x + (segments - 1) * pitch + 0.02, far, side + 0.155, far - 0.3 * inward)
        d.box("Metal1", side - 0.155, near, side + 0.155, far)
        ends.append((last, side, near + 0.15 * inward))
    for net, px, py in ends:
        terminal(d, net, px, py, facing_down)
    return (segments - 1) * pitch + w + (1.5 if segments % 2 else 0.5)


def main():
    check_sizes()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    klayout_path = Path(pdk) / "ihp-sg13g2/libs.tech/klayout"
    sys.path[:0] = [str(klayout_path / "python"), str(klayout_path / "python/pycell4klayout-api/source/python")]
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as error:
        fail(f"cannot load klayout.db or the kit's PCell library: {error}")
    if db.Library.library_by_name("SG13_dev") is None:
        fail("the PCell library SG13_dev did not register")

    # remove the old layout first, so that a failed run leaves none behind
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/hb_core.gds")
    output.unlink(missing_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(db, layout, layout.create_cell("hb_core"))
    print("hb_core: output array")
    array = draw_array(d)
    print("hb_core: cascodes")
    draw_cascodes(d, array)
    print("hb_core: amplifier, switches, presets and capacitors")
    draw_amplifier(d, array)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = d.top.dbbox()
    print(f"hb_core: wrote {output}, {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


def draw_array(d):
    kind, w, l, ng, slice_units = entry("XMO")
    mref_units = entry("XMR")[4]
    if entry("XMR")[:4] != entry("XMO")[:4]:
        fail("MREF and the slices must be drawn from the same unit")
    pitch = l + 0.38
    unit_pitch = ng * pitch
    finger = snap(w / ng)
    rows, columns = ROWS + 2, COLUMNS + 2
    strips = [X0 + 0.15 + j * pitch for j in range(2 * columns + 1)]
    right = strips[-1] + 0.15
    row_y = [Y0 + r * ROW_PITCH for r in range(rows)]
    line_a, line_b = (finger + 0.23, finger + 0.53), (finger + 0.82, finger + 1.12)

    # MREF side by side in the middle row, the units left over as dummies at that row's ends
    if ROWS != 3 or COLUMNS % 2 or mref_units % 2:
        fail("the array needs 3 rows and an even number of columns and MREF units")
    middle = 2
    mref_columns = range(columns // 2 - mref_units // 2, columns // 2 + mref_units // 2)
    spare = (ROWS * COLUMNS - mref_units - 2 * slice_units) // 2
    if spare < 0:
        fail(f"{ROWS} by {COLUMNS} units hold no {mref_units} + 2 x {slice_units}")

    # a checkerboard on the left half, mirrored onto the right half
    def role(r, c):
        if r in (0, rows - 1) or c in (0, columns - 1):
            return "dummy"
        if r == middle and c in mref_columns:
            return "MREF"
        if r == middle and (c <= spare or c >= columns - 1 - spare):
            return "spare"
        return "GS1" if (r + min(c, columns - 1 - c)) % 2 == 0 else "GS2"

    # units in rows of shared diffusion
    for r in range(rows):
        for c in range(columns):
            cell = d.pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, X0 + c * unit_pitch, row_y[r])
    drawn = d.extent(cell, "Activ")
    if abs(drawn.height() - finger) > 0.01 or abs(drawn.width() - (unit_pitch + 0.3)) > 0.01:
        fail(f"the output unit's active area {drawn} is not {ng} fingers of {finger} um")

    # common centroid of both slices on MREF
    places = {}
    for r in range(rows):
        for c in range(columns):
            places.setdefault(role(r, c), []).append((X0 + c * unit_pitch + pitch + 0.15, row_y[r] + finger / 2))

    def centroid(units):
        return sum(p[0] for p in units) / len(units), sum(p[1] for p in units) / len(units)

    mref = centroid(places["MREF"])
    if len(places["MREF"]) != mref_units:
        fail(f"MREF has {len(places['MREF'])} units, not {mref_units}")
    for group in ("GS1", "GS2"):
        units = places[group]
        cx, cy = centroid(units)
        if len(units) != slice_units or abs(cx - mref[0]) > 1e-6 or abs(cy - mref[1]) > 1e-6:
            fail(f"{group}: {len(units)} units with their centroid at ({cx:.3f}, {cy:.3f}), not on MREF at {mref}")
    dummies = len(places["dummy"]) + len(places.get("spare", []))
    print(f"hb_core: {len(places['GS1'])} + {len(places['GS2'])} units and {mref_units} of MREF, "
          f"both slices centred on MREF, {dummies} dummies")

    mref_xs = [x for x, _ in places["MREF"]]
    strap = 0.7
    for r in range(rows):
        y = row_y[r]
        for j, x in enumerate(strips):
            # widened strips with cuts to the straps
            d.box("Metal1", x - 0.125, y, x + 0.125, y + finger)
            c = min(j // 2, columns - 1)
            drain = j % 2 == 1
            dummy_drain = drain and role(r, c) in ("dummy", "spare") and c not in (0, columns - 1)
            if dummy_drain:
                continue
            d.box("Metal2", x - 0.145, y, x + 0.145, y + finger)
            d.cuts("Via1", x - 0.095, y + 0.05, x + 0.095, y + finger - 0.05)
            d.cuts("Via2", x - 0.095, y + 0.05, x + 0.095, y + finger - 0.05)

        # gate bars, contacts and pads
        for c in range(columns):
            x = X0 + c * unit_pitch
            gx = x + pitch + 0.15
            d.box("GatPoly", x + 0.34, y + finger + 0.18, x + unit_pitch - 0.04, y + finger + 0.54)
            d.box("Cont", gx - 0.08, y + finger + 0.28, gx + 0.08, y + finger + 0.44)
            unit_role = role(r, c)
            top = y + line_b[1] if unit_role == "GS2" else y + line_a[1] + 0.01
            d.box("Metal1", gx - 0.15, y + finger + 0.23, gx + 0.15, max(top, y + finger + 0.54))
            if unit_role in ("dummy", "spare"):
                # dummy drain to its own gate
                d.box("Metal1", gx - 0.08, y + finger - 0.1, gx + 0.08, y + finger + 0.3)
                if r in (0, rows - 1):
                    d.box("Via1", gx - 0.095, y + line_a[0] + 0.05, gx + 0.095, y + line_a[0] + 0.24)
                if unit_role == "spare":
                    # and to its sources, because the gate line above it is a slice's
                    d.box("Metal1", x + 0.025, y + finger - 0.3, x + 2 * pitch + 0.275, y + finger)
                continue
            if unit_role == "MREF":
                continue
            lane = line_b if unit_role == "GS2" else line_a
            d.box("Via1", gx - 0.095, y + lane[0] + 0.055, gx + 0.095, y + lane[0] + 0.245)

        # gate lines: dummies to VSS, active rows to the spines
        if r in (0, rows - 1):
            d.box("Metal2", X0, y + line_a[0], right, y + line_a[1])
            for j in range(0, len(strips), 2):
                x = strips[j]
                d.box("Via2", x - 0.095, y + line_a[0] + 0.055, x + 0.095, y + line_a[0] + 0.245)
        else:
            if r == middle:
                d.box("Metal2", X0 - 2.5, y + line_a[0], mref_xs[0] - 1.0, y + line_a[1])
                d.box("Metal2", mref_xs[-1] + 1.0, y + line_a[0], right + 2.5, y + line_a[1])
            else:
                d.box("Metal2", X0 - 2.5, y + line_a[0], right + 2.5, y + line_a[1])
            d.box("Metal2", X0 - 3.5, y + line_b[0], right + 3.5, y + line_b[1])
            for x, lane in ((X0 - 2.3, line_a), (X0 - 3.3, line_b), (right + 2.3, line_a), (right + 3.3, line_b)):
                d.box("Via2", x - 0.095, y + lane[0] + 0.055, x + 0.095, y + lane[0] + 0.245)

    # gate spines at both ends
    spine_low, spine_high = row_y[1] + line_a[0], row_y[ROWS] + line_b[1]
    for x in (X0 - 2.3, X0 - 3.3, right + 2.3, right + 3.3):
        d.box("Metal3", x - 0.2, spine_low - 0.1, x + 0.2, spine_high + 0.1)

    # straps: drains up to the X bar, sources down to the VSS bar
    vss_bar = (Y0 - 4.2, Y0 - 1.0)
    x_bar = (row_y[-1] + ROW_PITCH + 2.0, row_y[-1] + ROW_PITCH + 7.0)
    tap_row = (row_y[-1] + ROW_PITCH - 0.2, row_y[-1] + ROW_PITCH + 0.8)
    for j, x in enumerate(strips):
        c = min(j // 2, columns - 1)
        if j % 2 == 0 or c in (0, columns - 1):
            d.box("Metal3", x - strap / 2, vss_bar[0], x + strap / 2, tap_row[1])
            continue
        if c in mref_columns:
            # MREF's drains on their own pieces, the units below them bridged to their neighbours
            low, mid = row_y[1], row_y[middle]
            d.box("Metal3", x - strap / 2, low, x + strap / 2, low + finger)
            d.box("Metal3", x - strap / 2, mid, x + strap / 2, mid + finger)
            d.box("Metal3", x - strap / 2, row_y[middle + 1], x + strap / 2, x_bar[1])
            continue
        d.box("Metal3", x - strap / 2, row_y[1], x + strap / 2, x_bar[1])

    # bridge under MREF, past the straps beside it, so that the X sense tap's strap carries its own units only
    low = row_y[1]
    bridge = [mref_xs[0] - 4 * pitch] + mref_xs + [mref_xs[-1] + 4 * pitch]
    for x in bridge:
        d.cuts("Via3", x - 0.3, low + 0.4, x + 0.3, low + 1.4)
    d.box("Metal4", bridge[0] - 0.35, low + 0.35, bridge[-1] + 0.35, low + 1.45)

    # MREF gates, MREF drains and the X sense tap to the left
    mid = row_y[middle]
    g_y = mid + line_a[0]
    for x in mref_xs:
        d.box("Metal2", x - 0.3, g_y, x + 0.3, g_y + 0.3)
        d.box("Via1", x - 0.095, g_y + 0.055, x + 0.095, g_y + 0.245)
        d.box("Via2", x - 0.095, g_y + 0.055, x + 0.095, g_y + 0.245)
        d.box("Metal3", x - 0.35, g_y + 0.005, x + 0.35, g_y + 0.45)
        d.box("Via3", x - 0.095, g_y + 0.15, x + 0.095, g_y + 0.34)
    lines = {"XS": (mid + 0.15, mid + 0.55), "R": (mid + 1.85, mid + 2.25), "G": (g_y + 0.0, g_y + 0.5)}
    descents = {"XS": X0 - 5.0, "R": X0 - 6.0, "G": X0 - 7.0}
    tap_x = mref_xs[0] - 2 * pitch
    sense_x = sum(mref_xs) / len(mref_xs)
    d.box("Via3", tap_x - 0.095, lines["XS"][0] + 0.105, tap_x + 0.095, lines["XS"][0] + 0.295)
    starts = {"XS": tap_x + 0.25, "R": sense_x + 0.2, "G": mref_xs[-1] + 0.25}
    for net, (low_y, high_y) in lines.items():
        d.box("Metal4", descents[net] - 0.25, low_y, starts[net], high_y)

    # DAC current into MREF on its own line, so that the amplifier senses R at MREF's drains
    # The sense line taps the force line midway between the drains, where it sits at their mean.
    force = (mid + 0.85, mid + 1.55)
    for x in mref_xs:
        d.cuts("Via3", x - 0.095, force[0] + 0.05, x + 0.095, force[1] - 0.05)
    d.box("Metal4", mref_xs[0] - 0.25, force[0], right + 6.0, force[1])
    d.box("Metal4", sense_x - 0.2, force[1], sense_x + 0.2, lines["R"][1])
    d.label("Metal4", "R", right + 5.5, (force[0] + force[1]) / 2)

    # top substrate ties
    d.pcell("ptap1", {"w": um(round(right - X0 - 0.2, 2)), "l": "1u"}, X0 + 0.1, tap_row[0])
    d.box("Metal1", X0, tap_row[0] + 0.1, right, tap_row[1] - 0.1)
    for j in range(0, len(strips), 2):
        x = strips[j]
        d.box("Metal2", x - 0.145, tap_row[0] + 0.1, x + 0.145, tap_row[1] - 0.1)
        d.box("Via1", x - 0.095, tap_row[0] + 0.405, x + 0.095, tap_row[0] + 0.595)
        d.box("Via2", x - 0.095, tap_row[0] + 0.405, x + 0.095, tap_row[0] + 0.595)

    # X bar over the drains
    d.stack("Metal3", "Metal5", X0, x_bar[0], right, x_bar[1])
    check_strap("X", x_bar[1] - x_bar[0], ["Metal3", "Metal4", "Metal5"])
    d.label("Metal3", "X", X0 + 1.0, (x_bar[0] + x_bar[1]) / 2)

    return {"left": X0, "right": right, "x_bar": x_bar, "vss_bar": vss_bar, "tap_row": tap_row,
            "descents": descents, "lines": lines, "spines": (X0 - 2.3, X0 - 3.3), "spine_low": spine_low,
            "line_b": row_y[1] + line_b[0], "sources": strips[::2]}


def draw_cascodes(d, array):
    kind, w, l, ng, _ = entry("XMC")
    halves = 2
    fingers = ng // halves
    finger = snap(w / ng)
    pitch = l + 0.38
    width = fingers * pitch + 0.3
    left, right = array["left"], array["right"]
    gap = (right - left - 2 * halves * width) / (2 * halves + 1)
    bottom = array["x_bar"][1] + 2.0
    top = bottom + finger
    out_bar = (top + 2.0, top + 7.0)
    vcg1_link = (bottom + finger / 2 - 0.5, bottom + finger / 2 + 0.5)
    gate_y = (top + 0.35, top + 0.51)
    starts = []

    # halves ABBA: slice 1 at both ends, slice 2 in the middle
    for k in range(2 * halves):
        x = left + gap + k * (width + gap)
        starts.append(x)
        cell = d.pcell(kind, {"w": um(snap(w / halves)), "l": um(l), "ng": fingers}, x, bottom)
        drawn = d.extent(cell, "Activ")
        if abs(drawn.height() - finger) > 0.01 or abs(drawn.width() - width) > 0.01:
            fail(f"the cascode's active area {drawn} is not {fingers} fingers of {finger} um")

        # strips: sources down to the X bar, drains up to the OUT bar
        for i in range(fingers + 1):
            sx = x + 0.15 + i * pitch
            d.box("Metal1", sx - 0.125, bottom, sx + 0.125, top)
            d.cuts("Via1", sx - 0.095, bottom + 0.05, sx + 0.095, top - 0.05)
            if i % 2 == 0:
                d.box("Metal2", sx - 0.2, array["x_bar"][0] + 0.2, sx + 0.2, top)
                d.cuts("Via2", sx - 0.095, array["x_bar"][0] + 0.25, sx + 0.095, array["x_bar"][1] - 0.25)
            else:
                d.box("Metal2", sx - 0.2, bottom, sx + 0.2, out_bar[1] - 0.2)
                d.cuts("Via2", sx - 0.095, out_bar[0] + 0.25, sx + 0.095, out_bar[1] - 0.25)

        # gate bar
        d.box("GatPoly", x + 0.34, top + 0.18, x + width - 0.34, top + 0.68)
        for i in range(fingers):
            gx = x + 0.34 + i * pitch + l / 2
            d.box("Cont", gx - 0.08, gate_y[0], gx + 0.08, gate_y[1])
        d.box("Metal1", x + 0.3, top + 0.25, x + width - 0.3, top + 0.61)

    # substrate ties in the gaps, down to the array's tie row over a source strap
    for k in range(2 * halves + 1):
        middle = left + gap / 2 + k * (width + gap)
        tie_x = min(array["sources"], key=lambda strip: abs(strip - middle))
        d.pcell("ptap1", {"w": "1u", "l": um(finger - 1.0)}, tie_x - 0.5, bottom)
        d.box("Metal2", tie_x - 0.145, array["tap_row"][0] + 0.1, tie_x + 0.145, bottom + 2.0)
        d.cuts("Via1", tie_x - 0.095, bottom + 0.3, tie_x + 0.095, bottom + 1.9)

    # cascode gates: slice 2 in the middle, slice 1 at both ends through a link
    d.box("Metal1", starts[1] + width - 0.3, top + 0.25, starts[2] + 0.3, top + 0.61)
    d.label("Metal1", "VCG2", starts[1] + width + gap / 2, top + 0.43)
    for x in (starts[0] - 1.5, starts[3] + width + 1.5):
        inner = starts[0] + 0.3 if x < starts[0] else starts[3] + width - 0.3
        d.box("Metal1", min(x - 0.2, inner), top + 0.25, max(x + 0.2, inner), top + 0.61)
        d.box("Via1", x - 0.095, top + 0.335, x + 0.095, top + 0.525)
        d.box("Metal2", x - 0.2, vcg1_link[0], x + 0.2, top + 0.61)
        d.box("Via2", x - 0.095, vcg1_link[0] + 0.405, x + 0.095, vcg1_link[0] + 0.595)
    d.box("Metal3", starts[0] - 1.8, vcg1_link[0], starts[3] + width + 1.8, vcg1_link[1])
    d.label("Metal3", "VCG1", starts[0] - 1.0, (vcg1_link[0] + vcg1_link[1]) / 2)

    # thick-oxide region
    d.box("ThickGateOx", starts[0] - 1.0, bottom - 0.8, starts[3] + width + 1.0, top + 1.0)

    # OUT bar and strap
    d.stack("Metal3", "TopMetal2", left, out_bar[0], right, out_bar[1])
    check_strap("OUT", out_bar[1] - out_bar[0], ["TopMetal2"])
    d.label("TopMetal2", "OUT", (left + right) / 2, (out_bar[0] + out_bar[1]) / 2)


# a Metal4 drop from above to a net's track, clear of the lower row's stubs to higher tracks
def drop(d, net, candidates, top):
    track = d.track_y[net]
    for x in candidates:
        if all(other == net or abs(x - stub_x) > 0.55 or stub_track < track - 0.5
               for other, stub_x, stub_track in d.stubs):
            d.box("Metal4", x - 0.2, track - 0.15, x + 0.2, top)
            d.box("Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            d.track(net, x)
            return
    fail(f"no free column for the drop to {net} near x = {candidates[0]:.2f}")


# MIM capacitors right of the array, over the upper row: each with its own bottom plate in a column of
# its own, then those on VSS stacked in the last column
def draw_capacitors(d, array, tie):
    x, y = array["right"] + 10.0, tie[1] + 2.0
    below, island, stacked = None, x, 0
    for name, top, bottom in CAPACITORS:
        kind, w, l, _, _ = entry(name)
        if kind != "cmim":
            fail(f"{name}: a capacitor must be a cmim")
        if bottom != "VSS" and stacked:
            fail(f"{name}: a capacitor with its own bottom plate must come before those stacked on VSS")
        cell = d.pcell(kind, {"w": um(w), "l": um(l)}, x, y)
        plate = d.extent(cell, "Metal5").moved(x, y)
        top_metal = d.extent(cell, "TopMetal1").moved(x, y)

        # bottom plate to its track through a tab on the left, to the plate below, or down to the ties
        if bottom != "VSS":
            tab = plate.left - 2.2
            d.box("Metal5", tab, y + 1.0, plate.left + 0.5, y + 3.0)
            d.stack("Metal4", "Metal5", tab, y + 1.0, tab + 1.2, y + 3.0)
            drop(d, bottom, [tab + 0.6, tab + 0.4, tab + 0.8], y + 3.0)
        elif below is not None:
            d.box("Metal5", plate.left, below - 0.5, plate.right, plate.bottom + 0.5)
        else:
            d.stack("Metal3", "Metal5", plate.left, tie[0] + 0.1, plate.right, tie[1] - 0.1)
            d.box("Metal5", plate.left, tie[0] + 0.1, plate.right, plate.bottom + 0.5)

        # top plate through its own island on the right, clear of the drops from below, then down to its track
        island = max(plate.right + 1.5, island + 3.6) if stacked else plate.right + 1.5
        d.box("TopMetal1", top_metal.right - 3.0, y + 1.0, island + 2.4, y + 3.0)
        d.stack("Metal4", "TopMetal1", island, y + 0.5, island + 2.4, y + 3.5)
        drop(d, top, [island + 1.2 + offset for offset in (0, -0.6, 0.6, -0.9, 0.9)], y + 3.5)

        # the next capacitor in a new column, or above the last one on VSS
        if bottom != "VSS":
            x, y = island + 2.4 + 3.6, tie[1] + 2.0
        else:
            stacked += 1
            below, y = plate.top, plate.top + 2.4
    return island + 2.4


def draw_amplifier(d, array):
    left, right = array["left"], array["right"]
    vss_bar, tap_row = array["vss_bar"], None

    # VSS bar under the array
    tie = (vss_bar[0] + 0.4, vss_bar[0] + 1.4)
    d.stack("Metal3", "Metal5", left, vss_bar[0], right, vss_bar[1])
    strap = (vss_bar[0] - 8.0, vss_bar[1])
    d.stack("Metal5", "TopMetal1", left, vss_bar[0], right, vss_bar[1])
    d.stack("TopMetal1", "TopMetal2", left, strap[0], right, strap[1])
    check_strap("VSS", strap[1] - strap[0], ["TopMetal2"])
    d.label("TopMetal2", "VSS", (left + right) / 2, (strap[0] + strap[1]) / 2)

    # rows and channel
    upper_bottom = tie[0] - 1.0 - ROW_HEIGHT
    channel_top = upper_bottom - 1.0
    for i, net in enumerate(TRACKS):
        d.track_y[net] = channel_top - 0.3 - i * 0.6
    lower_top = channel_top - 0.6 * len(TRACKS) - 0.9
    d.rail_y["nmos"] = (tie[0] + tie[1]) / 2
    d.rail_y["pmos"] = lower_top - ROW_HEIGHT - 1.5

    # upper row, n-channel
    x = left
    for name, drain, gate, source, share in NMOS_ROW:
        if entry(name)[0] == "rppd":
            x += resistor(d, name, drain, source, x, upper_bottom, True, ROW_HEIGHT) + 0.8
        else:
            x += transistor(d, name, drain, gate, source, share, x, upper_bottom, True, "VSS") + 0.3
    upper_end = x

    # lower row, p-channel, then the tail well
    x = left
    for name, drain, gate, source, share in PMOS_ROW:
        x += transistor(d, name, drain, gate, source, share, x, lower_top, False, "VDD") + 0.3
    vdd_end = x
    x += 3.0
    tail_start = x
    for name, drain, gate, source, share in TAIL_ROW:
        x += transistor(d, name, drain, gate, source, share, x, lower_top, False, "tail") + 0.3
    tail_end = x
    rail = d.rail_y["pmos"]

    # lower row, poly resistors off the wells, as deep as the wells
    x += 2.0
    for name, first, last in RESISTOR_ROW:
        x += resistor(d, name, first, last, x, lower_top, False, lower_top - rail + 1.0) + 0.8
    lower_end = x
    print(f"hb_core: upper row {upper_end - left:.1f} um, lower row {lower_end - left:.1f} um "
          f"(VDD well {vdd_end - left:.1f}, tail well {tail_end - tail_start:.1f})")

    # n-wells and their ties
    d.box("NWell", left - 0.5, rail - 1.0, vdd_end, lower_top + 1.2)
    d.pcell("ntap1", {"w": um(round(vdd_end - left - 0.5, 2)), "l": "1u"}, left, rail - 0.5)
    d.box("Metal1", left, rail - 0.45, vdd_end - 0.5, rail + 0.45)
    d.label("Metal1", "VDD", left + 1.0, rail)
    d.box("NWell", tail_start - 0.5, rail - 1.0, tail_end, lower_top + 1.2)
    d.pcell("ntap1", {"w": um(round(tail_end - tail_start - 0.5, 2)), "l": "1u"}, tail_start, rail - 0.5)
    d.box("Metal1", tail_start, rail - 0.45, tail_end, rail + 0.45)
    # tail well to its track
    tx = tail_end - 0.2
    d.box("Metal1", tx - 0.145, rail - 0.45, tx + 0.145, rail + 0.45)
    terminal(d, "tail", tx, rail, False)

    # capacitors, then the substrate ties that serve the upper row and the stacked plates
    caps_end = draw_capacitors(d, array, tie)
    tie_end = max(right, upper_end, caps_end)
    d.pcell("ptap1", {"w": um(round(tie_end - left, 2)), "l": "1u"}, left, tie[0])
    d.box("Metal1", left, tie[0], tie_end, tie[1])
    d.stack("Metal1", "Metal3", left + 0.3, tie[0] + 0.1, tie_end - 0.3, tie[1] - 0.1)

    # array nets down the left side
    for net in ("XS", "R", "G"):
        x = array["descents"][net]
        target = d.track_y["X" if net == "XS" else net]
        d.box("Metal4", x - 0.25, target - 0.15, x + 0.25, array["lines"][net][1])
        d.box("Via3", x - 0.095, target - 0.095, x + 0.095, target + 0.095)
        d.track("X" if net == "XS" else net, x)
    for x, net in zip(array["spines"], ("GS1", "GS2")):
        top = array["spine_low"] + 0.3 if net == "GS1" else array["line_b"] + 0.3
        d.box("Via3", x - 0.095, top - 0.245, x + 0.095, top - 0.055)
        d.box("Metal4", x - 0.2, d.track_y[net] - 0.15, x + 0.2, top)
        d.box("Via3", x - 0.095, d.track_y[net] - 0.095, x + 0.095, d.track_y[net] + 0.095)
        d.track(net, x)
    for net, (low, high) in d.tracks.items():
        y = d.track_y[net]
        d.box("Metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)

    # port labels on the tracks
    for net in ("G", "GA", "VY", "ENI", "ENB", "RNGI", "RNGB", "SENSE", "SENSEB", "ZERO", "IBEA"):
        low, _ = d.tracks[net]
        d.label("Metal3", net, low, d.track_y[net])


if __name__ == "__main__":
    main()
