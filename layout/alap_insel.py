import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, place_resistor_rows, read_block  # noqa: E402

selector = read_block("cells/alap_insel.spice", "alap_insel")

# divider places from -10 to 10 with a dummy at 0: the 7 units below the tap (R14 to R20) take
# places that add up to zero, so both parts of the divider share the row's centre
BELOW = (-10, -6, -3, 1, 4, 5, 9)
ABOVE = tuple(place for place in range(-10, 11) if place and place not in BELOW)
if sum(BELOW) or sum(ABOVE) or len(BELOW) != 7 or len(ABOVE) != 13:
    raise RuntimeError("the divider's two parts do not share one centroid")

places = {place: f"R{k}" for k, place in enumerate(ABOVE, start=1)}
places.update({place: f"R{k}" for k, place in enumerate(BELOW, start=14)})
places[0] = "dmy"
DIVIDER = "dmy " + " ".join(places[place] for place in range(-10, 11)) + " dmy"

# every second unit turned end for end, so that each joint's two heads face the same channel
FLIPPED = " ".join(f"R{k}" for k in range(2, 21, 2))

ROWS = [
    [("n", "VSS", "dmy M1 M3 M6 M5 dmy"), ("p", "VDD", "dmy M2 M4 dmy")],
    {"units": DIVIDER, "flipped": FLIPPED, "joints": "tracks"},
]

drawing = Drawing(selector)
place_resistor_rows(drawing, ROWS)
drawing.route()
drawing.pins()
drawing.write("build/layout/alap_insel.gds")
