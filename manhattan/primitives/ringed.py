"""Rows in a guard ring"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..netlist.circuits import BODY
from ..tech.grid import EXTENSION, WIDTH, X_PITCH, Y_PITCH, box, snap_up
from ..tech.rules import rule
from .guard_ring import guard_ring, ring_lines
from .tracks import join, rail


def place(design, tech, params, x, y, name):
    """Place a row template with its origin at (x, y) and return the instance."""
    instance = tech.templates["row"].generate(name=name, params=params)
    instance.xy = np.array([x, y])
    design.append(instance)
    return instance


def bridge(design, left, right, net):
    """Join a net's Metal2 rails of two rows side by side on their shared track."""
    x0, x1, y = rail(left, net)
    u0, u1, v = rail(right, net)
    if y != v:
        raise ValueError(f"the {net} rails of {left.name} and {right.name} lie on different tracks")
    half = WIDTH["Metal2"] // 2
    design.append(box("Metal2", min(x1, u1), y - half, max(x0, u0), y + half))


def connect(design, tech, rails, used):
    """Join rails of one net with a Metal3 line on a free vertical track, and return its x.

    A track over every rail is taken where there is one. Otherwise the track
    lies over the first rail and the others are lengthened in Metal2 to it,
    so keep other nets off their tracks in between.
    """
    spans = [(max(x0 for x0, _, _ in rails), min(x1 for _, x1, _ in rails))]
    spans += [(x0, x1) for x0, x1, _ in rails[:1]]
    for low, high in spans:
        tracks = range(snap_up(low + EXTENSION, X_PITCH), high - EXTENSION + 1, X_PITCH)
        free = [x for x in tracks if x not in used]
        if free:
            x = free[len(free) // 2]
            used.add(x)
            join(design, tech, x, rails)
            return x
    raise ValueError(f"no free vertical track joins the rails {rails}")


def add_ring(design, tech, kind, inner, name):
    """Add a guard ring of the body net around a box on the placement grid, with its label, and
    return the ring's design."""
    ring = guard_ring(tech, inner, kind, BODY[kind], name=name)
    instance = ring.export_to_template().generate(name=ring.cellname)
    instance.xy = np.array([0, 0])
    design.append(instance)
    for pin in ring.pins.values():
        design.append(Pin(xy=pin.xy, layer=pin.layer, netname=pin.netname, name=pin.netname))
    return ring


def enclose(design, tech, kind, size, name):
    """Add a guard ring of the body net around the box from the origin to size.

    Returns the ring's design and the box inside it, snapped to the placement grid.
    """
    width, height = (snap_up(v, p) for v, p in zip(size, (X_PITCH, Y_PITCH)))
    ring = add_ring(design, tech, kind, (0, 0, width, height), f"{name}_ring")
    return ring, (0, 0, width, height)


def tie_to_ring(design, inner, rails, side="left"):
    """Run body rails out to the ring's left or right strip and drop a Via1 onto its Metal1."""
    if side not in ("left", "right"):
        raise ValueError(f"a rail is tied to the left or right strip, not {side!r}")
    lines = ring_lines(inner)
    strip = lines[0] if side == "left" else lines[2]
    via, half = rule("V1.a") // 2, WIDTH["Metal2"] // 2
    for x0, x1, y in rails:
        if side == "left":
            design.append(box("Metal2", strip - EXTENSION, y - half, x1, y + half))
        else:
            design.append(box("Metal2", x0, y - half, strip + EXTENSION, y + half))
        design.append(box("Via1", strip - via, y - via, strip + via, y + via))


def label(design, instance, net):
    """Label a row's Metal2 rail of a net as a port."""
    pin = instance.pins[net]
    design.append(Pin(xy=pin.xy, layer=pin.layer, netname=net, name=net))


def new_design(name):
    return Design(name=name, libname="manhattan")
