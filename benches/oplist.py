#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from levels import LEVELS, PROBE_MODE, NetlistError, bench_deck, level_text, mos_devices, signoff_environment, simulate, subcircuits
FIELDS = ("ids", "vds", "vdss", "vgs")
# a device that carries less than this is off
OFF_AMPS = 1e-7
# gates on these nets are switches, and every device of the level shifter is logic
CONTROL = re.compile(r"(bias_en|wake|sel_probe|sel_tap|div_en)b?(_late)?", re.I)
LOGIC_CELLS = ("alap_lshift",)


class ListingError(Exception):
    pass


def classify(values, device, cell, gate):
    if cell in LOGIC_CELLS or ".nsg13_lv_" in device:
        return "logic"
    if CONTROL.fullmatch(gate):
        return "switch"
    if abs(values["ids"]) < OFF_AMPS:
        return "off"
    return "saturated" if abs(values["vds"]) >= abs(values["vdss"]) else "triode"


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating points of every MOS device in alap_ana at both ends of the "
                                     "input range, with each conducting device that sits below its saturation voltage "
                                     "listed. Closed switches, logic and devices that are off are counted apart. Run "
                                     "by the sign-off tool, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--vin", type=float, nargs="+", default=[1.0, 1.3])
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        texts = {name: level_text(name) for name in LEVELS}
        subckts = subcircuits(Path(netlist).read_text() + "\n" + texts["alap_core"] + "\n" + texts["alap_ana"])
        found = mos_devices(subckts, "alap_ana", "xdut")
        devices = [device for device, _, _ in found]
        text = simulate(folder, "oplist", bench_deck("alap operating points", header, netlist, texts,
                                                    listing_body(devices, args.vin)))
        points = read_points(text, devices, args.vin)
        worst = 0
        with open(folder / "oplist.txt", "w") as table:
            for vin in map(str, args.vin):
                counts = {"saturated": 0, "triode": 0, "off": 0, "switch": 0, "logic": 0}
                table.write(f"vin = {vin} V\n{'device':<48}{'ids':>12}{'vgs':>10}{'vds':>10}{'vdsat':>10}  region\n")
                for device, cell, gate in found:
                    values = points[vin][device]
                    kind = classify(values, device, cell, gate)
                    counts[kind] += 1
                    name = device.removeprefix("n.").rsplit(".", 1)[0]
                    table.write(f"{name:<48}{values['ids']:>12.3e}{values['vgs']:>10.3f}{values['vds']:>10.3f}"
                                f"{values['vdss']:>10.3f}  {kind}\n")
                    if kind == "triode":
                        print(f"at vin {vin} V: {name} below saturation, vds {values['vds']:.3f} against {values['vdss']:.3f}",
                              file=sys.stderr)
                table.write("  ".join(f"{count} {kind}" for kind, count in counts.items()) + "\n\n")
                worst = max(worst, counts["triode"])
    except (OSError, NetlistError, ListingError) as error:
        print(f"oplist.py: {error}", file=sys.stderr)
        return 1
    print(f"devices = {len(devices)}")
    print(f"unsaturated = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
