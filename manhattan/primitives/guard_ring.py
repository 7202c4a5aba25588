"""Guard ring"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..tech.grid import X_PITCH, Y_PITCH, box
from ..tech.rules import rule
from ..tech.tap import STRIP

KINDS = {"nmos": "ptap", "pmos": "ntap"}

# The vertical strips start their contacts clear of the corner contacts
CORNER_INSET = rule("Cnt.b") + rule("Cnt.a") // 2 - STRIP // 2


# Run the ring's centre lines half a track outside the box
RING_X = X_PITCH // 2
RING_Y = Y_PITCH // 2


def ring_lines(inner):
    """Centre lines (left, bottom, right, top) of a ring half a track outside a box."""
    x0, y0, x1, y1 = inner
    return x0 - RING_X, y0 - RING_Y, x1 + RING_X, y1 + RING_Y


def outline(inner):
    """Outer edge of the ring's Activ."""
    left, bottom, right, top = ring_lines(inner)
    half = STRIP // 2
    return left - half, bottom - half, right + half, top + half


def guard_ring(tech, inner, around, net, name=None):
    """A closed, contacted tap ring around the box inner, for NMOS or PMOS devices.

    The ring is a substrate (p+) ring for around="nmos" and an n-well (n+) ring
    for around="pmos", strapped in Metal1 and labelled with net.
    """
    if around not in KINDS:
        raise ValueError(f"a guard ring goes around nmos or pmos devices, not {around!r}")
    x0, y0, x1, y1 = inner
    if (x0 % X_PITCH or x1 % X_PITCH or y0 % Y_PITCH or y1 % Y_PITCH) or x1 <= x0 or y1 <= y0:
        raise ValueError(f"the box inside a guard ring must lie on the placement grid, not {inner}")

    kind = KINDS[around]
    left, bottom, right, top = ring_lines(inner)
    half = STRIP // 2
    tap = tech.templates["tap"]
    cellname = name or f"guard_ring_{kind}_{x1 - x0}x{y1 - y0}"
    design = Design(name=cellname, libname="manhattan")

    # Draw the bottom and top strips across the corners
    across = right - left + STRIP
    for y in (bottom, top):
        strip = tap.generate(params={"type": kind, "length": across})
        strip.xy = np.array([left - half, y])
        design.append(strip)

    # Draw the side strips between them
    between = top - bottom - STRIP
    for x in (left, right):
        strip = tap.generate(params={"type": kind, "length": between, "vertical": True,
                                     "inset": CORNER_INSET})
        strip.xy = np.array([x, bottom + half])
        design.append(strip)

    # Fill the inside of an n-well ring with NWell
    if kind == "ntap":
        grow = half + rule("NW.e")
        design.append(box("NWell", left - grow, bottom - grow, right + grow, top + grow))

    design.append(Pin(xy=np.array([[left - half, bottom - half], [right + half, bottom + half]]),
                      layer=["Metal1", "pin"], netname=net, name=net))
    return design
