import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import levels  # noqa: E402
import oplist  # noqa: E402
import stability  # noqa: E402
from loopgain import Crossing  # noqa: E402


def instance_line(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.mark.parametrize("port, other", [
    # the macro has x on X, XFB and FBX, so a cut by position must leave the others alone
    ("XFB", "X"),
    ("FBX", "XFB"),
    ("FBOUT", "OUT"),
    ("ZD", "Z"),
    ("BNZ", "CNZ"),
    ("CPX", "BPX"),
])
def test_cut_moves_only_the_named_port(port, other):
    original = levels.level_text("alap_ana")
    text, found = levels.cut(original, "xmac", port)
    words = instance_line(text, "xmac")
    before = instance_line(original, "xmac")
    ports = [name.upper() for name in levels.leaf_ports("alap_macro")]
    assert before[1 + ports.index(port)] == before[1 + ports.index(other)]
    assert found == before[1 + ports.index(port)]
    assert words[1 + ports.index(port)] == "brk"
    assert words[1 + ports.index(other)] == found
    assert words.count("brk") == 1


def test_cut_names_the_new_net():
    text, found = levels.cut(levels.level_text("alap_ana"), "xmac", "FBX", "x_fb")
    ports = [name.upper() for name in levels.leaf_ports("alap_macro")]
    assert instance_line(text, "xmac")[1 + ports.index("FBX")] == "x_fb"
    assert found == "x"


def test_cut_of_a_missing_instance_or_port_fails():
    with pytest.raises(levels.NetlistError):
        levels.cut(levels.level_text("alap_ana"), "xnothing", "X")
    with pytest.raises(levels.NetlistError):
        levels.cut(levels.level_text("alap_ana"), "xmac", "NOPORT")


def test_probe_sits_inside_its_level():
    text = stability.probe(".subckt alap_core A B\nr1 A B 1\n.ends alap_core", "alap_core", "brk", "x")
    lines = text.splitlines()
    assert lines[-1] == ".ends alap_core"
    assert "vinj brk mid dc 0 ac {vac}" in lines
    assert "vsense mid x dc 0" in lines


def test_add_lines_needs_its_level():
    with pytest.raises(levels.NetlistError):
        levels.add_lines(".subckt other A\n.ends other", "alap_ana", ["r1 A 0 1"])


def test_loop_deck_sweeps_every_input(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    text = stability.deck("rgc_nx", "current", tmp_path, "header.spice", netlist, [1.0, 1.15, 1.3])
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    alters = [line for line in control if line.startswith("alter vin dc")]
    writes = [line for line in control if line.startswith("wrdata")]
    assert alters == ["alter vin dc = 1.0", "alter vin dc = 1.15", "alter vin dc = 1.3"]
    assert [line.split()[1] for line in writes] == [str(tmp_path / f"rgc_nx_current_{vin}.txt")
                                                    for vin in ("1", "1.15", "1.3")]
    assert all(control.index(a) < control.index(w) for a, w in zip(alters, writes))
    assert "brk" in " ".join(instance_line(text, "xmac"))


def test_kick_deck_steps_the_input(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    text = stability.kick_deck("kick.txt", "header.spice", netlist, 1.15)
    assert "vin probe_src 0 pwl(0 1.15 5e-09 1.15 5.5e-09 1.155)" in text.splitlines()
    assert "brk" not in text


@pytest.mark.parametrize("order", [(1.0, 1.15, 1.3), (1.3, 1.15, 1.0)])
def test_worst_margin_over_inputs(order):
    margins = {1.0: 52.0, 1.15: 49.0, 1.3: 55.0}
    crossings = {vin: [Crossing(100e6, margins[vin] + 10), Crossing(120e6 + vin, margins[vin])] for vin in order}
    vin, worst = stability.worst_over_inputs(crossings)
    assert vin == 1.15
    assert worst.phase_margin == 49.0
    assert worst.frequency == 120e6 + 1.15


def test_mos_devices_walks_the_hierarchy():
    text = """.subckt leaf a b
XM1 a b 0 0 sg13_hv_nmos w=1u l=1u
XC1 a 0 cparasitic c=1f
.ends leaf
.subckt top a b EN
x1 a b leaf
XS1 a EN 0 0 sg13_hv_nmos w=1u l=1u
.ends top"""
    found = levels.mos_devices(levels.subcircuits(text), "top", "xdut")
    assert found == [("n.xdut.x1.xm1.nsg13_hv_nmos", "leaf", "b"), ("n.xdut.xs1.nsg13_hv_nmos", "top", "en")]


def test_mos_devices_fails_on_an_unknown_model():
    text = ".subckt top a\nx1 a 0 mystery\n.ends top"
    with pytest.raises(levels.NetlistError):
        levels.mos_devices(levels.subcircuits(text), "top", "xdut")


@pytest.mark.parametrize("values, kind", [
    ({"ids": 1e-4, "vds": 0.5, "vdss": 0.2, "vgs": 0.9}, "saturated"),
    ({"ids": 1e-4, "vds": 0.28, "vdss": 0.2, "vgs": 0.9}, "thin"),
    ({"ids": 1e-4, "vds": 0.1, "vdss": 0.2, "vgs": 0.9}, "triode"),
    ({"ids": -1e-4, "vds": -0.1, "vdss": -0.2, "vgs": -0.9}, "triode"),
    ({"ids": -1e-4, "vds": -0.28, "vdss": -0.2, "vgs": -0.9}, "thin"),
    ({"ids": -1e-4, "vds": -0.5, "vdss": -0.2, "vgs": -0.9}, "saturated"),
    ({"ids": 1e-12, "vds": 0.0, "vdss": 0.2, "vgs": 0.0}, "off"),
])
def test_classify_by_margin(values, kind):
    assert oplist.classify(values, "n.xdut.xm1.nsg13_hv_nmos", "alap_diamond", "z") == kind


def test_classify_switches_and_logic():
    values = {"ids": 1e-4, "vds": 0.05, "vdss": 0.4, "vgs": 1.5}
    assert oplist.classify(values, "n.xdut.xm6.nsg13_hv_pmos", "alap_bias", "bias_enb") == "switch"
    assert oplist.classify(values, "n.xdut.xls1.xmn1.nsg13_hv_nmos", "alap_lshift", "in") == "logic"
    # an extracted macro keeps the shifters' nets but not their cell
    for gate in ("xls2_xb", "bias_en_c", "VSS"):
        assert oplist.classify(values, "n.xdut.xmac.x17.nsg13_hv_nmos", "alap_macro", gate) == "logic"
    assert oplist.classify(values, "n.xdut.xmac.x18.nsg13_hv_nmos", "alap_macro", "xcore_xvf_gn") == "triode"
    assert oplist.classify(values, "n.xdut.xm6.nsg13_hv_pmos", "alap_bias", "pbias") == "triode"


def operating_points(first, second):
    """Two inputs; at each, xm1 and xm2 conduct with the given margins in volts, and a switch sits in triode."""
    found = [("n.xdut.xm1.nsg13_hv_nmos", "alap_diamond", "z"), ("n.xdut.xm2.nsg13_hv_pmos", "alap_bias", "pbias"),
             ("n.xdut.xm3.nsg13_hv_nmos", "alap_bias", "bias_en")]
    points = {}
    for vin, (one, two) in (("1.0", first), ("1.3", second)):
        points[vin] = {
            found[0][0]: {"ids": 1e-4, "vds": 0.2 + one, "vdss": 0.2, "vgs": 0.9},
            found[1][0]: {"ids": -1e-4, "vds": -(0.3 + two), "vdss": -0.3, "vgs": -0.9},
            found[2][0]: {"ids": 1e-4, "vds": 0.01, "vdss": 0.3, "vgs": 1.5},
        }
    return points, found


@pytest.mark.parametrize("first, second, expected", [
    ((0.075, 0.094), (0.3, 0.3), (2, 0.075, "xdut.xm1", "1.0")),
    ((0.3, 0.3), (0.094, 0.075), (2, 0.075, "xdut.xm2", "1.3")),
    ((0.5, 0.087), (0.4, 0.25), (1, 0.087, "xdut.xm2", "1.0")),
    ((0.4, 0.25), (-0.02, 0.5), (1, -0.02, "xdut.xm1", "1.3")),
    ((0.4, 0.25), (0.5, 0.3), (0, 0.25, "xdut.xm2", "1.0")),
], ids=["both_thin_first", "both_thin_last", "one_thin", "triode", "none"])
def test_tabulate_counts_and_smallest_margin(first, second, expected):
    points, found = operating_points(first, second)
    table, warnings, worst, smallest = oplist.tabulate(points, found, [1.0, 1.3])
    count, margin, device, vin = expected
    assert worst == count
    assert smallest[0] == pytest.approx(margin)
    assert smallest[1:] == (device, vin)
    assert len(warnings) == sum(m < 0.1 for m in (*first, *second))
    assert "switch" in table


def test_read_points_needs_every_device_at_every_input():
    devices = ["n.xdut.xm1.nsg13_hv_nmos"]
    text = "point 1.0\n" + "\n".join(f"@n.xdut.xm1.nsg13_hv_nmos[{f}] = 1e-3" for f in oplist.FIELDS)
    with pytest.raises(oplist.ListingError):
        oplist.read_points(text, devices, [1.0, 1.3])
    with pytest.raises(oplist.ListingError):
        oplist.read_points(text.replace("[vgs] = 1e-3", "[vgs] = garbled"), devices, [1.0])
    points = oplist.read_points(text, devices, [1.0])
    assert points["1.0"]["n.xdut.xm1.nsg13_hv_nmos"]["vds"] == 1e-3


def test_own_levels_leaves_out_a_drawn_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt ALAP_CORE Y X\nr1 Y X 1\n.ends\n")
    texts = {"alap_core": "core text", "alap_macro": "macro text", "alap_ana": "ana text"}
    assert levels.own_levels(netlist, texts) == ["macro text", "ana text"]
    # a drawn macro holds the core too
    netlist.write_text("* extracted\n.subckt alap_macro Y X\nr1 Y X 1\n.ends\n")
    assert levels.own_levels(netlist, texts) == ["ana text"]
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    assert levels.own_levels(netlist, texts) == ["core text", "macro text", "ana text"]


def test_own_levels_needs_the_netlist(tmp_path):
    with pytest.raises(levels.NetlistError):
        levels.own_levels(tmp_path / "missing.spice", {"alap_core": "", "alap_macro": "", "alap_ana": ""})


def test_nodesets_take_node_voltages_only():
    printed = "\n".join([
        "Circuit: alap operating point",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "xdut.xcore.xvf.gp = 2.345000e+00",
        "out = 1.550000e+00",
        "n.xdut.xbias.xm1.nsg13_hv_nmos#gp = 9.1e-01",
        "vin#branch = -1.0e-06",
        "xdut.z = -4.0e-03",
    ])
    assert levels.nodesets(printed) == [".nodeset v(xdut.xcore.xvf.gp)=2.345", ".nodeset v(out)=1.55",
                                        ".nodeset v(xdut.z)=-0.004"]


@pytest.mark.parametrize("printed", ["", "Circuit: alap operating point\nNo. of Data Rows : 1", "out = nan(x)", "out = nan", "xdut.z = inf"])
def test_nodesets_fail_on_a_missing_or_garbled_operating_point(printed):
    with pytest.raises(levels.NetlistError):
        levels.nodesets(printed)


def test_loop_deck_starts_from_the_operating_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    start = [".nodeset v(xdut.z)=1.2", ".nodeset v(xdut.x)=1.05"]
    text = stability.deck("cfa", "voltage", tmp_path, "header.spice", netlist, [1.0], start)
    lines = text.splitlines()
    assert lines.index(start[0]) < lines.index(".control")
    assert ".nodeset v(xdut.brk)=1.05" in lines and ".nodeset v(xdut.mid)=1.05" in lines
    assert "save xdut.mid" in lines
    assert start[0] in stability.kick_deck("kick.txt", "header.spice", netlist, 1.0, start).splitlines()


def test_cut_nets_carry_the_voltage_of_their_net():
    start = [".nodeset v(xdut.x)=1.05", ".nodeset v(xdut.bnz)=0.7", ".nodeset v(out)=1.55"]
    assert levels.carried(start, [("x_fb", "x"), ("cnz_held", "BNZ")]) == [
        *start, ".nodeset v(xdut.x_fb)=1.05", ".nodeset v(xdut.cnz_held)=0.7"]
    assert levels.carried(start, [("cnz_held", "bnz"), ("x_fb", "x")])[-2:] == [
        ".nodeset v(xdut.cnz_held)=0.7", ".nodeset v(xdut.x_fb)=1.05"]


@pytest.mark.parametrize("start, pairs", [
    ([".nodeset v(xdut.x)=1.05"], [("x_fb", "z")]),
    (["out = 1.55"], [("x_fb", "x")]),
])
def test_cut_nets_fail_without_an_operating_point(start, pairs):
    with pytest.raises(levels.NetlistError):
        levels.carried(start, pairs)
