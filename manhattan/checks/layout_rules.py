"""Layout rule check"""

import itertools
import math
import re
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import tech
from ..tech.rules import rule

# Exit codes
PASS, FAIL, ERROR = 0, 1, 2

# Rules in the order they are printed
RULES = ("guard_ring", "row_end_dummies", "cap_array_edge", "capacitors", "compensation_dummies",
         "centroids")

# Limits and tolerances in nm, and the dummy's W tolerance in percent of half the switch's W
RING_WIDTH = 2 * rule("Cnt.c") + rule("Cnt.a")
CONTACT_GAP = 1000
CENTROID_TOLERANCE = 5
ARRAY_GAP = 5000
HALF_W_TOLERANCE = 2

# Conductors from Metal1 up, each joined to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = tuple(name for name in STACK if "Metal" in name)
DRAWN = STACK + ("Activ", "GatPoly", "Cont", "NWell", "pSD", "MIM", "Vmim")

SUPPLIES = ("vdd", "vss")

# Prefix of the stand-in text that carries a sub-cell's label through the extraction
TAG = "\x01"

# Terminals of the device models that the rules read
MOS_TERMINALS = ("d", "g", "s", "b")
CAP_TERMINALS = ("plus", "minus")
CAP_MODELS = ("cap_cmim",)
MOS_KINDS = ("nmos", "pmos")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class InputError(Exception):
    """An input is missing, unreadable or garbled."""


# Schematic

@dataclass
class Device:
    """One device of the schematic with its nets and sizes in nm.

    A MOS device's m is folded into its W and finger count. A capacitor keeps
    the W and L of one unit and counts its m in units.
    """

    name: str
    model: str
    nets: dict
    w: int = 0
    l: int = 0
    ng: int = 1
    units: int = 1

    @property
    def kind(self):
        for kind in ("nmos", "pmos"):
            if kind in self.model.lower():
                return kind
        return "cap" if self.model.lower() in CAP_MODELS else None


@dataclass
class Schematic:
    """A subcircuit's ports and its devices, flattened.

    instances holds, for each subcircuit below it, one (path, {port: net}) for
    every instance in the flattened hierarchy, with the nets named as the
    devices name them.
    """

    name: str
    ports: list
    devices: list
    instances: dict = field(default_factory=dict)

    def supplies(self):
        return [port for port in self.ports if port.lower() in SUPPLIES]

    def count(self, kinds):
        return sum(1 for device in self.devices if device.kind in kinds)

    def capacitors(self):
        """{(plus, minus): [units, area in nm2]} of the capacitors that are not on one net."""
        found = {}
        for device in self.devices:
            if device.kind == "cap" and device.nets["plus"] != device.nets["minus"]:
                total = found.setdefault((device.nets["plus"], device.nets["minus"]), [0, 0])
                total[0] += device.units
                total[1] += device.units * device.w * device.l
        return found


def spice_value(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise InputError(f"{where}: unparsed value {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path):
    """Numbered lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"netlist {path} cannot be read: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_device(tokens, where, subcircuits):
    """A Device, or a ('subckt', name, model, nets) instance, from one device line."""
    name = tokens[0]
    if name[0].upper() not in "XM":
        raise InputError(f"{where}: unparsed device line, {name[0]!r} devices are not read")
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise InputError(f"{where}: unparsed parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise InputError(f"{where}: unparsed device line, {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise InputError(f"{where}: unparsed device line, no nets and model")
    model, nets = positional[-1], positional[:-1]

    # Expand an instance of a subcircuit of the netlists later
    if model in subcircuits:
        return ("subckt", name, model, nets)

    device = Device(name, model, {})
    terminals = {"nmos": MOS_TERMINALS, "pmos": MOS_TERMINALS, "cap": CAP_TERMINALS}.get(device.kind)
    if terminals is None:
        raise InputError(f"{where}: unparsed device line, model {model!r} is neither a MOS, "
                         f"{' nor '.join(CAP_MODELS)} nor a subcircuit of the file or of a "
                         "netlist beside it")
    if len(nets) != len(terminals):
        raise InputError(f"{where}: unparsed device line, {model} takes {len(terminals)} nets, "
                         f"not {len(nets)}")
    device.nets = dict(zip(terminals, nets))

    # Read sizes in nm
    for key in ("w", "l"):
        if key not in params:
            raise InputError(f"{where}: unparsed device line, no {key}=")
        setattr(device, key, round(spice_value(params[key], where) * 1e9))
        if getattr(device, key) <= 0:
            raise InputError(f"{where}: {key} of {name} must be positive")
    for key in ("ng", "m"):
        value = spice_value(params.get(key, "1"), where)
        if value != int(value) or value < 1:
            raise InputError(f"{where}: {key} of {name} must be a whole number of at least 1")
        if key == "ng":
            device.ng = int(value)
        elif device.kind == "cap":
            device.units = int(value)
        elif value != 1:
            device.w *= int(value)
            device.ng *= int(value)
    return device


def subcircuit_names(lines):
    """Names of the subcircuits of a file's lines."""
    return {line.split()[1] for _, line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instance_models(lines):
    """The last word before the parameters of every X line, which names its model."""
    models = set()
    for _, line in lines:
        tokens = line.split()
        if tokens[0][0].upper() == "X":
            positional = list(itertools.takewhile(lambda token: "=" not in token, tokens[1:]))
            if len(positional) > 1:
                models.add(positional[-1])
    return models


def netlist_files(path):
    """{file: numbered lines} of a netlist and of the cells' netlists beside it that it needs.

    A model that no file read so far defines is looked for as MODEL.spice in the
    netlist's folder, where the build writes each cell's netlist.
    """
    files = {}
    pending = [path]
    while pending:
        source = pending.pop(0)
        files[source] = spice_lines(source)
        known = set().union(*(subcircuit_names(lines) for lines in files.values()))
        for model in sorted(instance_models(files[source]) - known):
            beside = path.parent / f"{model}.spice"
            if beside.is_file() and beside not in files and beside not in pending:
                pending.append(beside)
    return files


def read_netlist(path, top):
    """The flattened subcircuit named top from a SPICE netlist and the cells' netlists beside it."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"netlist {path} is missing")
    files = netlist_files(path)

    # Find every subcircuit's name first, so instances can name later ones
    names = set().union(*(subcircuit_names(lines) for lines in files.values()))
    found = {source: read_subcircuits(source, lines, names) for source, lines in files.items()}
    own = found[path]
    if not own:
        raise InputError(f"netlist {path} has no .subckt")
    if top not in own:
        raise InputError(f"netlist {path} has no .subckt {top}, the GDS top cell "
                         f"(it has {', '.join(own)})")

    # Keep the first definition of a name, the netlist's own before those beside it
    subcircuits = {}
    for circuits in found.values():
        for name, circuit in circuits.items():
            subcircuits.setdefault(name, circuit)
    root = own[top]
    instances = {}
    devices = flatten(root, subcircuits, {}, "", (), instances)
    return Schematic(root.name, list(root.ports), devices, instances)


def read_subcircuits(path, lines, names):
    """{name: Schematic} of the subcircuits of one file, instances not yet expanded."""
    subcircuits = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise InputError(f"{where}: .subckt with no name")
            current = Schematic(tokens[1], tokens[2:], [])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"{where}: .ends with no .subckt")
            current = None
        elif keyword in (".end", ".include", ".lib", ".option", ".options"):
            continue
        elif current is None:
            raise InputError(f"{where}: unparsed line outside a .subckt: {line!r}")
        elif keyword.startswith("."):
            raise InputError(f"{where}: unparsed line {line!r} in .subckt {current.name}")
        else:
            current.devices.append(parse_device(tokens, where, names))
    if current is not None:
        raise InputError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def flatten(circuit, subcircuits, mapping, prefix, above, instances):
    """The devices of a subcircuit with instances expanded and inner nets prefixed.

    Each instance met on the way is added to instances under its subcircuit's name.
    """
    if circuit.name in above:
        raise InputError(f"subcircuit {circuit.name} instantiates itself")
    devices = []
    for item in circuit.devices:
        if isinstance(item, Device):
            nets = {t: mapping.get(n, prefix + n) for t, n in item.nets.items()}
            devices.append(Device(prefix + item.name, item.model, nets, item.w, item.l, item.ng,
                                  item.units))
            continue
        _, name, model, nets = item
        child = subcircuits[model]
        if len(nets) != len(child.ports):
            raise InputError(f"instance {prefix}{name} of {model} has {len(nets)} nets, "
                             f"not {len(child.ports)}")
        inner = {port: mapping.get(net, prefix + net) for port, net in zip(child.ports, nets)}
        instances.setdefault(model, []).append((prefix + name, inner))
        devices += flatten(child, subcircuits, inner, f"{prefix}{name}/", above + (circuit.name,),
                           instances)
    return devices


# Layout

@dataclass
class Finger:
    """One MOS gate: GatPoly over Activ, with the diffusion on two opposite sides."""

    box: db.Box
    kind: str = None
    gate: object = None
    sides: tuple = ()
    w: int = 0
    l: int = 0
    vertical: bool = True
    row: int = -1
    problem: str = ""

    @property
    def dummy(self):
        return len(self.sides) == 2 and self.sides[0].cluster_id == self.sides[1].cluster_id

    def names(self):
        """Gate name and the set of side names, None where a net has no label."""
        return self.gate.name if self.gate else None, frozenset(n.name for n in self.sides)


@dataclass
class Unit:
    """One MIM unit with its area in nm2, the nets of its top and bottom plates, and the
    number of the merged Metal5 polygon under it (None where it has no Metal5)."""

    box: db.Box
    area: int = 0
    top: object = None
    bottom: object = None
    sheet: int = None

    @property
    def dummy(self):
        return self.top is not None and self.bottom is not None \
            and self.top.cluster_id == self.bottom.cluster_id


def read_gds(path):
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"GDS {path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def placements(layout, top):
    """{cell index: how often the cell occurs below the top cell}, arrays counted in full."""
    counts = {top.cell_index(): 1}
    for index in layout.each_cell_top_down():
        for instance in layout.cell(index).each_inst():
            counts[instance.cell_index] = counts.get(instance.cell_index, 0) + \
                instance.size() * counts.get(index, 0)
    return counts


@dataclass
class Borrowed:
    """A label of a placed sub-cell and the schematic net that it names."""

    cell: str
    instance: str
    label: str
    net: str
    point: db.Point

    def source(self):
        return f"{self.net} from {self.label} in {self.cell} ({self.instance})"


class Extraction:
    """Nets, regions, gates and MIM units of a GDS top cell.

    Labels name nets from the top cell, and from every sub-cell that is placed
    exactly once and whose subcircuit the schematic instantiates exactly once
    (instances as in Schematic.instances). The nets of the gates and units
    belong to the LayoutToNetlist object that this holds, so they are valid
    only while the Extraction is kept.
    """

    def __init__(self, path, kit, instances=None):
        self.layout, self.cell = read_gds(path)
        self.top = self.cell.name
        self.indexes = {name: self.layout.layer(*kit.layer(name)) for name in DRAWN}
        labels = {name: self.layout.layer(*kit.layer(name, "label")) for name in METALS}

        # Keep the top cell's own labels and those of the sub-cells that name one instance
        texts = {name: [s.text for s in self.cell.shapes(index).each() if s.is_text()]
                 for name, index in labels.items()}
        for text in itertools.chain(*texts.values()):
            if TAG in text.string:
                raise InputError(f"GDS {path}: label {text.string!r} holds the control character "
                                 f"{TAG!r}")
        borrowed = self.borrow(labels, instances or {})
        self.cell.flatten(-1, True)
        for name, index in labels.items():
            self.cell.shapes(index).clear()
            for text in texts[name]:
                self.cell.shapes(index).insert(text)

        # Stand a numbered text in for each sub-cell label, so its net can be told from the top's
        for number, (name, label) in enumerate(borrowed):
            self.cell.shapes(labels[name]).insert(db.Text(f"{TAG}{number}", db.Trans(label.point)))
        self.regions = {name: db.Region(self.cell.begin_shapes_rec(index)).merged()
                        for name, index in self.indexes.items()}
        self.extract(labels)
        self.name_borrowed([label for _, label in borrowed])
        self.names = {net.name for net in self.net_list() if net.name}
        self.fingers = self.find_fingers()
        self.units = self.find_units()

    def borrow(self, labels, instances):
        """[(metal, Borrowed)] of the sub-cells placed once that name one instance.

        A label that is a port of the subcircuit names the net that the instance
        connects it to, and any other label the instance's inner net.
        """
        owners = {}
        for index, count in placements(self.layout, self.cell).items():
            name = self.layout.cell(index).name
            if index != self.cell.cell_index() and count == 1 and len(instances.get(name, ())) == 1:
                owners[index] = (name, *instances[name][0])
        borrowed = []
        for metal, layer in labels.items():
            shapes = self.layout.begin_shapes(self.cell, layer)
            while not shapes.at_end():
                shape, owner = shapes.shape(), owners.get(shapes.cell_index())
                if owner and shape.is_text() and shape.text.string:
                    cell, path, ports = owner
                    label = shape.text.string
                    point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                    borrowed.append((metal, Borrowed(cell, path, label,
                                                     ports.get(label, f"{path}/{label}"), point)))
                shapes.next()
        return borrowed

    def name_borrowed(self, borrowed):
        """Name the nets that carry a sub-cell label, and keep those named twice as conflicts.

        A net keeps the name that its top-cell and sub-cell labels agree on.
        Where they give two names, the net is named by all of them, joined by a
        comma, and every rule that reads one of those names cannot decide.
        """
        self.conflicts, self.contested = {}, {}
        for net in self.net_list():
            parts = net.name.split(",") if net.name else []
            given = [borrowed[int(part[len(TAG):])] for part in parts if part.startswith(TAG)]
            if not given:
                continue
            own = ",".join(part for part in parts if not part.startswith(TAG))
            names = sorted({label.net for label in given})
            if names == [own] or (not own and len(names) == 1):
                net.name = names[0]
                continue

            # Name the net by every name and note the clash
            sources = sorted({label.source() for label in given})
            if own:
                sources.insert(0, f"{own} from the top cell")
            message = f"the net at {where(given[0].point)} carries {' and '.join(sources)}"
            every = set(own.split(",") if own else []) | set(names)
            net.name = ",".join(sorted(every))
            self.conflicts[net.cluster_id] = message
            self.contested.update((name, message) for name in every)

    def extract(self, labels):
        """Connect the layers and name the nets from the labels."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layers = {name: l2n.make_layer(index, name) for name, index in self.indexes.items()}

        # Cut GatPoly out of Activ for diffusion, and split TopVia1 and Vmim over MIM from the rest
        diffusion = layers["Activ"] - layers["GatPoly"]
        mim_via = (layers["Vmim"] + layers["TopVia1"]) & layers["MIM"]
        top_via = layers["TopVia1"] - mim_via
        for name, region in (("diffusion", diffusion), ("mim_via", mim_via), ("top_via", top_via)):
            l2n.register(region, name)
            layers[name] = region

        for name in ("diffusion", "GatPoly", "Cont", "MIM", "mim_via", "top_via") + STACK:
            if name != "TopVia1":
                l2n.connect(layers[name])
        l2n.connect(layers["diffusion"], layers["Cont"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
        chain = [("top_via" if name == "TopVia1" else name) for name in STACK]
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers["MIM"], layers["mim_via"])
        l2n.connect(layers["mim_via"], layers["TopMetal1"])
        for name, index in labels.items():
            text = l2n.make_text_layer(index, f"{name}_label")
            l2n.connect(layers[name], text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers

    def net_list(self):
        circuit = self.l2n.netlist().circuit_by_name(self.top)
        return list(circuit.each_net()) if circuit else []

    def net_at(self, layer, point):
        """The net of a layer's shape at a point, or None where the layer is absent."""
        return self.l2n.probe_net(self.layers[layer], point)

    def find_fingers(self):
        """Every gate with its type, nets, W and L."""
        gates = self.regions["Activ"] & self.regions["GatPoly"]
        rows = list(self.regions["Activ"].each())
        fingers = []
        for polygon in gates.each():
            finger = Finger(polygon.bbox())
            fingers.append(finger)
            finger.row = next(i for i, row in enumerate(rows)
                              if row.bbox().contains(finger.box.center())
                              and db.Region(row).interacting(db.Region(finger.box)).count())
            if not polygon.is_box():
                finger.problem = f"gate at {where(finger.box)} is not a rectangle"
                continue
            finger.kind = self.gate_kind(finger.box)
            if finger.kind is None:
                finger.problem = (f"gate at {where(finger.box)} is neither nmos (no NWell, no pSD) "
                                  f"nor pmos (NWell and pSD)")
                continue
            finger.gate = self.net_at("GatPoly", finger.box.center())

            # Probe the diffusion one nm outside each side
            b, c = finger.box, finger.box.center()
            probes = {"left": db.Point(b.left - 1, c.y), "right": db.Point(b.right + 1, c.y),
                      "bottom": db.Point(c.x, b.bottom - 1), "top": db.Point(c.x, b.top + 1)}
            nets = {side: self.net_at("diffusion", point) for side, point in probes.items()}
            found = [side for side, net in nets.items() if net is not None]
            if found == ["left", "right"]:
                finger.sides, finger.w, finger.l = (nets["left"], nets["right"]), b.height(), b.width()
            elif found == ["bottom", "top"]:
                finger.sides, finger.w, finger.l = (nets["bottom"], nets["top"]), b.width(), b.height()
                finger.vertical = False
            else:
                finger.problem = (f"gate at {where(b)} has diffusion on {len(found)} sides "
                                  f"({', '.join(found) or 'none'}), not on two opposite sides")
        return fingers

    def gate_kind(self, box):
        """nmos or pmos from the well and implant over a gate, or None when they disagree."""
        shape = db.Region(box)
        inside = {name: (shape - self.regions[name]).is_empty() for name in ("NWell", "pSD")}
        outside = {name: (shape & self.regions[name]).is_empty() for name in ("NWell", "pSD")}
        if inside["NWell"] and inside["pSD"]:
            return "pmos"
        if outside["NWell"] and outside["pSD"]:
            return "nmos"
        return None

    def find_units(self):
        """Every MIM unit with its plate nets and the Metal5 polygon that it stands on."""
        sheets = list(self.regions["Metal5"].each())
        units = []
        for polygon in self.regions["MIM"].each():
            point = inner_point(polygon)
            sheet = next((k for k, found in enumerate(sheets)
                          if found.bbox().contains(point) and found.inside(point)), None)
            units.append(Unit(polygon.bbox(), polygon.area(), self.net_at("MIM", point),
                              self.net_at("Metal5", point), sheet))
        return units


def inner_point(polygon):
    """A point inside a polygon."""
    if polygon.is_box():
        return polygon.bbox().center()
    return polygon.decompose_trapezoids()[0].bbox().center()


def where(shape):
    """A location in um for messages."""
    if isinstance(shape, db.Region):
        point = shape.bbox().center()
    elif isinstance(shape, db.Box):
        point = shape.center()
    else:
        point = shape
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def identity(net):
    """A net's label, or its number where it has none."""
    return net.name or f"net {net.cluster_id}"


def describe(net):
    if net is None:
        return "no net"
    return net.name or "an unlabelled net"


# Results

@dataclass
class Result:
    rule: str
    verdict: str
    item: str
    detail: str

    def line(self):
        return f"{self.rule:<21} {self.verdict:<4} {self.item}: {self.detail}"


def passes(rule_name, item, detail):
    return Result(rule_name, "pass", item, detail)


def fails(rule_name, item, detail):
    return Result(rule_name, "FAIL", item, detail)


def nothing(rule_name, detail):
    return Result(rule_name, "n/a", "cell", f"nothing to judge, {detail}")


def absent(rule_name, count, noun, missing):
    """The result of a rule whose layer the layout lacks, decided by the schematic's devices.

    The rule has nothing to judge only when the schematic has no device for
    that layer either. Otherwise the layout has lost what the schematic asks for.
    """
    if count:
        return fails(rule_name, "cell", f"the schematic has {plural(count, noun)} but the "
                     f"layout {missing}")
    return nothing(rule_name, f"the schematic has no {noun} and the layout {missing}")


def no_gate(rule_name, schematic):
    return absent(rule_name, schematic.count(MOS_KINDS), "MOS device",
                  "no MOS gate (GatPoly over Activ)")


def no_mim(rule_name, schematic):
    return absent(rule_name, schematic.count(("cap",)), "cap_cmim device", "no MIM unit")


def undecided_fingers(rule_name, fingers):
    """A failing result for each gate that the extraction could not read."""
    return [fails(rule_name, f"gate at {where(f.box)}", f"cannot be decided: {f.problem}")
            for f in fingers if f.problem]


# Rule 1: guard rings

def guard_ring(layout, schematic):
    name = "guard_ring"
    fingers = layout.fingers
    if not fingers:
        return [no_gate(name, schematic)]
    results = undecided_fingers(name, fingers)
    fingers = [f for f in fingers if not f.problem]

    # List the holes of every Activ polygon, innermost first
    holes = []
    for polygon in layout.regions["Activ"].each():
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            holes.append((hole.area(), hole))
    holes.sort(key=lambda pair: pair[0])

    # Assign each gate to the innermost closed ring around it
    rings, loose = {}, {}
    for finger in fingers:
        inside = [i for i, (_, hole) in enumerate(holes)
                  if (db.Region(finger.box) - db.Region(hole)).is_empty()]
        if inside:
            rings.setdefault(inside[0], []).append(finger)
        else:
            loose.setdefault(finger.row, []).append(finger)

    for index in sorted(rings):
        results.append(check_ring(layout, holes[index][1], rings[index]))
    for row, group in sorted(loose.items()):
        results.append(loose_row(layout, group))
    return results


def loose_row(layout, fingers):
    """A failing result for gates that no closed Activ ring surrounds."""
    box = db.Box()
    for finger in fingers:
        box += finger.box
    item = f"{plural(len(fingers), fingers[0].kind + ' gate')} of the row at {where(box)}"
    around = [p for p in layout.regions["Activ"].each()
              if p.bbox().contains(box.p1) and p.bbox().contains(box.p2)
              and not db.Region(p).interacting(db.Region(box)).count()]
    if around:
        return fails("guard_ring", item, "guard ring open in Activ: the tap Activ around the gates "
                     "does not close")
    return fails("guard_ring", item, "guard ring open or missing: no Activ ring around the gates")


def check_ring(layout, hole, fingers):
    """Judge one ring for the gates inside its hole."""
    regions = layout.regions
    inner = db.Region(hole)
    band = inner.sized(RING_WIDTH) - inner
    kinds = sorted({f.kind for f in fingers})
    box = inner.sized(RING_WIDTH).bbox()
    item = f"ring {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um at {where(box)} " \
           f"around {plural(len(fingers), '/'.join(kinds) + ' gate')}"
    if len(kinds) > 1:
        return fails("guard_ring", item, "holds both nmos and pmos gates, so no one ring type fits")
    kind = kinds[0]
    problems = []

    # Hold the Activ, then the implant over the band of one contacted strip
    narrow = band - regions["Activ"]
    if not narrow.is_empty():
        problems.append(f"guard ring Activ narrower than a contacted strip "
                        f"({RING_WIDTH / 1000:.2f} um) at {where(narrow)}")
    if kind == "nmos":
        implant, missing, wrong = "p+ ring in pSD", band - regions["pSD"], band & regions["NWell"]
        wrong_text = "NWell over the p+ ring"
    else:
        implant, missing, wrong = "n+ ring in NWell", band - regions["NWell"], band & regions["pSD"]
        wrong_text = "pSD over the n+ ring"
    if not missing.is_empty():
        problems.append(f"guard ring open in its implant: the {implant} is uncovered "
                        f"at {where(missing)}")
    if not wrong.is_empty():
        problems.append(f"guard ring open in its implant: {wrong_text} at {where(wrong)}")

    # Measure the longest stretch without contacts along the centre line
    path = inner.sized(RING_WIDTH // 2)
    contacts = [p.bbox() for p in regions["Cont"].interacting(band & regions["Activ"]).each()]
    gap, at = longest_gap(next(path.each()), contacts)
    if gap > CONTACT_GAP:
        problems.append(f"guard ring open in Cont: {gap / 1000:.3f} um without contacts around "
                        f"{where(at)} (limit {CONTACT_GAP / 1000:.2f} um)")

    # Hold Metal1 over the centre line
    line = inner.sized(RING_WIDTH // 2 + 5) - inner.sized(RING_WIDTH // 2 - 5)
    bare = line - regions["Metal1"]
    if not bare.is_empty():
        problems.append(f"guard ring open in Metal1 at {where(bare)}")

    if problems:
        return fails("guard_ring", item, "; ".join(problems))
    return passes("guard_ring", item, f"{implant} closed in Activ, implant, Cont (longest "
                  f"stretch without contacts {gap / 1000:.3f} um, limit {CONTACT_GAP / 1000:.2f} um) "
                  "and Metal1")


def longest_gap(path, contacts):
    """Longest stretch of a closed path between contacts, and the point in its middle."""
    points = list(path.each_point_hull())
    edges = list(zip(points, points[1:] + points[:1]))
    lengths = [math.hypot(b.x - a.x, b.y - a.y) for a, b in edges]
    perimeter = sum(lengths)

    # Project each contact on the path and take its extent along it
    spans = []
    for box in contacts:
        c = box.center()
        best = None
        start = 0.0
        for (a, b), length in zip(edges, lengths):
            ux, uy = (b.x - a.x) / length, (b.y - a.y) / length
            along = min(max((c.x - a.x) * ux + (c.y - a.y) * uy, 0.0), length)
            distance = math.hypot(a.x + ux * along - c.x, a.y + uy * along - c.y)
            if best is None or distance < best[0]:
                half = (abs(ux) * box.width() + abs(uy) * box.height()) / 2
                best = (distance, start + along, half)
            start += length
        spans.append((best[1] - best[2], best[1] + best[2]))
    spans.sort()

    if not spans:
        return perimeter, point_on(edges, lengths, 0.0)
    gaps = []
    for (_, end), (begin, _) in zip(spans, spans[1:] + [(spans[0][0] + perimeter, 0)]):
        gaps.append((max(begin - end, 0.0), (begin + end) / 2 % perimeter))
    gap, middle = max(gaps)
    return round(gap), point_on(edges, lengths, middle)


def point_on(edges, lengths, position):
    """The point at an arc length along a closed path."""
    for (a, b), length in zip(edges, lengths):
        if position <= length:
            t = position / length
            return db.Point(round(a.x + (b.x - a.x) * t), round(a.y + (b.y - a.y) * t))
        position -= length
    return edges[0][0]


# Rule 2: row-end dummies

def row_end_dummies(layout, schematic):
    name = "row_end_dummies"
    if not layout.fingers:
        return [no_gate(name, schematic)]
    rows = {}
    for finger in layout.fingers:
        rows.setdefault(finger.row, []).append(finger)

    matched_keys = matched_devices(layout.fingers)
    gated_keys = gated_devices(layout.fingers)
    results = []
    for index in sorted(rows):
        fingers = rows[index]
        box = db.Box()
        for finger in fingers:
            box += finger.box
        item = f"row at {where(box)} with {plural(len(fingers), 'finger')}"
        unread = [f for f in fingers if f.problem]
        if unread:
            results.append(fails(name, item, f"cannot be decided: {unread[0].problem}"))
            continue
        if len({f.vertical for f in fingers}) > 1:
            results.append(fails(name, item, "cannot be decided: its gates run both ways"))
            continue
        fingers.sort(key=lambda f: f.box.center().x if f.vertical else f.box.center().y)

        # Name the devices of the row that have a matched partner anywhere in the cell
        devices = {device_key(f) for f in fingers if not f.dummy}
        matched = devices & matched_keys
        ends = [f for f in (fingers[0], fingers[-1]) if not f.dummy]

        if not devices:
            results.append(passes(name, item, "dummy fingers only, so not a matched row"))
        elif not matched:
            gated = len(devices & gated_keys)
            note = f" ({gated} in a transmission gate)" if gated else ""
            results.append(passes(name, item, f"{plural(len(devices), 'device')} with no matched "
                           f"partner in the cell{note}, so not a matched row"))
        elif ends:
            sides = ", ".join(f"at {where(f.box)} on {describe(f.sides[0])} and "
                              f"{describe(f.sides[1])}" for f in ends)
            results.append(fails(name, item, f"row of {plural(len(matched), 'matched device')} "
                                 f"whose end finger is not a dummy ({sides})"))
        else:
            results.append(passes(name, item, f"row of {plural(len(matched), 'matched device')} "
                           "with a dummy finger at both ends"))
    return results


def device_key(finger):
    """A device of the layout: its type and its gate and diffusion nets."""
    return finger.kind, finger.gate.cluster_id, frozenset(n.cluster_id for n in finger.sides)


def active_devices(fingers):
    """{device: set of L} of the fingers that were read and are not dummies."""
    lengths = {}
    for finger in fingers:
        if not finger.problem and not finger.dummy:
            lengths.setdefault(device_key(finger), set()).add(finger.l)
    return lengths


def gated_devices(fingers):
    """Devices that have a device of the other type on the same two diffusion nets."""
    keys = active_devices(fingers)
    return {a for a in keys if any(b[0] != a[0] and b[2] == a[2] for b in keys)}


def matched_devices(fingers):
    """Devices with a partner of equal type and L that shares its gate or a diffusion net.

    This takes in a pair's two sides, a mirror's two devices and the two
    cascodes of a mirror, whether they share one row or sit in rows of their own.
    W is left out on purpose, since a ratioed mirror needs its end dummies as
    much as an equal one. A device of a transmission gate is a switch, so it is
    neither matched nor a partner, even where switches share a control net.
    """
    gated = gated_devices(fingers)
    lengths = {key: found for key, found in active_devices(fingers).items() if key not in gated}
    matched = set()
    for a, b in itertools.combinations(lengths, 2):
        same = a[0] == b[0] and lengths[a] == lengths[b]
        if same and (a[1] == b[1] or a[2] & b[2]):
            matched |= {a, b}
    return matched


# Rule 3: capacitor array edges

def arrays(units):
    """Groups of MIM units, each joined to another of its group by gap or by Metal5."""
    groups = []
    for unit in units:
        near = [g for g in groups if any(joined(unit, other) for other in g)]
        merged = [unit] + [u for g in near for u in g]
        groups = [g for g in groups if g not in near] + [merged]
    return groups


def joined(a, b):
    """Whether two MIM units lie at most ARRAY_GAP apart or stand on one Metal5 polygon.

    The dummies of a ring stand on one Metal5 ring, so the ring holds an array
    together where a shield sets its end rows further out than ARRAY_GAP.
    """
    if a.sheet is not None and a.sheet == b.sheet:
        return True
    return distance(a.box, b.box) <= ARRAY_GAP


def distance(a, b):
    """Edge to edge distance of two boxes, 0 where they touch or overlap."""
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return math.hypot(dx, dy)


def axis(values, tolerance):
    """Sorted clusters of coordinates, each within tolerance of the one before."""
    columns = []
    for value in sorted(values):
        if columns and value - columns[-1][-1] <= tolerance:
            columns[-1].append(value)
        else:
            columns.append([value])
    return columns


def grid(units):
    """{(column, row): unit} of an array, or raise ValueError when it is not a grid."""
    tolerance = min(min(u.box.width(), u.box.height()) for u in units) / 2
    columns = axis([u.box.center().x for u in units], tolerance)
    rows = axis([u.box.center().y for u in units], tolerance)
    places = {}
    for unit in units:
        c = unit.box.center()
        i = next(k for k, column in enumerate(columns) if c.x in column)
        j = next(k for k, row in enumerate(rows) if c.y in row)
        if (i, j) in places:
            raise ValueError(f"two units share the grid place at {where(c)}")
        places[(i, j)] = unit
    return places, len(columns), len(rows)


def array_item(units):
    box = db.Box()
    for unit in units:
        box += unit.box
    return f"array of {len(units)} MIM units at {where(box)}"


def cap_array_edge(layout, schematic):
    name = "cap_array_edge"
    if not layout.units:
        return [no_mim(name, schematic)]
    supplies = schematic.supplies()
    results = []
    for units in arrays(layout.units):
        item = array_item(units)
        if not supplies:
            results.append(fails(name, item, "cannot be decided: the schematic has no vdd or vss "
                                 "port"))
            continue
        try:
            places, nx, ny = grid(units)
        except ValueError as error:
            results.append(fails(name, item, f"cannot be decided: {error}"))
            continue
        problems = []

        # Hold every edge place to a dummy on a supply, and every inner place to an active unit
        for i, j in itertools.product(range(nx), range(ny)):
            unit = places.get((i, j))
            edge = i in (0, nx - 1) or j in (0, ny - 1)
            if unit is None:
                problems.append(f"no unit at column {i}, row {j}" + (" of the edge" if edge else ""))
            elif edge and unit.bottom is None:
                problems.append(f"edge unit at {where(unit.box)} has no Metal5 bottom plate")
            elif edge and not unit.dummy:
                problems.append(f"edge unit at {where(unit.box)} is not a dummy (top on "
                                f"{describe(unit.top)}, bottom on {describe(unit.bottom)})")
            elif edge and unit.top.cluster_id in layout.conflicts:
                problems.append(f"edge dummy at {where(unit.box)} cannot be decided: "
                                f"{layout.conflicts[unit.top.cluster_id]}")
            elif edge and unit.top.name not in supplies:
                problems.append(f"edge dummy at {where(unit.box)} is on {describe(unit.top)}, "
                                f"not on {' or '.join(supplies)}")
            elif not edge and unit.dummy:
                problems.append(f"unit at {where(unit.box)} is a dummy inside the array, not on its "
                                f"edge (both plates on {describe(unit.top)})")
        active = sum(1 for u in units if not u.dummy)
        if problems:
            results.append(fails(name, item, "; ".join(problems)))
        else:
            results.append(passes(name, item, f"{nx} x {ny} places, {active} active units inside "
                                  f"a full ring of {len(units) - active} dummies on supplies"))
    return results


# Rule 4: capacitors against the schematic

def capacitors(layout, schematic):
    name = "capacitors"
    if not layout.units:
        return [no_mim(name, schematic)]
    wanted = schematic.capacitors()
    results = []

    # Group the active units of the whole cell by the labels of their plates
    drawn = {}
    for unit in layout.units:
        if unit.bottom is None:
            results.append(fails(name, f"MIM unit at {where(unit.box)}", "cannot be decided: it has "
                                 "no Metal5 bottom plate"))
        elif not unit.dummy:
            drawn.setdefault((identity(unit.top), identity(unit.bottom)), []).append(unit)

    # Find each schematic capacitor with its units and area
    for (plus, minus), (units, area) in sorted(wanted.items()):
        item = f"capacitor {plus}/{minus}"
        clash = contested(layout, (plus, minus))
        if clash:
            results.append(undecided(name, item, clash))
            continue
        found = drawn.get((plus, minus))
        if not found:
            swapped = drawn.get((minus, plus))
            detail = f"no active MIM unit has its top plate on {plus} and its bottom plate on {minus}"
            if swapped:
                detail += f" ({plural(len(swapped), 'unit')} have the plates the other way round)"
            results.append(fails(name, item, detail))
            continue
        drawn_area = sum(u.area for u in found)
        detail = (f"{plural(len(found), 'unit')} of {drawn_area / 1e6:.4f} um2 in all against the "
                  f"schematic's {units} of {area / 1e6:.4f} um2")
        good = len(found) == units and drawn_area == area
        results.append((passes if good else fails)(name, item, detail))

    # Fail every active group that the schematic lacks
    for (top, bottom), found in sorted(drawn.items()):
        if (top, bottom) in wanted:
            continue
        clash = plate_conflicts(layout, found)
        if clash:
            results.append(undecided(name, f"capacitor {top}/{bottom}", clash))
        else:
            results.append(fails(name, f"capacitor {top}/{bottom}",
                                 f"{plural(len(found), 'active MIM unit')} with the top plate on "
                                 f"{top} and the bottom plate on {bottom}, not a capacitor of the "
                                 "schematic"))
    if not results:
        return [nothing(name, "the schematic and the layout have no capacitor apart from dummies")]
    return results


# Rule 5: compensation dummies

def layout_fingers(layout, device):
    """Fingers of a schematic MOS device, found by its gate and diffusion nets."""
    sides = frozenset((device.nets["d"], device.nets["s"]))
    return [f for f in layout.fingers if not f.problem and f.kind == device.kind
            and f.names() == (device.nets["g"], sides)]


def unlabelled(layout, device):
    """Nets of a MOS device that have no label in the layout."""
    return sorted({device.nets[t] for t in ("d", "g", "s")} - layout.names)


def contested(layout, nets):
    """Why the labels of some of these schematic nets contradict each other, if they do."""
    return sorted({layout.contested[net] for net in nets if net in layout.contested})


def plate_conflicts(layout, units):
    """Why the labels on the plates of some of these MIM units contradict each other."""
    return sorted({layout.conflicts[net.cluster_id] for unit in units
                   for net in (unit.top, unit.bottom)
                   if net is not None and net.cluster_id in layout.conflicts})


def undecided(rule_name, item, reasons):
    return fails(rule_name, item, f"cannot be decided: {'; '.join(reasons)}")


def terminals(*devices):
    return {device.nets[t] for device in devices for t in ("d", "g", "s")}


def partners(device, mos):
    """Transmission-gate partners of a device: devices of the other type on its drain and source."""
    sides = {device.nets["d"], device.nets["s"]}
    if len(sides) < 2:
        return []
    return [p for p in mos if p.kind != device.kind and {p.nets["d"], p.nets["s"]} == sides]


def switch_of(dummy, mos):
    """The switch device of a compensation dummy, or None and the reason."""
    net = dummy.nets["d"]
    switches = [d for d in mos if d.model == dummy.model and d.l == dummy.l
                and d.nets["d"] != d.nets["s"] and net in (d.nets["d"], d.nets["s"])]

    # Prefer a switch whose transmission-gate partner shares the dummy's gate
    if len(switches) > 1:
        paired = [d for d in switches
                  if any(p.nets["g"] == dummy.nets["g"] for p in partners(d, mos))]
        switches = paired or switches
    if len(switches) == 1:
        return switches[0], ""
    found = ", ".join(d.name for d in switches) or "none"
    return None, (f"{len(switches)} switches of {dummy.model} and L {dummy.l / 1000:g} um "
                  f"touch {net} ({found})")


def switch_dummies(schematic):
    """The MOS devices of a schematic and its compensation dummies among them."""
    mos = [d for d in schematic.devices if d.kind in MOS_KINDS]

    # Take a dummy whose gate is held on a supply or its body for an end dummy
    fixed = set(schematic.supplies())
    return mos, [d for d in mos if d.nets["d"] == d.nets["s"]
                 and d.nets["g"] not in fixed | {d.nets["d"], d.nets["b"]}]


def compensation_dummies(layout, schematic):
    name = "compensation_dummies"
    mos, dummies = switch_dummies(schematic)
    if not dummies:
        return [nothing(name, "the schematic has no device with source and drain on one net "
                        "and its gate on a signal")]
    results = []
    for dummy in dummies:
        net = dummy.nets["d"]
        item = f"{dummy.name} on {net}"
        switch, reason = switch_of(dummy, mos)
        if switch is None:
            results.append(fails(name, item, f"cannot be decided: {reason}"))
            continue
        clash = contested(layout, terminals(dummy, switch))
        if clash:
            results.append(undecided(name, item, clash))
            continue
        missing = unlabelled(layout, dummy) + unlabelled(layout, switch)
        if missing:
            nets = ", ".join(sorted(set(missing)))
            results.append(fails(name, item, f"cannot be decided: nets {nets} have no label in "
                                 "the layout"))
            continue
        w_dummy = sum(f.w for f in layout_fingers(layout, dummy))
        w_switch = sum(f.w for f in layout_fingers(layout, switch))
        if not (w_dummy and w_switch):
            empty = dummy.name if not w_dummy else switch.name
            results.append(fails(name, item, f"cannot be decided: no gate of {empty} in the layout"))
            continue

        # Compare twice the dummy's W with the switch's W in whole nm
        error = abs(2 * w_dummy - w_switch)
        detail = (f"W {w_dummy / 1000:.3f} um against {switch.name}'s {w_switch / 1000:.3f} um, "
                  f"ratio {w_dummy / w_switch:.3f} (half within {HALF_W_TOLERANCE} %)")
        if error * 100 > HALF_W_TOLERANCE * w_switch:
            results.append(fails(name, item, detail))
        else:
            results.append(passes(name, item, detail))
    return results


# Rule 6: centroids

def centroid(boxes):
    """Area-weighted centre of boxes, in nm."""
    area = sum(b.area() for b in boxes)
    return (sum(b.center().x * b.area() for b in boxes) / area,
            sum(b.center().y * b.area() for b in boxes) / area)


def diff_pairs(schematic):
    """Pairs of equal devices that share a source and have different gates.

    A device with a transmission-gate partner is a switch and belongs to no pair.
    """
    mos = [d for d in schematic.devices if d.kind in MOS_KINDS]
    sides = [d for d in mos if d.nets["d"] != d.nets["s"] and not partners(d, mos)]
    return [(a, b) for a, b in itertools.combinations(sides, 2)
            if (a.model, a.w, a.l, a.ng, a.nets["s"]) == (b.model, b.w, b.l, b.ng, b.nets["s"])
            and a.nets["g"] != b.nets["g"]]


def worst_distance(centres):
    """Largest distance between any two centres, and the pair."""
    pairs = [(math.dist(centres[a], centres[b]), a, b)
             for a, b in itertools.combinations(sorted(centres), 2)]
    return max(pairs)


def centroids(layout, schematic):
    name = "centroids"
    results = []
    limit = f"tolerance {CENTROID_TOLERANCE} nm"
    for a, b in diff_pairs(schematic):
        item = f"pair {a.name}/{b.name}"
        clash = contested(layout, terminals(a, b))
        if clash:
            results.append(undecided(name, item, clash))
            continue
        missing = sorted(set(unlabelled(layout, a) + unlabelled(layout, b)))
        if missing:
            results.append(fails(name, item, f"cannot be decided: nets {', '.join(missing)} have "
                                 "no label in the layout"))
            continue
        boxes = {d.name: [f.box for f in layout_fingers(layout, d)] for d in (a, b)}
        empty = [n for n, found in boxes.items() if not found]
        if empty:
            results.append(fails(name, item, f"cannot be decided: no gate of {', '.join(empty)} "
                                 "in the layout"))
            continue
        gap, _, _ = worst_distance({n: centroid(found) for n, found in boxes.items()})
        detail = f"gate centroids {gap:.1f} nm apart ({limit})"
        results.append((fails if gap > CENTROID_TOLERANCE else passes)(name, item, detail))

    # Group each array's active units into capacitors by their plate nets
    for units in arrays(layout.units):
        capacitors = {}
        for unit in units:
            if not unit.dummy and unit.top is not None and unit.bottom is not None:
                key = f"{identity(unit.top)}/{identity(unit.bottom)}"
                capacitors.setdefault(key, []).append(unit.box)
        item = array_item(units)
        clash = plate_conflicts(layout, [u for u in units if not u.dummy])
        if clash:
            results.append(undecided(name, item, clash))
            continue
        if len(capacitors) < 2:
            count = plural(len(capacitors), "capacitor")
            results.append(Result(name, "n/a", item, f"nothing to judge, {count} in the array"))
            continue
        centres = {key: centroid(boxes) for key, boxes in capacitors.items()}
        gap, first, second = worst_distance(centres)
        detail = (f"{len(capacitors)} capacitors, the centroids of {first} and {second} lie "
                  f"{gap:.1f} nm apart, the most of any two ({limit})")
        results.append((fails if gap > CENTROID_TOLERANCE else passes)(name, item, detail))

    # Fail a missing array that the schematic asks for
    if not layout.units:
        missing = no_mim(name, schematic)
        if missing.verdict == "FAIL":
            results.append(missing)
    if not results:
        return [nothing(name, "the schematic has no diff pair and no cap_cmim device")]
    return results


CHECKS = {"guard_ring": guard_ring, "row_end_dummies": row_end_dummies,
          "cap_array_edge": cap_array_edge, "capacitors": capacitors,
          "compensation_dummies": compensation_dummies, "centroids": centroids}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("LAYOUT RULES ERROR: usage: python -m manhattan.checks.layout_rules GDS NETLIST")
        return ERROR
    gds, netlist = args

    # Report a crash as an error, never as a rule failure
    try:
        return judge(gds, netlist)
    except (InputError, tech.KitError) as error:
        print(f"LAYOUT RULES ERROR: {error}")
    except Exception as error:
        traceback.print_exc()
        print(f"LAYOUT RULES ERROR: the script crashed with {type(error).__name__}: {error}")
    return ERROR


def judge(gds, netlist):
    """Read both inputs, judge every rule, print the results and return the exit code."""

    # Read both inputs before judging anything, the schematic first for the sub-cells' labels
    kit = tech.load()
    _, top = read_gds(gds)
    schematic = read_netlist(netlist, top.name)
    layout = Extraction(gds, kit, schematic.instances)
    print(f"layout rules of {layout.top}: {gds} against {netlist}")

    # Judge every rule in order and print each item
    failed = []
    count = 0
    for rule_name in RULES:
        for result in CHECKS[rule_name](layout, schematic):
            print(result.line())
            count += 1
            if result.verdict == "FAIL" and rule_name not in failed:
                failed.append(rule_name)
    if failed:
        print(f"LAYOUT RULES FAIL {layout.top}: {', '.join(failed)}")
        return FAIL
    print(f"LAYOUT RULES PASS {layout.top}: {len(RULES)} rules, {count} items")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
