#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from levels import LEVELS, PROBE_MODE, NetlistError, bench_deck, level_text, mos_devices, own_levels, signoff_environment, simulate, subcircuits
FIELDS = ("ids", "vds", "vdss", "vgs")
# a device that carries less than this is off
OFF_AMPS = 1e-7
# a conducting device needs this much vds beyond its saturation voltage
MARGIN_VOLTS = 0.1
# gates on these nets are switches, and every device of the level shifter is logic
CONTROL = re.compile(r"(bias_en|wake|sel_probe|sel_tap|div_en)b?(_late)?", re.I)
LOGIC_CELLS = ("alap_lshift",)
# in an extracted macro every device is the macro's, so the shifters' devices are known by their gates: the shifters'
# own nets, the controller's inputs, and VSS, which only the shifters' always-on pull-up has
LOGIC_GATE = re.compile(r"xls\d+[_/.]\w+|(bias_en|wake|sel_probe|sel_tap|div_en)_c|vss", re.I)


class ListingError(Exception):
    pass


def classify(values, device, cell, gate):
    if cell in LOGIC_CELLS or ".nsg13_lv_" in device or LOGIC_GATE.fullmatch(gate):
        return "logic"
    if CONTROL.fullmatch(gate):
        return "switch"
    if abs(values["ids"]) < OFF_AMPS:
        return "off"
    if abs(values["vds"]) < abs(values["vdss"]):
        return "triode"
    return "saturated" if margin(values) >= MARGIN_VOLTS else "thin"


def margin(values):
    return abs(values["vds"]) - abs(values["vdss"])


def listing_body(devices, inputs):
    lines = [*PROBE_MODE, f"vin probe_src 0 dc {inputs[0]}", ".control"]
    for vin in inputs:
        lines += [f"alter vin dc = {vin}", "op", f"echo point {vin}"]
        lines += [f"print @{device}[{field}]" for device in devices for field in FIELDS]
    return "\n".join(lines + [".endc"])


def read_points(text, devices, inputs):
    points, current = {}, None
    for line in text.splitlines():
        if line.startswith("point "):
            current = points.setdefault(line.split()[1], {})
            continue
        match = re.match(r"@(\S+)\[(\w+)\]\s*=\s*(\S+)", line.strip())
        if current is not None and match:
            try:
                current.setdefault(match[1], {})[match[2]] = float(match[3])
            except ValueError:
                raise ListingError(f"{match[1]}[{match[2]}] is {match[3]!r}")
    for vin in map(str, inputs):
        if vin not in points:
            raise ListingError(f"no operating point at vin = {vin}")
        missing = [device for device in devices if len(points[vin].get(device, {})) != len(FIELDS)]
        if missing:
            raise ListingError(f"{len(missing)} devices without all of {', '.join(FIELDS)} at vin = {vin}, such as {missing[0]}")
    return points


def tabulate(points, found, inputs):
    """(table text, warnings, most devices short of margin at one input, (smallest margin, device, input)).

    The smallest margin is taken over conducting devices that are neither switches nor logic.
    """
    table, warnings, worst, smallest = [], [], 0, None
    for vin in map(str, inputs):
        counts = {"saturated": 0, "thin": 0, "triode": 0, "off": 0, "switch": 0, "logic": 0}
        table.append(f"vin = {vin} V")
        table.append(f"{'device':<48}{'ids':>12}{'vgs':>10}{'vds':>10}{'vdsat':>10}{'margin':>10}  region")
        for device, cell, gate in found:
            values = points[vin][device]
            kind = classify(values, device, cell, gate)
            counts[kind] += 1
            name = device.removeprefix("n.").rsplit(".", 1)[0]
            table.append(f"{name:<48}{values['ids']:>12.3e}{values['vgs']:>10.3f}{values['vds']:>10.3f}"
                         f"{values['vdss']:>10.3f}{margin(values):>10.3f}  {kind}")
            if kind in ("thin", "triode"):
                warnings.append(f"at vin {vin} V: {name} has {margin(values) * 1e3:.0f} mV beyond saturation, "
                                f"vds {values['vds']:.3f} against {values['vdss']:.3f}")
            if kind in ("saturated", "thin", "triode") and (smallest is None or margin(values) < smallest[0]):
                smallest = (margin(values), name, vin)
        table.append("  ".join(f"{count} {kind}" for kind, count in counts.items()))
        table.append("")
        worst = max(worst, counts["thin"] + counts["triode"])
    if smallest is None:
        raise ListingError("no conducting device")
    return "\n".join(table) + "\n", warnings, worst, smallest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating points of every MOS device in alap_ana at both ends of the "
                                     "input range. Each conducting device whose vds is less than 100 mV beyond its "
                                     "saturation voltage is listed and counted (low_margin, the most at one input), "
                                     "and the smallest margin is printed with its device. Closed switches, logic and "
                                     "devices that are off are counted apart. Run by the sign-off tool, which sets "
                                     "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, nargs="+", default=[1.0, 1.3])
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        texts = {name: level_text(name) for name in LEVELS}
        subckts = subcircuits("\n".join([Path(netlist).read_text(), *own_levels(netlist, texts)]))
        found = mos_devices(subckts, "alap_ana", "xdut")
        devices = [device for device, _, _ in found]
        text = simulate(folder, "oplist", bench_deck("alap operating points", header, netlist, texts,
                                                    listing_body(devices, args.vin)))
        points = read_points(text, devices, args.vin)
        table, warnings, worst, smallest = tabulate(points, found, args.vin)
        (folder / "oplist.txt").write_text(table)
    except (OSError, NetlistError, ListingError) as error:
        print(f"oplist.py: {error}", file=sys.stderr)
        return 1
    for warning in warnings:
        print(warning, file=sys.stderr)
    print(f"oplist.py: the smallest margin, {smallest[0] * 1e3:.1f} mV, is {smallest[1]}'s at vin {smallest[2]} V",
          file=sys.stderr)
    print(f"devices = {len(devices)}")
    print(f"low_margin = {worst}")
    print(f"min_margin_mv = {smallest[0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
