import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Macro  # noqa: E402

# wiring: each net takes one horizontal TopMetal2 track across the blocks it joins, and each of its
# block pins a via stack (TopVia2, a TopMetal1 landing, TopVia1) where the track crosses the pin's
# Metal5 trunk, or the feedback network's Metal3 riser. The shifters' row is too low for its tracks,
# so their pins may also rise on TopMetal1 bars to tracks above it. Tracks keep their TopMetal1
# landings off the capacitor tops and their stacks off every other block metal. VDD and VSS run as
# rings and as full-width straps with a stack on each block's trunk, and the pins end at the left or
# right edge.
# alap_ana holds alap_macro and joins each of its pairs with a TopMetal1 strap in a column right of
# the blocks, where every pair ends.

macro = Macro("cells/alap_macro.spice", "alap_macro")
GAP = 6.0

# the shifters in a row at the bottom left with the selector above them, then the bias, the core, and
# the diamond with the feedback network above it at the right; alap_bias sits beside alap_core so
# that the same VDD straps feed both VDD trunks, and the bias lines and the core's PMOS sources see
# one supply
SHIFTERS = ["xls1", "xls2", "xls3", "xls4", "xls5"]
shifters = macro.row(SHIFTERS, 0.0, 0.0, GAP)
top = max(macro.placed[instance][3] for instance in SHIFTERS)
macro.place("xinsel", 0.0, top + 10.0)
right = macro.row(["xbias", "xcore"], shifters + GAP, 0.0, GAP)
diamond = macro.place("xdia", right + GAP, 0.0)
macro.place("xfb", right + GAP, diamond[3] + 8.0)

EDGES = {pin: "left" for pin in ("PROBE", "VDD_CORE", "BIAS_EN_C", "WAKE_C", "SEL_PROBE_C", "SEL_TAP_C", "DIV_EN_C")}
EDGES.update({pin: "right" for pin in ("IBIAS", "VREF", "OUT", "X", "XFB", "FBX", "FBOUT", "Z", "ZD",
                                      "BNZ", "CNZ", "BNX", "CNX", "BPZ", "CPZ", "BPX", "CPX")})
STRAPS = [
    ("VDD", SHIFTERS + ["xbias", "xcore", "xdia"]),
    ("VDD", ["xinsel", "xbias", "xcore"]),
    ("VSS", SHIFTERS + ["xbias", "xcore", "xdia"]),
    ("VSS", ["xinsel", "xbias", "xcore", "xfb"]),
]

# alap_ana's OUT pin is labelled where the feedback network's track ends, so that the strap to the
# diamond's track lies inside the loop and Rf's wiring from the pad stays the image of Rg's from VREF
groups, pins = macro.joins("cells/alap_ana.spice", "alap_ana")
pins["OUT"] = "FBOUT"
macro.route(EDGES, STRAPS, groups, rise=SHIFTERS)
macro.draw()
macro.write("build/layout/alap_macro.gds")
macro.write("build/layout/alap_ana.gds", macro.close("alap_ana", pins))
