import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import levels  # noqa: E402
import zres  # noqa: E402
from settle import MeasureError  # noqa: E402

SWEEP = np.logspace(-3, 6, 91)


def impedance(resistance, capacitance=0.8e-12, inductance=1e12, frequency=SWEEP):
    """R in parallel with C to ground and with the loop-opening inductor, as v(z) under 1 A."""
    s = 2j * np.pi * frequency
    return 1 / (1 / resistance + s * capacitance + 1 / (s * inductance))


def write(path, frequency, value):
    with open(path, "w") as handle:
        for row in np.column_stack([frequency, value.real, value.imag]):
            handle.write(" " + " ".join(f"{x: .10e}" for x in row) + " \n")
    return path


@pytest.mark.parametrize("resistance", [1.085e6, 792e6])
def test_resistance_on_the_plateau(tmp_path, resistance):
    path = write(tmp_path / "z.txt", SWEEP, impedance(resistance))
    assert zres.resistance(path, 1.0, 0.02) == pytest.approx(resistance, rel=2e-3)


def test_reading_off_the_plateau_fails(tmp_path):
    # at 1 kHz the 0.8 pF of Z carries most of the current of a 792 Mohm node
    path = write(tmp_path / "z.txt", SWEEP, impedance(792e6))
    with pytest.raises(MeasureError, match="plateau"):
        zres.resistance(path, 1e3, 0.02)


def test_ratio_is_boosted_over_plain():
    found = zres.figures(792e6, 1.085e6)
    assert found["zres_ratio"] == pytest.approx(729.95, rel=1e-4)
    assert found["zres_mohm"] == pytest.approx(792)
    assert found["zres_plain_mohm"] == pytest.approx(1.085)
    assert zres.figures(1.085e6, 792e6)["zres_ratio"] == pytest.approx(1.085 / 792)


def test_bad_files_fail(tmp_path):
    good = write(tmp_path / "good.txt", SWEEP, impedance(792e6))
    lines = good.read_text().splitlines()
    (tmp_path / "text.txt").write_text("\n".join(lines[:40] + [" 1.0e+00 ohms 0.0"] + lines[41:]) + "\n")
    (tmp_path / "empty.txt").write_text("")
    write(tmp_path / "short.txt", SWEEP[30:40], impedance(792e6, frequency=SWEEP[30:40]))
    write(tmp_path / "falling.txt", SWEEP[::-1], impedance(792e6, frequency=SWEEP[::-1]))
    write(tmp_path / "zero.txt", SWEEP, 0 * SWEEP + 0j)
    (tmp_path / "real.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    for name in ("missing.txt", "text.txt", "empty.txt", "short.txt", "falling.txt", "zero.txt", "real.txt"):
        with pytest.raises(MeasureError):
            zres.resistance(tmp_path / name, 1.0, 0.02)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def macro_pins(text):
    return dict(zip((port.upper() for port in levels.leaf_ports("alap_macro")), instance(text, "xmac")[1:-1]))


def test_loop_opened_at_x_only():
    original = levels.level_text("alap_ana")
    ana = zres.levels(held=False)["alap_ana"]
    pins, before = macro_pins(ana), macro_pins(original)
    assert pins["FBX"] == "x_fb"
    assert instance(ana, "lopen")[1:3] == ["x_fb", before["FBX"]]
    assert instance(ana, "izres")[1:3] == ["0", "z"]
    assert {name: net for name, net in pins.items() if name != "FBX"} == \
        {name: net for name, net in before.items() if name != "FBX"}
    assert ana.rstrip().splitlines()[-1] == ".ends alap_ana"


def test_held_gates_part_every_join():
    original = macro_pins(levels.level_text("alap_ana"))
    ana = zres.levels(held=True)["alap_ana"]
    pins = macro_pins(ana)
    for join in ("NZ", "NX", "PZ", "PX"):
        held = f"c{join.lower()}_held"
        assert pins[f"C{join}"] == held
        assert pins[f"B{join}"] == original[f"B{join}"]
        assert instance(ana, f"lhold_{join.lower()}")[1:3] == [original[f"C{join}"], held]
        assert instance(ana, f"chold_{join.lower()}")[1:3] == [held, "VSS"]
    assert {name: net for name, net in pins.items() if not name.startswith("C") and name != "FBX"} == \
        {name: net for name, net in original.items() if not name.startswith("C") and name != "FBX"}
