#!/usr/bin/env python3
import argparse
import cmath
import math
import sys

from levels import LEVELS, PROBE_MODE, NetlistError, add_lines, bench_deck, cut, level_text, signoff_environment, simulate
from psrr_paths import rejection_db, response_at
from settle import MeasureError

LEVEL = "alap_macro"
PATH = "xdut.xmac."
FREQUENCY = 1e6
SUM_TOLERANCE = 1e-3

# each inductor carries its line's operating point and is an open at every frequency swept
OPEN_HENRY = 1e12
DRIVE_FARAD = 1.0

# line: (instance that drives it, port, rail it is referenced to in the probing mode)
LINES = {
    "nbias": ("xbias", "NBIAS", "VSS"),
    "pbias": ("xbias", "PBIAS", "VDD"),
    "ncas": ("xbias", "NCAS", "VSS"),
    "pcas": ("xbias", "PCAS", "VDD"),
    "vrn": ("xbias", "VRN", "VSS"),
    "vrp": ("xbias", "VRP", "VDD"),
    "bias_en": ("xls1", "OUT", "VDD"),
    "bias_enb": ("xls1", "OUTB", "VSS"),
    "wake": ("xls2", "OUT", "VSS"),
    "wakeb": ("xls2", "OUTB", "VDD"),
    "sel_probe": ("xls3", "OUT", "VDD"),
    "sel_probeb": ("xls3", "OUTB", "VSS"),
    "sel_tap": ("xls4", "OUT", "VSS"),
    "sel_tapb": ("xls4", "OUTB", "VDD"),
    "div_en": ("xls5", "OUT", "VSS"),
    "div_enb": ("xls5", "OUTB", "VDD"),
}


def drive_name(line):
    return f"vdrive_{line}"


def drive_path(line):
    return f"v.{PATH}{drive_name(line)}"


def cut_lines(text, level=LEVEL, lines=LINES):
    """The level's text with every line cut at its driver for AC.

    The driver keeps the line's operating point through an inductor, and a source through a large capacitor sets the
    line's AC voltage against its own rail, so a source at zero holds the line exactly where it should be.
    """
    added = []
    for line, (instance, port, rail) in lines.items():
        text, net = cut(text, instance, port, f"{line}_driver")
        if net.lower() != line:
            raise NetlistError(f"{instance} drives {net} on {port}, not {line}")
        added += [f"lfeed_{line} {line}_driver {line} {OPEN_HENRY:g}",
                  f"cdrive_{line} {line} drive_{line} {DRIVE_FARAD:g}",
                  f"{drive_name(line)} drive_{line} {rail} dc 0 ac 0"]
    return add_lines(text, level, added)


def output_name(case):
    return f"lines_{case}.txt"


def cases():
    """{case: sources with AC on} of the cut circuit: VDD with every line held, then each line alone."""
    found = {"direct": ["vdd"]}
    found.update({line: [drive_path(line)] for line in LINES})
    return found


def cut_deck(folder, header, netlist, vin):
    texts = {name: level_text(name) for name in LEVELS}
    texts[LEVEL] = cut_lines(texts[LEVEL])
    every = ["vdd", *(drive_path(line) for line in LINES)]
    sweeps = ["save out"]
    for case, driven in cases().items():
        sweeps += [f"alter @{source}[acmag]={1 if source in driven else 0}" for source in every]
        sweeps += ["ac dec 10 1e5 1e9", f"wrdata {folder / output_name(case)} v(out)"]
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin}", ".control", *sweeps, ".endc"])
    return bench_deck("alap supply rejection by line, lines cut", header, netlist, texts, body)


def ripple_name(node):
    return f"ripple_{node}.txt"


def whole_deck(folder, header, netlist, vin):
    """The uncut circuit with the ripple on VDD, writing the pad and every line."""
    nodes = ["out", *(f"{PATH}{line}" for line in LINES)]
    writes = [f"wrdata {folder / ripple_name(node)} v({node})" for node in nodes]
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin}", ".control", "save " + " ".join(nodes),
                      "alter @vdd[acmag]=1", "ac dec 10 1e5 1e9", *writes, ".endc"])
    texts = {name: level_text(name) for name in LEVELS}
    return bench_deck("alap supply rejection by line, whole circuit", header, netlist, texts, body)


def terms(sensitivity, line_voltage, lines=LINES):
    """{line: (sensitivity, ripple, term)} in volts per volt of VDD, complex.

    The ripple of a line referenced to VDD is its voltage less VDD's, since its sensitivity was taken against VDD.
    """
    found = {}
    for line, (_, _, rail) in lines.items():
        if line not in sensitivity or line not in line_voltage:
            raise MeasureError(f"no sensitivity or ripple for {line}")
        ripple = line_voltage[line] - (1 if rail == "VDD" else 0)
        found[line] = (sensitivity[line], ripple, sensitivity[line] * ripple)
    return found


def figures(direct, sensitivity, line_voltage, whole, lines=LINES, tolerance=SUM_TOLERANCE):
    """{figure: value} from the complex responses at one frequency, once the terms are shown to add up to the whole.

    The circuit is linear in AC, so the pad's ripple is the direct term plus every line's term. A sum that misses
    the whole circuit's ripple means a line was not cut cleanly, or a path was missed.
    """
    found_terms = terms(sensitivity, line_voltage, lines)
    added = direct + sum(term for _, _, term in found_terms.values())
    if abs(added - whole) > tolerance * abs(whole):
        raise MeasureError(f"the direct term and the lines add up to {rejection_db(added):.3f} dB, "
                           f"but the whole circuit gives {rejection_db(whole):.3f} dB")
    found = {"psrr_db": rejection_db(whole), "psrr_sum_db": rejection_db(added),
             "psrr_direct_db": rejection_db(direct), "direct_deg": math.degrees(cmath.phase(direct))}
    for line, (gain, ripple, term) in found_terms.items():
        found[f"sensitivity_{line}"] = abs(gain)
        found[f"ripple_{line}"] = abs(ripple)
        found[f"psrr_{line}_db"] = rejection_db(term)
        found[f"term_{line}_deg"] = math.degrees(cmath.phase(term))
    return found


def largest(found, lines=LINES):
    """The direct term and the lines, largest term first, as (name, dB of rejection)."""
    pairs = [("direct", found["psrr_direct_db"]), *((line, found[f"psrr_{line}_db"]) for line in lines)]
    return sorted(pairs, key=lambda pair: pair[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection at the pad by bias and control line. Each line "
                                     "is cut at its driver and driven alone, against its own rail, to give its "
                                     "sensitivity at the pad, and the uncut circuit with the ripple on VDD gives "
                                     "the ripple that each line carries. The direct term is VDD's path with every "
                                     "line held. Prints psrr_LINE_db for each line's term, psrr_direct_db, their "
                                     "sum and the whole circuit's psrr_db, and fails unless they agree. Run by the "
                                     "sign-off tool, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, default=1.15, help="probe pin voltage (default 1.15 V)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="reading frequency (default 1 MHz)")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        written = [output_name(case) for case in cases()]
        written += [ripple_name(node) for node in ["out", *(f"{PATH}{line}" for line in LINES)]]
        for name in written:
            (folder / name).unlink(missing_ok=True)
        simulate(folder, "psrr_lines_cut", cut_deck(folder, header, netlist, args.vin))
        simulate(folder, "psrr_lines_whole", whole_deck(folder, header, netlist, args.vin))
        at = args.frequency
        found = figures(response_at(folder / output_name("direct"), at),
                        {line: response_at(folder / output_name(line), at) for line in LINES},
                        {line: response_at(folder / ripple_name(f"{PATH}{line}"), at) for line in LINES},
                        response_at(folder / ripple_name("out"), at))
    except (MeasureError, NetlistError) as error:
        print(f"psrr_lines.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    order = ", ".join(f"{name} {value:.1f} dB" for name, value in largest(found))
    print(f"psrr_lines.py: terms at {args.frequency:.3g} Hz, largest first: {order}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
