#!/usr/bin/env python3
"""Write a Yosys JSON netlist mapped onto sg13g2 standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

FORBIDDEN_CELLS = ("sg13g2_sighold", "sg13g2_decap_", "sg13g2_fill_", "sg13g2_antenna")
SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        lines = kit.read().splitlines()

    # join continuation lines before reading the .subckt headers
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def pick_top(modules, name):
    if name:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the netlist")
        return name
    tops = [key for key, module in modules.items() if "top" in module.get("attributes", {})]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module, candidates: {tops}")
    return tops[0]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def name_nets(module, pin_order):
    names = {}
    taken = set()

    def claim(bit, name):
        if name.lower() in taken:
            raise NetlistError(f"net name {name} is used twice")
        taken.add(name.lower())
        names[bit] = name

    for supply in SUPPLY_PINS:
        taken.add(supply.lower())

    ports = module["ports"]
    by_upper = {port.upper(): port for port in ports}
    if pin_order:
        missing = set(by_upper) - set(pin_order)
        extra = set(pin_order) - set(by_upper)
        if missing or extra:
            raise NetlistError(f"pin list does not match the module ports "
                               f"(missing {sorted(missing)}, unknown {sorted(extra)})")
    else:
        pin_order = [port.upper() for port in ports]

    pins = []
    for pin in pin_order:
        port = ports[by_upper[pin]]
        bits = port["bits"]
        for index, bit in enumerate(bits):
            name = pin if len(bits) == 1 else f"{pin}_{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}, which needs a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are the same net, "
                                   f"which needs a buffer between them")
            claim(bit, name)
            pins.append((name, port["direction"], bit))

    # internal nets keep their RTL name where they have one
    for netname, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if name.lower() in taken:
                continue
            claim(bit, name)

    return names, pins


def convert(netlist, kit_pins, top, pin_order):
    modules = netlist["modules"]
    top = pick_top(modules, top)
    module = modules[top]
    names, pins = name_nets(module, pin_order)

    counter = 0

    def net(bit):
        nonlocal counter
        if bit not in names:
            counter += 1
            while f"net{counter}" in names.values():
                counter += 1
            names[bit] = f"net{counter}"
        return names[bit]

    drivers = {}
    loads = {}
    for name, direction, bit in pins:
        if direction == "input":
            drivers.setdefault(bit, []).append(f"pin {name}")
        else:
            loads.setdefault(bit, []).append(f"pin {name}")

    lines = []
    instances = set()
    for cellname, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        label = f"{kind} instance {cellname}"
        if kind not in kit_pins:
            raise NetlistError(f"{label}: no such cell in the kit SPICE library")
        if kind.startswith(FORBIDDEN_CELLS):
            raise NetlistError(f"{label}: cell type not allowed in this netlist")

        directions = dict(cell.get("port_directions", {}))
        known = modules.get(kind, {}).get("ports", {})
        for port, info in known.items():
            directions.setdefault(port, info["direction"])

        connections = cell["connections"]
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise NetlistError(f"{label}: pins {sorted(unknown)} are not in the kit subcircuit")

        instance = "X" + spice_name(cellname)
        if instance.lower() in instances:
            raise NetlistError(f"{label}: instance name {instance} is used twice")
        instances.add(instance.lower())

        nodes = []
        for pin in kit_pins[kind]:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{label}: pin {pin} has {len(bits)} bits")
                bit = bits[0]
                if isinstance(bit, str):
                    raise NetlistError(f"{label}: pin {pin} is tied to constant {bit}, "
                                       f"which needs a tie cell")
                direction = directions.get(pin)
                if direction == "output":
                    drivers.setdefault(bit, []).append(f"{instance}.{pin}")
                elif direction == "input":
                    loads.setdefault(bit, []).append(f"{instance}.{pin}")
                else:
                    raise NetlistError(f"{label}: direction of pin {pin} is unknown")
                nodes.append(net(bit))
            elif pin in SUPPLY_PINS:
                nodes.append(pin)
            elif directions.get(pin) == "output":
                nodes.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"{label}: input pin {pin} is not connected")
        lines.append(" ".join([instance] + nodes + [kind]))

    for bit, where in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {net(bit)} has no driver ({', '.join(where)})")
    for bit, where in drivers.items():
        if len(where) > 1:
            raise NetlistError(f"net {net(bit)} has several drivers ({', '.join(where)})")

    header = [name for name, _, _ in pins] + list(SUPPLY_PINS)
    return top, header, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("kit", help="kit standard-cell SPICE library, read for pin order")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", help="module to write, by default the one marked top")
    parser.add_argument("--pins", nargs="+", help="subcircuit pin order, upper case, without VDD VSS")
    args = parser.parse_args()

    try:
        with open(args.netlist) as source:
            netlist = json.load(source)
        kit_pins = read_kit_pins(args.kit)
        top, header, lines = convert(netlist, kit_pins, args.top, args.pins)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"netlist_spice: {args.netlist}: {error}")

    text = [f"* generated by logic/netlist_spice.py from the Yosys netlist of {top}, do not edit",
            f".subckt {top} {' '.join(header)}"]
    text += lines
    text.append(f".ends {top}")
    with open(args.output, "w") as output:
        output.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
