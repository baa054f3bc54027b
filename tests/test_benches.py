import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import levels  # noqa: E402
import oplist  # noqa: E402
import stability  # noqa: E402
from loopgain import MeasureError  # noqa: E402


def instance_line(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.mark.parametrize("instance, leaf, port, net, other, other_net", [
    # xvf has X on both XFB and X, so a cut by position must leave the output alone
    ("xvf", "alap_vfollow", "XFB", "X", "X", "X"),
    ("xrn", "alap_rgc_n", "BOOST", "cgn", "CG", "cgn"),
])
def test_cut_moves_only_the_named_port(instance, leaf, port, net, other, other_net):
    text, found = stability.cut(levels.level_text("alap_core"), instance, port)
    words = instance_line(text, instance)
    ports = stability.leaf_ports(leaf)
    assert found == net
    assert words[1 + ports.index(port)] == "brk"
    assert words[1 + ports.index(other)] == other_net
    assert words.count("brk") == 1


def test_cut_of_a_missing_instance_fails():
    with pytest.raises(MeasureError):
        stability.cut(levels.level_text("alap_core"), "xnothing", "X")


def test_probe_sits_inside_its_level():
    text = stability.probe(".subckt alap_core A B\nr1 A B 1\n.ends alap_core", "alap_core", "brk", "x")
    lines = text.splitlines()
    assert lines[-1] == ".ends alap_core"
    assert "vinj brk mid dc 0 ac {vac}" in lines
    assert "vsense mid x dc 0" in lines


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
    ({"ids": 1e-4, "vds": 0.1, "vdss": 0.2, "vgs": 0.9}, "triode"),
    ({"ids": -1e-4, "vds": -0.1, "vdss": -0.2, "vgs": -0.9}, "triode"),
    ({"ids": -1e-4, "vds": -0.5, "vdss": -0.2, "vgs": -0.9}, "saturated"),
    ({"ids": 1e-12, "vds": 0.0, "vdss": 0.2, "vgs": 0.0}, "off"),
])
def test_classify_by_saturation_voltage(values, kind):
    assert oplist.classify(values, "n.xdut.xm1.nsg13_hv_nmos", "alap_diamond", "z") == kind


def test_classify_switches_and_logic():
    values = {"ids": 1e-4, "vds": 0.05, "vdss": 0.4, "vgs": 1.5}
    assert oplist.classify(values, "n.xdut.xm6.nsg13_hv_pmos", "alap_bias", "bias_enb") == "switch"
    assert oplist.classify(values, "n.xdut.xls1.xmn1.nsg13_hv_nmos", "alap_lshift", "in") == "logic"
    assert oplist.classify(values, "n.xdut.xm6.nsg13_hv_pmos", "alap_bias", "pbias") == "triode"


def test_read_points_needs_every_device_at_every_input():
    devices = ["n.xdut.xm1.nsg13_hv_nmos"]
    text = "point 1.0\n" + "\n".join(f"@n.xdut.xm1.nsg13_hv_nmos[{f}] = 1e-3" for f in oplist.FIELDS)
    with pytest.raises(oplist.ListingError):
        oplist.read_points(text, devices, [1.0, 1.3])
    with pytest.raises(oplist.ListingError):
        oplist.read_points(text.replace("[vgs] = 1e-3", "[vgs] = garbled"), devices, [1.0])
    points = oplist.read_points(text, devices, [1.0])
    assert points["1.0"]["n.xdut.xm1.nsg13_hv_nmos"]["vds"] == 1e-3
