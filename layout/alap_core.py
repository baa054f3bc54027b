import math
import os

import pya

# devices of alap_core and its three children, copied by hand from their schematics
# type, drain, gate, source, bulk, w and l in um, fingers
DEVICES = {
    # alap_vfollow
    "vf.MT": ("p", "tail", "PBIAS", "VDD", "VDD", 160, 1.0, 40),
    "vf.M1": ("p", "f1", "XFB", "tail", "tail", 100, 0.5, 10),
    "vf.M2": ("p", "f2", "Y", "tail", "tail", 100, 0.5, 10),
    "vf.MS1": ("n", "f1", "NBIAS", "VSS", "VSS", 144, 2.0, 30),
    "vf.MS2": ("n", "f2", "NBIAS", "VSS", "VSS", 144, 2.0, 30),
    "vf.MC1": ("n", "n1", "NCAS", "f1", "VSS", 20, 0.5, 2),
    "vf.MC2": ("n", "GN", "NCAS", "f2", "VSS", 20, 0.5, 2),
    "vf.MP1": ("p", "e1", "p1", "VDD", "VDD", 30, 0.75, 4),
    "vf.MP2": ("p", "e2", "p1", "VDD", "VDD", 30, 0.75, 4),
    "vf.MPC1": ("p", "p1", "PCAS", "e1", "VDD", 40, 0.5, 4),
    "vf.MPC2": ("p", "GP", "PCAS", "e2", "VDD", 40, 0.5, 4),
    "vf.MA": ("p", "GN", "vabp", "GP", "VDD", 20, 0.5, 2),
    "vf.MB": ("n", "GP", "vabn", "GN", "VSS", 10, 0.5, 1),
    "vf.MA1": ("p", "n1", "vabp", "p1", "VDD", 20, 0.5, 2),
    "vf.MB1": ("n", "p1", "vabn", "n1", "VSS", 10, 0.5, 1),
    "vf.MRP1": ("p", "rp1", "rp1", "VDD", "VDD", 20, 1.0, 2),
    "vf.MRP2": ("p", "vabp", "vabp", "rp1", "VDD", 10, 0.5, 1),
    "vf.MRPS": ("n", "vabp", "NBIAS", "VSS", "VSS", 6, 1.0, 3),
    "vf.MRN1": ("n", "rn1", "rn1", "VSS", "VSS", 20, 1.0, 2),
    "vf.MRN2": ("n", "vabn", "vabn", "rn1", "VSS", 5, 0.5, 1),
    "vf.MRNS": ("p", "vabn", "PBIAS", "VDD", "VDD", 12, 1.0, 3),
    "vf.MPX": ("p", "DPX", "GP", "VDD", "VDD", 160, 1.0, 16),
    "vf.MPCX": ("p", "X", "CPX", "DPX", "VDD", 80, 0.5, 8),
    "vf.MNCX": ("n", "X", "CNX", "DNX", "VSS", 80, 0.5, 8),
    "vf.MNX": ("n", "DNX", "GN", "VSS", "VSS", 160, 1.0, 16),
    "vf.SP1": ("p", "GP", "BIAS_EN", "VDD", "VDD", 2, 0.5, 1),
    "vf.SP2": ("p", "p1", "BIAS_EN", "VDD", "VDD", 2, 0.5, 1),
    "vf.SP3": ("p", "vabp", "BIAS_EN", "VDD", "VDD", 1, 0.5, 1),
    "vf.SN1": ("n", "GN", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    "vf.SN2": ("n", "vabn", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    # alap_rgc_n
    "rn.MNZ": ("n", "dnz", "GN", "VSS", "VSS", 160, 1.0, 16),
    "rn.MNCZ": ("n", "Z", "CNZ", "dnz", "VSS", 80, 0.5, 8),
    "rn.BT": ("p", "rn.bt", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rn.B1": ("p", "rn.bf2", "dnz", "rn.bt", "rn.bt", 5, 1.0, 1),
    "rn.B2": ("p", "rn.bf1", "VRN", "rn.bt", "rn.bt", 5, 1.0, 1),
    "rn.BS1": ("n", "rn.bf1", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rn.BS2": ("n", "rn.bf2", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rn.BC1": ("n", "rn.bm", "NCAS", "rn.bf1", "VSS", 2, 0.5, 1),
    "rn.BC2": ("n", "BNZ", "NCAS", "rn.bf2", "VSS", 2, 0.5, 1),
    "rn.BP1": ("p", "rn.be1", "rn.bm", "VDD", "VDD", 4, 1.0, 1),
    "rn.BP2": ("p", "rn.be2", "rn.bm", "VDD", "VDD", 4, 1.0, 1),
    "rn.BPC1": ("p", "rn.bm", "PCAS", "rn.be1", "VDD", 4, 0.5, 1),
    "rn.BPC2": ("p", "BNZ", "PCAS", "rn.be2", "VDD", 4, 0.5, 1),
    "rn.XT": ("p", "rn.xt", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rn.X1": ("p", "rn.xf2", "DNX", "rn.xt", "rn.xt", 5, 1.0, 1),
    "rn.X2": ("p", "rn.xf1", "VRN", "rn.xt", "rn.xt", 5, 1.0, 1),
    "rn.XS1": ("n", "rn.xf1", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rn.XS2": ("n", "rn.xf2", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rn.XC1": ("n", "rn.xm", "NCAS", "rn.xf1", "VSS", 2, 0.5, 1),
    "rn.XC2": ("n", "BNX", "NCAS", "rn.xf2", "VSS", 2, 0.5, 1),
    "rn.XP1": ("p", "rn.xe1", "rn.xm", "VDD", "VDD", 4, 1.0, 1),
    "rn.XP2": ("p", "rn.xe2", "rn.xm", "VDD", "VDD", 4, 1.0, 1),
    "rn.XPC1": ("p", "rn.xm", "PCAS", "rn.xe1", "VDD", 4, 0.5, 1),
    "rn.XPC2": ("p", "BNX", "PCAS", "rn.xe2", "VDD", 4, 0.5, 1),
    "rn.SN1": ("n", "BNZ", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    "rn.SN2": ("n", "Z", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    "rn.SN3": ("n", "BNX", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    "rn.SP1": ("p", "rn.bm", "BIAS_EN", "VDD", "VDD", 1, 0.5, 1),
    "rn.SP2": ("p", "rn.xm", "BIAS_EN", "VDD", "VDD", 1, 0.5, 1),
    # alap_rgc_p
    "rp.MPZ": ("p", "dpz", "GP", "VDD", "VDD", 160, 1.0, 16),
    "rp.MPCZ": ("p", "Z", "CPZ", "dpz", "VDD", 80, 0.5, 8),
    "rp.BT": ("n", "rp.bt", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rp.B1": ("n", "rp.bf2", "dpz", "rp.bt", "VSS", 5, 1.0, 1),
    "rp.B2": ("n", "rp.bf1", "VRP", "rp.bt", "VSS", 5, 1.0, 1),
    "rp.BS1": ("p", "rp.bf1", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rp.BS2": ("p", "rp.bf2", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rp.BC1": ("p", "rp.bm", "PCAS", "rp.bf1", "VDD", 4, 0.5, 1),
    "rp.BC2": ("p", "BPZ", "PCAS", "rp.bf2", "VDD", 4, 0.5, 1),
    "rp.BN1": ("n", "rp.be1", "rp.bm", "VSS", "VSS", 2, 1.0, 1),
    "rp.BN2": ("n", "rp.be2", "rp.bm", "VSS", "VSS", 2, 1.0, 1),
    "rp.BNC1": ("n", "rp.bm", "NCAS", "rp.be1", "VSS", 2, 0.5, 1),
    "rp.BNC2": ("n", "BPZ", "NCAS", "rp.be2", "VSS", 2, 0.5, 1),
    "rp.XT": ("n", "rp.xt", "NBIAS", "VSS", "VSS", 4, 1.0, 2),
    "rp.X1": ("n", "rp.xf2", "DPX", "rp.xt", "VSS", 5, 1.0, 1),
    "rp.X2": ("n", "rp.xf1", "VRP", "rp.xt", "VSS", 5, 1.0, 1),
    "rp.XS1": ("p", "rp.xf1", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rp.XS2": ("p", "rp.xf2", "PBIAS", "VDD", "VDD", 8, 1.0, 2),
    "rp.XC1": ("p", "rp.xm", "PCAS", "rp.xf1", "VDD", 4, 0.5, 1),
    "rp.XC2": ("p", "BPX", "PCAS", "rp.xf2", "VDD", 4, 0.5, 1),
    "rp.XN1": ("n", "rp.xe1", "rp.xm", "VSS", "VSS", 2, 1.0, 1),
    "rp.XN2": ("n", "rp.xe2", "rp.xm", "VSS", "VSS", 2, 1.0, 1),
    "rp.XNC1": ("n", "rp.xm", "NCAS", "rp.xe1", "VSS", 2, 0.5, 1),
    "rp.XNC2": ("n", "BPX", "NCAS", "rp.xe2", "VSS", 2, 0.5, 1),
    "rp.SP1": ("p", "BPZ", "BIAS_EN", "VDD", "VDD", 1, 0.5, 1),
    "rp.SP2": ("p", "BPX", "BIAS_EN", "VDD", "VDD", 1, 0.5, 1),
    "rp.SN1": ("n", "rp.bm", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
    "rp.SN2": ("n", "rp.xm", "BIAS_ENB", "VSS", "VSS", 1, 0.5, 1),
}

# mim capacitors with top plate, bottom plate, w and l in um
CAPS = {
    "CCN": ("GN", "X", 40, 40),
    "CCP": ("GP", "X", 40, 40),
    "CZ": ("zc", "VSS", 23, 23),
}

# poly resistors with kind, first and second terminal, bulk, w and l in um
RESISTORS = {
    "RZ": ("rppd", "Z", "zc", "VSS", 2, 6.2),
}

PORTS = ("Y X XFB Z VDD VSS NBIAS PBIAS NCAS PCAS VRN VRP BIAS_EN BIAS_ENB "
         "BNZ CNZ BNX CNX BPZ CPZ BPX CPX").split()


# a finger wider than this is drawn as several in parallel, to keep the rows low
MAX_FINGER = 10.0


def drawn(name):
    _, _, _, _, _, w, l, fingers = DEVICES[name]
    fingers *= math.ceil(w / fingers / MAX_FINGER - 1e-6)
    return w / fingers, l, fingers


def centroid(first, second):
    # abba groups of units near two fingers each, a dummy at each end
    fingers = drawn(first)[2]
    choices = [u for u in range(2, fingers + 1, 2) if fingers % u == 0]
    if not choices:
        raise RuntimeError(f"{first} has {fingers} fingers, which no abba pattern splits")
    units = min(choices, key=lambda u: abs(fingers / u - 2))
    return " ".join(["dmy"] + [first, second, second, first] * (units // 2) + ["dmy"])


# rows from the bottom up, each a list of blocks of one device type and well net.
# a device is split evenly over its units, and a dummy (dmy) sits on the well net.
ROWS = [
    [("p", "VDD", "vf.MT vf.MT vf.MT vf.MT vf.MRNS")],
    [("p", "VDD", "rn.BT rn.XT rn.BP1 rn.BP2 rn.BPC1 rn.BPC2 rn.XP1 rn.XP2 rn.XPC1 rn.XPC2 rn.SP1 rn.SP2 "
                  "rp.BS1 rp.BS2 rp.BC1 rp.BC2 rp.XS1 rp.XS2 rp.XC1 rp.XC2 rp.SP1 rp.SP2")],
    [("n", "VSS", "vf.MS1 vf.MS2 vf.MS2 vf.MS1 vf.MS1 vf.MS2 vf.MRPS")],
    [("n", "VSS", "vf.MS2 vf.MS1 vf.MS1 vf.MS2 vf.MS2 vf.MS1")],
    [("n", "VSS", "rn.BS1 rn.BS2 rn.BC1 rn.BC2 rn.XS1 rn.XS2 rn.XC1 rn.XC2 rn.SN1 rn.SN3 "
                  "rp.BT rp.XT rp.BN1 rp.BN2 rp.BNC1 rp.BNC2 rp.XN1 rp.XN2 rp.XNC1 rp.XNC2 rp.SN1 rp.SN2")],
    [("p", "tail", centroid("vf.M1", "vf.M2")),
     ("n", "VSS", "vf.MRN1 vf.MRN2 vf.SN2 rp.B1 rp.B2 rp.X1 rp.X2")],
    [("p", "VDD", "vf.MP1 vf.MP2 vf.MP2 vf.MP1 vf.MPC1 vf.MPC2 vf.MPC2 vf.MPC1 "
                  "vf.MA vf.MA1 vf.SP1 vf.SP2 vf.SP3 vf.MRP1 vf.MRP2"),
     ("n", "VSS", "vf.MC1 vf.MC2 vf.MB vf.MB1 vf.SN1"),
     ("p", "rn.bt", "rn.B1 rn.B2"),
     ("p", "rn.xt", "rn.X1 rn.X2")],
    [("n", "VSS", " ".join([centroid("vf.MNX", "rn.MNZ"), centroid("vf.MNCX", "rn.MNCZ"), "rn.SN2"]))],
    [("p", "VDD", centroid("vf.MPX", "rp.MPZ") + " " + centroid("vf.MPCX", "rp.MPCZ")),
     ("r", "VSS", "RZ")],
]

OUT = "build/layout/alap_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2), "Metal5.pin": (67, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# geometry (um)
WIRE = 0.30
VIA = 0.19
PITCH = 0.60
UNIT_GAP = 0.8
RING = 0.40
RING_CLEAR = 1.0
BLOCK_GAP = 3.4
GATE_Y = 0.42
DRAIN_Y = 1.05
SOURCE_Y = -0.85
RING_LOW = -1.50
TRACK_LOW = -1.50
TRACK_HIGH = 1.70

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alap_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def square(cell, layer, x, y, size):
    x, y, half = grid(x), grid(y), grid(size / 2)
    cell.shapes(index[layer]).insert(pya.Box(x - half, y - half, x + half, y + half))


def stack(cell, x, y, low, high):
    # pads long enough for the minimum areas of Metal1 and Metal2
    pads = {1: (0.30, 0.34), 2: (0.50, 0.30)}
    for level in range(low, high + 1):
        w, h = pads.get(level, (WIRE, WIRE))
        rect(cell, METALS[level - 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if level < high:
            square(cell, VIAS[level - 1], x, y, VIA)


def strap(cell, x1, x2, y):
    middle, half = (x1 + x2) / 2, max(x2 - x1 + WIRE, 0.5) / 2
    rect(cell, "Metal2", middle - half, y - WIRE / 2, middle + half, y + WIRE / 2)


def contacts(cell, x1, y1, x2, y2):
    # one row or column of contacts along a strip, 0.36 um pitch
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.16) / 0.36) + 1)
    start = (length - (count - 1) * 0.36) / 2
    for i in range(count):
        if horizontal:
            square(cell, "Cont", x1 + start + i * 0.36, (y1 + y2) / 2, 0.16)
        else:
            square(cell, "Cont", (x1 + x2) / 2, y1 + start + i * 0.36, 0.16)


def pcell(cell, name, params, x, y):
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(grid(x), grid(y))))
    return variant


# split devices into units
counts = {}
for row in ROWS:
    for _, _, units in row:
        for name in units.split():
            counts[name] = counts.get(name, 0) + 1
for name in counts:
    if name not in DEVICES and name not in RESISTORS and name != "dmy":
        raise RuntimeError(f"{name} is in no table")
for name in DEVICES:
    if name not in counts:
        raise RuntimeError(f"{name} is placed in no row")
    if drawn(name)[2] % counts[name]:
        raise RuntimeError(f"{name}: {drawn(name)[2]} fingers do not split over {counts[name]} units")
for name in RESISTORS:
    if counts.get(name) != 1:
        raise RuntimeError(f"{name} is placed {counts.get(name, 0)} times")

risers = []   # (row, side, net, x, y_start)
row_cells = []
row_heights = []
layout_width = 0.0


def draw_unit(cell, row, x, kind, nets, finger_w, length, fingers):
    drain, gate, source = nets
    pitch = length + 0.38
    name = "nmosHV" if kind == "n" else "pmosHV"
    pcell(cell, name, {"w": f"{finger_w * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, 0)
    column = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    top = finger_w

    # gate bar and contact over the first source column
    rect(cell, "GatPoly", x - 0.05, top + 0.22, x + 0.30 + fingers * pitch + 0.05, top + 0.62)
    for i in range(fingers):
        left = column[i] + 0.19
        rect(cell, "GatPoly", left, top, left + length, top + 0.62)
    square(cell, "Cont", column[0], top + GATE_Y, 0.16)
    stack(cell, column[0], top + GATE_Y, 1, 3)
    risers.append((row, "high", gate, column[0], top + GATE_Y))

    # drain columns up to their strap
    drains = column[1::2]
    for xc in drains:
        rect(cell, "Metal1", xc - 0.15, top, xc + 0.15, top + DRAIN_Y + 0.15)
        square(cell, "Via1", xc, top + DRAIN_Y, VIA)
    strap(cell, drains[0], drains[-1], top + DRAIN_Y)
    stack(cell, drains[0], top + DRAIN_Y, 2, 3)
    risers.append((row, "high", drain, drains[0], top + DRAIN_Y))

    # source columns down to theirs
    sources = column[0::2]
    for xc in sources:
        rect(cell, "Metal1", xc - 0.15, SOURCE_Y - 0.15, xc + 0.15, 0)
        square(cell, "Via1", xc, SOURCE_Y, VIA)
    strap(cell, sources[0], sources[-1], SOURCE_Y)
    stack(cell, sources[0], SOURCE_Y, 2, 3)
    risers.append((row, "low", source, sources[0], SOURCE_Y))
    return 0.30 + fingers * pitch


def draw_resistor(cell, row, x, name):
    kind, first, second, _, w, l = RESISTORS[name]
    pcell(cell, kind, {"w": f"{w:g}u", "l": f"{l:g}u"}, x, 0)
    for net, y, side in ((first, -0.28, "low"), (second, l + 0.28, "high")):
        stack(cell, x + w / 2, y, 1, 3)
        risers.append((row, side, net, x + w / 2, y))
    return w


def draw_ring(cell, row, kind, well, x1, x2, height):
    y1, y2 = RING_LOW - RING / 2, height + 1.50 + RING
    strips = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
              (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for sx1, sy1, sx2, sy2 in strips:
        rect(cell, "Activ", sx1, sy1, sx2, sy2)
        contacts(cell, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
    inner = RING / 2 - 0.15
    for sx1, sy1, sx2, sy2 in strips[:2]:
        rect(cell, "Metal1", sx1 + inner, sy1 + inner, sx2 - inner, sy2 - inner)
    for sx1, sy1, sx2, sy2 in strips[2:]:
        rect(cell, "Metal1", sx1 + inner, sy1 - inner, sx2 - inner, sy2 + inner)
    if kind == "n":
        rect(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + RING + 0.1)
        rect(cell, "pSD", x1 - 0.1, y2 - RING - 0.1, x2 + 0.1, y2 + 0.1)
        rect(cell, "pSD", x1 - 0.1, y1, x1 + RING + 0.1, y2)
        rect(cell, "pSD", x2 - RING - 0.1, y1, x2 + 0.1, y2)
    else:
        rect(cell, "NWell", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)
    for xc in (x1 + RING / 2, x2 - RING / 2):
        stack(cell, xc, RING_LOW, 1, 3)
        risers.append((row, "low", well, xc, RING_LOW))


# rows of devices
for r, row in enumerate(ROWS):
    cell = layout.create_cell(f"row{r}")
    height = max(RESISTORS[name][5] if name in RESISTORS else drawn(name)[0]
                 for _, _, units in row for name in units.split() if name != "dmy")
    x = 0.0
    for kind, well, units in row:
        names = units.split()
        start = x
        x += RING + RING_CLEAR
        for i, name in enumerate(names):
            if kind == "r":
                if RESISTORS[name][3] != well:
                    raise RuntimeError(f"{name} does not belong in a block on {well}")
                x += draw_resistor(cell, r, x, name) + UNIT_GAP
                continue
            if name == "dmy":
                neighbour = next(n for n in (names[i + 1:] if i == 0 else names[i - 1::-1]) if n != "dmy")
                finger_w, l, _ = drawn(neighbour)
                x += draw_unit(cell, r, x, kind, (well, well, well), finger_w, l, 1) + UNIT_GAP
                continue
            kind_d, drain, gate, source, bulk = DEVICES[name][:5]
            if kind_d != kind or bulk != well:
                raise RuntimeError(f"{name} does not belong in a {kind} block on {well}")
            finger_w, l, fingers = drawn(name)
            x += draw_unit(cell, r, x, kind, (drain, gate, source), finger_w, l, fingers // counts[name]) + UNIT_GAP
        x += RING_CLEAR - UNIT_GAP
        if kind != "r":
            draw_ring(cell, r, kind, well, start, x + RING, height)
            rect(cell, "ThickGateOx", start - 0.6, RING_LOW - RING / 2 - 0.6, x + RING + 0.6, height + 2.5)
        x += RING + BLOCK_GAP
    layout_width = max(layout_width, x - BLOCK_GAP)
    row_cells.append(cell)
    row_heights.append(height)


# trunk columns, those of the capacitor plates under their capacitors
channels = {}
for r, side, net, x, _ in risers:
    channels.setdefault((r, side), {}).setdefault(net, []).append(x)
spread = {}
for (r, side), nets in channels.items():
    for net in nets:
        spread.setdefault(net, set()).add((r, side))

cap_x = {}
span = {}
x = 1.0
for name, (plate, bottom, w, _) in CAPS.items():
    if plate in span:
        raise RuntimeError(f"{name}: top plate {plate} is already on another capacitor")
    cap_x[name] = x
    span[plate] = (x + 2.0, x + w - 2.0)
    low, _ = span.get(bottom, (x + 2.0, 0))
    span[bottom] = (low, x + w - 2.0)
    x += w + 3.0
plates = {plate for plate, _, _, _ in CAPS.values()}
bottoms = {bottom for _, bottom, _, _ in CAPS.values()}

# each trunk near the middle of its pins, the capacitor nets within their plates
trunk = {}
wanted = sorted((net for net in spread if len(spread[net]) > 1 or net in span),
                key=lambda net: (net not in span, -sum(len(channels[c][net]) for c in spread[net])))
for net in wanted:
    xs = sorted(x for c in spread[net] for x in channels[c][net])
    low, high = span.get(net, (0.5, layout_width - 0.5))
    slot = round(min(max(xs[len(xs) // 2], low), high) / PITCH)
    for step in range(1000):
        candidate = (slot + (step + 1) // 2 * (1 if step % 2 else -1)) * PITCH
        if low <= candidate <= high and all(abs(candidate - t) > 1.1 for t in trunk.values()):
            break
    else:
        raise RuntimeError(f"no trunk column left for {net}")
    trunk[net] = candidate

# tracks by left edge in each channel
tracks = {}
for key, nets in channels.items():
    spans = []
    for net, xs in nets.items():
        ends = xs + ([trunk[net]] if net in trunk else [])
        middle, half = (min(ends) + max(ends)) / 2, max(max(ends) - min(ends), 0.2) / 2
        spans.append((middle - half, middle + half, net))
    lanes = []
    tracks[key] = {}
    for left, right, net in sorted(spans):
        lane = next((i for i, end in enumerate(lanes) if left - end >= PITCH), None)
        if lane is None:
            lanes.append(right)
            lane = len(lanes) - 1
        lanes[lane] = right
        tracks[key][net] = (lane, left, right)

# row heights from their channels
def lanes(key):
    return 1 + max((lane for lane, _, _ in tracks.get(key, {}).values()), default=-1)


base = []
y = 0.5 - TRACK_LOW + max(lanes((0, "low")) - 1, 0) * PITCH + 2.0
for r, height in enumerate(row_heights):
    if r:
        below = base[-1] + row_heights[r - 1] + TRACK_HIGH + max(lanes((r - 1, "high")) - 1, 0) * PITCH
        y = max(below + 0.6 - TRACK_LOW + max(lanes((r, "low")) - 1, 0) * PITCH,
                base[-1] + row_heights[r - 1] + 7.0)
    base.append(y)
    top.insert(pya.CellInstArray(row_cells[r].cell_index(), pya.Trans(0, grid(y))))


def track_y(r, side, lane):
    if side == "low":
        return base[r] + TRACK_LOW - lane * PITCH
    return base[r] + row_heights[r] + TRACK_HIGH + lane * PITCH


# each unit takes its gate and drain up and its source down on Metal3 to one Metal4 track
# per net in the channel beside its row, and Metal5 trunks join a net's tracks across rows
for r, side, net, x, y0 in risers:
    lane = tracks[(r, side)][net][0]
    y1 = track_y(r, side, lane)
    y0 += base[r]
    low, high = min(y0, y1) - WIRE / 2, max(y0, y1) + WIRE / 2
    grow = max(0.5 - (high - low), 0) / 2
    rect(top, "Metal3", x - WIRE / 2, low - grow, x + WIRE / 2, high + grow)
    square(top, "Via3", x, y1, VIA)
reach = {}
for (r, side), nets in tracks.items():
    for net, (lane, left, right) in nets.items():
        y = track_y(r, side, lane)
        rect(top, "Metal4", left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
        if net in trunk:
            square(top, "Via4", trunk[net], y, VIA)
            reach.setdefault(net, []).append(y)
rows_top = base[-1] + row_heights[-1] + TRACK_HIGH + max(lanes((len(ROWS) - 1, "high")) - 1, 0) * PITCH
cap_y = rows_top + 4.0
for net, x in trunk.items():
    ys = reach[net]
    high = cap_y + 1.0 if net in bottoms else cap_y - 2.5 if net in plates else max(ys)
    rect(top, "Metal5", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

# mim capacitors, top plates down to their trunks on TopMetal1
previous = None
for name, (plate, bottom, w, l) in CAPS.items():
    pcell(top, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, cap_x[name], cap_y)
    x = trunk[plate]
    rect(top, "TopMetal1", x - 1.0, cap_y - 3.2, x + 1.0, cap_y + 1.0)
    square(top, "TopVia1", x, cap_y - 2.5, 0.42)
    square(top, "Metal5", x, cap_y - 2.5, 0.62)
    if previous and CAPS[previous][1] == bottom:
        left = cap_x[previous] + CAPS[previous][2] + 0.5
        rect(top, "Metal5", left, cap_y - 0.6, cap_x[name] - 0.5, cap_y + min(l, CAPS[previous][3]) + 0.6)
    previous = name

# port labels on their trunk or track
for port in PORTS:
    if port in trunk and port in reach:
        x, y, layer = trunk[port], sum(reach[port]) / len(reach[port]), "Metal5.pin"
    else:
        key = next(k for k, nets in tracks.items() if port in nets)
        lane, left, _ = tracks[key][port]
        x, y, layer = left, track_y(key[0], key[1], lane), "Metal4.pin"
    square(top, layer, x, y, WIRE)
    top.shapes(index[layer]).insert(pya.Text(port, pya.Trans(grid(x), grid(y))))

top.flatten(-1, True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"alap_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
