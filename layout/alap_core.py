import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, centroid, read_block  # noqa: E402

core = read_block("cells/alap_core.spice", "alap_core", {"xvf": "vf", "xrn": "rn", "xrp": "rp"})

# rows from the bottom up, each a list of groups of one device type and well net.
# a device is split evenly over its units, and a dummy (dmy) sits on the well net.
ROWS = [
    [("p", "VDD", "vf.MT vf.MT vf.MT vf.MT vf.MRNS")],
    [("p", "VDD", "rn.BT rn.XT rn.BP1 rn.BP2 rn.BPC1 rn.BPC2 rn.XP1 rn.XP2 rn.XPC1 rn.XPC2 rn.SP1 rn.SP2 "
                  "rp.BS1 rp.BS2 rp.BC1 rp.BC2 rp.XS1 rp.XS2 rp.XC1 rp.XC2 rp.SP1 rp.SP2")],
    [("n", "VSS", "vf.MS1 vf.MS2 vf.MS2 vf.MS1 vf.MS1 vf.MS2 vf.MRPS")],
    [("n", "VSS", "vf.MS2 vf.MS1 vf.MS1 vf.MS2 vf.MS2 vf.MS1")],
    [("n", "VSS", "rn.BS1 rn.BS2 rn.BC1 rn.BC2 rn.XS1 rn.XS2 rn.XC1 rn.XC2 rn.SN1 rn.SN3 "
                  "rp.BT rp.XT rp.BN1 rp.BN2 rp.BNC1 rp.BNC2 rp.XN1 rp.XN2 rp.XNC1 rp.XNC2 rp.SN1 rp.SN2")],
    [("p", "vf.tail", centroid(core, "vf.M1", "vf.M2")),
     ("n", "VSS", "vf.MRN1 vf.MRN2 vf.SN2 rp.B1 rp.B2 rp.X1 rp.X2")],
    [("p", "VDD", "vf.MP1 vf.MP2 vf.MP2 vf.MP1 vf.MPC1 vf.MPC2 vf.MPC2 vf.MPC1 "
                  "vf.MA vf.SP1 vf.SP2 vf.SP3 vf.MRP1 vf.MRP2"),
     ("n", "VSS", "vf.MC1 vf.MC2 vf.MB vf.MB1 vf.SN1"),
     ("p", "rn.bt", "rn.B1 rn.B2"),
     ("p", "rn.xt", "rn.X1 rn.X2")],
    [("n", "VSS", " ".join([centroid(core, "vf.MNX", "rn.MNZ"), centroid(core, "vf.MNCX", "rn.MNCZ"), "rn.SN2"]))],
    [("p", "VDD", centroid(core, "vf.MPX", "rp.MPZ") + " " + centroid(core, "vf.MPCX", "rp.MPCZ")),
     ("r", "VSS", "RZ")],
]

# capacitors left to right above the rows, the miller pair side by side on their shared bottom plate X
CAPACITORS = [name for name in ("vf.CCN", "vf.CCP", "CZ") if name in core]
CAPACITORS += sorted(name for name in core.of_kind("c") if name not in CAPACITORS)

drawing = Drawing(core)
drawing.place(ROWS)
drawing.route(CAPACITORS)
drawing.pins()
drawing.write("build/layout/alap_core.gds")
