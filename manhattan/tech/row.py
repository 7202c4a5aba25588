"""Matched row template"""

import zlib

from laygo2.object.template import UserDefinedTemplate

from .grid import Y_PITCH, box
from .mos import (active_box, check_count, check_sizes, column_shapes, column_x, contact_rows,
                  finger_pitch, gate_shapes, gate_track, gate_x, generator, outline, outline_width,
                  rail_shapes, rail_span)
from .rules import rule

TERMINALS = ("d", "g", "s")


def check(params):
    """Return the parameters with defaults, or raise ValueError on a bad one."""
    merged = {"dummies": 1, **params}
    check_sizes("row", merged.get("type"), merged.get("w"), merged.get("l"))
    pattern, devices = merged.get("pattern"), merged.get("devices")
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"row pattern must be a string of device letters, not {pattern!r}")
    if not isinstance(devices, dict) or set(pattern) - set(devices):
        raise ValueError(f"every letter of the pattern {pattern!r} needs d, g and s nets in devices")
    shorted = merged.get("shorted", "")
    if not isinstance(shorted, str) or set(shorted) - set(devices):
        raise ValueError(f"row shorted must be a string of device letters, not {shorted!r}")
    for letter, nets in devices.items():
        if not isinstance(nets, dict) or set(nets) != set(TERMINALS):
            raise ValueError(f"device {letter} needs exactly the nets d, g and s, not {nets!r}")

        # Allow one net on both sides only for a device named as shorted, such as a switch's
        # compensation dummy
        if (nets["d"] == nets["s"]) != (letter in shorted):
            state = "has its drain and source on one net" if letter not in shorted else \
                "is named as shorted but has its drain and source on two nets"
            raise ValueError(f"device {letter} {state}")
    if not isinstance(merged.get("body"), str):
        raise ValueError("a row needs the body net, which its dummy gates tie to")
    check_count("row", "dummies", merged["dummies"], 0)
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
    checked = check(params)
    pitch = finger_pitch(checked["l"])
    dummies = checked["dummies"]
    inner = walk(checked["pattern"], checked["devices"])
    nets = [inner[0]] * dummies + inner + [inner[-1]] * dummies

    # Give each diffusion net a rail below the gates, in order of appearance or as given
    letters = checked["pattern"]
    gate_nets = list(dict.fromkeys(checked["devices"][letter]["g"] for letter in letters))
    if dummies and checked["body"] not in gate_nets:
        gate_nets.append(checked["body"])
    low = checked.get("low") or list(dict.fromkeys(nets))
    missing = set(nets) - set(low)
    if missing:
        raise ValueError(f"the low rails {low} leave out the diffusion nets {sorted(missing)}")
    y_rail = {net: (k + 1) * Y_PITCH for k, net in enumerate(low)}

    # Take a gate on a low net down to that net's rail, as in a diode
    high = checked.get("high") or [net for net in gate_nets if net not in y_rail]
    missing = set(gate_nets) - set(low) - set(high)
    if missing or set(low) & set(high):
        raise ValueError(f"the high rails {high} must hold the gate nets {sorted(missing)} "
                         f"and no low net")

    # Place the gate pads above Activ and above every low rail
    y_gate = max(gate_track(checked["w"]), (len(low) + 1) * Y_PITCH)

    # Run the high rails over Activ on the tracks left free, then on the pad track and above
    for k, net in enumerate(high):
        y_rail[net] = (len(low) + 1 + k) * Y_PITCH
    top = max([y_gate, *y_rail.values()])

    # Letter each finger, with dummy gates on the body
    letters = [None] * dummies + list(letters) + [None] * dummies
    gates = [{"x": gate_x(pitch, g), "letter": letter,
              "net": checked["body"] if letter is None else checked["devices"][letter]["g"]}
             for g, letter in enumerate(letters)]

    count = len(letters)
    return {
        "params": checked,
        "pitch": pitch,
        "columns": [{"x": column_x(pitch, c), "net": net} for c, net in enumerate(nets)],
        "gates": gates,
        "y_rail": y_rail,
        "y_gate": y_gate,
        "active": active_box(pitch, count, checked["w"]),
        "size": (outline_width(pitch, count), top + Y_PITCH),
    }


def rails(outline):
    """{net: (x0, x1, y)} of the Metal2 rails of a row's geometry."""
    xs = {}
    for item in outline["columns"] + outline["gates"]:
        xs.setdefault(item["net"], []).append(item["x"])
    return {net: (*rail_span(points), outline["y_rail"][net]) for net, points in xs.items()}


bbox, pins = outline(geometry, rails)


def cellname(params):
    """A name from the sizes and pattern, with a checksum of the net names."""
    checked = check(params)
    nets = repr((sorted((k, sorted(v.items())) for k, v in checked["devices"].items()),
                 checked["body"], checked.get("low"), checked.get("high")))
    return (f"row_{checked['type']}_w{checked['w']}_l{checked['l']}_{checked['pattern']}"
            f"_d{checked['dummies']}_{zlib.crc32(nets.encode()):08x}")


def elements(params):
    """Every rectangle of the row, keyed by a short name."""
    outline = geometry(params)
    kind, length = outline["params"]["type"], outline["params"]["l"]
    ax0, ay0, ax1, ay1 = outline["active"]

    # Draw active area and implants, with pSD over the whole outline so that stacked rows merge
    shapes = [box("Activ", ax0, ay0, ax1, ay1)]
    if kind == "pmos":
        shapes.append(box("pSD", 0, 0, *outline["size"]))
        well = rule("NW.c")
        shapes.append(box("NWell", ax0 - well, ay0 - well, ax1 + well, ay1 + well))

    # Contact the diffusion columns and draw the gates, each taken to its net's rail
    rows = contact_rows(ay0 + rule("Cnt.c"), ay1 - rule("Cnt.c"))
    for column in outline["columns"]:
        shapes += column_shapes(column["x"], outline["y_rail"][column["net"]], rows)
    for gate in outline["gates"]:
        shapes += gate_shapes(gate["x"], length, ay0 - rule("Gat.c"), outline["y_gate"],
                              outline["y_rail"][gate["net"]])

    shapes += rail_shapes(rails(outline))
    return {f"r{i}": shape for i, shape in enumerate(shapes)}


def template():
    """The laygo2 template of a row of fingers of several devices with shared diffusion."""
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, name="row",
                               generate_func=generator(geometry, cellname, elements, pins))
