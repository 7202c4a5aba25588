"""MOS template"""

import math
import numbers

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .grid import EXTENSION, SIZE_GRID, X_PITCH, Y_PITCH, box, snap_up
from .rules import rule

TYPES = ("nmos", "pmos")

# Poly contact pad and its Metal1 cover (310 nm tall to pass M1.d)
GATE_PAD = 2 * rule("Cnt.d") + rule("Cnt.a")
GATE_M1 = (GATE_PAD, 310)

# Minimum length of a Metal2 rail that passes Mn.d at the rail width
RAIL_MIN = 720


# Keep the outer diffusion columns one track in from the outline
END_MARGIN = X_PITCH

# Space the fingers at least two tracks apart
# A diode's gate via and its drain via share a rail, and V1.b keeps them half a pitch apart.
PITCH_MIN = 2 * X_PITCH


def finger_pitch(length):
    """Distance between source and drain contact columns for a gate length, in nm."""
    need = length + 2 * rule("Cnt.f") + rule("Cnt.a")
    return max(PITCH_MIN, snap_up(need, 2 * SIZE_GRID))


def column_x(pitch, column):
    """x of a diffusion column, counted from the left."""
    return END_MARGIN + column * pitch


def gate_x(pitch, gate):
    """x of a gate finger, counted from the left."""
    return END_MARGIN + pitch // 2 + gate * pitch


def outline_width(pitch, count):
    """Width of a row of count fingers, rounded up to the placement grid."""
    return snap_up(2 * END_MARGIN + count * pitch, X_PITCH)


# Start Activ on the lowest rail's track, with the gate end cap inside the outline
Y_ACTIVE = Y_PITCH


def check_sizes(what, kind, w, l):
    """Raise ValueError on a bad device type, finger width or gate length."""
    if kind not in TYPES:
        raise ValueError(f"{what} type must be nmos or pmos, not {kind!r}")
    minimum_w = 2 * rule("Cnt.c") + rule("Cnt.a")
    for name, value, least in (("w", w, minimum_w), ("l", l, rule("Gat.a"))):
        if (not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least
                or value % SIZE_GRID):
            raise ValueError(f"{what} {name} must be a whole number of nm on the "
                             f"{SIZE_GRID} nm grid and at least {least}, not {value!r}")


def check_count(what, name, value, least):
    """Raise ValueError unless a count is an integer of at least least."""
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ValueError(f"{what} {name} must be an integer of at least {least}, not {value!r}")


def check(params):
    """Return the parameters with defaults, or raise ValueError on a bad one."""
    merged = {"dummies": 0, "sd_short": False, **params}
    check_sizes("MOS", merged.get("type"), merged.get("w"), merged.get("l"))
    check_count("MOS", "nf", merged.get("nf"), 1)
    check_count("MOS", "dummies", merged.get("dummies"), 0)
    return merged


def gate_track(w):
    """The lowest track for gate pads a contact clear of Activ of finger width w."""
    contact_clear = rule("Cnt.e") + rule("Cnt.a") // 2
    return Y_PITCH * math.ceil((Y_ACTIVE + w + contact_clear) / Y_PITCH)


def active_box(pitch, count, w):
    """Activ of count fingers, 150 nm past the outer contact columns."""
    return column_x(pitch, 0) - 150, Y_ACTIVE, column_x(pitch, count) + 150, Y_ACTIVE + w


def geometry(params):
    """Columns, gates, rails and outline of a MOS template, in nm."""
    p = check(params)
    pitch = finger_pitch(p["l"])
    count = p["nf"] + 2 * p["dummies"]
    first, last = p["dummies"], p["dummies"] + p["nf"]

    # Assign diffusion columns to nets
    nets = []
    for c in range(count + 1):
        k = min(max(c, first), last) - first
        nets.append("S" if p["sd_short"] or k % 2 == 0 else "D")

    # Dummy gates tie to the column on their inner side
    gates = []
    for g in range(count):
        real = first <= g < last
        tie = None if real else (nets[first] if g < first else nets[last])
        gates.append({"x": gate_x(pitch, g), "tie": tie})

    # Put the S rail on the lowest track and the gate pads above Activ
    y_rail = {"S": Y_PITCH, "D": 2 * Y_PITCH}
    y_gate = gate_track(p["w"])

    return {
        "params": p,
        "pitch": pitch,
        "columns": [{"x": column_x(pitch, c), "net": nets[c]} for c in range(count + 1)],
        "gates": gates,
        "y_rail": y_rail,
        "y_gate": y_gate,
        "active": active_box(pitch, count, p["w"]),
        "size": (outline_width(pitch, count), y_gate + Y_PITCH),
    }


def rail_span(xs):
    """The x extent of a Metal2 rail over vias at xs, at least RAIL_MIN long."""
    x0, x1 = min(xs) - EXTENSION, max(xs) + EXTENSION
    short = RAIL_MIN - (x1 - x0)
    if short > 0:
        x0, x1 = x0 - (short + 1) // 2, x1 + (short + 1) // 2
    return x0, x1


def rails(geo):
    """{pin name: (x0, x1, y)} of the S, D and G rails."""
    found = {}
    for net in ("S", "D"):
        xs = [col["x"] for col in geo["columns"] if col["net"] == net]
        if xs:
            found[net] = (*rail_span(xs), geo["y_rail"][net])
    xs = [gate["x"] for gate in geo["gates"] if gate["tie"] is None]
    found["G"] = (*rail_span(xs), geo["y_gate"])
    return found


def contact_rows(y0, y1):
    """Bottom edges of a column of contacts that fits between y0 and y1."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    count = max(1, (y1 - y0 - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    start = y0 + ((y1 - y0 - span) // 2 // 5) * 5
    return [start + i * (size + space) for i in range(count)]


def rail_pins(found):
    """Metal2 pins over rails given as {name: (x0, x1, y)}."""
    half = 100
    return {name: Pin(xy=np.array([[x0, y - half], [x1, y + half]]), layer=["Metal2", "pin"],
                      netname=name, name=name)
            for name, (x0, x1, y) in found.items()}


def outline(geometry, rails):
    """The bbox and pins functions of a template from its geometry and its Metal2 rails."""
    def bbox(params):
        width, height = geometry(params)["size"]
        return np.array([[0, 0], [width, height]])

    def pins(params):
        return rail_pins(rails(geometry(params)))
    return bbox, pins


bbox, pins = outline(geometry, rails)


def cellname(params):
    p = check(params)
    name = f"{p['type']}_w{p['w']}_l{p['l']}_nf{p['nf']}_d{p['dummies']}"
    return name + ("_sd" if p["sd_short"] else "")


def column_shapes(x, y, rows):
    """Contacts of a diffusion column at x, its Metal1 and the Via1 onto its rail at y."""
    via, cont, m1_half = rule("V1.a") // 2, rule("Cnt.a"), 105
    shapes = [box("Cont", x - cont // 2, row, x + cont // 2, row + cont) for row in rows]
    low = min(rows[0] - rule("M1.c1"), y - EXTENSION)
    high = max(rows[-1] + cont + rule("M1.c1"), y + EXTENSION)
    short = snap_up(rule("M1.d") / (2 * m1_half) - (high - low), 2 * 5)
    if short > 0:
        low, high = low - short // 2, high + short // 2
    shapes.append(box("Metal1", x - m1_half, low, x + m1_half, high))
    shapes.append(box("Via1", x - via, y - via, x + via, y + via))
    return shapes


def gate_shapes(x, length, bottom, y_gate, y):
    """A gate finger from bottom to its contacted pad at y_gate, taken in Metal1 to its rail at y."""
    via, cont, m1_half = rule("V1.a") // 2, rule("Cnt.a"), 105
    pad = max(GATE_PAD, length) // 2
    top = max(y_gate + GATE_M1[1] // 2, y + EXTENSION)
    shapes = [box("GatPoly", x - length // 2, bottom, x + length // 2, y_gate),
              box("GatPoly", x - pad, y_gate - GATE_PAD // 2, x + pad, y_gate + GATE_PAD // 2),
              box("Cont", x - cont // 2, y_gate - cont // 2, x + cont // 2, y_gate + cont // 2),
              box("Metal1", x - GATE_M1[0] // 2, y_gate - GATE_M1[1] // 2, x + GATE_M1[0] // 2, top)]
    if y < y_gate:
        shapes.append(box("Metal1", x - m1_half, y - EXTENSION, x + m1_half, y_gate))
    shapes.append(box("Via1", x - via, y - via, x + via, y + via))
    return shapes


def rail_shapes(found):
    """Metal2 rails from {net: (x0, x1, y)}."""
    return [box("Metal2", x0, y - 100, x1, y + 100) for x0, x1, y in found.values()]


def elements(params):
    """Every rectangle of the template, keyed by a short name."""
    geo = geometry(params)
    p = geo["params"]
    ax0, ay0, ax1, ay1 = geo["active"]

    # Draw active area and implants
    shapes = [box("Activ", ax0, ay0, ax1, ay1)]
    if p["type"] == "pmos":
        enclose = rule("pSD.i")
        shapes.append(box("pSD", ax0 - enclose, ay0 - enclose, ax1 + enclose, ay1 + enclose))
        well = rule("NW.c")
        shapes.append(box("NWell", ax0 - well, ay0 - well, ax1 + well, ay1 + well))

    # Contact the diffusion columns and draw the gates, each taken to its rail
    rows = contact_rows(ay0 + rule("Cnt.c"), ay1 - rule("Cnt.c"))
    for col in geo["columns"]:
        shapes += column_shapes(col["x"], geo["y_rail"][col["net"]], rows)
    for gate in geo["gates"]:
        y = geo["y_gate"] if gate["tie"] is None else geo["y_rail"][gate["tie"]]
        shapes += gate_shapes(gate["x"], p["l"], ay0 - rule("Gat.c"), geo["y_gate"], y)

    shapes += rail_shapes(rails(geo))
    return {f"r{i}": shape for i, shape in enumerate(shapes)}


def generator(geometry, cellname, elements, pins):
    """A laygo2 generate function from a template's geometry, name, rectangles and pins."""
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        width, height = geometry(params)["size"]
        return VirtualInstance(name=name, libname="manhattan", cellname=cellname(params),
                               xy=np.array([0, 0]), native_elements=elements(params),
                               shape=shape, pitch=pitch, unit_size=np.array([width, height]),
                               pins=pins(params), transform=transform, params=params)
    return generate


def template():
    """The laygo2 template of an NMOS or PMOS device."""
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, name="mos",
                               generate_func=generator(geometry, cellname, elements, pins))
