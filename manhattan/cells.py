"""Signed-off cells"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .netlist import circuits
from .primitives.cmos_switch import cmos_switch
from .primitives.guard_ring import guard_ring
from .tech.grid import X_PITCH, Y_PITCH, snap_up

# Cells that signoff judges, with the generator and its parameters (sizes in nm)
CELLS = {
    "cmos_switch_min": ("cmos_switch", {"n_w": 500, "n_l": 130, "n_nf": 2,
                                        "p_w": 500, "p_l": 130, "p_nf": 2}),
    "cmos_switch_sel": ("cmos_switch", {"n_w": 500, "n_l": 130, "n_nf": 2,
                                        "p_w": 500, "p_l": 1000, "p_nf": 2}),
    "nmos_ringed": ("mos_in_ring", {"type": "nmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
    "pmos_ringed": ("mos_in_ring", {"type": "pmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
}


def mos_in_ring(tech, params, name):
    """One MOS template inside its guard ring, with d, g and s on its rails."""
    device = tech.templates["mos"].generate(name="M1", params=params)
    design = Design(name=name, libname="manhattan")
    design.append(device)

    body = circuits.BODY[params["type"]]
    width, height = (snap_up(v, p) for v, p in zip(device.size, (X_PITCH, Y_PITCH)))
    ring = guard_ring(tech, (0, 0, width, height), params["type"], body, name=f"{name}_ring")
    instance = ring.export_to_template().generate(name=ring.cellname)
    instance.xy = np.array([0, 0])
    design.append(instance)

    # Label the rails and the ring
    for pin in device.pins.values():
        design.append(Pin(xy=pin.xy, layer=pin.layer, netname=pin.name.lower(), name=pin.name.lower()))
    for pin in ring.pins.values():
        design.append(Pin(xy=pin.xy, layer=pin.layer, netname=pin.netname, name=pin.netname))
    return design, {ring.cellname: ring}


LAYOUTS = {"cmos_switch": cmos_switch, "mos_in_ring": mos_in_ring}
SCHEMATICS = {"cmos_switch": circuits.cmos_switch, "mos_in_ring": circuits.mos_in_ring}


def layout(tech, name):
    """The design of a listed cell and the designs it instantiates."""
    generator, params = CELLS[name]
    return LAYOUTS[generator](tech, params, name)


def schematic(name):
    """The circuit description of a listed cell."""
    generator, params = CELLS[name]
    return SCHEMATICS[generator](name, params)
