#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

from levels import LEVELS, PROBE_MODE, NetlistError, add_lines, bench_deck, cut, level_text, signoff_environment, simulate
from settle import MeasureError, read_wrdata

# the blocks of alap_macro on VDD; xfb has none
BLOCKS = ("xcore", "xdia", "xbias", "xinsel", "xls1", "xls2", "xls3", "xls4", "xls5")
LEVEL = "alap_macro"
PATH = "xdut.xmac."
FREQUENCY = 1e6
AGREEMENT_DB = 0.5
SUM_TOLERANCE = 1e-3


def source_name(instance):
    return f"vsup_{instance}"


def source_path(instance):
    return f"v.{PATH}{source_name(instance)}"


def split_supply(text, level, instances):
    """The level's text with each instance on its own VDD net, fed from VDD through a 0 V source."""
    lines = []
    for instance in instances:
        text, net = cut(text, instance, "VDD", f"vdd_{instance}")
        if net.upper() != "VDD":
            raise NetlistError(f"{instance} has {net} on its VDD port, not VDD")
        lines.append(f"{source_name(instance)} vdd_{instance} VDD dc 0 ac 0")
    left = [line.strip() for line in body_lines(text, level)
            if "VDD" in (word.upper() for word in line.split() if "=" not in word)]
    if left:
        raise NetlistError(f"{level} still has VDD on {left[0]!r}, so its supply path would be missed")
    return add_lines(text, level, lines)


def body_lines(text, level):
    """Element lines between .subckt level and its .ends, with continuations joined."""
    found, inside = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == level:
            inside = True
        elif first == ".ends":
            inside = False
        elif inside:
            found.append(re.sub(r"\s+\$\s.*|;.*", "", line))
    if not found:
        raise NetlistError(f"no subcircuit {level} with elements")
    return found


def levels():
    texts = {name: level_text(name) for name in LEVELS}
    texts[LEVEL] = split_supply(texts[LEVEL], LEVEL, BLOCKS)
    return texts


def cases():
    """{case: [sources with AC on]}: each block alone, all of them together, and the fixture's VDD."""
    found = {instance: [source_path(instance)] for instance in BLOCKS}
    found["total"] = [source_path(instance) for instance in BLOCKS]
    found["fixture"] = ["vdd"]
    return found


def output_name(case):
    return f"psrr_{case}.txt"


def deck(folder, header, netlist, vin):
    every = ["vdd", *(source_path(instance) for instance in BLOCKS)]
    sweeps = []
    for case, driven in cases().items():
        sweeps += [f"alter @{source}[acmag]={1 if source in driven else 0}" for source in every]
        sweeps += ["ac dec 10 1e5 1e7", f"wrdata {folder / output_name(case)} v(out)"]
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin}", ".control", *sweeps, ".endc"])
    return bench_deck("alap supply rejection by path", header, netlist, levels(), body)


def response_at(path, frequency):
    """Complex v(out) at frequency from a wrdata file of an AC sweep, interpolated on log frequency."""
    data, names = read_wrdata(path, 3)
    if names is not None and names[0].lower() != "frequency":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not frequency")
    sweep = data[:, 0]
    if len(sweep) < 2 or sweep[0] <= 0 or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    if not sweep[0] <= frequency <= sweep[-1]:
        raise MeasureError(f"{path}: the sweep from {sweep[0]:.3g} to {sweep[-1]:.3g} Hz misses {frequency:.3g} Hz")
    where = np.log(frequency)
    value = complex(np.interp(where, np.log(sweep), data[:, 1]), np.interp(where, np.log(sweep), data[:, 2]))
    if value == 0:
        raise MeasureError(f"{path}: v(out) is zero, so no ripple reaches the pad")
    return value


def rejection_db(response):
    if response == 0:
        raise MeasureError("a path with no response has no rejection in dB")
    return -20 * math.log10(abs(response))


def check_sum(responses, tolerance=SUM_TOLERANCE):
    """The circuit is linear in AC, so the blocks' paths add up to the total; a source left driven shows here."""
    added = sum(responses[instance] for instance in BLOCKS)
    if abs(added - responses["total"]) > tolerance * abs(responses["total"]):
        raise MeasureError(f"the blocks' paths add up to {rejection_db(added):.3f} dB, "
                           f"but all driven together give {rejection_db(responses['total']):.3f} dB")


def figures(responses, agreement=AGREEMENT_DB):
    """{figure: dB} from {case: complex response}, once the split supply is shown to cover every path.

    psrr_quiet_INSTANCE_db is the rejection with that block's supply clean and every other one carrying
    the ripple, found from the others by superposition.
    """
    missing = [case for case in cases() if case not in responses]
    if missing:
        raise MeasureError(f"no response for {', '.join(missing)}")
    check_sum(responses)
    total, fixture = rejection_db(responses["total"]), rejection_db(responses["fixture"])
    if abs(total - fixture) > agreement:
        raise MeasureError(f"all blocks together give {total:.3f} dB but the fixture's VDD gives {fixture:.3f} dB, "
                           "so a supply path is missed")
    found = {f"psrr_{instance}_db": rejection_db(responses[instance]) for instance in BLOCKS}
    found["psrr_total_db"] = total
    found["psrr_fixture_db"] = fixture
    for instance in BLOCKS:
        found[f"psrr_quiet_{instance}_db"] = rejection_db(responses["total"] - responses[instance])
    return found


def weakest(found, prefix="psrr_"):
    """The blocks from the weakest path up, as (instance, dB)."""
    return sorted(((instance, found[f"{prefix}{instance}_db"]) for instance in BLOCKS), key=lambda pair: pair[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection at the pad by path: each VDD block of alap_ana "
                                     "gets its own VDD net fed from VDD through a 0 V source, and AC is put on one "
                                     "source at a time, then on all of them together, then on the fixture's VDD as "
                                     "the psrr bench does. Prints psrr_INSTANCE_db for each, psrr_total_db, "
                                     "psrr_fixture_db, and psrr_quiet_INSTANCE_db with one block's supply clean. "
                                     "Run by the sign-off tool, which sets SIGNOFF_DIR, SIGNOFF_HEADER and "
                                     "SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, default=1.15, help="probe pin voltage (default 1.15 V)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="reading frequency (default 1 MHz)")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        for case in cases():
            (folder / output_name(case)).unlink(missing_ok=True)
        simulate(folder, "psrr_paths", deck(folder, header, netlist, args.vin))
        found = figures({case: response_at(folder / output_name(case), args.frequency) for case in cases()})
    except (MeasureError, NetlistError) as error:
        print(f"psrr_paths.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    alone = ", ".join(f"{instance} {value:.1f} dB" for instance, value in weakest(found))
    quiet = ", ".join(f"{instance} {value:.1f} dB" for instance, value in weakest(found, "psrr_quiet_")[::-1])
    print(f"psrr_paths.py: one block driven, weakest first: {alone}", file=sys.stderr)
    print(f"psrr_paths.py: one block quiet, best first: {quiet}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
