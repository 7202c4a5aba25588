"""CMOS switch"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..tech.grid import SIZE_GRID, X_PITCH, Y_PITCH, snap_up
from .guard_ring import RING_Y, guard_ring
from .tracks import join, rail

# Vertical tracks of the four signal nets, in x pitches
TRACKS = {"a": 1, "en": 2, "b": 3, "en_b": 4}

# Ring centre lines between the NMOS and PMOS boxes: NW.f and NW.e with a margin
RING_GAP = 2 * Y_PITCH


def compensation(w, nf):
    """Finger width and count of a dummy with half the switch's W."""
    if nf % 2 == 0:
        return w, nf // 2
    half = w // 2
    if half % SIZE_GRID:
        raise ValueError(f"half of a finger of {w} nm is off the {SIZE_GRID} nm grid; use an even nf")
    return half, nf


def check(params):
    """Return the switch parameters, or raise ValueError on a missing one."""
    names = ("n_w", "n_l", "n_nf", "p_w", "p_l", "p_nf")
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"cmos_switch needs {', '.join(missing)}")
    return {name: params[name] for name in names}


def add_pair(design, tech, kind, w, l, nf, y):
    """Place a switch device and its compensation dummy above it, from height y."""
    mos = tech.templates["mos"]
    dummy_w, dummy_nf = compensation(w, nf)
    main = mos.generate(name=f"M{kind[0].upper()}",
                        params={"type": kind, "w": w, "l": l, "nf": nf})
    dummy = mos.generate(name=f"M{kind[0].upper()}D",
                         params={"type": kind, "w": dummy_w, "l": l, "nf": dummy_nf, "sd_short": True})
    main.xy = np.array([0, y])
    dummy.xy = np.array([0, y + main.size[1]])
    design.append(main)
    design.append(dummy)
    width = snap_up(max(main.size[0], dummy.size[0], (max(TRACKS.values()) + 1) * X_PITCH), X_PITCH)
    return main, dummy, (0, y, width, y + main.size[1] + dummy.size[1])


def cmos_switch(tech, params, name="cmos_switch"):
    """A transmission gate from a to b with half-size dummies on b.

    en drives the NMOS and en_b the PMOS. The dummies have source and drain on
    b and the complementary gates, so they take up the channel charge that the
    switch injects into b as it opens.
    """
    p = check(params)
    design = Design(name=name, libname="manhattan")
    library = {}

    # Place the NMOS pair in a substrate ring
    n_main, n_dummy, n_box = add_pair(design, tech, "nmos", p["n_w"], p["n_l"], p["n_nf"], 0)
    n_ring = guard_ring(tech, n_box, "nmos", "vss", name=f"{name}_ring_n")

    # Place the PMOS pair in an n-well ring above it
    y = n_box[3] + RING_Y + RING_GAP + RING_Y
    p_main, p_dummy, p_box = add_pair(design, tech, "pmos", p["p_w"], p["p_l"], p["p_nf"], y)
    p_ring = guard_ring(tech, p_box, "pmos", "vdd", name=f"{name}_ring_p")

    for ring in (n_ring, p_ring):
        library[ring.cellname] = ring
        template = ring.export_to_template()
        instance = template.generate(name=ring.cellname)
        instance.xy = np.array([0, 0])
        design.append(instance)
        for pin in ring.pins.values():
            design.append(Pin(xy=pin.xy, layer=pin.layer, netname=pin.netname, name=pin.netname))

    # Join each net on its own Metal3 track
    nets = {
        "a": [rail(n_main, "S"), rail(p_main, "S")],
        "b": [rail(n_main, "D"), rail(n_dummy, "S"), rail(p_main, "D"), rail(p_dummy, "S")],
        "en": [rail(n_main, "G"), rail(p_dummy, "G")],
        "en_b": [rail(p_main, "G"), rail(n_dummy, "G")],
    }
    grid = tech.routing["m3m2"]
    for net, rails in nets.items():
        column, low, high = join(design, tech, TRACKS[net] * X_PITCH, rails)
        design.append(grid.pin(name=net, mn=[[column, low], [column, high]], netname=net))

    return design, library
