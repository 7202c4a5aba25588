"""Signed-off cells"""

import tomllib
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .netlist import circuits
from .primitives.cascode_mirror import cascode_mirror
from .primitives.cmos_switch import cmos_switch
from .primitives.diff_pair import diff_pair
from .primitives.guard_ring import guard_ring
from .tech.grid import X_PITCH, Y_PITCH, snap_up

# Committed sizes, read from the project's root
SIZING = Path("sizing")


def sized(part, group):
    """A device group of a committed sizing file as type, w, l (nm) and nf."""
    path = SIZING / f"{part}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the build from the project's root")
    with path.open("rb") as file:
        try:
            sizes = tomllib.load(file)[part][group]
        except (tomllib.TOMLDecodeError, KeyError) as error:
            raise ValueError(f"{path}: no sizes for {part}.{group} ({error})") from None
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    return {"type": kinds[sizes["model"]], "w": round(sizes["w_um"] * 1000),
            "l": round(sizes["l_um"] * 1000), "nf": sizes["nf"]}


def ota(group):
    """Finger width, length and count of an OTA device group."""
    return {key: value for key, value in sized("ota_folded_cascode", group).items() if key != "type"}

# Cells that signoff judges, with the generator and its parameters (sizes in nm)
CELLS = {
    "cmos_switch_min": ("cmos_switch", {"n_w": 500, "n_l": 130, "n_nf": 2,
                                        "p_w": 500, "p_l": 130, "p_nf": 2}),
    "cmos_switch_sel": ("cmos_switch", {"n_w": 500, "n_l": 130, "n_nf": 2,
                                        "p_w": 500, "p_l": 1000, "p_nf": 2}),
    "nmos_ringed": ("mos_in_ring", {"type": "nmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
    "pmos_ringed": ("mos_in_ring", {"type": "pmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
    "ota_pair": ("diff_pair", sized("ota_folded_cascode", "pair")),
    "diff_pair_pmos": ("diff_pair", {"type": "pmos", "w": 1000, "l": 500, "nf": 4}),
    "ota_mirror": ("cascode_mirror", {"type": "nmos", "wide_swing": True,
                                      "mirror": ota("mirror"), "cascode": ota("nmos_cascode")}),
    "cascode_mirror_pmos": ("cascode_mirror", {"type": "pmos", "wide_swing": False,
                                               "mirror": {"w": 1000, "l": 1000, "nf": 2},
                                               "cascode": {"w": 1000, "l": 500, "nf": 1}}),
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


LAYOUTS = {"cmos_switch": cmos_switch, "mos_in_ring": mos_in_ring, "diff_pair": diff_pair,
           "cascode_mirror": cascode_mirror}
SCHEMATICS = {"cmos_switch": circuits.cmos_switch, "mos_in_ring": circuits.mos_in_ring,
              "diff_pair": circuits.diff_pair, "cascode_mirror": circuits.cascode_mirror}


def layout(tech, name):
    """The design of a listed cell and the designs it instantiates."""
    generator, params = CELLS[name]
    return LAYOUTS[generator](tech, params, name)


def schematic(name):
    """The circuit description of a listed cell."""
    generator, params = CELLS[name]
    return SCHEMATICS[generator](name, params)
