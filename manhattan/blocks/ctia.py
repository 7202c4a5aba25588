"""Frame-difference CTIA"""

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from ..netlist.circuits import BODY, CTIA_SWITCHES
from ..primitives.cmos_switch import RING_GAP, compensation
from ..primitives.guard_ring import RING_X, RING_Y
from ..primitives.ringed import place
from ..primitives.tracks import rail
from ..tech.grid import EXTENSION, WIDTH, X_PITCH, Y_PITCH, box, snap_up
from ..tech.rules import rule
from ..tech.tap import STRIP
from .ota import Block, inner_size, pin_rail

# Order of the switches along the strip, from the left. sw6 stands under t2's island at the
# left and sw5 under t1's at the right.
ORDER = ("SW6", "SW3", "SW4", "SW1", "SW2", "SW5")

# Top plates and their select switches
PLATES = {"t1": "SW5", "t2": "SW6"}

# Give t2 a Metal4 plate under the array's vss ring, beside the OTA's rings at the block's left
# edge. The A columns of the array (t1) stand at its ends beside the dummies, and the
# extraction gives t1 about 2.0 fF more than t2 to vss and vdd. A floating plate's fixed
# parasitic scales the value that it holds, so unequal ones give the two frame parities
# different gains. The plate's height is set from the extraction of the block.
BALANCED = "t2"
BALANCE_LEFT = -1600
BALANCE_WIDTH = 1000
BALANCE_HEIGHT = 2600

# Nets of a switch that run on Metal3 tracks, in the order their tracks are chosen: its signal
# ports, whose neighbours stay free of control columns, then its controls
SWITCH_NETS = ("a", "en_b", "en", "b")
SIGNALS = ("a", "b")

# Nets that run across the strip on Metal4, each joining the switch terminals listed
CONTROLS = ("pos_int", "pos_int_b", "neg_int", "neg_int_b")
ACROSS = ("in", "out", "a", "b") + CONTROLS

# Rows under the array's vss ring from the bottom up, with shields between b, in and out and
# the controls. in and out share a row, as they join different switches.
SHELTERED = ("b", "shield_b", "in", "shield_in") + CONTROLS

# Space between Metal4 lines on one track, end caps and Mn.b
LINE_GAP = 2 * EXTENSION + rule("Mn.b") + 100

# Via and pad sizes: Vn.a cuts with Mn.d pads, and Metal5 enclosing Via4 by Mn.c1
CUT = rule("Vn.a")
PAD = 380
VIA4_ENCLOSURE = rule("Mn.c1")

# Cut layer below each metal
BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Bottom edge of the OTA's outline: its lowest ring's strip and the pSD around it
BOTTOM = -(RING_Y + STRIP // 2 + rule("pSD.c1"))


def switch_row(kind, size, terminals):
    """Row parameters of a switch device and its half-W dummy in one diffusion.

    The row reads b a b b: two fingers of the switch from b to a, then the dummy with both
    sides on b. terminals maps the switch's ports a, b, en and en_b to the block's nets.
    """
    w, nf = size[f"{kind[0]}_w"], size[f"{kind[0]}_nf"]
    dummy_w, dummy_nf = compensation(w, nf)
    if (dummy_w, nf, dummy_nf) != (w, 2, 1):
        raise ValueError(f"a {kind} switch of {nf} fingers of {w} nm has no one-finger dummy of "
                         "its finger width, so it cannot share the switch's diffusion")
    gate, dummy_gate = ("en", "en_b") if kind == "nmos" else ("en_b", "en")
    nets = {port: terminals[port] for port in ("a", "b", "en", "en_b")}
    return {"type": kind, "w": w, "l": size[f"{kind[0]}_l"], "pattern": "AAD", "dummies": 0,
            "devices": {"A": {"d": nets["b"], "g": nets[gate], "s": nets["a"]},
                        "D": {"d": nets["b"], "g": nets[dummy_gate], "s": nets["b"]}},
            "shorted": "D", "body": BODY[kind],
            "low": [nets["a"], nets["b"]], "high": [nets[gate], nets[dummy_gate]]}


def terminals_of(label):
    """The block's nets on a switch's ports."""
    _, driven, compensated, control = CTIA_SWITCHES[label]
    return {"a": driven, "b": compensated, "en": control, "en_b": f"{control}_b"}


def metal3_spans(design, library, offset=(0, 0)):
    """(x, y0, y1) of every vertical Metal3 line of a design and the designs it places."""
    spans = []
    for rect in design.rects.values():
        if rect.layer[0] == "Metal3":
            (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
            spans.append((int(x0 + x1) // 2 + offset[0], int(y0) + offset[1], int(y1) + offset[1]))
    for instance in design.instances.values():
        if instance.cellname in library:
            x, y = (int(v) for v in instance.xy)
            spans += metal3_spans(library[instance.cellname], library, (offset[0] + x, offset[1] + y))
    return spans


class Tracks:
    """Metal3 columns taken so far, each with the y span it covers."""

    def __init__(self, spans):
        self.spans = list(spans)

    def free(self, x, y0, y1):
        margin = Y_PITCH
        return all(sx != x or s1 + margin < y0 or y1 + margin < s0 for sx, s0, s1 in self.spans)

    def take(self, x, y0, y1):
        self.spans.append((x, y0, y1))


def vertical(design, layer, x, y0, y1):
    half = WIDTH[layer] // 2
    design.append(box(layer, x - half, min(y0, y1) - EXTENSION, x + half, max(y0, y1) + EXTENSION))


def horizontal(design, layer, y, x0, x1):
    half = WIDTH[layer] // 2
    design.append(box(layer, min(x0, x1) - EXTENSION, y - half, max(x0, x1) + EXTENSION, y + half))


def cut(design, layer, x, y):
    half = CUT // 2
    design.append(box(layer, x - half, y - half, x + half, y + half))


def pad(design, layer, x, y):
    half = PAD // 2
    design.append(box(layer, x - half, y - half, x + half, y + half))


def via_stack(design, x, y, bottom, top):
    """Cuts from metal bottom up to metal top at (x, y), with a pad on each metal between."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut(design, BELOW[upper], x, y)
        if upper != top:
            pad(design, upper, x, y)


class Lines:
    """Metal4 lines taken so far, as (y, x0, x1) of each line's wire without its end caps."""

    def __init__(self):
        self.taken = []

    def free(self, y, x0, x1, own=None):
        """Whether a line from x0 to x1 keeps its gap, past the line through own if given."""
        return all(ty != y or t1 + LINE_GAP <= x0 or x1 + LINE_GAP <= t0 or t0 <= (own or x0 - 1) <= t1
                   for ty, t0, t1 in self.taken)

    def take(self, y, x0, x1):
        self.taken.append((y, min(x0, x1), max(x0, x1)))

    def gaps(self, y, low, high):
        """Free x intervals of a track between low and high, each a line gap from the lines."""
        spans = sorted((t0, t1) for ty, t0, t1 in self.taken if ty == y)
        found, start = [], low
        for t0, t1 in spans:
            if t0 - LINE_GAP > start:
                found.append((start, min(high, t0 - LINE_GAP)))
            start = max(start, t1 + LINE_GAP)
        if start < high:
            found.append((start, high))
        return [(a, b) for a, b in found if a < b]


def stub(design, lines, y, x0, x1):
    """A Metal4 wire of at least Mn.d between two points of a track."""
    half = snap_up(max(0, (PAD * PAD // WIDTH["Metal4"] - abs(x1 - x0)) // 2 - EXTENSION), 10)
    low, high = min(x0, x1) - half, max(x0, x1) + half
    if not lines.free(y, low, high):
        raise ValueError(f"the Metal4 stub from {low} to {high} at {y} meets another line")
    horizontal(design, "Metal4", y, low, high)
    lines.take(y, low, high)


def across(design, lines, net, y, drops, landings, purpose):
    """A Metal4 line of a net over its columns (Via3) and landings (Via4 drawn apart)."""
    xs = drops + landings
    low, high = min(xs), max(xs)
    if not lines.free(y, low, high):
        raise ValueError(f"the Metal4 line of {net} from {low} to {high} at {y} meets another line")
    horizontal(design, "Metal4", y, low, high)
    lines.take(y, low, high)
    for x in drops:
        cut(design, "Via3", x, y)
    label_net(design, net, "Metal4", (low, y), purpose)


def extend_columns(design, tracks, xs, low, high):
    """Lengthen switch columns in Metal3 from the strip's top up to a track."""
    for x in xs:
        if not tracks.free(x, low + 2 * Y_PITCH, high):
            raise ValueError(f"the column at {x} cannot reach {high}")
        tracks.take(x, low, high)
        vertical(design, "Metal3", x, low, high)


def encloses(pieces, x, y):
    """Whether a Metal5 piece holds a Via4 at (x, y) with its enclosure."""
    margin = CUT // 2 + VIA4_ENCLOSURE
    return any(x0 + margin <= x <= x1 - margin and y0 + margin <= y <= y1 - margin
               for x0, y0, x1, y1 in pieces)


def on_grid(pieces, y):
    """Points on the vertical tracks where a bar piece encloses a Via4 at height y."""
    margin = CUT // 2 + VIA4_ENCLOSURE
    found = []
    for x0, y0, x1, y1 in pieces:
        if y0 + margin <= y <= y1 - margin:
            found += [x for x in range(snap_up(x0 + margin, X_PITCH), x1 - margin + 1, X_PITCH)]
    return found


def balance(design, lines, y, x, metal4):
    """A Metal4 plate of the balanced top plate under the array's vss ring at the block's left
    edge, joined to its island's stub on track y."""
    x0, x1 = BALANCE_LEFT, BALANCE_LEFT + BALANCE_WIDTH
    low = y - BALANCE_HEIGHT
    spans = [t for t in metal4 if low - Y_PITCH <= t <= y + Y_PITCH]
    if any(not lines.free(t, x0, x1) for t in spans if t != y) or not lines.free(y, x0, x, own=x):
        raise ValueError(f"the balance plate from {x0} to {x1} below {y} meets a Metal4 line")
    design.append(box("Metal4", x0, low, x1, y + WIDTH["Metal4"] // 2))
    horizontal(design, "Metal4", y, x1, x)
    for t in spans:
        lines.take(t, x0, x1 if t != y else x)


def moved(shape, dx, dy):
    x0, y0, x1, y1 = shape
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def bar_points(pieces, y):
    """x of a Via4 at height y on each bar piece that encloses it with a pad's margin."""
    margin = CUT // 2 + VIA4_ENCLOSURE
    found = []
    for x0, y0, x1, y1 in pieces:
        if y0 + margin <= y <= y1 - margin and x1 - x0 >= 2 * margin:
            found.append(snap_up((x0 + x1) // 2 - 5, 10))
    return found


def rise(design, tracks, x0, x1, rail_y, y, target, avoid=()):
    """A Metal3 line from an OTA rail (x0, x1, rail_y) up to a Metal4 track at y, on the free
    column over the rail nearest target, outside avoid where the rail leaves one."""
    low, high = sorted((rail_y, y))
    candidates = [x for x in range(snap_up(x0 + EXTENSION, X_PITCH), x1 - EXTENSION + 1, X_PITCH)
                  if tracks.free(x, low, high)]
    if not candidates:
        raise ValueError(f"no free column over the rail from {x0} to {x1} at {rail_y} reaches {y}")
    x = min(candidates, key=lambda x: (x in avoid, abs(x - target)))
    tracks.take(x, low, high)
    cut(design, "Via2", x, rail_y)
    vertical(design, "Metal3", x, low, high)
    return x


def label_net(design, net, layer, point, purpose, vertical_pin=False):
    """A port or a name on a wire at point."""
    x, y = point
    half = WIDTH[layer] // 2
    if vertical_pin:
        xy = [[x - half, y - 4 * half], [x + half, y]]
    else:
        xy = [[x, y - half], [x + 4 * half, y + half]]
    design.append(Pin(xy=np.array(xy), layer=[layer, purpose], netname=net, name=net))


def clear(unit, x, y):
    """Whether a point lies within a MIM unit or one MIM.c of it."""
    x0, y0, x1, y1 = unit
    margin = rule("MIM.c")
    return x0 - margin <= x <= x1 + margin and y0 - margin <= y <= y1 + margin


def pair_corner(ota):
    """Lower left corner of the box inside the OTA's pair ring, whose left edge is the mirror's."""
    rows = [row for row in ota.virtual_instances.values() if row.name == "tail_row"]
    mirrors = [i for i in ota.instances.values() if i.cellname == f"{ota.cellname}_mirror"]
    if not rows or not mirrors:
        raise ValueError(f"{ota.cellname} has no tail row or mirror to find its pair ring by")
    return int(mirrors[0].xy[0]), int(rows[0].xy[1])


def ctia(tech, parts, name="ctia"):
    """The CTIA: the OTA, a strip of six switches above it, and the capacitor array over both.

    parts holds the designs and libraries of the OTA and the capacitor array ("ota",
    "capacitors") and the sizes of the commutator and select switches.
    """
    ota, ota_library = parts["ota"]
    array, array_library, plan = parts["capacitors"]
    design_library = {ota.cellname: ota, array.cellname: array, **ota_library, **array_library}
    block = Block(tech, name)
    block.library.update(design_library)
    design = block.design

    # Place the OTA at the origin and note its Metal3 lines
    block.adopt(ota, 0, 0)
    width, top = inner_size(ota)
    tracks = Tracks(metal3_spans(ota, ota_library))

    # Size the switch rows, then spread them over the OTA's width
    rows = {}
    for label in ORDER:
        size = parts[CTIA_SWITCHES[label][0]]
        rows[label] = {kind: switch_row(kind, size, terminals_of(label)) for kind in ("nmos", "pmos")}
    generate = tech.templates["row"].generate
    widths = {label: max(int(generate(params=p).size[0]) for p in rows[label].values())
              for label in ORDER}
    heights = {kind: max(int(generate(params=rows[label][kind]).size[1]) for label in ORDER)
               for kind in ("nmos", "pmos")}
    spare = width - sum(widths.values())
    if spare < 0:
        raise ValueError(f"{name}: the six switches need {sum(widths.values())} nm, more than the "
                         f"OTA's {width} nm")
    gap = spare // (len(ORDER) - 1) // X_PITCH * X_PITCH
    xs, x = {}, 0
    for label in ORDER[:-1]:
        xs[label] = x
        x += widths[label] + gap
    xs[ORDER[-1]] = width - widths[ORDER[-1]]

    # Place the PMOS row in an n-well ring that shares the OTA's top strip, and the NMOS row above
    p_y = top + 2 * RING_Y
    n_y = p_y + heights["pmos"] + 2 * RING_Y + RING_GAP
    placed = {}
    for label in ORDER:
        placed[label] = {kind: place(design, tech, rows[label][kind], xs[label], y, f"{label}_{kind}")
                         for kind, y in (("pmos", p_y), ("nmos", n_y))}
    p_box = (0, p_y, width, p_y + heights["pmos"])
    n_box = (0, n_y, width, n_y + heights["nmos"])
    block.ring("pmos", p_box, "switch_ring_p")
    block.ring("nmos", n_box, "switch_ring_n")

    # Lay the capacitor array over both, its bottom edge on the OTA's and centred across
    array_width, array_height = plan["size"]
    array_x = (width - array_width) // 2 // 10 * 10
    array_y = BOTTOM
    template = NativeInstanceTemplate(libname=array.libname, cellname=array.cellname,
                                      bbox=np.array([[0, 0], [array_width, array_height]]), pins={})
    instance = template.generate(name=array.cellname)
    instance.xy = np.array([array_x, array_y])
    design.append(instance)
    shapes = [(net, moved(shape, array_x, array_y)) for net, shape in plan["bottom"]]
    units = [moved(unit["box"], array_x, array_y) for unit in plan["units"]]

    # Join each switch net of the two rows on a Metal3 track inside the switch's column, a select
    # switch's b first and nearest its top plate's island
    strip_low, strip_high = p_y + Y_PITCH, n_y + heights["nmos"] - Y_PITCH
    islands = {label: next(shape for owner, shape in shapes if owner == net)
               for net, label in PLATES.items()}
    columns = {}
    for label in ORDER:
        nets = terminals_of(label)
        left, right = xs[label], xs[label] + widths[label]
        prefer = {}
        if label in islands:

            # Keep a select switch's driven column away from the other plate's bar, at the far
            # side of the switch, and its plate column under its island
            far = right - X_PITCH if label == ORDER[0] else left + X_PITCH
            prefer = {"b": sum(islands[label][::2]) // 2, "a": far}
        for port in sorted(SWITCH_NETS, key=lambda port: (port not in prefer, port not in SIGNALS)):
            found = [rail(placed[label][kind], nets[port]) for kind in ("pmos", "nmos")]
            avoid = set() if port in SIGNALS else \
                {columns[(label, signal)] + step for signal in SIGNALS for step in (-X_PITCH, X_PITCH)}
            columns[(label, port)] = join_rows(design, tracks, found, left, right, strip_low,
                                               strip_high, prefer.get(port), avoid)

    # List the Metal4 tracks from the strip's lowest rail up to the array's top edge, and the nets
    # of the Metal5 over each
    highest = array_y + array_height - CUT // 2 - VIA4_ENCLOSURE
    metal4 = list(range(snap_up(strip_low, Y_PITCH), highest + 1, Y_PITCH))
    lines = Lines()

    def over(y, x0, x1):
        return {net for net, (u0, v0, u1, v1) in shapes
                if u0 < max(x0, x1) + PAD and min(x0, x1) - PAD < u1 and v0 < y + PAD and y - PAD < v1}
    sheltered = [y for y in metal4 if over(y, -RING_X, width + RING_X) == {"vss"}]
    if len(sheltered) < len(SHELTERED):
        raise ValueError(f"{name}: {len(sheltered)} Metal4 tracks lie under the array's vss ring, "
                         f"and the nets {SHELTERED} need {len(SHELTERED)}")

    # Reach each top plate's island from its select switch's b column, on a track inside the island
    for net, label in PLATES.items():
        island = islands[label]
        x_via = (island[0] + island[2]) // 20 * 10
        inside = [y for y in metal4 if island[1] + PAD // 2 <= y <= island[3] - PAD // 2
                  and y <= strip_high]
        if not inside:
            raise ValueError(f"{name}: no Metal4 track of the strip lies inside {net}'s island {island}")
        y = inside[len(inside) // 2]
        x_column = columns[(label, "b")]
        stub(design, lines, y, x_via, x_column)
        cut(design, "Via3", x_column, y)
        cut(design, "Via4", x_via, y)
        label_net(design, net, "Metal4", (min(x_via, x_column), y), "label")

        # Balance t2's fixed parasitics against t1's with a Metal4 plate under the vss ring
        if net == BALANCED:
            balance(design, lines, y, x_via, metal4)

    # Collect the switch columns of each net that runs across the strip
    drops = {net: [] for net in ACROSS}
    for (label, port), x in columns.items():
        net = terminals_of(label)[port]
        if net in drops:
            drops[net].append(x)

    # Run a under its own bottom plate's sheet, and land it on its bar beside t1's island
    pieces = [shape for owner, shape in shapes if owner == "b1"]
    found = [(abs(y - (strip_low + strip_high) // 2), y, x) for y in metal4 if y <= strip_high
             for x in bar_points(pieces, y)
             if not any(clear(unit, x, y) for unit in units)
             and lines.free(y, min(drops["a"] + [x]), max(drops["a"] + [x]))
             and over(y, min(drops["a"] + [x]), max(drops["a"] + [x])) <= {"b1", "vss"}]
    if not found:
        raise ValueError(f"{name}: no track under b1 reaches its bar clear of the MIM")
    _, y, x = min(found)
    cut(design, "Via4", x, y)
    across(design, lines, "a", y, drops["a"], [x], "label")

    # Run the other nets under the vss ring, each sensitive one between shields: b, in and out,
    # then the control lines. b drops to its bar beside t2's island in Metal3.
    rows = dict(zip(SHELTERED, sheltered))
    pieces = [shape for owner, shape in shapes if owner == "b2"]
    found = [(abs(x - min(drops["b"])), y, x) for y in metal4 if y <= strip_high
             for x in on_grid(pieces, y)
             if not any(clear(unit, x, y) for unit in units) and lines.free(y, x, x)
             and tracks.free(x, y, rows["b"])]
    if not found:
        raise ValueError(f"{name}: no column drops b to its bar clear of the MIM")
    _, y, x = min(found)
    tracks.take(x, y, rows["b"])
    vertical(design, "Metal3", x, y, rows["b"])
    stub(design, lines, y, x, x)
    cut(design, "Via3", x, y)
    cut(design, "Via4", x, y)
    extend_columns(design, tracks, drops["b"], strip_high, rows["b"])
    across(design, lines, "b", rows["b"], drops["b"] + [x], [], "label")
    risen = []
    for net, port in (("in", "inn"), ("out", "out")):
        x0, x1, rail_y = pin_rail(ota, port)
        extend_columns(design, tracks, drops[net], strip_high, rows["in"])
        taken_columns = list(columns.values()) + risen
        avoid = {x + step for x in taken_columns for step in (-X_PITCH, 0, X_PITCH)}
        x = rise(design, tracks, x0, x1, rail_y, rows["in"], sum(drops[net]) // len(drops[net]), avoid)
        risen.append(x)
        across(design, lines, net, rows["in"], drops[net] + [x], [], "pin")
    for net in CONTROLS:
        extend_columns(design, tracks, drops[net], strip_high, rows[net])
        across(design, lines, net, rows[net], drops[net], [], "pin")

    # Flank every signal column in the strip with vss columns where the track beside it is free
    signals = [x for (label, port), x in columns.items() if port in SIGNALS] + risen
    shields = []
    for x in sorted({x + step for x in signals for step in (-X_PITCH, X_PITCH)} - set(signals)):
        if tracks.free(x, strip_low, rows["in"]):
            tracks.take(x, strip_low, rows["in"])
            vertical(design, "Metal3", x, strip_low, rows["in"])
            shields.append(x)

    # Tie the array's dummies and both substrate rings to one vss through the array's Metal5 ring
    pair_x, pair_y = pair_corner(ota)
    for x, y in ((-RING_X, n_box[1] - RING_Y), (pair_x - RING_X, pair_y + RING_Y)):
        via_stack(design, x, y, "Metal1", "Metal5")
        for track in metal4:
            if abs(track - y) < (PAD + WIDTH["Metal4"]) // 2 + rule("Mn.b"):
                lines.take(track, x - PAD // 2, x + PAD // 2)

    # Fill every other track with vss shields, each tied up to the array's vss ring
    vss_pieces = [shape for owner, shape in shapes if owner == "vss"]
    tied = set()
    for y in metal4:
        for x0, x1 in lines.gaps(y, -RING_X, width + RING_X):
            ties = [x for x in (x0 + X_PITCH, x1 - X_PITCH) if encloses(vss_pieces, x, y)
                    and over(y, x, x) == {"vss"}]
            if ties and x1 - x0 >= PAD:
                horizontal(design, "Metal4", y, x0, x1)
                lines.take(y, x0, x1)
                for x in ties:
                    cut(design, "Via4", x, y)

                # Tie the vss columns that the shield crosses
                for x in shields:
                    if x0 <= x <= x1 and strip_low <= y <= rows["in"]:
                        cut(design, "Via3", x, y)
                        tied.add(x)
    if set(shields) - tied:
        raise ValueError(f"{name}: the vss columns at {sorted(set(shields) - tied)} cross no shield")

    # Label the select controls on their switches' Metal3 columns
    for label in ("SW5", "SW6"):
        nets = terminals_of(label)
        for port in ("en", "en_b"):
            x = columns[(label, port)]
            label_net(design, nets[port], "Metal3", (x, strip_high), "pin", vertical_pin=True)

    # Label the OTA's other ports on its rails
    for net, port in (("vref", "inp"), ("vbn", "vbn"), ("vbp", "vbp"), ("vcn", "vcn"), ("vcp", "vcp")):
        x0, x1, y = pin_rail(ota, port)
        design.append(Pin(xy=np.array([[x0, y - 100], [x1, y + 100]]), layer=["Metal2", "pin"],
                          netname=net, name=net))
    return design, block.library


def join_rows(design, tracks, rails, left, right, low, high, prefer=None, avoid=()):
    """Join a net's rails in the two rows of a switch with a Metal3 line over the whole strip.

    The track is the free one inside the switch's column that needs the least lengthening
    of the rails, or with prefer the least lengthening and distance from prefer together. The
    rails are lengthened on their own tracks within the column, and a track in avoid is taken
    only when no other is free.
    """
    candidates = [x for x in range(snap_up(left + X_PITCH, X_PITCH), right, X_PITCH)
                  if tracks.free(x, low, high)]
    if not candidates:
        raise ValueError(f"no free track between {left} and {right} nm joins the rails {rails}")
    outside = [x for x in candidates if x not in avoid]
    candidates = outside or candidates

    def lengthening(x):
        return sum(max(0, x0 - (x - EXTENSION)) + max(0, x + EXTENSION - x1) for x0, x1, _ in rails)
    if prefer is None:
        x = min(candidates, key=lambda x: (lengthening(x), x))
    else:
        x = min(candidates, key=lambda x: (abs(x - prefer) + lengthening(x) // 4, abs(x - prefer)))
    tracks.take(x, low, high)
    half = WIDTH["Metal2"] // 2
    for x0, x1, y in rails:
        if x - EXTENSION < x0 or x + EXTENSION > x1:
            design.append(box("Metal2", min(x0, x - EXTENSION), y - half, max(x1, x + EXTENSION), y + half))
        cut(design, "Via2", x, y)
    vertical(design, "Metal3", x, low, high)
    return x
