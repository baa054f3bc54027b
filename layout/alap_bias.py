import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, place_resistor_rows, read_block  # noqa: E402

bias = read_block("cells/alap_bias.spice", "alap_bias")

# each replica flanks its generator in the generator's orientation, so that both share one centroid,
# and a transistor replica comes in units of its generator's fingers
RESISTORS = "dmy R7 R8 R1 R9 R10 R11 R12 R2 R13 R14 R15 R16 R3 R4 R5 R6 R17 R18 RW1 RW2 dmy"

ROWS = [
    {"units": RESISTORS, "joints": "tracks"},
    [("n", "VSS", "dmy M30 M30 M10 M30 M30 M43 M43 M16 M43 M43 M2 M3 M28 M14 M32 M37 M4 M11 M18 M41 M47 M48 "
                  "M19 M27 M31 M40 dmy")],
    [("n", "VSS", "dmy M26 M26 M1 M26 M26 M20 M20 M20 M20 M5 M20 M20 M20 M20 M35 M35 M13 M35 M35 dmy")],
    [("p", "VDD", "dmy M25 M25 M25 M25 M21 M21 M21 M21 M7 M21 M21 M21 M21 M29 M29 M9 M29 M29 dmy")],
    [("p", "VDD", "dmy M34 M34 M12 M34 M34 M44 M44 M17 M44 M44 M23 M24 M33 M38 M6 M8 M15 M39 M45 M46 "
                  "M22 M36 M42 dmy")],
]

drawing = Drawing(bias)
place_resistor_rows(drawing, ROWS)
drawing.route(["CD1", "CD2"])
drawing.pins()
drawing.write("build/layout/alap_bias.gds")
