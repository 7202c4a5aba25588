"""xschem symbols"""

from pathlib import Path

HEADER = "xschem version=3.4.5 file_version=1.2"
NOTE = "* Written by python -m manhattan.views. Do not edit by hand."
DIRECTION_WORDS = ("in", "out", "inout")
LABEL_SIZE = 0.2
TITLE_SIZE = 0.3

# Give the pin directions of each cell
DIRECTIONS = {
    "ota_folded_cascode": {"inp": "in", "inn": "in", "out": "out",
                           "vbn": "in", "vbp": "in", "vcn": "in", "vcp": "in",
                           "vdd": "inout", "vss": "inout"},
    "ota_bias": {"vbn": "out", "vbp": "inout", "vcn": "out", "vcp": "out",
                 "vdd": "inout", "vss": "inout"},
    "ctia": {"in": "inout", "out": "out", "vref": "in",
             "vbn": "in", "vbp": "in", "vcn": "in", "vcp": "in",
             **{line: "in" for line in ("pos_int", "pos_int_b", "neg_int", "neg_int_b",
                                        "sel1", "sel1_b", "sel2", "sel2_b")},
             "vdd": "inout", "vss": "inout"},
}

# Stack the CTIA's controls down its left side under in and vref
CONTROLS = ("pos_int", "pos_int_b", "neg_int", "neg_int_b", "sel1", "sel1_b", "sel2", "sel2_b")

# Place the outline, title corner and pin stubs (outer end, body end) of each cell
PLACEMENT = {
    "ota_folded_cascode": {
        "outline": [(-80, -80), (80, 0), (-80, 80), (-80, -80)],
        "title": (30, -60),
        "pins": {"inp": ((-100, -40), (-80, -40)), "inn": ((-100, 40), (-80, 40)),
                 "out": ((100, 0), (80, 0)),
                 "vdd": ((-60, -100), (-60, -70)), "vbp": ((-20, -100), (-20, -50)),
                 "vcp": ((20, -100), (20, -30)),
                 "vss": ((-60, 100), (-60, 70)), "vbn": ((-20, 100), (-20, 50)),
                 "vcn": ((20, 100), (20, 30))},
    },
    "ota_bias": {
        "outline": [(-60, -60), (60, -60), (60, 60), (-60, 60), (-60, -60)],
        "title": (-50, -10),
        "pins": {"vbn": ((80, -30), (60, -30)), "vbp": ((80, -10), (60, -10)),
                 "vcn": ((80, 10), (60, 10)), "vcp": ((80, 30), (60, 30)),
                 "vdd": ((0, -80), (0, -60)), "vss": ((0, 80), (0, 60))},
    },
    "ctia": {
        "outline": [(-100, -120), (100, -120), (100, 120), (-100, 120), (-100, -120)],
        "title": (-10, -40),
        "note": ("vref = 0.57 V +/- 10 mV", (-10, 40)),
        "pins": {"in": ((-120, -100), (-100, -100)), "vref": ((-120, -80), (-100, -80)),
                 **{line: ((-120, -40 + 20 * k), (-100, -40 + 20 * k))
                    for k, line in enumerate(CONTROLS)},
                 "out": ((120, 0), (100, 0)),
                 "vdd": ((-20, -140), (-20, -120)), "vbp": ((20, -140), (20, -120)),
                 "vcp": ((60, -140), (60, -120)),
                 "vss": ((-20, 140), (-20, 120)), "vbn": ((20, 140), (20, 120)),
                 "vcn": ((60, 140), (60, 120))},
    },
}


def number(value):
    return f"{value:g}"


def text(string, x, y, size, rotation=0, flip=0, attributes=""):
    return (f"T {{{string}}} {number(x)} {number(y)} {rotation} {flip} {size} {size} "
            f"{{{attributes}}}")


def label(name, outer, inner):
    """The pin name just inside the body end of its stub."""
    (x0, y0), (x1, y1) = outer, inner
    if y0 == y1:
        if x0 < x1:
            return text(name, x1 + 5, y1 - 4, LABEL_SIZE)
        return text(name, x1 - 5, y1 - 4, LABEL_SIZE, flip=1)
    if x0 != x1:
        raise ValueError(f"pin {name}: stub {outer} to {inner} is neither horizontal nor vertical")
    if y0 < y1:
        return text(name, x1, y1 + 6, LABEL_SIZE, attributes="hcenter=true")
    return text(name, x1, y1 - 14, LABEL_SIZE, attributes="hcenter=true")


def check(circuit, directions, pins):
    """Refuse a circuit whose ports and the symbol's tables differ."""
    ports = list(circuit.ports)
    for table, what in ((directions, "direction"), (pins, "placement")):
        missing = [port for port in ports if port not in table]
        extra = [pin for pin in table if pin not in ports]
        if missing or extra:
            raise ValueError(f"{circuit.name}: ports without a {what}: {missing or 'none'}, "
                             f"{what}s without a port: {extra or 'none'}")
    wrong = {port: directions[port] for port in ports if directions[port] not in DIRECTION_WORDS}
    if wrong:
        raise ValueError(f"{circuit.name}: directions must be in, out or inout, not {wrong}")
    if len(ports) != len(set(ports)):
        raise ValueError(f"{circuit.name}: a port is listed twice in {ports}")


def symbol_text(circuit, directions):
    """The xschem symbol of a circuit as text."""
    if circuit.name not in PLACEMENT:
        raise ValueError(f"{circuit.name}: no symbol placement")
    placement = PLACEMENT[circuit.name]
    pins = placement["pins"]
    check(circuit, directions, pins)

    # Write the header and the subcircuit attributes
    # The note sits inside the v record, where xschem's own library keeps its licence text.
    # spice_sym_def stands in for a cell schematic, so xschem writes no empty .subckt.
    lines = [f"v {{{HEADER}", NOTE, "}", "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             f'spice_sym_def="* {circuit.name} is defined in build/netlist/{circuit.name}.spice"',
             "}", "V {}", "S {}", "E {}"]

    # Draw the body outline
    corners = placement["outline"]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        lines.append(f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}")

    # Draw the pins in port order
    for index, port in enumerate(circuit.ports, start=1):
        (x0, y0), (x1, y1) = pins[port]
        lines.append(f"B 5 {number(x0 - 2.5)} {number(y0 - 2.5)} {number(x0 + 2.5)} "
                     f"{number(y0 + 2.5)} {{name={port} dir={directions[port]} sim_pinnumber={index}}}")
        lines.append(f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}")
        lines.append(label(port, pins[port][0], pins[port][1]))

    # Name the cell and the instance
    x, y = placement["title"]
    lines.append(text(circuit.name, x, y, TITLE_SIZE))
    lines.append(text("@name", x, y + 18, LABEL_SIZE))

    # Add the cell's operating note
    if "note" in placement:
        note, (x, y) = placement["note"]
        lines.append(text(note, x, y, LABEL_SIZE))
    return "\n".join(lines) + "\n"


def write_symbol(circuit, directions, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(symbol_text(circuit, directions))
    return path
