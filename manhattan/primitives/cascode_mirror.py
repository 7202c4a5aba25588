"""Cascode current mirror"""

from ..netlist.circuits import BODY
from ..tech.mos import check_count
from .ringed import bridge, connect, enclose, label, new_design, place, tie_to_ring
from .tracks import rail

# Rails of the cascode row: each net on its own track, so both devices' rails line up
CASCODE_LOW = ["in", "z1", "out", "z2"]


def check(params):
    """Return the mirror parameters, or raise ValueError on a missing one."""
    missing = [name for name in ("type", "wide_swing", "mirror", "cascode") if name not in params]
    if missing:
        raise ValueError(f"cascode_mirror needs {', '.join(missing)}")
    for part in ("mirror", "cascode"):
        sizes = params[part]
        if not isinstance(sizes, dict) or set(sizes) != {"w", "l", "nf"}:
            raise ValueError(f"cascode_mirror {part} needs exactly w, l and nf, not {sizes!r}")
    return params


def interdigitate(nf):
    """ABBA repeated, with AB at the end for an odd finger count."""
    check_count("mirror", "finger count", nf, 1)
    return "ABBA" * (nf // 2) + "AB" * (nf % 2)


def gates(wide_swing):
    """Gate nets of the mirror and of the cascodes."""
    return ("in", "vc") if wide_swing else ("z1", "in")


def rows(params):
    """Row template parameters of the mirror row and of the two cascode devices."""
    kind, body = params["type"], BODY[params["type"]]
    mirror_gate, cascode_gate = gates(params["wide_swing"])
    size = {key: params["mirror"][key] for key in ("w", "l")}
    mirror = {"type": kind, **size, "pattern": interdigitate(params["mirror"]["nf"]),
              "devices": {"A": {"d": "z1", "g": mirror_gate, "s": body},
                          "B": {"d": "z2", "g": mirror_gate, "s": body}},
              "body": body}
    high = [cascode_gate, body] if params["wide_swing"] else [body]
    size = {key: params["cascode"][key] for key in ("w", "l")}
    cascodes = [{"type": kind, **size, "pattern": "A" * params["cascode"]["nf"],
                 "devices": {"A": {"d": drain, "g": cascode_gate, "s": source}},
                 "body": body, "low": CASCODE_LOW, "high": high}
                for drain, source in (("in", "z1"), ("out", "z2"))]
    return mirror, cascodes


def cascode_mirror(tech, params, name="cascode_mirror"):
    """An NMOS or PMOS cascode mirror from in to out, interdigitated, with end dummies, in its ring.

    params holds type, wide_swing and the w, l and nf (per device) of the
    mirror and of the cascode. The mirror devices share one row with their
    sources on the body net, and the cascodes sit above it side by side. With
    wide_swing the mirror gates are on in and the cascode gates on the port
    vc; without it the mirror and cascode devices on the in side are diodes.
    """
    wide = check(params)["wide_swing"]
    mirror_params, cascode_params = rows(params)
    design = new_design(name)
    mirror = place(design, tech, mirror_params, 0, 0, "mirror")
    left = place(design, tech, cascode_params[0], 0, mirror.size[1], "cascode_in")
    right = place(design, tech, cascode_params[1], left.size[0], mirror.size[1], "cascode_out")
    width = max(mirror.size[0], left.size[0] + right.size[0])
    ring, inner = enclose(design, tech, params["type"], (width, mirror.size[1] + left.size[1]), name)

    # Join the cascode rows' shared gate and body rails
    body = BODY[params["type"]]
    for net in (body, gates(wide)[1]):
        bridge(design, left, right, net)
    tie_to_ring(design, inner, [rail(mirror, body), rail(left, body)])

    # Join the rows on Metal3
    used = set()
    connect(design, tech, [rail(mirror, "z1"), rail(left, "z1")], used)
    connect(design, tech, [rail(mirror, "z2"), rail(right, "z2")], used)
    if wide:
        connect(design, tech, [rail(left, "in"), rail(mirror, "in")], used)

    # Label the ports
    label(design, left, "in")
    label(design, right, "out")
    if wide:
        label(design, left, "vc")
    return design, {ring.cellname: ring}
