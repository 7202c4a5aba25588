"""Matched row template"""

import math
import zlib

import numpy as np
from laygo2.object.template import UserDefinedTemplate

from .grid import SIZE_GRID, Y_PITCH, box
from .mos import (TYPES, column_shapes, contact_rows, finger_pitch, gate_shapes, generator,
                  rail_pins, rail_shapes, rail_span)
from .rules import rule

TERMINALS = ("d", "g", "s")


def check(params):
    """Return the parameters with defaults, or raise ValueError on a bad one."""
    merged = {"dummies": 1, **params}
    kind, w, l = merged.get("type"), merged.get("w"), merged.get("l")
    if kind not in TYPES:
        raise ValueError(f"row type must be nmos or pmos, not {kind!r}")
    minimum_w = 2 * rule("Cnt.c") + rule("Cnt.a")
    for name, value, least in (("w", w, minimum_w), ("l", l, rule("Gat.a"))):
        if not isinstance(value, int) or isinstance(value, bool) or value < least or value % SIZE_GRID:
            raise ValueError(f"row {name} must be a whole number of nm on the "
                             f"{SIZE_GRID} nm grid and at least {least}, not {value!r}")
    pattern, devices = merged.get("pattern"), merged.get("devices")
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"row pattern must be a string of device letters, not {pattern!r}")
    if not isinstance(devices, dict) or set(pattern) - set(devices):
        raise ValueError(f"every letter of the pattern {pattern!r} needs d, g and s nets in devices")
    for letter, nets in devices.items():
        if not isinstance(nets, dict) or set(nets) != set(TERMINALS):
            raise ValueError(f"device {letter} needs exactly the nets d, g and s, not {nets!r}")
        if nets["d"] == nets["s"]:
            raise ValueError(f"device {letter} has its drain and source on one net")
    if not isinstance(merged.get("body"), str):
        raise ValueError("a row needs the body net, which its dummy gates tie to")
    dummies = merged["dummies"]
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"row dummies must be an integer of at least 0, not {dummies!r}")
    return merged


def walk(pattern, devices):
    """Diffusion column nets of a finger pattern, or ValueError where two devices share no net."""
    first = devices[pattern[0]]
    for start in (first["d"], first["s"]):
        nets = [start]
        for letter in pattern:
            here, device = nets[-1], devices[letter]
            if here == device["d"]:
                nets.append(device["s"])
            elif here == device["s"]:
                nets.append(device["d"])
            else:
                break
        else:
            return nets
    raise ValueError(f"the pattern {pattern!r} puts two devices that share no net side by side")


def geometry(params):
    """Columns, gates, rails and outline of a row, in nm."""
    p = check(params)
    pitch = finger_pitch(p["l"])
    dummies = p["dummies"]
    inner = walk(p["pattern"], p["devices"])
    nets = [inner[0]] * dummies + inner + [inner[-1]] * dummies

    # Give each diffusion net a rail below the gates, in order of appearance or as given
    gate_nets = list(dict.fromkeys(p["devices"][letter]["g"] for letter in p["pattern"]))
    if dummies and p["body"] not in gate_nets:
        gate_nets.append(p["body"])
    low = p.get("low") or list(dict.fromkeys(nets))
    missing = set(nets) - set(low)
    if missing:
        raise ValueError(f"the low rails {low} leave out the diffusion nets {sorted(missing)}")
    y_rail = {net: (k + 1) * Y_PITCH for k, net in enumerate(low)}

    # Take a gate on a low net down to that net's rail, as in a diode
    high = p.get("high") or [net for net in gate_nets if net not in y_rail]
    missing = set(gate_nets) - set(low) - set(high)
    if missing or set(low) & set(high):
        raise ValueError(f"the high rails {high} must hold the gate nets {sorted(missing)} "
                         f"and no low net")
    gate_nets = high

    # Place the gate pads half a contact clear of Activ and above every diffusion rail
    y_active = Y_PITCH + Y_PITCH // 2
    top = y_active + p["w"]
    contact_clear = rule("Cnt.e") + rule("Cnt.a") // 2
    y_gate = max(Y_PITCH * math.ceil((top + contact_clear) / Y_PITCH), (len(low) + 1) * Y_PITCH)
    for k, net in enumerate(gate_nets):
        y_rail[net] = y_gate + k * Y_PITCH

    # Letter each finger, with dummy gates on the body
    letters = [None] * dummies + list(p["pattern"]) + [None] * dummies
    gates = [{"x": (g + 1) * pitch, "letter": letter,
              "net": p["body"] if letter is None else p["devices"][letter]["g"]}
             for g, letter in enumerate(letters)]

    count = len(letters)
    return {
        "params": p,
        "pitch": pitch,
        "columns": [{"x": pitch // 2 + c * pitch, "net": net} for c, net in enumerate(nets)],
        "gates": gates,
        "y_rail": y_rail,
        "y_gate": y_gate,
        "active": (pitch // 2 - 150, y_active, pitch // 2 + count * pitch + 150, top),
        "size": ((count + 1) * pitch, y_gate + max(1, len(gate_nets)) * Y_PITCH),
    }


def rails(geo):
    """{net: (x0, x1, y)} of the Metal2 rails."""
    xs = {}
    for item in geo["columns"] + geo["gates"]:
        xs.setdefault(item["net"], []).append(item["x"])
    return {net: (*rail_span(points), geo["y_rail"][net]) for net, points in xs.items()}


def pins(params):
    """Metal2 pins over the rails, named by net."""
    return rail_pins(rails(geometry(params)))


def bbox(params):
    width, height = geometry(params)["size"]
    return np.array([[0, 0], [width, height]])


def cellname(params):
    """A name from the sizes and pattern, with a checksum of the net names."""
    p = check(params)
    nets = repr((sorted((k, sorted(v.items())) for k, v in p["devices"].items()),
                 p["body"], p.get("low"), p.get("high")))
    return (f"row_{p['type']}_w{p['w']}_l{p['l']}_{p['pattern']}_d{p['dummies']}"
            f"_{zlib.crc32(nets.encode()):08x}")


def elements(params):
    """Every rectangle of the row, keyed by a short name."""
    geo = geometry(params)
    p = geo["params"]
    ax0, ay0, ax1, ay1 = geo["active"]

    # Draw active area and implants, with pSD over the whole outline so that stacked rows merge
    shapes = [box("Activ", ax0, ay0, ax1, ay1)]
    if p["type"] == "pmos":
        shapes.append(box("pSD", 0, 0, *geo["size"]))
        well = rule("NW.c")
        shapes.append(box("NWell", ax0 - well, ay0 - well, ax1 + well, ay1 + well))

    # Contact the diffusion columns and draw the gates, each taken to its net's rail
    rows = contact_rows(ay0 + rule("Cnt.c"), ay1 - rule("Cnt.c"))
    for col in geo["columns"]:
        shapes += column_shapes(col["x"], geo["y_rail"][col["net"]], rows)
    for gate in geo["gates"]:
        shapes += gate_shapes(gate["x"], p["l"], ay0 - rule("Gat.c"), geo["y_gate"],
                              geo["y_rail"][gate["net"]])

    shapes += rail_shapes(rails(geo))
    return {f"r{i}": shape for i, shape in enumerate(shapes)}


def template():
    """The laygo2 template of a row of fingers of several devices with shared diffusion."""
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, name="row",
                               generate_func=generator(geometry, cellname, elements, pins))
