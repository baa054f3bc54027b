#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from levels import (LEVELS, PROBE_MODE, NetlistError, add_lines, bench_deck, carried, cut, leaf_ports,  # noqa: E402
                    level_text, operating_point, own_levels, signoff_environment, simulate)
from settle import MeasureError, read_wrdata
from slew import MACRO, flatten, instances, paths_to, run_slew

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from alap_model import NONE_HZ, ModelError, Noise, Parameters, bandwidth_hz, gain_error_pct, input_noise, laplace  # noqa: E402
from alap_model import closed_loop, edge_settling, model_bandwidth_hz, network_admittances, output_noise_terms  # noqa: E402
from alap_model import slew_currents, slew_rates  # noqa: E402

VIN = 1.15
VREF = 0.75
# the step bench's 1.0 to 1.3 V
STEP_V = 0.3
SOURCE_OHM = 100.0
LOAD_NETWORK = "network_load"
OPEN_HENRY = 1e12
HOLD_FARAD = 1.0
BLOCK_SWEEP = "ac dec 50 1e3 3e9"
CLOSED_SWEEP = "ac dec 50 1e5 3e9"
NOISE_SWEEP = "dec 10 1e5 1e9"

# reading frequencies
RT_HZ = 1e3
LOW_HZ = 1e5
C_TOTAL_HZ = 1e6
NOISE_HZ = 10e6
# poles and the Z branch are read inside the band where the closed loop rolls off, because the follower's own loop
# puts a resonance into fits read lower down
BAND_HZ = 150e6
# the follower's second-order form is fitted across the roll-off, and X's inductance is read in its middle
ALPHA_HZ = (150e6, 250e6)
ZX_HZ = 200e6
# a fitted form that misses its response by more than this at a reading frequency fails
FIT_TOLERANCE = 0.1
CLOSE_FIT = 0.01

# noise groups: the bench's source and reference resistors by name, the devices by model and nets, because an
# extracted macro keeps the schematic's net names but numbers its devices
SOURCE_RESISTOR = "rsrc"
REFERENCE_RESISTOR = "rref"
NETWORK_MODEL = "rsil"
SELECTOR_NETS = {"probe", "y"}
SELECTOR_PREFIX = "xinsel"


class Response:
    """Complex responses of one wrdata file on one frequency sweep."""

    def __init__(self, path, names):
        data, header = read_wrdata(path, 3 * len(names))
        if header is not None and header[0].lower() != "frequency":
            raise MeasureError(f"{path}: scale is {header[0]!r}, not frequency")
        self.frequency = data[:, 0]
        for k in range(1, len(names)):
            if not np.array_equal(data[:, 3 * k], self.frequency):
                raise MeasureError(f"{path}: vector {names[k]} is on another sweep")
        if len(self.frequency) < 2 or self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise MeasureError(f"{path}: frequency must be positive and rising")
        self.values = {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}
        for name, value in self.values.items():
            if np.any(value == 0):
                raise MeasureError(f"{path}: {name} is zero, so the block does not respond")
        self.path = path

    def __getitem__(self, name):
        return self.values[name]


def value_at(frequency, value, at):
    """A complex response at one frequency, with its magnitude and unwrapped phase interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(value == 0) or not np.all(np.isfinite(value)):
        raise MeasureError("a response is zero or not finite")
    where = np.log(at)
    magnitude = np.exp(np.interp(where, np.log(frequency), np.log(np.abs(value))))
    phase = np.interp(where, np.log(frequency), np.unwrap(np.angle(value)))
    return complex(magnitude * np.exp(1j * phase))


def pole_from_phase(normalised, at):
    """Single pole whose phase matches the response, already divided by its low-frequency value, at frequency at."""
    lag = -np.angle(normalised)
    if not 0 < lag < np.pi / 2:
        raise MeasureError(f"a phase lag of {np.degrees(lag):.2f} deg at {at:g} Hz is no single pole")
    return at / math.tan(lag)


def pole_and_delay(normalised, at):
    """Single pole from the magnitude and an excess delay from the phase left over, both at frequency at."""
    magnitude = abs(normalised)
    if not 0 < magnitude <= 1:
        raise MeasureError(f"a magnitude of {magnitude:.4g} at {at:g} Hz is no single pole")
    pole = NONE_HZ if magnitude == 1 else min(at / math.sqrt(1 / magnitude**2 - 1), NONE_HZ)
    delay = -(np.angle(normalised) + math.atan(at / pole)) / (2 * np.pi * at)
    return pole, float(delay)


def second_order(normalised, frequencies):
    """Crossing, lag and zero of (1 + s/wz)/(1 + s/wa + s^2/(wa wl)) fitted in least squares to a response, already
    divided by its low-frequency value, at two frequencies or more. Returns (pole, lag, zero) in Hz.

    The fit solves normalised (1 + a s + b s^2) = 1 + c s, which is linear in a, b and c. On a response of first order
    that system is degenerate, since a zero and a second pole can then cancel anywhere, so the crossing and the lag
    are fitted alone first, and the zero is taken only where they miss the response by more than CLOSE_FIT.
    """
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    value = np.asarray(normalised, dtype=complex)
    if value.shape != s.shape or s.size < 2 or not np.all(np.isfinite(value)) or np.any(value == 0):
        raise MeasureError("a second-order fit needs a finite response, not zero, at two frequencies or more")
    # solved on s over the highest frequency, since s and s^2 differ by nine decades
    scale = np.max(np.abs(s))
    x = s / scale
    columns = np.column_stack([value * x, value * x**2, -x])
    for used in (2, 3):
        terms = columns[:, :used]
        found = np.linalg.lstsq(np.vstack([terms.real, terms.imag]), np.concatenate([1 - value.real, -value.imag]),
                                rcond=None)[0]
        a, b, c = np.append(found, 0.0)[:3] / np.array([scale, scale**2, scale])
        miss = np.abs((1 + c * s) / (1 + a * s + b * s**2) / value - 1)
        if np.max(miss) <= CLOSE_FIT:
            break
    # a root a million times beyond the crossing stands for none
    far = 1e-6 * a**2
    if not a > 0 or b < -far:
        raise MeasureError(f"the fit puts a pole in the right half-plane (a = {a:.4g} s, b = {b:.4g} s^2), "
                           "so no second-order form fits")
    if np.max(miss) > FIT_TOLERANCE:
        k = int(np.argmax(miss))
        raise MeasureError(f"no second-order form fits: it misses the response by {miss[k]:.1%} at "
                           f"{abs(s[k]) / (2 * np.pi):g} Hz")
    lag = min(a / (2 * np.pi * b), NONE_HZ) if b > far else NONE_HZ
    zero = 1 / (2 * np.pi * c) if abs(c) > 1e-6 * a else NONE_HZ
    return float(1 / (2 * np.pi * a)), float(lag), float(zero)


def inductance_and_lag(z, at):
    """L and tau of s L (1 + s tau) from an impedance, less its resistance, at frequency at."""
    omega = 2 * np.pi * at
    if z.imag <= 0:
        raise MeasureError(f"X is not inductive at {at:g} Hz (reactance {z.imag:.4g} ohm)")
    inductance = z.imag / omega
    return inductance, -z.real / (omega**2 * inductance)


def read_network(transfer_low, transfer_band, own_low, own_band, low, band):
    """Rf, its lag, Rg and the capacitance at X from the network's admittances with OUT, X and VREF held.

    transfer: current into X per volt at OUT. own: current into the network per volt at X.
    """
    if transfer_low.real <= 0:
        raise MeasureError(f"the current into X at {low:g} Hz is {transfer_low:.4g} A/V, so Rf is not positive")
    rf = 1 / abs(transfer_low)
    rf_lag = pole_lag(transfer_band * rf, band)
    conductance = own_low.real - 1 / rf
    if conductance <= 0:
        raise MeasureError(f"X's conductance at {low:g} Hz is {own_low.real:.4g} S, no more than Rf's, so Rg is not positive")
    cx = own_band.imag / (2 * np.pi * band)
    if cx <= 0:
        raise MeasureError(f"X's susceptance at {band:g} Hz is {own_band.imag:.4g} S, so it holds no capacitance")
    return rf, rf_lag, 1 / conductance, cx


def pole_lag(normalised, at):
    """Time constant of a single pole with the phase of the normalised response at frequency at."""
    return 1 / (2 * np.pi * pole_from_phase(normalised, at))


def z_node(admittance_rt, admittance_total, admittance_band, rt_hz, total_hz, band_hz):
    """Rt, Ct, Cz and Rz of 1/Rt + s Ct + s Cz/(1 + s Rz Cz) from Z's admittance at three frequencies."""
    conductance = admittance_rt.real
    if conductance <= 0:
        raise MeasureError(f"Z's conductance at {rt_hz:g} Hz is {conductance:.4g} S, so Rt is not positive")
    total = admittance_total.imag / (2 * np.pi * total_hz)
    omega = 2 * np.pi * band_hz
    lost = total - admittance_band.imag / omega
    loss = (admittance_band.real - conductance) / omega
    if lost <= 0 or loss <= 0:
        raise MeasureError(f"Z's admittance at {band_hz:g} Hz shows no series RC branch")
    product = lost / loss
    cz = loss * (1 + product**2) / product
    rz = product / (omega * cz)
    return 1 / conductance, total - cz, cz, rz


def read_parameters(blocks, network):
    """Model parameters from the block responses.

    blocks: {"input": Response(y, z), "feedback": Response(z), "z": Response(z, out)} of the conveyor with Rf's OUT
    end held for AC, network: {"transfer": Response(i), "own": Response(i)} of the feedback network alone.
    """
    def held(name, where):
        return value_at(network[name].frequency, network[name]["i"], where)

    rf, rf_lag, rg, cx = read_network(held("transfer", LOW_HZ), held("transfer", BAND_HZ), held("own", LOW_HZ),
                                 held("own", BAND_HZ), LOW_HZ, BAND_HZ)

    driven, fed, loaded = blocks["input"], blocks["feedback"], blocks["z"]
    frequency = loaded.frequency
    for other in (driven, fed):
        if not np.array_equal(other.frequency, frequency):
            raise MeasureError(f"{other.path} is on another sweep than {loaded.path}")

    def at(value, where):
        return value_at(frequency, value, where)

    # z node and diamond
    zt = loaded["z"]
    rt, ct, cz, rz = z_node(at(1 / zt, RT_HZ), at(1 / zt, C_TOTAL_HZ), at(1 / zt, BAND_HZ), RT_HZ, C_TOTAL_HZ, BAND_HZ)
    gamma = loaded["out"] / zt
    gamma_low = at(gamma, LOW_HZ).real
    gamma_pole, gamma_delay = pole_and_delay(at(gamma, BAND_HZ) / gamma_low, BAND_HZ)

    # z current per volt at Rf's far end and per volt at Y
    s = laplace(frequency)
    yxx, yxo = network_admittances(rf, rf_lag, rg, cx, s)
    from_feedback = fed["z"] / zt
    from_y = driven["z"] / (zt * driven["y"])

    # the current followers' gain, where Zx is still negligible against the network
    beta = at(-from_feedback / yxo, LOW_HZ).real

    # X impedance as the loop sees it: what turns beta Yxo into the measured feedback current
    zx = (-beta * yxo / from_feedback - 1) / yxx
    rx = at(zx, LOW_HZ).real
    lx, lx_lag = inductance_and_lag(at(zx, ZX_HZ) - rx, ZX_HZ)

    # follower gain: the forward current against the feedback current, with the lumped Zx
    alpha_response = from_y * (1 + yxx * (rx + s * lx * (1 + s * lx_lag))) / (beta * yxx)
    alpha = at(alpha_response, LOW_HZ).real
    try:
        alpha_pole, alpha_lag, alpha_zero = second_order([at(alpha_response, f) / alpha for f in ALPHA_HZ], ALPHA_HZ)
    except MeasureError as error:
        raise MeasureError(f"the follower's gain: {error}")

    input_pole = pole_from_phase(at(driven["y"], BAND_HZ) / at(driven["y"], LOW_HZ).real, BAND_HZ)
    return Parameters(input_pole_hz=input_pole, alpha=alpha, alpha_pole_hz=alpha_pole, alpha_lag_hz=alpha_lag,
                      alpha_zero_hz=alpha_zero, rx_ohm=rx, lx_henry=lx, lx_lag_s=lx_lag, beta=beta, rt_ohm=rt,
                      ct_farad=ct, cz_farad=cz, rz_ohm=rz, gamma=gamma_low, gamma_pole_hz=gamma_pole,
                      gamma_delay_s=gamma_delay, rf_ohm=rf, rf_lag_s=rf_lag, rg_ohm=rg, cx_farad=cx)


def read_noise(text, marker):
    """{source: density in V/rtHz} and the total of one noise analysis, printed by `print all` after an echo marker."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise MeasureError(f"the marker {marker!r} is printed {len(starts)} times, not once")
    found = {}
    for line in lines[starts[0] + 1:]:
        if line.strip().startswith("noise marker"):
            break
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, number = match.groups()
        try:
            found[name] = float(number)
        except ValueError:
            raise MeasureError(f"{name} is {number!r}, not a number")
    return noise_totals(found, f"after {marker!r}")


def noise_totals(found, where):
    """(sources, total, gain) of the densities of one noise analysis at one frequency, {name: V/rtHz}."""
    for need in ("onoise_spectrum", "inoise_spectrum"):
        if need not in found:
            raise MeasureError(f"no {need} {where}")
    if not all(math.isfinite(value) and value >= 0 for value in found.values()):
        raise MeasureError(f"a noise density {where} is negative or not finite")
    sources = {name[len("onoise_"):]: value for name, value in found.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    # a source's parts (thermal, flicker, idid...) are listed beside it, so only names that extend no other are kept
    totals = {name: value for name, value in sources.items()
              if not any(name[k] == "_" and name[:k] in sources for k in range(len(name)))}
    total = found["onoise_spectrum"]
    summed = math.sqrt(sum(value**2 for value in totals.values()))
    if total <= 0 or abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the sources {where} add up to {summed:.4g} V/rtHz, not the total {total:.4g}")
    gain = total / found["inoise_spectrum"] if found["inoise_spectrum"] > 0 else math.inf
    return totals, total, gain


def read_raw(path):
    """Names and values, one row a point, of the real vectors in an ngspice ASCII raw file of one plot."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})")
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise MeasureError(f"{path}: no Values section, so it is no ASCII raw file")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: flags are {fields.get('Flags')!r}, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no number of variables or points")
    # the kit's resistor models name their noise sources with spaces ("nr1_body 1/f noise")
    names = re.findall(r"(?m)^\t(\d+)\t([^\t\n]+)\t", head.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise MeasureError(f"{path}: {len(names)} variables listed, expected {count}")
    tokens = body.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the points are not numbered in order")
    return [name for _, name in names], data[:, 1:]


def read_noise_raw(path):
    """Frequencies and, at each, (sources, total, gain) as read_noise gives them, from the raw file of a .noise sweep."""
    names, data = read_raw(path)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not frequency")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    return frequency, [noise_totals(dict(zip(names, row)), f"in {path} at {row[0]:g} Hz") for row in data]


class NoiseGroups:
    """The selector's and the feedback network's devices among the noise sources.

    devices: {instance path: (model, nodes)} of the flattened macro. The feedback network is every rsil resistor, and
    the selector every device whose channel or resistor body reaches PROBE or Y, or that sits on the selector's own
    nets, which keep its instance name in an extraction as in the schematic.
    """

    def __init__(self, devices):
        self.network, self.selector = set(), set()
        for path, (model, nodes) in devices.items():
            ends = {nodes[0], nodes[2]} if re.fullmatch(r"sg13_(hv|lv)_[np]mos", model) else set(nodes[:2])
            if model == NETWORK_MODEL:
                self.network.add(path.lower())
            elif ends & SELECTOR_NETS or f".{SELECTOR_PREFIX}." in path or any(SELECTOR_PREFIX in node for node in nodes):
                self.selector.add(path.lower())
        if not self.network or not self.selector:
            raise NetlistError(f"the macro has {len(self.network)} feedback network and {len(self.selector)} selector "
                               "devices; both groups must hold some")

    def device(self, source):
        # a source is named by its element's kind, the instance path of the kit device and the element inside it
        parts = source.lower().split(".")
        for end in range(len(parts) - 1, 1, -1):
            path = ".".join(parts[1:end])
            if path in self.network or path in self.selector:
                return path
        return None

    def network_source(self, source):
        return source.lower() == REFERENCE_RESISTOR or self.device(source) in self.network

    def selector_source(self, source):
        return self.device(source) in self.selector

    def input_source(self, source):
        return source.lower() == SOURCE_RESISTOR or self.selector_source(source)


def noise_groups(netlist, texts):
    """NoiseGroups of the circuit's own alap_macro, drawn and extracted or not."""
    try:
        given = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"{netlist} cannot be read ({error})")
    subckts = instances("\n".join([given, *own_levels(netlist, texts)]))
    paths = paths_to(subckts, "alap_ana", "xdut", MACRO) if "alap_ana" in subckts and MACRO in subckts else []
    if len(paths) != 1:
        raise NetlistError(f"the circuit holds {len(paths)} instances of {MACRO} under alap_ana, not one")
    ports, lines = subckts[MACRO]
    nets = {node: node for _, nodes, _, _ in lines for node in nodes}
    nets.update({port: port for port in ports})
    return NoiseGroups({device.name: (device.model, device.nodes) for device in flatten(subckts, MACRO, paths[0], nets)})


def group_density(totals, member):
    return math.sqrt(sum(value**2 for name, value in totals.items() if member(name)))


def own_density(totals, groups):
    """Every source but the input and feedback networks."""
    return group_density(totals, lambda name: not groups.input_source(name) and not groups.network_source(name))


def noise_figures(at_x, at_z, input_gain, zt_noise, temperature, groups):
    """Noise block figures from the noise at X and at Z of the conveyor with X open for AC.

    at_x, at_z: (sources, total, gain from the probe source) of read_noise. input_gain: the input network's gain at the
    noise frequency. zt_noise: |Zt| there. The follower's noise at X is every source but the input and feedback
    networks, referred to Y. Z's noise current is the same sources at Z over |Zt|; it holds the X-side output devices,
    whose noise reaches Z through the copies, and the follower's small share through its Miller capacitors.
    """
    sources_x, _, gain_x = at_x
    sources_z, _, _ = at_z
    follower = own_density(sources_x, groups) / (gain_x / input_gain)
    selector = group_density(sources_x, groups.selector_source) / gain_x
    return Noise(follower_v=follower, selector_v=selector, z_current_a=own_density(sources_z, groups) / zt_noise, source_ohm=SOURCE_OHM,
                 temperature_c=temperature, frequency_hz=NOISE_HZ)


def load_network():
    """The feedback network's schematic as a subcircuit of its own name, for the copy that loads OUT in the block deck;
    a few fF of its wiring don't matter beside the pad's 2 pF."""
    text = level_text("alap_fbnet")
    renamed, count = re.subn(r"(?im)^(\.subckt\s+)alap_fbnet\b", rf"\g<1>{LOAD_NETWORK}", text)
    if count != 1:
        raise NetlistError("cells/alap_fbnet.spice has no single .subckt alap_fbnet")
    return re.sub(r"(?im)^\.ends\s+alap_fbnet\b", f".ends {LOAD_NETWORK}", renamed)


def block_deck(folder, header, netlist, vin, start=()):
    """The circuit at its operating point with Rf's OUT end held for AC by a capacitor and fed from vfeed."""
    texts = {name: level_text(name) for name in LEVELS}
    text, out = cut(texts["alap_ana"], "xmac", "FBOUT", "out_feed")
    # OUT keeps a copy of the feedback network as its AC load, held at OUT's voltage so it draws no current
    texts["alap_ana"] = add_lines(text, "alap_ana", [
        f"lfeed out_feed {out} {OPEN_HENRY:g}", f"cfeed out_feed feed_ac {HOLD_FARAD:g}", "vfeed feed_ac 0 dc 0 ac 0",
        "izdrive 0 z dc 0 ac 0",
        f"xload {out} load_x load_end VSS {LOAD_NETWORK}", f"lload load_end {out} {OPEN_HENRY:g}",
        f"cload_end load_end 0 {HOLD_FARAD:g}"])
    files = {name: folder / f"block_{name}.txt" for name in ("input", "feedback", "z")}
    body = "\n".join([
        load_network(), *PROBE_MODE, f"vin probe_src 0 dc {vin} ac 1", *start, ".control", "save xdut.xmac.y xdut.z out",
        BLOCK_SWEEP, f"wrdata {files['input']} v(xdut.xmac.y) v(xdut.z)",
        "alter vin acmag = 0", "alter @v.xdut.vfeed[acmag] = 1",
        BLOCK_SWEEP, f"wrdata {files['feedback']} v(xdut.z)",
        "alter @v.xdut.vfeed[acmag] = 0", "alter @i.xdut.izdrive[acmag] = 1",
        BLOCK_SWEEP, f"wrdata {files['z']} v(xdut.z) v(out)",
        ".endc"])
    return bench_deck(f"alap model blocks at {vin} V", header, netlist, texts, body), files


def network_deck(folder, header, netlist, vin):
    """The feedback network at the circuit's voltages, driven at OUT and then at X, with the other ends held.

    The network is the macro's own, reached at its open pins FBOUT, FBX and VREF, so its drawn wiring comes with it;
    every other pin of the macro is grounded, which leaves the rest of the macro unpowered.
    """
    files = {name: folder / f"network_{name}.txt" for name in ("transfer", "own")}
    out = 2 * vin - VREF
    texts = {name: level_text(name) for name in LEVELS}
    ends = {"FBOUT": "net_out", "FBX": "net_x", "VREF": "net_ref"}
    nodes = " ".join(ends.get(port.upper(), "0") for port in leaf_ports(MACRO))
    return "\n".join([
        "alap model feedback network", f".include {header}", f".include {netlist}", *own_levels(netlist, texts),
        f"xnet {nodes} {MACRO}",
        f"vnet_out net_out 0 dc {out:.6g} ac 1", f"vnet_x net_x 0 dc {vin:.6g} ac 0", f"vnet_ref net_ref 0 dc {VREF} ac 0",
        ".control", BLOCK_SWEEP, f"wrdata {files['transfer']} i(vnet_x)",
        "alter vnet_out acmag = 0", "alter vnet_x acmag = 1", BLOCK_SWEEP, f"wrdata {files['own']} -i(vnet_x)",
        ".endc", ".end", ""]), files


def open_x_texts():
    """The level texts with X open for AC, and the (new, old) pair of the net that the cut made."""
    texts = {name: level_text(name) for name in LEVELS}
    text, net = cut(texts["alap_ana"], "xmac", "FBX", "x_feed")
    texts["alap_ana"] = add_lines(text, "alap_ana", [f"lopen x_feed {net} {OPEN_HENRY:g}"])
    return texts, [("x_feed", net)]


def noise_deck(header, netlist, vin, start=()):
    """The conveyor with X open for AC, noise at X and at Z."""
    texts, pairs = open_x_texts()
    start = carried(start, pairs) if start else []
    point = f"lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1"
    body = "\n".join([
        *PROBE_MODE, f"vin probe_src 0 dc {vin} ac 1", *start, ".control",
        f"noise v(xdut.x) vin {point}", "echo noise marker x", "print all",
        f"noise v(xdut.z) vin {point}", "echo noise marker z", "print all",
        ".endc"])
    return bench_deck(f"alap model noise at {vin} V", header, netlist, texts, body)


def noise_sweep_deck(folder, header, netlist, vin, sweep=NOISE_SWEEP):
    """The conveyor of noise_deck with noise at X and at Z over a sweep, each spectrum written as an ASCII raw file."""
    files = {name: folder / f"noise_{name}_{vin:g}.raw" for name in ("x", "z")}
    # every noise analysis makes a spectrum plot and an integrated one, so the spectra are noise1 and noise3
    body = "\n".join([
        *PROBE_MODE, f"vin probe_src 0 dc {vin} ac 1", ".control", "set filetype=ascii",
        f"noise v(xdut.x) vin {sweep} 1", f"write {files['x']} noise1.all",
        f"noise v(xdut.z) vin {sweep} 1", f"write {files['z']} noise3.all",
        ".endc"])
    return bench_deck(f"alap model noise sweep at {vin} V", header, netlist, open_x_texts()[0], body), files


def closed_noise_deck(output, header, netlist, vin, sweep=NOISE_SWEEP):
    """The full circuit's output noise and its input-referred noise over a sweep."""
    texts = {name: level_text(name) for name in LEVELS}
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin} ac 1", ".control", "set filetype=ascii",
                      f"noise v(out) vin {sweep}", f"write {output} noise1.all", ".endc"])
    return bench_deck(f"alap model closed-loop noise at {vin} V", header, netlist, texts, body)


def block_responses(folder):
    """The block responses that run_blocks leaves in its folder."""
    return {"input": Response(folder / "block_input.txt", ["y", "z"]), "z": Response(folder / "block_z.txt", ["z", "out"])}


def run_noise_sweep(folder, header, netlist, vin, temperature_c, sweep=NOISE_SWEEP):
    """Noise block figures at each point of a sweep, one Noise a point. run_blocks must have run at vin in folder."""
    blocks = block_responses(folder)
    deck, files = noise_sweep_deck(folder, header, netlist, vin, sweep)
    for path in files.values():
        path.unlink(missing_ok=True)
    simulate(folder, f"noise_sweep_{vin:g}", deck)
    frequency, at_x = read_noise_raw(files["x"])
    frequency_z, at_z = read_noise_raw(files["z"])
    if not np.array_equal(frequency, frequency_z):
        raise MeasureError("the noise at X and at Z are on different sweeps")
    groups = noise_groups(netlist, {name: level_text(name) for name in LEVELS})
    found = []
    for k, where in enumerate(frequency):
        input_gain = abs(value_at(blocks["input"].frequency, blocks["input"]["y"], where))
        zt = abs(value_at(blocks["z"].frequency, blocks["z"]["z"], where))
        noise = noise_figures(at_x[k], at_z[k], input_gain, zt, temperature_c, groups)
        found.append(replace(noise, frequency_hz=float(where)))
    return found


def circuit_noise(folder, header, netlist, vin, sweep=NOISE_SWEEP):
    """Frequencies, output noise and input-referred noise of the full circuit from .noise, in V/rtHz."""
    output = folder / f"closed_noise_{vin:g}.raw"
    output.unlink(missing_ok=True)
    simulate(folder, f"closed_noise_{vin:g}", closed_noise_deck(output, header, netlist, vin, sweep))
    names, data = read_raw(output)
    if names[:1] != ["frequency"] or not {"onoise_spectrum", "inoise_spectrum"} <= set(names):
        raise MeasureError(f"{output}: no frequency, onoise_spectrum or inoise_spectrum")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    if np.any(~np.isfinite(data)) or np.any(columns["onoise_spectrum"] <= 0) or np.any(columns["inoise_spectrum"] <= 0):
        raise MeasureError(f"{output}: a noise density is not positive or not finite")
    return columns["frequency"], columns["onoise_spectrum"], columns["inoise_spectrum"]


def closed_deck(output, header, netlist, vin, start=()):
    texts = {name: level_text(name) for name in LEVELS}
    body = "\n".join([*PROBE_MODE, f"vin probe_src 0 dc {vin} ac 1", *start, ".control", "save out", CLOSED_SWEEP,
                      f"wrdata {output} v(out)", ".endc"])
    return bench_deck(f"alap model closed loop at {vin} V", header, netlist, texts, body)


def temperature():
    try:
        value = float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise NetlistError("SIGNOFF_TEMP is not set; the sign-off tool runs this bench")
    except ValueError:
        raise NetlistError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a number")
    return value


def run_blocks(folder, header, netlist, vin, with_noise=True, start=()):
    """Parameters and noise figures of the model from the block benches at one input."""
    deck, files = block_deck(folder, header, netlist, vin, start)
    for path in files.values():
        path.unlink(missing_ok=True)
    simulate(folder, f"blocks_{vin:g}", deck)
    blocks = {"input": Response(files["input"], ["y", "z"]), "feedback": Response(files["feedback"], ["z"]),
              "z": Response(files["z"], ["z", "out"])}

    deck, files = network_deck(folder, header, netlist, vin)
    for path in files.values():
        path.unlink(missing_ok=True)
    simulate(folder, f"network_{vin:g}", deck)
    network = {name: Response(path, ["i"]) for name, path in files.items()}
    parameters = read_parameters(blocks, network)
    if not with_noise:
        return parameters, None

    text = simulate(folder, f"noise_{vin:g}", noise_deck(header, netlist, vin, start))
    frequency = blocks["z"].frequency
    input_gain = abs(value_at(frequency, blocks["input"]["y"], NOISE_HZ))
    zt_noise = abs(value_at(frequency, blocks["z"]["z"], NOISE_HZ))
    noise = noise_figures(read_noise(text, "noise marker x"), read_noise(text, "noise marker z"), input_gain, zt_noise,
                          temperature(), noise_groups(netlist, {name: level_text(name) for name in LEVELS}))
    return parameters, noise


def circuit_bandwidth(folder, header, netlist, vin, start=()):
    output = folder / f"closed_{vin:g}.txt"
    output.unlink(missing_ok=True)
    simulate(folder, f"closed_{vin:g}", closed_deck(output, header, netlist, vin, start))
    closed = Response(output, ["out"])
    return bandwidth_hz(closed.frequency, closed["out"])


def parameter_figures(p):
    return {
        "input_pole_mhz": p.input_pole_hz / 1e6, "alpha": p.alpha, "alpha_pole_mhz": p.alpha_pole_hz / 1e6,
        "alpha_lag_mhz": p.alpha_lag_hz / 1e6, "alpha_zero_mhz": p.alpha_zero_hz / 1e6, "rx_ohm": p.rx_ohm,
        "lx_nh": p.lx_henry * 1e9, "lx_lag_ps": p.lx_lag_s * 1e12, "beta": p.beta,
        "rt_mohm": p.rt_ohm / 1e6, "ct_pf": p.ct_farad * 1e12, "cz_pf": p.cz_farad * 1e12, "rz_ohm": p.rz_ohm,
        "gamma": p.gamma, "gamma_pole_mhz": p.gamma_pole_hz / 1e6, "gamma_delay_ps": p.gamma_delay_s * 1e12,
        "rf_ohm": p.rf_ohm, "rf_lag_ps": p.rf_lag_s * 1e12,
        "rg_ohm": p.rg_ohm, "cx_pf": p.cx_farad * 1e12,
    }


def slew_figures(p, slew):
    """The slew limit and the settling of the step bench's step, 1% and 0.1%, per edge and the slower edge."""
    settled = edge_settling(p, slew, STEP_V)
    rise, fall = slew_currents(slew)
    rise_rate, fall_rate = slew_rates(slew)
    return {"model_settle_ns": max(settled["rise"][0], settled["fall"][0]) * 1e9,
            "model_settle_rise_ns": settled["rise"][0] * 1e9, "model_settle_fall_ns": settled["fall"][0] * 1e9,
            "model_settle_fine_ns": max(settled["rise"][1], settled["fall"][1]) * 1e9,
            "slew_rise_ua": rise * 1e6, "slew_fall_ua": fall * 1e6, "slew_rise_v_us": rise_rate / 1e6,
            "slew_fall_v_us": fall_rate / 1e6, "tail_ua": slew.tail_a * 1e6, "sink_y_ua": slew.sink_y_a * 1e6,
            "sink_feedback_ua": slew.sink_feedback_a * 1e6, "mirror": slew.mirror, "miller_pf": slew.miller_farad * 1e12}


def figures(p, noise, circuit_hz, slew):
    model_hz = model_bandwidth_hz(p)
    found = {"bw_error_pct": abs(model_hz / circuit_hz - 1) * 100, "model_bw_mhz": model_hz / 1e6,
             "circuit_bw_mhz": circuit_hz / 1e6, "gain_error_pct": gain_error_pct(p),
             "input_noise_nv": input_noise(p, noise) * 1e9, "follower_noise_nv": noise.follower_v * 1e9,
             "selector_noise_nv": noise.selector_v * 1e9, "z_noise_pa": noise.z_current_a * 1e12}
    found.update(slew_figures(p, slew))
    found.update(parameter_figures(p))
    return found


def write_responses(path, closed, p):
    """The circuit's and the model's closed-loop gain in dB on the circuit's sweep, for the datasheet's plot."""
    model = closed_loop(p, closed.frequency)
    table = np.column_stack([closed.frequency, 20 * np.log10(np.abs(closed["out"])), 20 * np.log10(np.abs(model))])
    np.savetxt(path, table, fmt="%.6e", header="frequency_hz circuit_db model_db")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The closed-loop model of alap: block benches of the circuit at its "
                                     "operating point (the conveyor with Rf's OUT end held for AC, Z driven, the "
                                     "feedback network alone, and .noise with X open), the model's bandwidth, gain "
                                     "error and input noise from their lumped parameters, the settling of the step "
                                     "bench's step with the follower's slew limit read from its first stage's "
                                     "operating point and Miller capacitors, and the full circuit's "
                                     "closed-loop bandwidth beside it. Run by the sign-off tool, which sets "
                                     "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP.")
    parser.add_argument("--vin", type=float, default=VIN, help="probe pin voltage (default 1.15 V)")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
        start = operating_point(folder, header, netlist, args.vin)
        parameters, noise = run_blocks(folder, header, netlist, args.vin, start=start)
        circuit_hz = circuit_bandwidth(folder, header, netlist, args.vin, start)
        slew = run_slew(folder, header, netlist, args.vin, start)
        found = figures(parameters, noise, circuit_hz, slew)
        terms = output_noise_terms(parameters, noise)
        write_responses(folder / "model_response.txt", Response(folder / f"closed_{args.vin:g}.txt", ["out"]),
                        parameters)
    except (MeasureError, NetlistError, ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    listed = ", ".join(f"{name} {value * 1e9:.3g}" for name, value in terms.items())
    print(f"model.py: output noise at {NOISE_HZ / 1e6:g} MHz in nV/rtHz: {listed}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
