"""Common-centroid differential pair"""

from ..netlist.circuits import BODY
from ..tech.mos import check_count
from .ringed import enclose, label, new_design, place, tie_to_ring
from .tracks import rail

PORTS = ("d1", "d2", "g1", "g2", "s")


def pattern(nf):
    """ABBA repeated, so that the centroids of A and B coincide."""
    check_count("pair", "finger count", nf, 2)
    if nf % 2:
        raise ValueError(f"a common-centroid pair needs an even number of fingers per side, not {nf!r}")
    return "ABBA" * (nf // 2)


def row_params(params):
    """Row template parameters of a pair: A from d1 to s under g1, B from d2 to s under g2."""
    return {"type": params["type"], "w": params["w"], "l": params["l"], "pattern": pattern(params["nf"]),
            "devices": {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}},
            "body": BODY[params["type"]], "dummies": 1}


def diff_pair(tech, params, name="diff_pair"):
    """An NMOS or PMOS pair in one ABBA row with a dummy finger at each end, in its guard ring.

    params holds type, w (per finger, nm), l (nm) and nf (fingers per side,
    even). The ports are d1, d2, g1, g2, s and the body net.
    """
    design = new_design(name)
    row = place(design, tech, row_params(params), 0, 0, "row")
    ring, inner = enclose(design, tech, params["type"], row.size, name)

    # Tie the dummy gates to the ring and label the ports
    body = BODY[params["type"]]
    tie_to_ring(design, inner, [rail(row, body)])
    for port in PORTS:
        label(design, row, port)
    return design, {ring.cellname: ring}
