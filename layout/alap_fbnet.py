import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import JOINT, VIA, Drawing, place_resistor_rows, read_block  # noqa: E402

network = read_block("cells/alap_fbnet.spice", "alap_fbnet")

# rf (R1 to R8) takes the odd places from the left and rg (R9 to R16) the even places from the
# right, lifted, so that rg is rf turned half a turn about the row's centre. Every joint is then
# the same Metal2 strap, and the lifted joints pass above or below the others.
ORDER = "dmy R1 R16 R2 R15 R3 R14 R4 R13 R5 R12 R6 R11 R7 R10 R8 R9 dmy"
FLIPPED = "R2 R4 R6 R8 R9 R11 R13 R15"
LIFTED = "R9 R10 R11 R12 R13 R14 R15 R16"

# end wiring (um)
RISER = 2.0
DROP = 3.0
CUTS = 4

drawing = Drawing(network)
ends = place_resistor_rows(drawing, [{"units": ORDER, "flipped": FLIPPED, "lifted": LIFTED}])
drawing.route()
drawing.pins(["VSS"])
drawing.index["Metal3.pin"] = drawing.layout.layer(30, 2)
top = drawing.top


def head(net, side):
    found = [end for end in ends.get(net, []) if end[4] == side]
    if len(found) != 1:
        raise RuntimeError(f"{net} has {len(found)} {side} heads left to wire")
    r, x1, x2, y, _ = found[0]
    return x1, x2, y + drawing.base[r]


def branch(edge, y, x):
    # the head's Metal2 carried from its edge over to x, where Via2 cuts take it up to a riser
    drawing.rect(top, "Metal2", min(edge, x - RISER / 2), y - JOINT / 2, max(edge, x + RISER / 2), y + JOINT / 2)
    for k in range(CUTS):
        drawing.square(top, "Via2", x + (k - (CUTS - 1) / 2) * 0.41, y, VIA)


def riser(x, y1, y2):
    drawing.rect(top, "Metal3", x - RISER / 2, min(y1, y2) - JOINT / 2, x + RISER / 2, max(y1, y2) + JOINT / 2)


def pin(name, x, y):
    drawing.rect(top, "Metal3.pin", x - RISER / 2, y - JOINT / 2, x + RISER / 2, y + JOINT / 2)
    drawing.label(top, "Metal3.pin", name, x, y)


# x joins R8's foot and R9's crown through the gap between them, with its pin halfway, so
# that the two chains' shares of it are point images of each other
foot, crown = head("X", "low"), head("X", "high")
middle = (foot[1] + crown[0]) / 2
branch(foot[1], foot[2], middle)
branch(crown[0], crown[2], middle)
riser(middle, foot[2], crown[2])
pin("X", middle, (foot[2] + crown[2]) / 2)

# out below R1 and vref above R16, point images about the gap between them
out, vref = head("OUT", "low"), head("VREF", "high")
middle = (out[1] + vref[0]) / 2
branch(out[1], out[2], middle)
branch(vref[0], vref[2], middle)
riser(middle, out[2], out[2] - DROP)
riser(middle, vref[2], vref[2] + DROP)
pin("OUT", middle, out[2] - DROP)
pin("VREF", middle, vref[2] + DROP)

drawing.write("build/layout/alap_fbnet.gds")
