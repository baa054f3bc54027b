import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import levels  # noqa: E402
import psrr_lines  # noqa: E402
from settle import MeasureError  # noqa: E402

TWO = {"nbias": ("xbias", "NBIAS", "VSS"), "pbias": ("xbias", "PBIAS", "VDD")}


def whole(direct, sensitivity, line_voltage, lines=TWO):
    return direct + sum(term for _, _, term in psrr_lines.terms(sensitivity, line_voltage, lines).values())


def test_ripple_of_a_vdd_line_is_taken_against_vdd():
    # pbias sits 10 mV per volt behind VDD, nbias carries 1 mV per volt
    found = psrr_lines.terms({"nbias": 0.02, "pbias": 0.01}, {"nbias": 0.001, "pbias": 0.99}, TWO)
    assert found["nbias"] == pytest.approx((0.02, 0.001, 2e-5))
    assert found["pbias"][1] == pytest.approx(-0.01)
    assert found["pbias"][2] == pytest.approx(-1e-4)


def test_figures_of_known_terms():
    sensitivity, voltage = {"nbias": 0.02, "pbias": 0.01}, {"nbias": 0.001, "pbias": 0.99}
    direct = 3e-3j
    found = psrr_lines.figures(direct, sensitivity, voltage, whole(direct, sensitivity, voltage), TWO)
    assert found["psrr_direct_db"] == pytest.approx(50.458, abs=1e-3)
    assert found["direct_deg"] == pytest.approx(90)
    assert found["psrr_pbias_db"] == pytest.approx(80.0, abs=1e-6)
    assert abs(found["term_pbias_deg"]) == pytest.approx(180)
    assert found["psrr_nbias_db"] == pytest.approx(93.979, abs=1e-3)
    assert found["term_nbias_deg"] == pytest.approx(0)
    assert found["sensitivity_pbias"] == pytest.approx(0.01)
    assert found["ripple_pbias"] == pytest.approx(0.01)
    assert found["psrr_db"] == pytest.approx(-20 * np.log10(abs(direct - 1e-4 + 2e-5)), abs=1e-6)
    assert found["psrr_sum_db"] == pytest.approx(found["psrr_db"], abs=1e-6)


def test_terms_that_miss_the_whole_fail():
    sensitivity, voltage = {"nbias": 0.02, "pbias": 0.01}, {"nbias": 0.001, "pbias": 0.99}
    with pytest.raises(MeasureError, match="add up"):
        psrr_lines.figures(3e-3j, sensitivity, voltage, 1.01 * whole(3e-3j, sensitivity, voltage), TWO)


def test_missing_line_fails():
    with pytest.raises(MeasureError, match="pbias"):
        psrr_lines.figures(3e-3j, {"nbias": 0.02}, {"nbias": 0.001, "pbias": 0.99}, 3e-3j, TWO)


@pytest.mark.parametrize("small, large", [("nbias", "pbias"), ("pbias", "nbias")])
def test_largest_term_first_in_either_order(small, large):
    voltage = {"nbias": 0.0, "pbias": 1.0}
    voltage[small] += 1e-4
    voltage[large] += 1e-2
    sensitivity = {"nbias": 0.1, "pbias": 0.1}
    found = psrr_lines.figures(1e-6, sensitivity, voltage, whole(1e-6, sensitivity, voltage), TWO)
    order = psrr_lines.largest(found, TWO)
    assert [name for name, _ in order] == [large, small, "direct"]
    assert order[0][1] == pytest.approx(60.0)
    assert order[1][1] == pytest.approx(100.0)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_every_line_cut_at_its_driver():
    original = levels.level_text("alap_macro")
    split = psrr_lines.cut_lines(original)
    for line, (driver, port, rail) in psrr_lines.LINES.items():
        before, after = instance(original, driver), instance(split, driver)
        position = 1 + [name.upper() for name in levels.leaf_ports(before[-1])].index(port)
        assert before[position].lower() == line
        assert after[position] == f"{line}_driver"
        assert sum(word == f"{line}_driver" for word in after) == 1
        assert instance(split, f"lfeed_{line}")[1:3] == [f"{line}_driver", line]
        assert instance(split, f"cdrive_{line}")[1:3] == [line, f"drive_{line}"]
        assert instance(split, psrr_lines.drive_name(line))[1:] == [f"drive_{line}", rail, "dc", "0", "ac", "0"]
    assert instance(split, "xcore") == instance(original, "xcore")
    assert split.rstrip().splitlines()[-1] == ".ends alap_macro"


def test_line_on_the_wrong_net_fails():
    wrong = {"ncas": ("xbias", "PCAS", "VSS")}
    with pytest.raises(levels.NetlistError, match="pcas"):
        psrr_lines.cut_lines(levels.level_text("alap_macro"), lines=wrong)


def test_deck_drives_one_source_at_a_time(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    deck = psrr_lines.cut_deck(tmp_path, "header.spice", netlist, 1.15)
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    driven = [line.split("@")[1].split("[")[0] for line in alters if line.endswith("=1")]
    assert len(alters) == (1 + len(psrr_lines.LINES)) * len(psrr_lines.cases())
    assert driven == ["vdd", *(psrr_lines.drive_path(line) for line in psrr_lines.LINES)]


def test_without_the_sign_off_tool_it_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert psrr_lines.main([]) == 1
