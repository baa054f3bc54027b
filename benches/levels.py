"""The hierarchy above the leaf cells, as the command benches simulate it."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
# bottom up; a level that the netlist defines, drawn and extracted, holds every level below it
LEVELS = ("alap_core", "alap_macro", "alap_ana")
MOS = re.compile(r"sg13_(hv|lv)_[np]mos", re.I)
OTHER_KIT_DEVICES = re.compile(r"cparasitic|rsil|rppd|rhigh|cap_(rf)?cmim|isolbox|d?p?antenna|[np]tap1", re.I)


# controls of the probing mode, as the deck benches set them
PROBE_MODE = ["vcben cben 0 {vdd_core}", "vcwake cwake 0 0", "vcsp csp 0 {vdd_core}", "vcst cst 0 0", "vcdiv cdiv 0 0"]


class NetlistError(Exception):
    pass


def signoff_environment():
    """The run folder, header and netlist that the sign-off tool gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise NetlistError(f"{missing} is not set; the sign-off tool runs this bench")


def level_text(name):
    """A level's own subcircuit, without the .include lines that pull in its leaves."""
    text = (CELLS / f"{name}.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model, parameters)])} of every .subckt in a SPICE text."""
    found, current = {}, None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = re.sub(r"\s+\$\s.*|;.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w and w.lower() != "params:"], [])
        elif first == ".ends":
            current = None
        elif current and first.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            parameters = " ".join(w for w in words[1:] if "=" in w)
            found[current][1].append((first, plain[:-1], plain[-1].lower(), parameters))
    return found


def mos_devices(subckts, top, instance):
    """(ngspice name, cell, gate net inside that cell) of every MOS device under one instance of a subcircuit."""
    found = []
    for name, nodes, model, _ in subckts[top][1]:
        path = f"{instance}.{name}"
        if MOS.fullmatch(model):
            found.append((f"n.{path}.n{model}", top, nodes[1].lower()))
        elif OTHER_KIT_DEVICES.fullmatch(model):
            continue
        elif model in subckts:
            found += mos_devices(subckts, model, path)
        else:
            raise NetlistError(f"{path} uses {model}, which is neither a kit device nor a subcircuit here")
    return found


def leaf_ports(leaf):
    found = subcircuits((CELLS / f"{leaf}.spice").read_text()).get(leaf.lower())
    if not found:
        raise NetlistError(f"no .subckt {leaf}")
    return found[0]


def cut(text, instance, port, new="brk"):
    """Move one port of an instance onto the net new. Returns the text and the net it left."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance:
            nodes, leaf = words[1:-1], words[-1]
            ports = leaf_ports(leaf)
            if len(ports) != len(nodes):
                raise NetlistError(f"{instance} has {len(nodes)} nodes, {leaf} has {len(ports)} ports")
            names = [name.upper() for name in ports]
            if port.upper() not in names:
                raise NetlistError(f"{leaf} has no port {port}")
            position = names.index(port.upper())
            net = nodes[position]
            nodes[position] = new
            lines[index] = " ".join([words[0], *nodes, leaf])
            return "\n".join(lines), net
    raise NetlistError(f"no instance {instance}")


def add_lines(text, level, lines):
    """The text with lines added at the end of the subcircuit level."""
    found = re.subn(rf"(?im)^\.ends\s+{level}\s*$", lambda _: "\n".join([*lines, f".ends {level}"]), text)
    if found[1] != 1:
        raise NetlistError(f"no single .ends {level}")
    return found[0]


def defined_in(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"{netlist} cannot be read ({error})")
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def own_levels(netlist, levels):
    """The level texts above the highest level that the netlist defines. A drawn level comes extracted in the netlist."""
    given = defined_in(netlist)
    drawn = [k for k, name in enumerate(LEVELS) if name in given]
    return [levels[name] for name in LEVELS[drawn[-1] + 1 if drawn else 0:]]


def nodesets(text):
    """.nodeset lines for every circuit node that an ngspice `print all` after an operating point lists."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*", line, re.I)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NetlistError(f"operating point of {match[1]} is {match[2]!r}, not a number")
        found.append(f".nodeset v({match[1]})={value:.9g}")
    if not found:
        raise NetlistError("the operating point run listed no node voltage")
    return found


def carried(start, pairs, prefix="xdut."):
    """start with a .nodeset line for each net that a cut made, at the voltage of the net it was cut from.

    A new net left at 0 V can lead Newton to another operating point of the boosted loops, so every cut net gets one.
    """
    values = {}
    for line in start:
        match = re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line)
        if not match:
            raise NetlistError(f"not a .nodeset line: {line!r}")
        values[match[1].lower()] = match[2]
    added = []
    for new, old in pairs:
        value = values.get(f"{prefix}{old}".lower())
        if value is None:
            raise NetlistError(f"the operating point has no voltage for {prefix}{old}, which {new} was cut from")
        added.append(f".nodeset v({prefix}{new.lower()})={value}")
    return [*start, *added]


def operating_point(folder, header, netlist, vin):
    """.nodeset lines from the closed circuit at one probe voltage.

    Decks that open a loop start from them: Newton then converges without gmin stepping, which took most of each
    run's time, and lands on the same operating point within the run's tolerance.
    """
    texts = {name: level_text(name) for name in LEVELS}
    # the shunt lets Newton find a node that a wiring slip leaves floating, as the zres decks do
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin}", ".option rshunt=1e12", ".control", "op", "print all",
                      ".endc"])
    return nodesets(simulate(folder, "operating_point", bench_deck(f"alap operating point at {vin} V", header, netlist,
                                                                    texts, body)))


def bench_deck(title, header, netlist, levels, body):
    """A deck with the fixture of the benches, the given level texts and the bench's own lines."""
    return "\n".join([title, f".include {header}", f".include {netlist}", *own_levels(netlist, levels),
                      f".include {BENCHES / 'fixture.spice'}", f".include {BENCHES / 'controls.spice'}", body, ".end", ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode or bad:
        raise NetlistError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return done.stdout
