"""Tap template"""

import numbers

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .grid import box
from .rules import rule

# Width of a tap strip: one contact with its Activ enclosure on both sides
STRIP = 2 * rule("Cnt.c") + rule("Cnt.a")


def check(params):
    """Return the parameters with defaults, or raise ValueError on a bad one."""
    merged = {"vertical": False, "inset": rule("Cnt.c"), **params}
    if merged.get("type") not in ("ptap", "ntap"):
        raise ValueError(f"tap type must be ptap or ntap, not {merged.get('type')!r}")
    length = merged.get("length")
    least = STRIP + 2 * merged["inset"]
    if not isinstance(length, numbers.Integral) or length < least:
        raise ValueError(f"tap length must be a whole number of nm of at least {least}, not {length!r}")
    return merged


def along(params, x0, y0, x1, y1):
    """A rectangle given along the strip, turned for a vertical strip."""
    if params["vertical"]:
        return y0, x0, y1, x1
    return x0, y0, x1, y1


def elements(params):
    """Activ, implant, contacts and Metal1 of one strip, starting at the origin."""
    p = check(params)
    length, half = p["length"], STRIP // 2
    cont, space = rule("Cnt.a"), rule("Cnt.b")
    shapes = [box("Activ", *along(p, 0, -half, length, half)),
              box("Metal1", *along(p, 0, -half, length, half))]

    # Add the implant or well around the strip
    if p["type"] == "ptap":
        grow = rule("pSD.c1")
        shapes.append(box("pSD", *along(p, -grow, -half - grow, length + grow, half + grow)))
    else:
        grow = rule("NW.e")
        shapes.append(box("NWell", *along(p, -grow, -half - grow, length + grow, half + grow)))

    # Space contacts evenly between the insets
    room = length - 2 * p["inset"]
    count = (room - cont) // (cont + space) + 1
    step = (room - cont) // (count - 1) if count > 1 else 0
    step -= step % 5
    start = p["inset"] + (room - cont - step * (count - 1)) // 2
    start -= start % 5
    for i in range(count):
        x = start + i * step
        shapes.append(box("Cont", *along(p, x, -cont // 2, x + cont, cont // 2)))

    return {f"r{i}": shape for i, shape in enumerate(shapes)}


def bbox(params):
    p = check(params)
    return np.array(along(p, 0, -STRIP // 2, p["length"], STRIP // 2)).reshape(2, 2)


def pins(params):
    return {"B": Pin(xy=bbox(params), layer=["Metal1", "pin"], netname="B", name="B")}


def cellname(params):
    p = check(params)
    return f"{p['type']}_{'v' if p['vertical'] else 'h'}{p['length']}_i{p['inset']}"


def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    (x0, y0), (x1, y1) = bbox(params)
    return VirtualInstance(name=name, libname="manhattan", cellname=cellname(params),
                           xy=np.array([0, 0]), native_elements=elements(params),
                           shape=shape, pitch=pitch, unit_size=np.array([x1 - x0, y1 - y0]),
                           pins=pins(params), transform=transform, params=params)


def template():
    """The laygo2 template of a substrate or n-well tap strip."""
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="tap")
