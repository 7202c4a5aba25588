"""Folded-cascode OTA and its bias cell"""

import numpy as np
from laygo2.object.physical import Pin

from ..netlist.circuits import BODY, shared_rows
from ..primitives.cascode_mirror import cascode_mirror
from ..primitives.diff_pair import row_params as pair_rows
from ..primitives.guard_ring import RING_Y
from ..primitives.ringed import add_ring, bridge, new_design, place, tie_to_ring
from ..primitives.tracks import join, rail
from ..tech.grid import EXTENSION, X_PITCH, Y_PITCH, snap_up
from ..tech.mos import END_MARGIN

# Ring centre lines of an n-well ring and a substrate ring: NW.e and NW.f with a margin
RING_GAP = 2 * Y_PITCH

# Rails of the side-by-side PMOS cascodes, each net on its own track
CASCODE_LOW = (["y1", "x1"], ["out", "x2"])


def shared_source(size, drains, gate, source, letters, low=None, high=None):
    """Row parameters of devices A and B with their sources on one net."""
    kind = size["type"]
    params = {"type": kind, "w": size["w"], "l": size["l"], "pattern": letters,
              "devices": {letter: {"d": drain, "g": gate, "s": source}
                          for letter, drain in zip("AB", drains)},
              "body": BODY[kind]}
    if low:
        params["low"] = low
    if high:
        params["high"] = high
    return params


def single(size, drain, gate, source, fingers=None, low=None, high=None):
    """Row parameters of one device."""
    kind = size["type"]
    params = {"type": kind, "w": size["w"], "l": size["l"], "pattern": "A" * (fingers or size["nf"]),
              "devices": {"A": {"d": drain, "g": gate, "s": source}}, "body": BODY[kind]}
    if low:
        params["low"] = low
    if high:
        params["high"] = high
    return params


class Block:
    """A design under construction: rows, rings, sub-cells and the Metal3 tracks taken."""

    def __init__(self, tech, name):
        self.tech = tech
        self.name = name
        self.design = new_design(name)
        self.library = {}
        self.used = set()

    def row(self, params, x, y, name):
        return place(self.design, self.tech, params, x, y, name)

    def ring(self, kind, box, name):
        """A guard ring around a box on the placement grid, labelled with the body net."""
        ring = add_ring(self.design, self.tech, kind, box, f"{self.name}_{name}")
        self.library[ring.cellname] = ring
        return ring

    def adopt(self, design, x, y):
        """Place a finished design as a sub-cell at (x, y), and keep its Metal3 tracks."""
        instance = design.export_to_template().generate(name=design.cellname)
        instance.xy = np.array([x, y])
        self.design.append(instance)
        for rect in design.rects.values():
            if rect.layer[0] == "Metal3":
                (x0, _), (x1, _) = np.sort(np.asarray(rect.xy), axis=0)
                self.used.add(int(x0 + x1) // 2 + x)
        return instance

    def route(self, rails):
        """Join rails of one net with a Metal3 line, and return its x.

        Each rail is (x0, x1, y, low, high), where low and high bound the x range over which the
        rail may be lengthened on its own track. A track over the most rails is taken, nearest
        the middle of the range that they share.
        """
        low = max(r[3] for r in rails) + EXTENSION
        high = min(r[4] for r in rails) - EXTENSION
        tracks = [x for x in range(snap_up(low, X_PITCH), high + 1, X_PITCH) if x not in self.used]
        if not tracks:
            raise ValueError(f"{self.name}: no free vertical track joins the rails {rails}")

        def score(x):
            over = sum(r[0] <= x - EXTENSION and x + EXTENSION <= r[1] for r in rails)
            return over, -abs(x - (low + high) / 2)
        x = max(tracks, key=score)
        self.used.add(x)
        join(self.design, self.tech, x, [r[:3] for r in rails])
        return x

    def label(self, net, rail_or_pin, purpose="pin"):
        """Label a Metal2 rail (x0, x1, y) with a net name, as a port or as a name only."""
        x0, x1, y = rail_or_pin
        pin = Pin(xy=np.array([[x0, y - 100], [x1, y + 100]]), layer=["Metal2", purpose],
                  netname=net, name=net)
        self.design.append(pin)


def within(instance, net):
    """A row's rail of a net, with the x range inside the row's outer columns."""
    x0, x1, y = rail(instance, net)
    left = int(instance.xy[0])
    return x0, x1, y, left + END_MARGIN, left + int(instance.size[0]) - END_MARGIN


def fixed(rail_xy, offset):
    """A sub-cell's rail moved by its placement, which may not be lengthened."""
    x0, x1, y = rail_xy
    dx, dy = offset
    return x0 + dx, x1 + dx, y + dy, x0 + dx, x1 + dx


def inner_size(design):
    """Width and height of the rows of a ringed design, on the placement grid."""
    rows = design.virtual_instances.values()
    width = max(int(row.xy[0] + row.size[0]) for row in rows)
    height = max(int(row.xy[1] + row.size[1]) for row in rows)
    return snap_up(width, X_PITCH), snap_up(height, Y_PITCH)


def pin_rail(design, net):
    """(x0, x1, y) of a design's Metal2 port label."""
    (x0, y0), (x1, y1) = np.sort(np.asarray(design.pins[net].xy), axis=0)
    return int(x0), int(x1), int(y0 + y1) // 2


def ota_folded_cascode(tech, params, name="ota_folded_cascode"):
    """The OTA from its sized groups: NMOS mirror at the bottom, pair and tail in the middle,
    PMOS cascodes and folding sources above in one n-well ring.

    params holds each group's type, w and l (nm) and nf, as read from the sizing.
    """
    block = Block(tech, name)
    pair, tail, fold = params["pair"], params["tail"], params["fold"]
    pmos_cascode = params["pmos_cascode"]

    # Draw the NMOS mirror with its cascodes and ring
    mirror, mirror_library = cascode_mirror(
        tech, {"type": "nmos", "wide_swing": True,
               "mirror": {k: params["mirror"][k] for k in ("w", "l", "nf")},
               "cascode": {k: params["nmos_cascode"][k] for k in ("w", "l", "nf")}},
        name=f"{name}_mirror")
    block.library.update(mirror_library)
    block.library[mirror.cellname] = mirror
    mirror_width, mirror_height = inner_size(mirror)

    # Size the pair and tail rows, then the PMOS rows
    pair_params = [dict(row, devices={"A": {"d": "x1", "g": "inp", "s": "tail"},
                                      "B": {"d": "x2", "g": "inn", "s": "tail"}})
                   for row in pair_rows({**pair, "type": "nmos", "rows": 2})]
    tail_params = single(tail, "tail", "vbn", "vss")
    fold_params = [shared_source(fold, ("x1", "x2"), "vbp", "vdd", letters, low=["x1", "vdd", "x2"])
                   for letters in shared_rows(fold["nf"], params["fold_rows"])]
    cascode_params = [single(pmos_cascode, drain, "vcp", source, low=low, high=["vcp", "vdd"])
                      for (drain, source), low in zip((("y1", "x1"), ("out", "x2")), CASCODE_LOW)]
    generate = tech.templates["row"].generate
    sizes = {key: [generate(params=p).size for p in value] for key, value in
             (("pair", pair_params), ("tail", [tail_params]), ("fold", fold_params),
              ("cascode", cascode_params))}

    # Set the width of the widest region, and centre the others under it
    width = max(mirror_width, max(w for w, _ in sizes["pair"]), sizes["tail"][0][0],
                max(w for w, _ in sizes["fold"]))

    def centred(w):
        return snap_up((width - w) // 2, X_PITCH) if w < width else 0

    # Place the mirror at the bottom
    mirror_x = centred(mirror_width)
    block.adopt(mirror, mirror_x, 0)

    # Place the tail and the two pair rows in a substrate ring that shares the mirror's top strip
    # The two rings span the same width, so that the shared strip's contacts coincide.
    pair_width = max(w for w, _ in sizes["pair"] + sizes["tail"])
    if pair_width > mirror_width:
        raise ValueError(f"{name}: the pair's rows ({pair_width} nm) are wider than the mirror's "
                         f"({mirror_width} nm), whose ring they share")
    pair_x, pair_y = mirror_x + snap_up((mirror_width - pair_width) // 2 - X_PITCH // 2, X_PITCH), \
        mirror_height + 2 * RING_Y
    y = pair_y
    tail_row = block.row(tail_params, pair_x + (pair_width - sizes["tail"][0][0]) // X_PITCH // 2 * X_PITCH,
                         y, "tail_row")
    y += tail_row.size[1]
    pair_row = []
    for k, row_params in enumerate(pair_params):
        pair_row.append(block.row(row_params, pair_x, y, f"pair_row{k}"))
        y += pair_row[-1].size[1]
    pair_box = (mirror_x, pair_y, mirror_x + mirror_width, y)
    block.ring("nmos", pair_box, "pair_ring")

    # Place the PMOS cascodes at the left of the n-well ring and the last folding row beside them
    pmos_y = y + RING_Y + RING_GAP + RING_Y
    cascode_row = [block.row(cascode_params[0], 0, pmos_y, "pmos_cascode_row0")]
    cascode_row.append(block.row(cascode_params[1], cascode_row[0].size[0], pmos_y, "pmos_cascode_row1"))
    short_width = sizes["fold"][-1][0]
    if cascode_row[1].size[0] * 2 > width - short_width:
        raise ValueError(f"{name}: the PMOS cascodes do not fit beside the last folding row "
                         f"({short_width} nm of {width} nm)")
    fold_row = [block.row(fold_params[-1], width - short_width, pmos_y, "fold_row_last")]
    y = pmos_y + max(row.size[1] for row in cascode_row + fold_row)

    # Place the other folding rows above them
    for k, row_params in enumerate(fold_params[:-1]):
        fold_row.append(block.row(row_params, centred(sizes["fold"][k][0]), y, f"fold_row{k}"))
        y += fold_row[-1].size[1]
    pmos_box = (0, pmos_y, width, y)
    block.ring("pmos", pmos_box, "pmos_ring")

    # Tie the bodies and the dummy gates to the rings
    for net in ("vcp", "vdd"):
        bridge(block.design, cascode_row[0], cascode_row[1], net)
    tie_to_ring(block.design, pmos_box, [rail(row, "vdd") for row in fold_row[1:] + cascode_row[:1]])
    tie_to_ring(block.design, pmos_box, [rail(fold_row[0], "vdd")], side="right")
    tie_to_ring(block.design, pair_box, [rail(row, "vss") for row in pair_row + [tail_row]])

    # Join the tail to the pair's common source
    block.route([within(row, "tail") for row in pair_row] + [within(tail_row, "tail")])

    # Join the pair's gates and drains, the drains up to the folding nodes through each cascode
    for net in ("inp", "inn"):
        block.route([within(row, net) for row in pair_row])
    for net, cascode in (("x1", cascode_row[0]), ("x2", cascode_row[1])):
        block.route([within(row, net) for row in pair_row + fold_row[1:]] + [within(cascode, net)])
        block.route([within(row, net) for row in fold_row])
    block.route([within(row, "vbp") for row in fold_row])

    # Take the cascodes' drains down to the mirror's input and output
    for net, port, cascode in (("y1", "in", cascode_row[0]), ("out", "out", cascode_row[1])):
        block.route([within(cascode, net), fixed(pin_rail(mirror, port), (mirror_x, 0))])

    # Label the ports on their rails, and the pair's inner nets by name only
    block.label("inp", rail(pair_row[0], "inp"))
    block.label("inn", rail(pair_row[0], "inn"))
    block.label("out", rail(cascode_row[1], "out"))
    block.label("vbn", rail(tail_row, "vbn"))
    block.label("vbp", rail(fold_row[-1], "vbp"))
    block.label("vcp", rail(cascode_row[0], "vcp"))
    block.label("vcn", fixed(pin_rail(mirror, "vc"), (mirror_x, 0))[:3])
    for net in ("x1", "x2", "tail"):
        block.label(net, rail(pair_row[0], net), "label")
    block.label("y1", rail(cascode_row[0], "y1"), "label")
    return block.design, block.library


# Rows of the bias mirror from vdd: P is the reference diode, N feeds vbn and C feeds vcn
# Devices with an odd count stand at the row ends, and the others in pairs between them.
BIAS_ROWS = ("PCCNNC", "CPPCCN")
BIAS_COUNTS = {"P": "diode_vbp", "N": "source_vbn", "C": "source_vcn"}


def bias_rows(params):
    """Row parameters of the PMOS copies that share vdd and the gate vbp."""
    counts = {letter: sum(row.count(letter) for row in BIAS_ROWS) for letter in BIAS_COUNTS}
    sized = {letter: params[group]["nf"] for letter, group in BIAS_COUNTS.items()}
    if counts != sized:
        raise ValueError(f"the bias rows {BIAS_ROWS} hold {counts} fingers, and the sizing asks {sized}")
    size = params["diode_vbp"]
    for group in BIAS_COUNTS.values():
        if (params[group]["w"], params[group]["l"]) != (size["w"], size["l"]):
            raise ValueError(f"{group} has other fingers than diode_vbp, so it cannot share its rows")
    drains = {"P": "vbp", "N": "vbn", "C": "vcn"}
    return [{"type": "pmos", "w": size["w"], "l": size["l"], "pattern": letters,
             "devices": {letter: {"d": drains[letter], "g": "vbp", "s": "vdd"} for letter in drains},
             "body": "vdd"} for letters in BIAS_ROWS]


def ota_bias(tech, params, name="ota_bias"):
    """The bias cell: NMOS diodes and sink in a substrate ring, and the PMOS copies and the vcp
    diode above in an n-well ring.

    params holds each group's type, w and l (nm) and nf, as read from the sizing.
    """
    block = Block(tech, name)

    # Place the NMOS rows side by side, vss on one track in both
    diode, sink = params["diode_vbn"], params["sink_vcp"]
    if diode != sink or diode["nf"] != 1:
        raise ValueError(f"diode_vbn {diode} and sink_vcp {sink} must be equal single fingers "
                         "to share the row vbn A vss B vcp")
    vbn_row = block.row(shared_source(diode, ("vbn", "vcp"), "vbn", "vss", "AB",
                                      low=["vbn", "vss", "vcp"]), 0, 0, "vbn_row")
    vcn_row = block.row(single(params["diode_vcn"], "vcn", "vcn", "vss", low=["vcn", "vss"]),
                        vbn_row.size[0], 0, "vcn_row")
    nmos_box = (0, 0, vbn_row.size[0] + vcn_row.size[0], max(vbn_row.size[1], vcn_row.size[1]))
    block.ring("nmos", nmos_box, "nmos_ring")

    # Place the vcp diode, then the two rows of PMOS copies, in an n-well ring
    y = nmos_box[3] + RING_Y + RING_GAP + RING_Y
    vcp_row = block.row(single(params["diode_vcp"], "vcp", "vcp", "vdd"), 0, y, "vcp_row")
    top = y + vcp_row.size[1]
    copy_rows = []
    for k, row_params in enumerate(bias_rows(params)):
        copy_rows.append(block.row(row_params, 0, top, f"copy_row{k}"))
        top += copy_rows[-1].size[1]
    width = max(row.size[0] for row in copy_rows + [vcp_row])
    pmos_box = (0, y, width, top)
    block.ring("pmos", pmos_box, "pmos_ring")

    # Tie the sources and dummy gates to the rings
    tie_to_ring(block.design, nmos_box, [rail(vcn_row, "vss")])
    tie_to_ring(block.design, pmos_box, [rail(row, "vdd") for row in copy_rows + [vcp_row]])

    # Join each bias net across the rows
    block.route([within(row, "vbp") for row in copy_rows])
    block.route([within(row, "vbn") for row in copy_rows] + [within(vbn_row, "vbn")])
    block.route([within(row, "vcn") for row in copy_rows] + [within(vcn_row, "vcn")])
    block.route([within(vbn_row, "vcp"), within(vcp_row, "vcp")])

    # Label the ports
    block.label("vbp", rail(copy_rows[0], "vbp"))
    block.label("vbn", rail(vbn_row, "vbn"))
    block.label("vcn", rail(vcn_row, "vcn"))
    block.label("vcp", rail(vcp_row, "vcp"))
    return block.design, block.library
