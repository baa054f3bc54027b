#!/usr/bin/env python3
import argparse
import re
import sys

from levels import CELLS, LEVELS, PROBE_MODE, NetlistError, bench_deck, level_text, signoff_environment, simulate, subcircuits
from loopgain import MeasureError, measure, worst_crossing

# loop: level that holds the break, instance, port cut off its net, whether the cut port is the loop's output
LOOPS = {
    "cfa": ("alap_ana", "xfb", "X", True),
    "follower": ("alap_core", "xvf", "XFB", False),
    "rgc_n": ("alap_core", "xrn", "BOOST", True),
    "rgc_p": ("alap_core", "xrp", "BOOST", True),
}
PATH_TO = {"alap_core": "xdut.xcore.", "alap_ana": "xdut."}


def leaf_ports(leaf):
    found = subcircuits((CELLS / f"{leaf}.spice").read_text()).get(leaf.lower())
    if not found:
        raise MeasureError(f"no .subckt {leaf}")
    return found[0]


def cut(text, instance, port):
    """Move one port of an instance onto the new net brk. Returns the text and the net it left."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance:
            nodes, leaf = words[1:-1], words[-1]
            ports = leaf_ports(leaf)
            if len(ports) != len(nodes):
                raise MeasureError(f"{instance} has {len(nodes)} nodes, {leaf} has {len(ports)} ports")
            position = [p.upper() for p in ports].index(port.upper())
            net = nodes[position]
            nodes[position] = "brk"
            lines[index] = " ".join([words[0], *nodes, leaf])
            return "\n".join(lines), net
    raise MeasureError(f"no instance {instance}")


def probe(text, level, after, before):
    probe_lines = f"vinj {after} mid dc 0 ac {{vac}}\niinj 0 mid dc 0 ac {{iac}}\nvsense mid {before} dc 0\n"
    return re.sub(rf"(?im)^\.ends\s+{level}\s*$", probe_lines + f".ends {level}", text)


def deck(loop, run, output, header, netlist, vin):
    level, instance, port, port_is_output = LOOPS[loop]
    texts = {name: level_text(name) for name in LEVELS}
    texts[level], net = cut(texts[level], instance, port)
    after, before = ("brk", net) if port_is_output else (net, "brk")
    texts[level] = probe(texts[level], level, after, before)
    prefix = PATH_TO[level]
    vac, iac = (1, 0) if run == "voltage" else (0, 1)
    if run == "voltage":
        # vinj holds after one volt above mid, and vsense holds before at mid
        write = f"let after = v({prefix}mid) + 1\nlet before = v({prefix}mid)\nwrdata {output} after before"
    else:
        write = f"wrdata {output} v.{prefix}vinj#branch v.{prefix}vsense#branch"
    body = "\n".join([
        f".param vac={vac} iac={iac}",
        *PROBE_MODE,
        f"vin probe_src 0 dc {vin}",
        ".control", "ac dec 30 1 1e10", write, ".endc"])
    return bench_deck(f"alap loop gain, {loop}, {run} injection", header, netlist, texts, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the loops of alap_ana, each opened by a Tian probe "
                                     "with every other loop closed. Run by the sign-off tool, which sets SIGNOFF_DIR, "
                                     "SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, default=1.15, help="probe pin voltage (default 1.15 V)")
    parser.add_argument("--loops", nargs="*", default=list(LOOPS), choices=list(LOOPS))
    args = parser.parse_args(argv)
    margins = {}
    try:
        folder, header, netlist = signoff_environment()
        for loop in args.loops:
            files = []
            for run in ("voltage", "current"):
                output = folder / f"{loop}_{run}.txt"
                output.unlink(missing_ok=True)
                simulate(folder, f"{loop}_{run}", deck(loop, run, output, header, netlist, args.vin))
                files.append(output)
            crossings = measure(*files)
            worst = worst_crossing(crossings)
            if len(crossings) > 1:
                listed = ", ".join(f"{c.frequency / 1e6:.1f} MHz {c.phase_margin:.1f} deg" for c in crossings)
                print(f"stability.py: {loop} crosses unity {len(crossings)} times ({listed}); the worst is taken",
                      file=sys.stderr)
            margins[loop] = worst.phase_margin
            print(f"{loop}_ugf_mhz = {worst.frequency / 1e6:.4f}")
            print(f"{loop}_pm_deg = {worst.phase_margin:.2f}")
    except (MeasureError, NetlistError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1

    if "rgc_n" in margins and "rgc_p" in margins:
        print(f"rgc_pm_deg = {min(margins['rgc_n'], margins['rgc_p']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
