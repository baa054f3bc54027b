#!/usr/bin/env python3
import argparse
import sys

from levels import (LEVELS, PROBE_MODE, NetlistError, add_lines, bench_deck, carried, cut, level_text, operating_point,
                    signoff_environment, simulate)
from loopgain import MeasureError, measure, worst_crossing
from ringdown import decays, ringdown
from settle import read_waveform

# loop: level that holds the break, instance, port cut off its net, whether the cut port is the loop's output
LOOPS = {
    "cfa": ("alap_ana", "xmac", "FBX", True),
    "follower": ("alap_ana", "xmac", "XFB", False),
    "rgc_nz": ("alap_ana", "xmac", "BNZ", True),
    "rgc_nx": ("alap_ana", "xmac", "BNX", True),
    "rgc_pz": ("alap_ana", "xmac", "BPZ", True),
    "rgc_px": ("alap_ana", "xmac", "BPX", True),
}
PATH_TO = {"alap_core": "xdut.xcore.", "alap_ana": "xdut."}
INPUTS = (1.0, 1.15, 1.3)

# closed-loop kick: a 5 mV input step moves the pad 10 mV, which must settle within 2% of it
KICK_VOLTS = 5e-3
KICK_AT = 5.25e-9
KICK_BAND = 0.2e-3

# every crossing lies between 1 MHz and 3 GHz, and the loops still have gain above 1 at 10 kHz
SWEEP = "ac dec 30 1e4 1e10"


def probe(text, level, after, before):
    return add_lines(text, level, [f"vinj {after} mid dc 0 ac {{vac}}", "iinj 0 mid dc 0 ac {iac}",
                                   f"vsense mid {before} dc 0"])


def output_name(loop, run, vin):
    return f"{loop}_{run}_{vin:g}.txt"


def deck(loop, run, folder, header, netlist, inputs, start=()):
    """One deck of a Tian probe run at every input, each writing its own file in folder, from the .nodeset lines start."""
    level, instance, port, port_is_output = LOOPS[loop]
    texts = {name: level_text(name) for name in LEVELS}
    texts[level], net = cut(texts[level], instance, port)
    after, before = ("brk", net) if port_is_output else (net, "brk")
    texts[level] = probe(texts[level], level, after, before)
    prefix = PATH_TO[level]
    start = carried(start, [("brk", net), ("mid", net)], prefix) if start else []
    vac, iac = (1, 0) if run == "voltage" else (0, 1)
    sweeps = []
    for vin in inputs:
        output = folder / output_name(loop, run, vin)
        if run == "voltage":
            # vinj holds after one volt above mid, and vsense holds before at mid
            write = [f"let after = v({prefix}mid) + 1", f"let before = v({prefix}mid)", f"wrdata {output} after before"]
        else:
            write = [f"wrdata {output} v.{prefix}vinj#branch v.{prefix}vsense#branch"]
        sweeps += [f"alter vin dc = {vin}", SWEEP, *write]
    saved = f"save {prefix}mid" if run == "voltage" else f"save v.{prefix}vinj#branch v.{prefix}vsense#branch"
    body = "\n".join([
        f".param vac={vac} iac={iac}",
        *PROBE_MODE,
        f"vin probe_src 0 dc {inputs[0]}",
        *start,
        ".control", saved, *sweeps, ".endc"])
    return bench_deck(f"alap loop gain, {loop}, {run} injection", header, netlist, texts, body)


def kick_deck(output, header, netlist, vin, start=()):
    texts = {name: level_text(name) for name in LEVELS}
    rise = KICK_AT - 0.25e-9
    body = "\n".join([
        *PROBE_MODE,
        f"vin probe_src 0 pwl(0 {vin} {rise:.4g} {vin} {rise + 0.5e-9:.4g} {vin + KICK_VOLTS:.6g})",
        *start,
        ".control", "save out", "tran 20p 65n", f"wrdata {output} v(out)", ".endc"])
    return bench_deck(f"alap closed loop after a {KICK_VOLTS * 1e3:g} mV kick at {vin} V", header, netlist, texts, body)


def worst_over_inputs(margins):
    """(input, crossing) with the smallest phase margin, from {input: [crossings]}."""
    return min(((vin, worst_crossing(crossings)) for vin, crossings in margins.items()),
               key=lambda pair: pair[1].phase_margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the loops of alap_ana, each opened by a Tian probe "
                                     "with every other loop closed, the worst over the probe pin voltages, after a "
                                     "check that the closed loop rings down after a small input step at each of "
                                     "them. Run by the sign-off tool, which sets SIGNOFF_DIR, SIGNOFF_HEADER and "
                                     "SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, nargs="+", default=list(INPUTS),
                        help="probe pin voltages (default 1.0, 1.15 and 1.3 V)")
    parser.add_argument("--loops", nargs="*", default=list(LOOPS), choices=list(LOOPS))
    args = parser.parse_args(argv)
    margins = {}
    try:
        folder, header, netlist = signoff_environment()
        start = operating_point(folder, header, netlist, args.vin[len(args.vin) // 2])

        # closed loop first, since a margin means nothing on a loop that oscillates
        residues = []
        for vin in args.vin:
            output = folder / f"kick_{vin:g}.txt"
            output.unlink(missing_ok=True)
            simulate(folder, f"kick_{vin:g}", kick_deck(output, header, netlist, vin, start))
            found = ringdown(*read_waveform(output), KICK_AT)
            if not decays(found, KICK_BAND):
                peaks = ", ".join(f"{peak * 1e3:.4g}" for peak in found.peaks)
                raise MeasureError(f"the closed loop at Vin {vin} V does not ring down after a {KICK_VOLTS * 1e3:g} mV "
                                   f"step: window peaks {peaks} mV, band {KICK_BAND * 1e3:g} mV")
            residues.append(found.residue)
        print(f"kick_residue_uv = {max(residues) * 1e6:.3f}")

        for loop in args.loops:
            for run in ("voltage", "current"):
                for vin in args.vin:
                    (folder / output_name(loop, run, vin)).unlink(missing_ok=True)
                simulate(folder, f"{loop}_{run}", deck(loop, run, folder, header, netlist, args.vin, start))
            by_input = {vin: measure(folder / output_name(loop, "voltage", vin), folder / output_name(loop, "current", vin))
                        for vin in args.vin}
            for vin, crossings in by_input.items():
                if len(crossings) > 1:
                    listed = ", ".join(f"{c.frequency / 1e6:.1f} MHz {c.phase_margin:.1f} deg" for c in crossings)
                    print(f"stability.py: {loop} at {vin} V crosses unity {len(crossings)} times ({listed}); the worst "
                          "is taken", file=sys.stderr)
            vin, worst = worst_over_inputs(by_input)
            listed = ", ".join(f"{worst_crossing(c).phase_margin:.1f} deg at {v} V" for v, c in by_input.items())
            print(f"stability.py: {loop} margins {listed}; the worst is at {vin} V", file=sys.stderr)
            margins[loop] = worst.phase_margin
            print(f"{loop}_ugf_mhz = {worst.frequency / 1e6:.4f}")
            print(f"{loop}_pm_deg = {worst.phase_margin:.2f}")
    except (MeasureError, NetlistError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1

    boosters = [margins[loop] for loop in LOOPS if loop.startswith("rgc_") and loop in margins]
    if len(boosters) == 4:
        print(f"rgc_pm_deg = {min(boosters):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
