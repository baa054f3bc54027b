#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from levels import (LEVELS, PROBE_MODE, NetlistError, add_lines, bench_deck, carried, cut, level_text, operating_point,
                    signoff_environment, simulate)
from settle import MeasureError, read_wrdata

# each inductor is a short for the operating point and an open at the reading frequency
OPEN_HENRY = 1e12
HOLD_FARAD = 1.0
JOINS = ("NZ", "NX", "PZ", "PX")


def cut_levels(held):
    """The level texts with the current-feedback loop opened for AC at X, and the cascode gate lines held if asked,
    and the (new, old) pairs of the nets that the cuts made."""
    texts = {name: level_text(name) for name in LEVELS}
    text, net = cut(texts["alap_ana"], "xmac", "FBX", "x_fb")
    pairs = [("x_fb", net)]
    lines = [f"lopen x_fb {net} {OPEN_HENRY:g}", "izres 0 z dc 0 ac 1"]
    if held:
        for join in JOINS:
            text, booster = cut(text, "xmac", f"C{join}", f"c{join.lower()}_held")
            pairs.append((f"c{join.lower()}_held", booster))
            lines += [f"lhold_{join.lower()} {booster} c{join.lower()}_held {OPEN_HENRY:g}",
                      f"chold_{join.lower()} c{join.lower()}_held VSS {HOLD_FARAD:g}"]
    texts["alap_ana"] = add_lines(text, "alap_ana", lines)
    return texts, pairs


def levels(held):
    return cut_levels(held)[0]


def deck(output, header, netlist, held, vin, start=()):
    # a booster output left floating by a wiring slip sits at a rail, which Newton finds only with every node
    # shunted; 1 Tohm against Z's 1 Gohm or less moves the ratio by under 0.1%
    texts, pairs = cut_levels(held)
    start = carried(start, pairs) if start else []
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin}", ".option rshunt=1e12", *start, ".control",
                      "save xdut.z", "ac dec 10 1e-2 1e2", f"wrdata {output} v(xdut.z)", ".endc"])
    title = "alap z resistance" + (", cascode gates held" if held else "")
    return bench_deck(title, header, netlist, texts, body)


def resistance(path, frequency, flatness):
    """|Z| at frequency from a wrdata file of v(z) under a 1 A AC current, on a plateau within flatness over a decade."""
    data, names = read_wrdata(path, 3)
    if names is not None and names[0].lower() != "frequency":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not frequency")
    sweep, impedance = data[:, 0], np.hypot(data[:, 1], data[:, 2])
    if len(sweep) < 2 or sweep[0] <= 0 or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    around = frequency / np.sqrt(10), frequency * np.sqrt(10)
    if not sweep[0] <= around[0] or not around[1] <= sweep[-1]:
        raise MeasureError(f"{path}: the sweep from {sweep[0]:.3g} to {sweep[-1]:.3g} Hz does not hold a decade "
                           f"around {frequency:.3g} Hz")
    if np.any(impedance <= 0):
        raise MeasureError(f"{path}: v(z) is zero, so no current reaches z")
    level = np.log(impedance)
    values = np.exp(np.interp(np.log([frequency, *around]), np.log(sweep), level))
    spread = np.max(np.abs(values / values[0] - 1))
    if spread > flatness:
        raise MeasureError(f"{path}: |Z| moves {100 * spread:.2f}% within a decade around {frequency:.3g} Hz, so "
                           "the reading is off the resistive plateau")
    return float(values[0])


def figures(boosted, plain):
    """The printed figures from the two resistances in ohms."""
    return {"zres_mohm": boosted / 1e6, "zres_plain_mohm": plain / 1e6, "zres_ratio": boosted / plain}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance of Z in the conveyor as used: the current-feedback loop "
                                     "opened for AC by an inductor between the feedback network's X and the core's X, "
                                     "and a 1 A AC current driven into Z, read at --frequency, where neither the "
                                     "inductor nor Cz matters. It prints zres_mohm, then zres_plain_mohm with each "
                                     "booster output parted from its cascode gate by an inductor and the gate held "
                                     "by a capacitor, and their ratio zres_ratio. Run by the sign-off tool, which sets "
                                     "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, default=1.15, help="probe pin voltage (default 1.15 V)")
    parser.add_argument("--frequency", type=float, default=1.0, help="reading frequency (default 1 Hz)")
    parser.add_argument("--flatness", type=float, default=0.02,
                        help="largest change of |Z| over the decade around the reading (default 0.02)")
    args = parser.parse_args(argv)
    found = {}
    try:
        folder, header, netlist = signoff_environment()
        start = operating_point(folder, header, netlist, args.vin)
        for held in (False, True):
            name = "zres_plain" if held else "zres"
            output = folder / f"{name}.txt"
            output.unlink(missing_ok=True)
            simulate(folder, name, deck(output, header, netlist, held, args.vin, start))
            found[name] = resistance(output, args.frequency, args.flatness)
    except (MeasureError, NetlistError) as error:
        print(f"zres.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures(found["zres"], found["zres_plain"]).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
