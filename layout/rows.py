import math
import os
import re


# netlist

# kit transistors: kind, PCell and gate oxide
MOS_MODELS = {
    "sg13_hv_nmos": ("n", "nmosHV", "thick"),
    "sg13_hv_pmos": ("p", "pmosHV", "thick"),
    "sg13_lv_nmos": ("n", "nmos", "thin"),
    "sg13_lv_pmos": ("p", "pmos", "thin"),
}
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
WELL_MODELS = ("isolbox",)
IGNORED_MODELS = ("cparasitic",)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Device:
    """One kit device of a flattened block, sizes in um."""

    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.oxide = None
        if model in MOS_MODELS:
            self.kind, _, self.oxide = MOS_MODELS[model]
        elif model in RESISTOR_MODELS:
            self.kind = "r"
        elif model in CAPACITOR_MODELS:
            self.kind = "c"
        else:
            self.kind = "well"
        self.w = micron(params, "w", name)
        self.l = micron(params, "l", name)
        self.fingers = int(params.get("ng", "1")) if self.kind in ("n", "p") else 1
        if self.fingers < 1:
            raise NetlistError(f"{name}: ng={self.fingers}")

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def bulk(self):
        return self.nets[-1] if self.kind != "c" else None

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets}, w={self.w:g}, l={self.l:g}, ng={self.fingers})"


class Block:
    """A subcircuit flattened to kit devices, with its ports."""

    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = ports
        self.devices = devices

    def __getitem__(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise NetlistError(f"{self.name} has no device {name}") from None

    def __contains__(self, name):
        return name in self.devices

    def of_kind(self, *kinds):
        return {name: device for name, device in self.devices.items() if device.kind in kinds}


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def micron(params, key, name):
    if key not in params:
        raise NetlistError(f"{name} has no {key}")
    return round(value(params[key]) * 1e6, 6)


def logical_lines(path):
    # joins continuations and drops comments, inline ones included
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$", 1)[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation with nothing to continue")
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
    return lines


def read_subcircuits(path, found=None):
    """Every .subckt of a file and of its .include files, by lower-case name."""
    found = {} if found is None else found
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            included = words[1].strip("'\"")
            read_subcircuits(os.path.join(os.path.dirname(path), included), found)
        elif keyword == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends with no .subckt")
            found[current[0].lower()] = current
            current = None
        elif current:
            current[2].append(words)
    if current:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def read_block(path, top, prefixes=None):
    """Flattens subcircuit top of path down to kit devices.

    A child's devices and inner nets are named with the prefix of its instance
    (prefixes maps instance name to prefix; by default the instance name without
    its leading x), so XMT in xvf becomes vf.MT and its net tail vf.tail.
    """
    subcircuits = read_subcircuits(path)
    if top.lower() not in subcircuits:
        raise NetlistError(f"{path} has no subcircuit {top}")
    name, ports, _ = subcircuits[top.lower()]
    prefixes = {key.lower(): prefix for key, prefix in (prefixes or {}).items()}
    spelling = {port.lower(): port for port in ports}
    devices = {}

    def net_name(net, prefix, binding):
        key = net.lower()
        if key in binding:
            return binding[key]
        full = f"{prefix}.{net}" if prefix else net
        return spelling.setdefault(full.lower(), full)

    def expand(subcircuit, prefix, binding, depth):
        if depth > 8:
            raise NetlistError(f"{subcircuit} nests too deep")
        for words in subcircuits[subcircuit][2]:
            instance = words[0]
            if instance.startswith("."):
                continue
            if instance[0].lower() != "x":
                raise NetlistError(f"{subcircuit}: {instance} is no subcircuit instance")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            params = {key.lower(): text for key, text in params.items()}
            model = nodes.pop().lower()
            nets = [net_name(net, prefix, binding) for net in nodes]
            if model in IGNORED_MODELS:
                continue
            if "m" in params and value(params["m"]) != 1:
                raise NetlistError(f"{subcircuit}: {instance} has m={params['m']}; repeat the instance instead")
            local = instance[1:]
            full = f"{prefix}.{local}" if prefix else local
            if model in MOS_MODELS or model in RESISTOR_MODELS or model in CAPACITOR_MODELS or model in WELL_MODELS:
                expected = 4 if model in MOS_MODELS else 2 if model in CAPACITOR_MODELS else 3
                if len(nets) != expected:
                    raise NetlistError(f"{subcircuit}: {instance} has {len(nets)} nets, {model} takes {expected}")
                if full in devices:
                    raise NetlistError(f"two devices are named {full}")
                devices[full] = Device(full, model, tuple(nets), params)
            elif model in subcircuits:
                child_ports = subcircuits[model][1]
                if len(child_ports) != len(nets):
                    raise NetlistError(f"{subcircuit}: {instance} gives {len(nets)} nets to {len(child_ports)} ports")
                if prefix:
                    raise NetlistError(f"{subcircuit}: {instance} is a second level of hierarchy")
                child_prefix = prefixes.get(instance.lower(), instance[1:].lower())
                child_binding = {port.lower(): net for port, net in zip(child_ports, nets)}
                expand(model, child_prefix, child_binding, depth + 1)
            else:
                raise NetlistError(f"{subcircuit}: {instance} uses {model}, which is neither a kit device nor read")

    expand(top.lower(), "", {}, 0)
    if not devices:
        raise NetlistError(f"{top} holds no device")
    return Block(name, ports, devices)


# device units

def drawn(device, max_finger=10.0):
    """Finger width, length and finger count as drawn.

    A finger wider than max_finger is drawn as several in parallel, to keep the rows low.
    """
    fingers = device.fingers * math.ceil(device.w / device.fingers / max_finger - 1e-6)
    return device.w / fingers, device.l, fingers


def centroid(block, first, second, max_finger=10.0):
    """abba groups of units near two fingers each, a dummy at each end."""
    fingers = drawn(block[first], max_finger)[2]
    if drawn(block[second], max_finger)[2] != fingers:
        raise NetlistError(f"{first} and {second} have different finger counts")
    choices = [units for units in range(2, fingers + 1, 2) if fingers % units == 0]
    if not choices:
        raise NetlistError(f"{first} has {fingers} fingers, which no abba pattern splits")
    units = min(choices, key=lambda count: abs(fingers / count - 2))
    return " ".join(["dmy"] + [first, second, second, first] * (units // 2) + ["dmy"])


# drawing

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal4.pin": (50, 2), "Metal5.pin": (67, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# geometry (um)
WIRE = 0.30
VIA = 0.19
PITCH = 0.60
UNIT_GAP = 0.8
RESISTOR_GAP = 1.0
RING = 0.40
RING_CLEAR = 1.0
# rings this far apart leave 2.0 um of p-well between the n-wells of two p groups (NW.b1 asks 1.8 um
# across nets) and 2.8 um from a thick group's ThickGateOx to a thin group's active (TGO.b, 0.27 um)
BLOCK_GAP = 3.4
GATE_Y = 0.42
DRAIN_Y = 1.05
SOURCE_Y = -0.85
RING_LOW = -1.50
TRACK_LOW = -1.50
TRACK_HIGH = 1.70
ROW_GAP = 7.0
CAP_GAP = 3.0

# isolated p-well: the kit's isolbox ring is 1.05 um wide, and the well's own ring keeps its distance from it
ISO_RING = 1.05
ISO_CLEAR = 1.0


def grid(number):
    return int(round(number * 200)) * 5


class Drawing:
    """A flat layout cell built row by row from a block's devices.

    A row is a list of groups (kind, well, units) or (kind, well, units, options):
    kind is "n", "p" or "r", well the net of the group's guard ring (for resistors
    their bulk net), and units the space-separated device names, one per unit, with
    dmy for a dummy. A device named in k units is split into k equal units. A MOS
    group holds devices of one gate oxide, and a thick one lies in ThickGateOx. Options:
    "isolation" names the block's isolbox device that the group sits in (n groups
    only), "orientation" is "vertical" (default) or "horizontal" for a resistor group.
    """

    def __init__(self, block, substrate="VSS", max_finger=10.0):
        # pya exists only inside KLayout, and the netlist half of this module also runs under plain python
        import pya

        self.pya = pya
        self.block = block
        self.substrate = substrate
        self.max_finger = max_finger
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(block.name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.risers = []   # (row, side, net, x, y)
        self.row_cells = []
        self.row_heights = []
        self.margins = []  # room beyond the guard rings, below and above each row
        self.width = 0.0
        self.trunk = {}
        self.tracks = {}
        self.reach = {}
        self.base = []
        self.counts = {}

    # shapes

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(self.pya.Box(grid(x1), grid(y1), grid(x2), grid(y2)))

    def square(self, cell, layer, x, y, size):
        x, y, half = grid(x), grid(y), grid(size / 2)
        cell.shapes(self.index[layer]).insert(self.pya.Box(x - half, y - half, x + half, y + half))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer]).insert(self.pya.Text(text, self.pya.Trans(grid(x), grid(y))))

    def stack(self, cell, x, y, low, high):
        # pads long enough for the minimum areas of Metal1 and Metal2
        pads = {1: (0.30, 0.34), 2: (0.50, 0.30)}
        for level in range(low, high + 1):
            w, h = pads.get(level, (WIRE, WIRE))
            self.rect(cell, METALS[level - 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
            if level < high:
                self.square(cell, VIAS[level - 1], x, y, VIA)

    def strap(self, cell, x1, x2, y):
        middle, half = (x1 + x2) / 2, max(x2 - x1 + WIRE, 0.5) / 2
        self.rect(cell, "Metal2", middle - half, y - WIRE / 2, middle + half, y + WIRE / 2)

    def contacts(self, cell, x1, y1, x2, y2):
        # one row or column of contacts along a strip, 0.36 um pitch
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.16) / 0.36) + 1)
        start = (length - (count - 1) * 0.36) / 2
        for i in range(count):
            if horizontal:
                self.square(cell, "Cont", x1 + start + i * 0.36, (y1 + y2) / 2, 0.16)
            else:
                self.square(cell, "Cont", (x1 + x2) / 2, y1 + start + i * 0.36, 0.16)

    def pcell(self, cell, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        cell.insert(self.pya.CellInstArray(variant.cell_index(), self.pya.Trans(rotation, False, grid(x), grid(y))))
        return variant

    # devices

    def unit(self, cell, row, x, model, nets, finger_w, length, fingers):
        """One fingered MOS unit of a kit model at x, gate and drain taken up, source down; returns its width."""
        drain, gate, source = nets
        variant = self.pcell(cell, MOS_MODELS[model][1],
                             {"w": f"{finger_w * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, 0)
        first, offset, spacing = self.columns(variant, model, fingers)
        pitch = length + spacing
        column = [x + first + i * pitch for i in range(fingers + 1)]
        width = 2 * first + fingers * pitch
        top = finger_w

        # gate bar and contact over the first source column
        self.rect(cell, "GatPoly", x - 0.05, top + 0.22, x + width + 0.05, top + 0.62)
        for i in range(fingers):
            left = column[i] + offset
            self.rect(cell, "GatPoly", left, top, left + length, top + 0.62)
        self.square(cell, "Cont", column[0], top + GATE_Y, 0.16)
        self.stack(cell, column[0], top + GATE_Y, 1, 3)
        self.risers.append((row, "high", gate, column[0], top + GATE_Y))

        # drain columns up to their strap
        drains = column[1::2]
        for xc in drains:
            self.rect(cell, "Metal1", xc - 0.15, top, xc + 0.15, top + DRAIN_Y + 0.15)
            self.square(cell, "Via1", xc, top + DRAIN_Y, VIA)
        self.strap(cell, drains[0], drains[-1], top + DRAIN_Y)
        self.stack(cell, drains[0], top + DRAIN_Y, 2, 3)
        self.risers.append((row, "high", drain, drains[0], top + DRAIN_Y))

        # source columns down to theirs
        sources = column[0::2]
        for xc in sources:
            self.rect(cell, "Metal1", xc - 0.15, SOURCE_Y - 0.15, xc + 0.15, 0)
            self.square(cell, "Via1", xc, SOURCE_Y, VIA)
        self.strap(cell, sources[0], sources[-1], SOURCE_Y)
        self.stack(cell, sources[0], SOURCE_Y, 2, 3)
        self.risers.append((row, "low", source, sources[0], SOURCE_Y))
        return width

    def columns(self, variant, model, fingers):
        """First contact column, its gate's offset from it and the pitch less the gate length, as the PCell draws them."""
        cuts = sorted({shape.bbox().center().x for shape in variant.shapes(self.index["Cont"]).each()})
        # the thin PMOS PCell draws each gate twice
        gates = sorted({(shape.bbox().left, shape.bbox().width())
                        for shape in variant.shapes(self.index["GatPoly"]).each()})
        if len(cuts) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"the {model} PCell drew {len(cuts)} contact columns and {len(gates)} gates "
                               f"for {fingers} fingers")
        dbu = self.layout.dbu
        left, length = gates[0]
        return round(cuts[0] * dbu, 6), round((left - cuts[0]) * dbu, 6), round((cuts[1] - cuts[0] - length) * dbu, 6)

    def resistor(self, cell, row, x, device, orientation="vertical"):
        """A poly resistor at x with its heads taken to the channels; returns its width."""
        first, second = device.nets[:2]
        w, l = device.w, device.l
        if orientation == "vertical":
            self.pcell(cell, device.model, {"w": f"{w:g}u", "l": f"{l:g}u"}, x, 0)
            for net, y, side in ((first, -0.28, "low"), (second, l + 0.28, "high")):
                self.stack(cell, x + w / 2, y, 1, 3)
                self.risers.append((row, side, net, x + w / 2, y))
            return w
        if orientation != "horizontal":
            raise ValueError(f"{device.name}: orientation {orientation}")
        # turned a quarter, the body runs along the row with its heads at either end
        self.pcell(cell, device.model, {"w": f"{w:g}u", "l": f"{l:g}u"}, x + l + 0.28 + 0.2, 0, rotation=1)
        for net, xc, side in ((first, x + l + 0.48 + 0.28, "high"), (second, x + 0.2, "low")):
            self.stack(cell, xc, w / 2, 1, 3)
            self.risers.append((row, side, net, xc, w / 2))
        return l + 0.96

    def ring(self, cell, row, kind, well, x1, x2, height):
        """Guard ring and well tie around a group: a p+ ring for n groups, an n+ ring in NWell for p."""
        y1, y2 = RING_LOW - RING / 2, height + 1.50 + RING
        strips = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                  (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
        for sx1, sy1, sx2, sy2 in strips:
            self.rect(cell, "Activ", sx1, sy1, sx2, sy2)
            self.contacts(cell, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
        inner = RING / 2 - 0.15
        for sx1, sy1, sx2, sy2 in strips[:2]:
            self.rect(cell, "Metal1", sx1 + inner, sy1 + inner, sx2 - inner, sy2 - inner)
        for sx1, sy1, sx2, sy2 in strips[2:]:
            self.rect(cell, "Metal1", sx1 + inner, sy1 - inner, sx2 - inner, sy2 + inner)
        if kind == "n":
            self.rect(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + RING + 0.1)
            self.rect(cell, "pSD", x1 - 0.1, y2 - RING - 0.1, x2 + 0.1, y2 + 0.1)
            self.rect(cell, "pSD", x1 - 0.1, y1, x1 + RING + 0.1, y2)
            self.rect(cell, "pSD", x2 - RING - 0.1, y1, x2 + 0.1, y2)
        else:
            self.rect(cell, "NWell", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)
        for xc in (x1 + RING / 2, x2 - RING / 2):
            self.stack(cell, xc, RING_LOW, 1, 3)
            self.risers.append((row, "low", well, xc, RING_LOW))
        return y1, y2

    def isolation(self, cell, row, name, well, x1, y1, x2, y2):
        """The kit's isolbox around a p+ ring (x1, y1, x2, y2), its n+ ring tied to the isolbox's NWell net."""
        device = self.block[name]
        if device.kind != "well":
            raise NetlistError(f"{name} is no isolbox")
        pwell, nwell, bulk = device.nets
        if pwell != well or bulk != self.substrate:
            raise NetlistError(f"{name} isolates {pwell} on {bulk}, not {well} on {self.substrate}")
        inner_x1, inner_y1 = x1 - ISO_CLEAR, y1 - ISO_CLEAR
        inner_x2, inner_y2 = x2 + ISO_CLEAR, y2 + ISO_CLEAR
        length = inner_x2 - inner_x1 + 2 * ISO_RING
        width = inner_y2 - inner_y1 + 2 * ISO_RING
        self.pcell(cell, "isolbox", {"w": f"{width:g}u", "l": f"{length:g}u", "cont_ring": "O"},
                   inner_x1, inner_y1)
        # a label names the well's net for the isolbox lines of the extracted netlist
        self.label(cell, "Metal1.text", well, x1 + RING / 2, y1 + RING / 2)
        xc = inner_x1 - ISO_RING / 2
        for x in (xc, inner_x2 + ISO_RING / 2):
            self.stack(cell, x, RING_LOW, 1, 3)
            self.risers.append((row, "low", nwell, x, RING_LOW))
        return length

    # rows

    def count(self, rows):
        counts = {}
        for row in rows:
            for group in row:
                for name in group[2].split():
                    counts[name] = counts.get(name, 0) + 1
        for name in counts:
            if name != "dmy" and name not in self.block:
                raise NetlistError(f"{name} is placed but {self.block.name} has no such device")
        for name, device in self.block.devices.items():
            if device.kind in ("n", "p", "r") and name not in counts:
                raise NetlistError(f"{name} is placed in no row")
            if device.kind in ("n", "p") and drawn(device, self.max_finger)[2] % counts[name]:
                raise NetlistError(f"{name}: {drawn(device, self.max_finger)[2]} fingers do not split "
                                   f"over {counts[name]} units")
            if device.kind == "r" and counts[name] != 1:
                raise NetlistError(f"{name} is placed {counts[name]} times")
        return counts

    def check_wells(self, rows):
        """Every isolated well of the schematic is drawn around exactly one group of the rows."""
        isolated = [group[3]["isolation"] for row in rows for group in row
                    if len(group) > 3 and "isolation" in group[3]]
        for name, device in self.block.devices.items():
            if device.kind == "well" and isolated.count(name) != 1:
                raise NetlistError(f"{name} is drawn around {isolated.count(name)} groups")

    def place(self, rows):
        """Draws the rows from the bottom up, each as a cell of its own."""
        self.counts = self.count(rows)
        self.check_wells(rows)
        for r, row in enumerate(rows):
            self.draw_row(r, row)

    def draw_row(self, r, row):
        cell = self.layout.create_cell(f"row{r}")
        height = 0.0
        margin = 0.0
        for group in row:
            options = group[3] if len(group) > 3 else {}
            for name in group[2].split():
                if name == "dmy":
                    continue
                device = self.block[name]
                if device.kind == "r":
                    height = max(height, device.l if options.get("orientation", "vertical") == "vertical"
                                 else device.w)
                else:
                    height = max(height, drawn(device, self.max_finger)[0])
        x = 0.0
        for group in row:
            kind, well, units = group[:3]
            options = group[3] if len(group) > 3 else {}
            names = units.split()
            isolation = options.get("isolation")
            if isolation:
                if kind != "n":
                    raise NetlistError(f"only n groups sit in an isolbox, not {kind} on {well}")
                x += ISO_RING + ISO_CLEAR
            elif kind == "n" and well != self.substrate:
                raise NetlistError(f"an n group on {well} needs an isolbox")
            oxides = {self.block[name].oxide for name in names if name != "dmy"}
            if len(oxides) > 1:
                raise NetlistError(f"the {kind} group on {well} mixes thick- and thin-oxide devices")
            start = x
            x += RING + RING_CLEAR
            for i, name in enumerate(names):
                if name == "dmy":
                    neighbours = names[i + 1:] if i == 0 else names[i - 1::-1]
                    neighbour = next((n for n in neighbours if n != "dmy"), None)
                    if neighbour is None:
                        raise NetlistError(f"a group on {well} holds only dummies")
                if kind == "r" and name == "dmy":
                    # a dummy resistor copies its neighbour with both heads on the bulk net
                    model = self.block[neighbour]
                    dummy = Device("dmy", model.model, (well, well, well), model.params)
                    x += self.resistor(cell, r, x, dummy, options.get("orientation", "vertical")) + RESISTOR_GAP
                    continue
                if kind == "r":
                    device = self.block[name]
                    if device.kind != "r" or device.bulk != well:
                        raise NetlistError(f"{name} does not belong in a resistor group on {well}")
                    x += self.resistor(cell, r, x, device, options.get("orientation", "vertical")) + RESISTOR_GAP
                    continue
                if name == "dmy":
                    model = self.block[neighbour]
                    finger_w, length, _ = drawn(model, self.max_finger)
                    x += self.unit(cell, r, x, model.model, (well, well, well), finger_w, length, 1) + UNIT_GAP
                    continue
                device = self.block[name]
                if device.kind != kind or device.bulk != well:
                    raise NetlistError(f"{name} does not belong in a {kind} group on {well}")
                finger_w, length, fingers = drawn(device, self.max_finger)
                x += self.unit(cell, r, x, device.model, (device.drain, device.gate, device.source),
                               finger_w, length, fingers // self.counts[name]) + UNIT_GAP
            x += RING_CLEAR - (RESISTOR_GAP if kind == "r" else UNIT_GAP)
            if kind != "r":
                y1, y2 = self.ring(cell, r, kind, well, start, x + RING, height)
                if "thick" in oxides:
                    self.rect(cell, "ThickGateOx", start - 0.6, RING_LOW - RING / 2 - 0.6, x + RING + 0.6,
                              height + 2.5)
                if isolation:
                    self.isolation(cell, r, isolation, well, start, y1, x + RING, y2)
                    x += ISO_CLEAR + ISO_RING
                    margin = ISO_CLEAR + ISO_RING
            x += RING + BLOCK_GAP
        self.width = max(self.width, x - BLOCK_GAP)
        self.row_cells.append(cell)
        self.row_heights.append(height)
        self.margins.append(margin)

    # wiring

    def route(self, capacitors=()):
        """Channels, trunks and capacitor plates; capacitors are names, left to right in one row above."""
        channels = {}
        for r, side, net, x, _ in self.risers:
            channels.setdefault((r, side), {}).setdefault(net, []).append(x)
        spread = {}
        for (r, side), nets in channels.items():
            for net in nets:
                spread.setdefault(net, set()).add((r, side))

        # trunk columns, those of the capacitor plates under their capacitors
        caps = [self.block[name] for name in capacitors]
        for device in caps:
            if device.kind != "c":
                raise NetlistError(f"{device.name} is no capacitor")
        for name in self.block.of_kind("c"):
            if name not in capacitors:
                raise NetlistError(f"{name} is placed nowhere")
        self.cap_x = {}
        span = {}
        x = 1.0
        for device in caps:
            plate, bottom = device.nets
            if plate in span:
                raise NetlistError(f"{device.name}: top plate {plate} is already on another capacitor")
            self.cap_x[device.name] = x
            span[plate] = (x + 2.0, x + device.w - 2.0)
            low, _ = span.get(bottom, (x + 2.0, 0))
            span[bottom] = (low, x + device.w - 2.0)
            x += device.w + CAP_GAP
        self.caps = caps

        # each trunk near the middle of its pins, the capacitor nets within their plates
        trunk = {}
        wanted = sorted((net for net in spread if len(spread[net]) > 1 or net in span),
                        key=lambda net: (net not in span, -sum(len(channels[c][net]) for c in spread[net])))
        for net in wanted:
            if net not in spread:
                raise NetlistError(f"{net} reaches a capacitor but no row")
            xs = sorted(x for c in spread[net] for x in channels[c][net])
            low, high = span.get(net, (0.5, self.width - 0.5))
            slot = round(min(max(xs[len(xs) // 2], low), high) / PITCH)
            for step in range(1000):
                candidate = (slot + (step + 1) // 2 * (1 if step % 2 else -1)) * PITCH
                if low <= candidate <= high and all(abs(candidate - t) > 1.1 for t in trunk.values()):
                    break
            else:
                raise RuntimeError(f"no trunk column left for {net}")
            trunk[net] = candidate
        self.trunk = trunk

        # tracks by left edge in each channel
        tracks = {}
        for key, nets in channels.items():
            spans = []
            for net, xs in nets.items():
                ends = xs + ([trunk[net]] if net in trunk else [])
                middle, half = (min(ends) + max(ends)) / 2, max(max(ends) - min(ends), 0.2) / 2
                spans.append((middle - half, middle + half, net))
            lanes = []
            tracks[key] = {}
            for left, right, net in sorted(spans):
                lane = next((i for i, end in enumerate(lanes) if left - end >= PITCH), None)
                if lane is None:
                    lanes.append(right)
                    lane = len(lanes) - 1
                lanes[lane] = right
                tracks[key][net] = (lane, left, right)
        self.tracks = tracks

        # row heights from their channels
        base = []
        y = 0.5 - TRACK_LOW + max(self.lanes((0, "low")) - 1, 0) * PITCH + 2.0 + self.margins[0]
        for r, height in enumerate(self.row_heights):
            if r:
                below = base[-1] + self.row_heights[r - 1] + TRACK_HIGH + max(self.lanes((r - 1, "high")) - 1, 0) * PITCH
                y = max(below + 0.6 - TRACK_LOW + max(self.lanes((r, "low")) - 1, 0) * PITCH,
                        base[-1] + self.row_heights[r - 1] + ROW_GAP + self.margins[r - 1] + self.margins[r])
            base.append(y)
            self.top.insert(self.pya.CellInstArray(self.row_cells[r].cell_index(), self.pya.Trans(0, grid(y))))
        self.base = base

        # each unit takes its gate and drain up and its source down on Metal3 to one Metal4 track
        # per net in the channel beside its row, and Metal5 trunks join a net's tracks across rows
        for r, side, net, x, y0 in self.risers:
            lane = tracks[(r, side)][net][0]
            y1 = self.track_y(r, side, lane)
            y0 += base[r]
            low, high = min(y0, y1) - WIRE / 2, max(y0, y1) + WIRE / 2
            grow = max(0.5 - (high - low), 0) / 2
            self.rect(self.top, "Metal3", x - WIRE / 2, low - grow, x + WIRE / 2, high + grow)
            self.square(self.top, "Via3", x, y1, VIA)
        reach = {}
        for (r, side), nets in tracks.items():
            for net, (lane, left, right) in nets.items():
                y = self.track_y(r, side, lane)
                self.rect(self.top, "Metal4", left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
                if net in trunk:
                    self.square(self.top, "Via4", trunk[net], y, VIA)
                    reach.setdefault(net, []).append(y)
        self.reach = reach
        last = len(self.row_heights) - 1
        rows_top = base[-1] + self.row_heights[-1] + TRACK_HIGH + max(self.lanes((last, "high")) - 1, 0) * PITCH
        cap_y = rows_top + 4.0
        plates = {device.nets[0] for device in caps}
        bottoms = {device.nets[1] for device in caps}
        for net, x in trunk.items():
            ys = reach[net]
            high = cap_y + 1.0 if net in bottoms else cap_y - 2.5 if net in plates else max(ys)
            self.rect(self.top, "Metal5", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

        # mim capacitors, top plates down to their trunks on TopMetal1
        previous = None
        for device in caps:
            plate, bottom = device.nets
            x0 = self.cap_x[device.name]
            self.pcell(self.top, "cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}, x0, cap_y)
            x = trunk[plate]
            self.rect(self.top, "TopMetal1", x - 1.0, cap_y - 3.2, x + 1.0, cap_y + 1.0)
            self.square(self.top, "TopVia1", x, cap_y - 2.5, 0.42)
            self.square(self.top, "Metal5", x, cap_y - 2.5, 0.62)
            if previous and previous.nets[1] == bottom:
                left = self.cap_x[previous.name] + previous.w + 0.5
                self.rect(self.top, "Metal5", left, cap_y - 0.6, x0 - 0.5, cap_y + min(device.l, previous.l) + 0.6)
            previous = device

    def lanes(self, key):
        return 1 + max((lane for lane, _, _ in self.tracks.get(key, {}).values()), default=-1)

    def track_y(self, r, side, lane):
        if side == "low":
            return self.base[r] + TRACK_LOW - lane * PITCH
        return self.base[r] + self.row_heights[r] + TRACK_HIGH + lane * PITCH

    def pins(self, ports=None):
        """Port labels on the port's trunk (Metal5) or on one of its tracks (Metal4)."""
        for port in ports or self.block.ports:
            if port in self.trunk and port in self.reach:
                x, y = self.trunk[port], sum(self.reach[port]) / len(self.reach[port])
                layer = "Metal5.pin"
            else:
                key = next((k for k, nets in self.tracks.items() if port in nets), None)
                if key is None:
                    raise NetlistError(f"port {port} reaches no track")
                lane, left, _ = self.tracks[key][port]
                x, y, layer = left, self.track_y(key[0], key[1], lane), "Metal4.pin"
            self.square(self.top, layer, x, y, WIRE)
            self.label(self.top, layer, port, x, y)

    def write(self, path):
        self.top.flatten(-1, True)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.block.name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
        return box


# resistor rows

LIFT = 1.0
JOINT = 0.5
CUT_PITCH = 0.41
CUT_ENCLOSURE = 0.05


def place_resistor_rows(drawing, rows):
    """Drawing.place for a block whose poly resistors sit in rows of their own.

    rows mixes the lists of groups that Drawing.place takes with resistor rows, each a dict
    of resistor_row's keyword arguments, drawn from the bottom up in the order given.
    """
    resistors = " ".join(row["units"] for row in rows if isinstance(row, dict)).split()
    groups = [row for row in rows if not isinstance(row, dict)]
    counted = groups + [[("r", drawing.substrate, " ".join(name for name in resistors if name != "dmy"))]]
    drawing.counts = drawing.count(counted)
    drawing.check_wells(groups)
    ends = {}
    for row in rows:
        if isinstance(row, dict):
            for net, heads in resistor_row(drawing, **row).items():
                ends.setdefault(net, []).extend(heads)
        else:
            drawing.draw_row(len(drawing.row_cells), row)
    return ends


def resistor_row(drawing, units, well=None, flipped="", lifted="", joints="straps", gap=RESISTOR_GAP):
    """One row of poly resistor units in a p+ guard ring on the well net.

    units names the block's resistors left to right, with dmy for a dummy, which takes its
    neighbour's size and lift and has both heads taken to the well net. A unit has its first
    net at the bottom, or at the top if it is named in flipped, and sits LIFT higher if it is
    named in lifted. gap is the space between units.

    With joints "straps", two heads of one net at the same height are joined by a Metal2
    strap over a row of Via1 cuts on each head, so that every joint is drawn alike. Any other
    head gets the same cuts and Metal2 pad and is returned for the block script to wire, as
    {net: [(row, x1, x2, y, side)]} in the row's coordinates, x1 and x2 the pad's ends and y
    its middle. With joints "tracks", every head is taken to the channels like
    Drawing.resistor's, and nothing is returned.
    """
    if joints not in ("straps", "tracks"):
        raise ValueError(f"joints {joints}")
    well = well or drawing.substrate
    r = len(drawing.row_cells)
    cell = drawing.layout.create_cell(f"row{r}")
    names = units.split()
    flipped, lifted = set(flipped.split()), set(lifted.split())
    for name in flipped | lifted:
        if name not in names or name == "dmy":
            raise NetlistError(f"{name} is flipped or lifted but not placed in this row")

    # units and their heads, left to right
    heads = []
    x = RING + RING_CLEAR
    height = 0.0
    for i, name in enumerate(names):
        if name == "dmy":
            neighbours = names[i + 1:] if i == 0 else names[i - 1::-1]
            model = next((drawing.block[n] for n in neighbours if n != "dmy"), None)
            if model is None:
                raise NetlistError(f"a resistor row on {well} holds only dummies")
            nets, lift = (well, well), model.name in lifted
        else:
            model = drawing.block[name]
            if model.kind != "r" or model.bulk != well:
                raise NetlistError(f"{name} does not belong in a resistor row on {well}")
            nets = tuple(reversed(model.nets[:2])) if name in flipped else tuple(model.nets[:2])
            lift = name in lifted
        y0 = LIFT if lift else 0.0
        variant = drawing.pcell(cell, model.model, {"w": f"{model.w:g}u", "l": f"{model.l:g}u"}, x, y0)
        pads = sorted((shape.dbbox() for shape in variant.shapes(drawing.layout.layer(8, 2)).each()),
                      key=lambda box: box.bottom)
        if len(pads) != 2:
            raise NetlistError(f"{model.model} PCell has {len(pads)} Metal1 pins, not two")
        for net, pad, side in ((nets[0], pads[0], "low"), (nets[1], pads[1], "high")):
            heads.append({"unit": name, "net": net, "side": side, "lift": lift, "dummy": name == "dmy",
                          "x1": x + pad.left, "x2": x + pad.right, "y": y0 + pad.center().y,
                          "y1": y0 + pad.bottom, "y2": y0 + pad.top})
        height = max(height, y0 + model.l)
        x += model.w + gap
    x += RING_CLEAR - gap
    drawing.ring(cell, r, "n", well, 0.0, x + RING, height)

    # dummies and, for tracks, every head go up to Metal3 and into the channels
    ends = {}
    pairs = {}
    for head in heads:
        middle = (head["x1"] + head["x2"]) / 2
        if head["dummy"] or joints == "tracks":
            drawing.stack(cell, middle, head["y"], 1, 3)
            drawing.risers.append((r, head["side"], head["net"], middle, head["y"]))
        else:
            pairs.setdefault(head["net"], []).append(head)

    # joints, each a Metal2 strap over both heads' cuts
    for net, found in pairs.items():
        if len(found) > 2:
            raise NetlistError(f"{net} has {len(found)} heads in one resistor row")
        level = {(head["side"], head["lift"]) for head in found}
        for head in found:
            cut_row(drawing, cell, head)
        if len(found) == 2 and len(level) == 1:
            x1, x2 = min(h["x1"] for h in found), max(h["x2"] for h in found)
            y = found[0]["y"]
            for other in heads:
                if other not in found and other["y2"] > y - JOINT / 2 and other["y1"] < y + JOINT / 2 \
                        and other["x2"] > x1 and other["x1"] < x2:
                    raise NetlistError(f"the joint of {net} runs over a head of {other['unit']}")
            drawing.rect(cell, "Metal2", x1, y - JOINT / 2, x2, y + JOINT / 2)
            continue
        for head in found:
            drawing.rect(cell, "Metal2", head["x1"], head["y"] - JOINT / 2, head["x2"], head["y"] + JOINT / 2)
            ends.setdefault(net, []).append((r, head["x1"], head["x2"], head["y"], head["side"]))

    drawing.row_cells.append(cell)
    drawing.row_heights.append(height)
    drawing.margins.append(0.0)
    drawing.width = max(drawing.width, x + RING)
    return ends


def cut_row(drawing, cell, head):
    # as many Via1 cuts as the head's Metal1 takes, centred along it
    length = head["x2"] - head["x1"] - 2 * CUT_ENCLOSURE
    count = int((length - VIA) / CUT_PITCH) + 1
    start = (head["x1"] + head["x2"]) / 2 - (count - 1) * CUT_PITCH / 2
    for k in range(count):
        drawing.square(cell, "Via1", start + k * CUT_PITCH, head["y"], VIA)
