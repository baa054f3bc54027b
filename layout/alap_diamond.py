import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, read_block  # noqa: E402

diamond = read_block("cells/alap_diamond.spice", "alap_diamond")

# the rest current follows Vgs(M1) + Vsg(M2) = Vgs(M5) + Vsg(M6), so each input follower sits
# beside the output follower of its own type, with the same fingers and orientation
ROWS = [
    [("n", "VSS", "dmy M3 M3 M3 M7 dmy")],
    [("p", "VDD", "dmy M4 M4 M4 M8 dmy")],
    [("n", "pgate", "dmy M1 M1 dmy", {"isolation": "ISO1"}),
     ("n", "OUT", "dmy " + "M5 " * 6 + "dmy", {"isolation": "ISO2"})],
    [("p", "ngate", "dmy " + "M2 " * 4 + "dmy"),
     ("p", "OUT", "dmy " + "M6 " * 10 + "dmy")],
]

drawing = Drawing(diamond)
drawing.place(ROWS)
drawing.route()
drawing.pins()

# port names again on the text purpose, the only one from which the kit's LVS deck reads labels
for metal in (50, 67):
    pins, texts = drawing.layout.layer(metal, 2), drawing.layout.layer(metal, 25)
    for shape in drawing.top.shapes(pins).each():
        if shape.is_text():
            drawing.top.shapes(texts).insert(shape.text)

drawing.write("build/layout/alap_diamond.gds")
