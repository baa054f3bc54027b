import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import levels  # noqa: E402
import psrr_paths  # noqa: E402
from settle import MeasureError  # noqa: E402

SWEEP = np.logspace(5, 7, 21)


def one_pole(gain, pole, frequency=SWEEP):
    return gain / (1 + 1j * frequency / pole)


def write(path, frequency, value):
    with open(path, "w") as handle:
        for row in np.column_stack([frequency, value.real, value.imag]):
            handle.write(" " + " ".join(f"{x: .10e}" for x in row) + " \n")
    return path


def responses(paths):
    """Every case from {instance: complex}, with the total and the fixture as their sum."""
    found = {instance: paths.get(instance, 1e-9 + 0j) for instance in psrr_paths.BLOCKS}
    found["total"] = sum(found.values())
    found["fixture"] = found["total"]
    return found


def test_response_between_points(tmp_path):
    # 1.3 MHz lies between two points of the sweep, on a pole at 2 MHz
    path = write(tmp_path / "out.txt", SWEEP, one_pole(0.02, 2e6))
    found = psrr_paths.response_at(path, 1.3e6)
    assert abs(found) == pytest.approx(abs(one_pole(0.02, 2e6, 1.3e6)), rel=2e-3)
    assert np.angle(found) == pytest.approx(np.angle(one_pole(0.02, 2e6, 1.3e6)), abs=2e-3)


@pytest.mark.parametrize("gain, expected", [(0.01, 40.0), (0.0063096, 44.0), (1.0, 0.0), (2.0, -6.0206)])
def test_rejection_in_db(gain, expected):
    assert psrr_paths.rejection_db(gain) == pytest.approx(expected, abs=1e-3)
    assert psrr_paths.rejection_db(-1j * gain) == pytest.approx(expected, abs=1e-3)


def test_zero_response_fails():
    with pytest.raises(MeasureError):
        psrr_paths.rejection_db(0j)


def test_bad_files_fail(tmp_path):
    good = write(tmp_path / "good.txt", SWEEP, one_pole(0.02, 2e6))
    lines = good.read_text().splitlines()
    (tmp_path / "text.txt").write_text("\n".join(lines[:5] + [" 1.0e+06 volts 0.0"] + lines[6:]) + "\n")
    (tmp_path / "empty.txt").write_text("")
    write(tmp_path / "short.txt", SWEEP[12:], one_pole(0.02, 2e6, SWEEP[12:]))
    write(tmp_path / "falling.txt", SWEEP[::-1], one_pole(0.02, 2e6, SWEEP[::-1]))
    write(tmp_path / "zero.txt", SWEEP, 0 * SWEEP + 0j)
    (tmp_path / "real.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    for name in ("missing.txt", "text.txt", "empty.txt", "short.txt", "falling.txt", "zero.txt", "real.txt"):
        with pytest.raises(MeasureError):
            psrr_paths.response_at(tmp_path / name, 1e6)


def test_paths_and_quiet_figures():
    # core and bias nearly cancel, the diamond adds a path of its own
    found = psrr_paths.figures(responses({"xcore": 0.02, "xbias": -0.018, "xdia": 0.004j}))
    assert found["psrr_xcore_db"] == pytest.approx(33.979, abs=1e-3)
    assert found["psrr_xbias_db"] == pytest.approx(34.895, abs=1e-3)
    assert found["psrr_xdia_db"] == pytest.approx(47.959, abs=1e-3)
    assert found["psrr_total_db"] == pytest.approx(-20 * np.log10(abs(0.002 + 0.004j)), abs=1e-3)
    assert found["psrr_total_db"] == found["psrr_fixture_db"]
    assert found["psrr_quiet_xdia_db"] == pytest.approx(53.979, abs=1e-2)
    assert found["psrr_quiet_xbias_db"] == pytest.approx(33.809, abs=1e-2)


@pytest.mark.parametrize("first, second", [("xcore", "xdia"), ("xdia", "xcore")])
def test_weakest_first_in_either_order(first, second):
    found = psrr_paths.figures(responses({first: 0.03, second: 0.01}))
    order = psrr_paths.weakest(found)
    assert order[0][0] == first
    assert order[1][0] == second
    assert order[0][1] < order[1][1]
    quiet = psrr_paths.weakest(found, "psrr_quiet_")
    assert quiet[-1][0] == first


def test_missed_path_fails():
    # the fixture's VDD reaches a path that no block source drives
    found = responses({"xcore": 0.02, "xdia": 0.004})
    found["fixture"] = found["total"] + 0.004
    with pytest.raises(MeasureError, match="missed"):
        psrr_paths.figures(found)


def test_source_left_driven_fails():
    found = responses({"xcore": 0.02, "xdia": 0.004})
    found["xls3"] = 0.004
    with pytest.raises(MeasureError, match="add up"):
        psrr_paths.figures(found)


def test_missing_case_fails():
    found = responses({"xcore": 0.02})
    del found["xbias"]
    with pytest.raises(MeasureError, match="xbias"):
        psrr_paths.figures(found)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_every_block_on_its_own_supply():
    original = levels.level_text("alap_macro")
    split = psrr_paths.levels()["alap_macro"]
    for name in psrr_paths.BLOCKS:
        before, after = instance(original, name), instance(split, name)
        moved = [i for i, (old, new) in enumerate(zip(before, after)) if old != new]
        assert len(moved) == 1
        assert before[moved[0]] == "VDD"
        assert after[moved[0]] == f"vdd_{name}"
        assert instance(split, f"vsup_{name}")[1:5] == [f"vdd_{name}", "VDD", "dc", "0"]
    assert instance(split, "xfb") == instance(original, "xfb")
    assert split.rstrip().splitlines()[-1] == ".ends alap_macro"


def test_block_left_on_vdd_fails():
    extra = "xls6 C6 s6 s6b VDD VDD_CORE VSS alap_lshift"
    text = levels.level_text("alap_macro").replace(".ends alap_macro", f"{extra}\n.ends alap_ana")
    with pytest.raises(levels.NetlistError, match="xls6"):
        psrr_paths.split_supply(text, "alap_macro", psrr_paths.BLOCKS)


def test_deck_drives_one_source_at_a_time(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt alap_lshift A B\n.ends\n")
    deck = psrr_paths.deck(tmp_path, "header.spice", netlist, 1.15)
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    driven = [line.split("@")[1].split("[")[0] for line in alters if line.endswith("=1")]
    sources = 1 + len(psrr_paths.BLOCKS)
    assert len(alters) == sources * len(psrr_paths.cases())
    assert driven == [*(f"v.xdut.xmac.vsup_{name}" for name in psrr_paths.BLOCKS),
                      *(f"v.xdut.xmac.vsup_{name}" for name in psrr_paths.BLOCKS), "vdd"]
