"""Signed-off cells"""

import tomllib
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .blocks import ota_bias, ota_folded_cascode
from .blocks.ctia import ctia as ctia_block
from .netlist import circuits
from .primitives.cap_array import MIM_SPACE, cap_array, plan
from .primitives.cascode_mirror import cascode_mirror
from .primitives.cmos_switch import cmos_switch
from .primitives.diff_pair import diff_pair
from .primitives.guard_ring import guard_ring
from .tech.grid import X_PITCH, Y_PITCH, snap_up

# Committed sizes, beside the package in the project's tree
SIZING = Path(__file__).resolve().parents[1] / "sizing"


def read_sizing(part):
    """A committed sizing file as a dict, and its path for messages."""
    path = SIZING / f"{part}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; build from the project's tree, not an installed copy")
    with path.open("rb") as file:
        try:
            return tomllib.load(file), path
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path} is garbled: {error}") from None


def sized(part, group, section=None):
    """A device group of a committed sizing file's section (default: the part) as type, w, l (nm) and nf."""
    table, path = read_sizing(part)
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    section = section or part
    try:
        sizes = table[section][group]
        return {"type": kinds[sizes["model"]], "w": round(sizes["w_um"] * 1000),
                "l": round(sizes["l_um"] * 1000), "nf": sizes["nf"]}
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no sizes for {section}.{group} ({error!r})") from None


def ota(group):
    """Finger width, length and count of an OTA device group."""
    return {key: value for key, value in sized("ota_folded_cascode", group).items() if key != "type"}


def capacitor_array(part):
    """Unit w and l (nm) and active columns and rows of a committed [capacitor] table."""
    sizing, path = read_sizing(part)
    try:
        table = sizing["capacitor"]
        w, l, space = (round(table[key] * 1000) for key in ("unit_w_um", "unit_l_um", "unit_space_um"))
        columns, units = table["array"] - 2, 2 * table["units_each"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no capacitor array ({error})") from None

    # Hold the sizing's array to one ring of dummies and the MIM.b space
    if space != MIM_SPACE or columns < 1 or units % columns:
        raise ValueError(f"{path}: {units} units at {space} nm do not fill {columns} columns "
                         f"at the MIM.b space of {MIM_SPACE} nm")
    return {"w": w, "l": l, "columns": columns, "rows": units // columns}


def switch(role):
    """Finger widths, lengths and counts (nm) of a switch role of the CTIA's committed sizing."""
    table, path = read_sizing("ctia")
    try:
        sizes = table["switch"][role]
        params = {}
        for kind in "np":
            params[f"{kind}_w"] = round(sizes[f"{kind}_w_um"] * 1000)
            params[f"{kind}_l"] = round(sizes[f"{kind}_l_um"] * 1000)
            params[f"{kind}_nf"] = sizes[f"{kind}_nf"]
        return params
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no sizes for switch.{role} ({error!r})") from None


# Name the device groups of the OTA and its bias cell in sizing/ota_folded_cascode.toml
OTA_GROUPS = ("pair", "tail", "fold", "pmos_cascode", "nmos_cascode", "mirror")
BIAS_GROUPS = ("diode_vbp", "source_vbn", "diode_vbn", "source_vcn", "diode_vcn", "sink_vcp",
               "diode_vcp")


def sized_groups(section, groups):
    return {group: sized("ota_folded_cascode", group, section) for group in groups}


# Cells that signoff judges, with the generator and its parameters (sizes in nm)
CELLS = {
    "cmos_switch_min": ("cmos_switch", {"n_w": 500, "n_l": 130, "n_nf": 2,
                                        "p_w": 500, "p_l": 130, "p_nf": 2}),
    "cmos_switch_com": ("cmos_switch", switch("commutator")),
    "cmos_switch_sel": ("cmos_switch", switch("select")),
    "cmos_switch_pd": ("cmos_switch", switch("photodiode")),
    "nmos_ringed": ("mos_in_ring", {"type": "nmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
    "pmos_ringed": ("mos_in_ring", {"type": "pmos", "w": 1000, "l": 130, "nf": 2, "dummies": 1}),
    "ota_pair": ("diff_pair", {**sized("ota_folded_cascode", "pair"), "rows": 2}),
    "diff_pair_pmos": ("diff_pair", {"type": "pmos", "w": 1000, "l": 500, "nf": 4}),
    "ota_mirror": ("cascode_mirror", {"type": "nmos", "wide_swing": True,
                                      "mirror": ota("mirror"), "cascode": ota("nmos_cascode")}),
    "cascode_mirror_pmos": ("cascode_mirror", {"type": "pmos", "wide_swing": False,
                                               "mirror": {"w": 1000, "l": 1000, "nf": 2},
                                               "cascode": {"w": 1000, "l": 500, "nf": 1}}),
    "cap_array_ctia": ("cap_array", {**capacitor_array("ctia"), "dummy": 1260, "turned": True,
                                     "island": "end", "shield": True}),
    "cap_array_small": ("cap_array", {"w": 2680, "l": 2240, "columns": 4, "rows": 1, "dummy": 1260}),
    "ota_folded_cascode": ("ota_folded_cascode", {**sized_groups("ota_folded_cascode", OTA_GROUPS),
                                                  "fold_rows": ("AABBAA", "BBAABB", "AB")}),
    "ota_bias": ("ota_bias", sized_groups("ota_bias", BIAS_GROUPS)),
    "ctia": ("ctia", {"ota": "ota_folded_cascode", "capacitors": "cap_array_ctia",
                      "commutator": "cmos_switch_com", "select": "cmos_switch_sel"}),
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


def ctia_schematic(name, params):
    """The CTIA's description over the descriptions of the cells that it instantiates."""
    return circuits.ctia(name, {role: schematic(cell) for role, cell in params.items()})


def ctia_layout(tech, params, name):
    """The CTIA's layout over the layouts of its OTA and capacitor array and its switch sizes."""
    array = CELLS[params["capacitors"]][1]
    parts = {"ota": layout(tech, params["ota"]),
             "capacitors": (*layout(tech, params["capacitors"]), plan(array)),
             "commutator": CELLS[params["commutator"]][1], "select": CELLS[params["select"]][1]}
    return ctia_block(tech, parts, name)


LAYOUTS = {"cmos_switch": cmos_switch, "mos_in_ring": mos_in_ring, "diff_pair": diff_pair,
           "cascode_mirror": cascode_mirror, "cap_array": cap_array,
           "ota_folded_cascode": ota_folded_cascode, "ota_bias": ota_bias, "ctia": ctia_layout}
SCHEMATICS = {"cmos_switch": circuits.cmos_switch, "mos_in_ring": circuits.mos_in_ring,
              "diff_pair": circuits.diff_pair, "cascode_mirror": circuits.cascode_mirror,
              "cap_array": circuits.cap_array, "ota_folded_cascode": circuits.ota_folded_cascode,
              "ota_bias": circuits.ota_bias,
              "ctia": ctia_schematic}


def has_layout(name):
    """Whether a listed cell has a layout generator yet; the others are schematics only."""
    return CELLS[name][0] in LAYOUTS


def layout(tech, name):
    """The design of a listed cell and the designs it instantiates."""
    generator, params = CELLS[name]
    if generator not in LAYOUTS:
        raise ValueError(f"{name} has a schematic only, no layout generator yet")
    return LAYOUTS[generator](tech, params, name)


def schematic(name):
    """The circuit description of a listed cell."""
    generator, params = CELLS[name]
    return SCHEMATICS[generator](name, params)
