"""Common-centroid differential pair"""

from ..netlist.circuits import BODY
from ..tech.mos import check_count
from .ringed import connect, enclose, label, new_design, place, tie_to_ring
from .tracks import rail

PORTS = ("d1", "d2", "g1", "g2", "s")


def pattern(nf):
    """ABBA repeated, so that the centroids of A and B coincide."""
    check_count("pair", "finger count", nf, 2)
    if nf % 2:
        raise ValueError(f"a common-centroid pair needs an even number of fingers per side, not {nf!r}")
    return "ABBA" * (nf // 2)


def patterns(nf, rows):
    """ABBA in one row, or ABBA over BAAB in two rows of nf fingers each."""
    check_count("pair", "row count", rows, 1)
    if rows == 1:
        return [pattern(nf)]
    if rows != 2:
        raise ValueError(f"a pair is drawn in one or two rows, not {rows!r}")
    first = pattern(nf)[:nf]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def row_params(params):
    """Row template parameters of a pair, one set a row: A from d1 to s under g1, B from d2 to s
    under g2."""
    devices = {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}}
    return [{"type": params["type"], "w": params["w"], "l": params["l"], "pattern": letters,
             "devices": devices, "body": BODY[params["type"]], "dummies": 1}
            for letters in patterns(params["nf"], params.get("rows", 1))]


def diff_pair(tech, params, name="diff_pair"):
    """An NMOS or PMOS pair in one ABBA row, or in ABBA and BAAB rows, with a dummy finger at each
    row end, in its guard ring.

    params holds type, w (per finger, nm), l (nm), nf (fingers per side, even)
    and rows (1 or 2, default 1). The ports are d1, d2, g1, g2, s and the body net.
    """
    design = new_design(name)
    rows, y = [], 0
    for k, row in enumerate(row_params(params)):
        rows.append(place(design, tech, row, 0, y, f"row{k}"))
        y += rows[-1].size[1]
    width = max(row.size[0] for row in rows)
    ring, inner = enclose(design, tech, params["type"], (width, y), name)

    # Tie the dummy gates to the ring and join the rows on Metal3
    body = BODY[params["type"]]
    tie_to_ring(design, inner, [rail(row, body) for row in rows])
    used = set()
    if len(rows) > 1:
        for port in ("d1", "d2", "g1", "g2", "s"):
            connect(design, tech, [rail(row, port) for row in rows], used)

    # Label the ports
    for port in PORTS:
        label(design, rows[0], port)
    return design, {ring.cellname: ring}
