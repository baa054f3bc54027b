import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, read_block  # noqa: E402

shifter = read_block("cells/alap_lshift.spice", "alap_lshift")

# the thin-oxide inverter in rings of its own, its PMOS well on VDD_CORE
ROWS = [
    [("n", "VSS", "MI1"), ("p", "VDD_CORE", "MI2"), ("n", "VSS", "MN1 MN2 MW2 MO1 MO3")],
    [("p", "VDD", "MP1 MP2 MC1 MO2 MO4 MW1")],
]

drawing = Drawing(shifter)
drawing.place(ROWS)
drawing.route()
drawing.pins()
drawing.write("build/layout/alap_lshift.gds")
