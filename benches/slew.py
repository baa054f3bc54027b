import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from levels import LEVELS, MOS, PROBE_MODE, NetlistError, bench_deck, level_text, own_levels, simulate, subcircuits

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from alap_model import Slew  # noqa: E402

MACRO = "alap_macro"
MIM = re.compile(r"cap_(rf)?cmim", re.I)
SUPPLIES = {"vdd", "vss"}
MILLER_HZ = 1e6

Device = namedtuple("Device", "name model nodes parameters")
Stage = namedtuple("Stage", "pair_feedback pair_y sink_feedback sink_y miller")


def instances(text):
    """subcircuits() of a SPICE text with every port and net in lower case."""
    return {name: ([port.lower() for port in ports],
                   [(instance, [node.lower() for node in nodes], model, parameters)
                    for instance, nodes, model, parameters in lines])
            for name, (ports, lines) in subcircuits(text).items()}


def paths_to(subckts, top, path, wanted):
    """Instance paths under one instance of top whose subcircuit is wanted."""
    found = []
    for instance, _, model, _ in subckts[top][1]:
        if model == wanted:
            found.append(f"{path}.{instance}")
        elif model in subckts:
            found += paths_to(subckts, model, f"{path}.{instance}", wanted)
    return found


def flatten(subckts, top, path, nets):
    """Every device under one instance of top, its nodes named by nets where they are top's ports."""
    ports, lines = subckts[top]
    found = []
    for instance, nodes, model, parameters in lines:
        here = f"{path}.{instance}"
        mapped = tuple(nets.get(node, f"{path}/{node}") for node in nodes)
        if model in subckts:
            inner = subckts[model][0]
            if len(inner) != len(mapped):
                raise NetlistError(f"{here} has {len(mapped)} nodes, {model} has {len(inner)} ports")
            found += flatten(subckts, model, here, dict(zip(inner, mapped)))
        else:
            found.append(Device(here, model, mapped, parameters))
    return found


def channel(device):
    return {device.nodes[0], device.nodes[2]}


def first_stage(devices):
    """The follower's input pair by half, the fold sinks by half and the Miller capacitors, found by their connections
    in alap_macro: the pair's gates are on XFB and Y, the sinks join a pair drain to VSS, and the Miller capacitors are
    MIM capacitors from X to a gate."""
    mos = [device for device in devices if MOS.fullmatch(device.model)]
    pair = {}
    for half, gate in (("feedback", "xfb"), ("y", "y")):
        pair[half] = [device for device in mos if device.nodes[1] == gate]
        if not pair[half]:
            raise NetlistError(f"no MOS device in the conveyor has its gate on {gate.upper()}")
    shared = set.intersection(*(channel(device) for device in pair["feedback"] + pair["y"]))
    if len(shared) != 1:
        raise NetlistError(f"the input pair of the conveyor shares {len(shared)} channel nets, not one tail")
    tail = shared.pop()
    sinks = {}
    for half, devices_of_half in pair.items():
        drains = set.union(*(channel(device) for device in devices_of_half)) - {tail}
        if len(drains) != 1:
            raise NetlistError(f"the {half} half of the input pair drains into {sorted(drains)}, not one fold node")
        fold = drains.pop()
        sinks[half] = [device for device in mos if channel(device) == {fold, "vss"}]
        if not sinks[half]:
            raise NetlistError(f"no fold sink joins {fold} to VSS in the conveyor")
    if set(sinks["feedback"]) & set(sinks["y"]):
        raise NetlistError("both halves of the input pair drain into one fold node")
    gates = {device.nodes[1] for device in mos}
    miller = [device for device in devices if MIM.fullmatch(device.model) and "x" in device.nodes[:2]
              and not set(device.nodes[:2]) & SUPPLIES and set(device.nodes[:2]) - {"x"} <= gates]
    if not miller:
        raise NetlistError("no MIM capacitor in the conveyor joins X to a gate")
    return Stage(pair["feedback"], pair["y"], sinks["feedback"], sinks["y"], miller)


def ngspice_name(device):
    return f"n.{device.name}.n{device.model}"


def core_stage(netlist, texts):
    """The first stage of the circuit's own conveyor, as first_stage finds it in alap_macro, drawn and extracted or
    not, with ngspice's names of its devices. alap_macro's own nets keep their names, as they do in its extraction."""
    try:
        given = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"{netlist} cannot be read ({error})")
    subckts = instances("\n".join([given, *own_levels(netlist, texts)]))
    if "alap_ana" not in subckts or MACRO not in subckts:
        raise NetlistError(f"the circuit has no alap_ana or no {MACRO} to read the slew limit from")
    paths = paths_to(subckts, "alap_ana", "xdut", MACRO)
    if len(paths) != 1:
        raise NetlistError(f"alap_ana holds {len(paths)} instances of {MACRO}, not one")
    ports, lines = subckts[MACRO]
    nets = {node: node for _, nodes, _, _ in lines for node in nodes}
    nets.update({port: port for port in ports})
    return first_stage(flatten(subckts, MACRO, paths[0], nets))


def slew_deck(header, netlist, texts, stage, vin, start=()):
    """The closed circuit's operating point with the first stage's currents, and each Miller capacitor alone at
    MILLER_HZ."""
    devices = [*stage.pair_feedback, *stage.pair_y, *stage.sink_feedback, *stage.sink_y]
    copies, reads = [], []
    for k, capacitor in enumerate(stage.miller):
        copies += [f"xmiller{k} miller{k} 0 {capacitor.model} {capacitor.parameters}", f"vmiller{k} miller{k} 0 dc 0 ac 1"]
        reads += [f"let miller{k} = imag(vmiller{k}#branch)", f"print miller{k}"]
    body = "\n".join([
        *PROBE_MODE, f"vin probe_src 0 dc {vin}", *copies, *start, ".control", "op",
        *[f"print @{ngspice_name(device)}[ids]" for device in devices],
        f"ac lin 1 {MILLER_HZ:g} {MILLER_HZ:g}", *reads, ".endc"])
    return bench_deck(f"alap slew limit at {vin} V", header, netlist, texts, body)


def read_slew(text, stage):
    """Slew of the follower from the listing of slew_deck."""
    currents, miller = {}, {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*@(\S+)\[ids\]\s*=\s*(\S+)\s*", line)
        if found:
            currents[found[1].lower()] = found[2]
        found = re.fullmatch(r"\s*miller(\d+)\s*=\s*(\S+)\s*", line)
        if found:
            miller[int(found[1])] = found[2]

    def number(name, value):
        try:
            value = float(value)
        except ValueError:
            raise NetlistError(f"{name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise NetlistError(f"{name} is {value}, not finite")
        return value

    def current(devices):
        total = 0.0
        for device in devices:
            name = ngspice_name(device)
            if name not in currents:
                raise NetlistError(f"the operating point lists no current of {name}")
            total += abs(number(name, currents[name]))
        return total

    if sorted(miller) != list(range(len(stage.miller))):
        raise NetlistError(f"{len(miller)} Miller capacitors measured, expected {len(stage.miller)}")
    capacitance = sum(abs(number(f"miller{k}", value)) for k, value in miller.items()) / (2 * math.pi * MILLER_HZ)
    pair_feedback, pair_y = current(stage.pair_feedback), current(stage.pair_y)
    sink_feedback, sink_y = current(stage.sink_feedback), current(stage.sink_y)
    fold_feedback, fold_y = sink_feedback - pair_feedback, sink_y - pair_y
    if fold_feedback <= 0 or fold_y <= 0:
        raise NetlistError(f"the fold cascodes carry {fold_feedback:.4g} A (XFB half) and {fold_y:.4g} A (Y half) "
                           "at rest, so the first stage is not folded")
    return Slew(tail_a=pair_feedback + pair_y, sink_y_a=sink_y, sink_feedback_a=sink_feedback,
                mirror=fold_y / fold_feedback, miller_farad=capacitance)


def run_slew(folder, header, netlist, vin, start=()):
    texts = {name: level_text(name) for name in LEVELS}
    stage = core_stage(netlist, texts)
    return read_slew(simulate(folder, f"slew_{vin:g}", slew_deck(header, netlist, texts, stage, vin, start)), stage)
