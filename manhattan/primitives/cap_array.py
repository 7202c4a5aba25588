"""MIM capacitor array"""

import numbers

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..tech.grid import SIZE_GRID, box
from ..tech.rules import rule

# Kit deck values in nm that the rule table does not hold
CUT = 420             # Vmim and TopVia1 size (TV1.a)
CUT_SPACE = 840       # Vmim space, as the kit's own cap_cmim is drawn
VIA_SPACE = 420       # TopVia1 space (TV1.b)
VIA_ENCLOSURE = 100   # Metal5 enclosure of TopVia1 (TV1.c)
CUT_ENCLOSURE = 360   # MIM enclosure of a cut (MIM.d)
TOP_ENCLOSURE = 420   # TopMetal1 enclosure of a cut (TV1.d)
TOP_TO_MIM = 600      # TopMetal1 space to MIM (MIM.e)
WIDE_SPACE = 600      # Metal5 space beside a sheet wider than 10 um (M5.f)
MIM_AREA = 1_300_000  # least MIM area in nm2 (MIM.f)
SLIT_WIDTH = 30_000   # widest Metal5 sheet without slits (Slt.c)

MIM_WIDTH = rule("MIM.a")
MIM_SPACE = rule("MIM.b")
BOTTOM_ENCLOSURE = rule("MIM.c")
TOP_WIDTH = rule("TM1.a")
TOP_SPACE = rule("TM1.b")
RIM = rule("Mn.a")

# Keep each dummy's TopVia1 clear of its MIM by MIM.c. The KLayout deck sets no
# such space, but Magic's rules keep TopVia1 well away from a MIM's cuts.
VIA_TO_MIM = BOTTOM_ENCLOSURE

# Hold a dummy strap's inner edge inside its MIM, so that no strap edge lies on a MIM edge
INSET = 60

# MIM on separate Metal5 sheets lie this far apart: the dummies beside the
# active block, and neighbouring columns of different capacitors
SHEET_GAP = 2 * BOTTOM_ENCLOSURE + WIDE_SPACE

# Offsets outward from the end units on each bridge's side. The bridge lies on its bar,
# which starts clear of the other plate's sheets and ends clear of the dummies' ring.
BAR_START = BOTTOM_ENCLOSURE + WIDE_SPACE
BRIDGE_START = BAR_START
BRIDGE_END = BRIDGE_START + TOP_WIDTH
END_GAP = BRIDGE_END + TOP_SPACE - INSET
BAR_END = END_GAP - BOTTOM_ENCLOSURE - WIDE_SPACE

# Set the island's TopVia1 pair in the bridge's outer part, and its hole a rim inside the bar
VIA_END = BRIDGE_END - TOP_ENCLOSURE
VIA_START = VIA_END - CUT
ISLAND_START = VIA_START - VIA_ENCLOSURE
ISLAND_END = VIA_END + VIA_ENCLOSURE
HOLE_START = BAR_START + RIM
HOLE_END = BAR_END - RIM

# Space the island from the bar by what the hole leaves it, all round
ISLAND_SPACE = min(ISLAND_START - HOLE_START, HOLE_END - ISLAND_END)
HOLE_HALF = TOP_WIDTH // 2 + ISLAND_SPACE

# A strap stops this far inside the end row on the other net's side, clear of its bridge
STRAP_STOP = TOP_SPACE - TOP_TO_MIM
assert STRAP_STOP + BRIDGE_START >= TOP_SPACE

# A strap over two columns of one net reaches this far into each
REACH = CUT_ENCLOSURE + CUT + TOP_ENCLOSURE

# The dummy straps run from their MIM outward past a TopVia1
OUTER = VIA_TO_MIM + CUT + TOP_ENCLOSURE

# Least sizes: dummy straps of neighbouring units one TopMetal1 space apart,
# a cut in an end row beside the other net's bridge, and a dummy's cut and strap
LEAST_W = TOP_WIDTH + TOP_SPACE - MIM_SPACE
LEAST_L = STRAP_STOP + TOP_ENCLOSURE + CUT + CUT_ENCLOSURE
LEAST_DUMMY = CUT_ENCLOSURE + CUT + TOP_ENCLOSURE + INSET

# The least sizes exceed MIM.a, and the least corner dummy MIM.f, so check() holds both
assert min(LEAST_W, LEAST_L, LEAST_DUMMY) >= MIM_WIDTH and LEAST_DUMMY ** 2 >= MIM_AREA

# The bridge encloses the island's TopVia1 pair, the island holds it by TV1.c, and the
# island keeps Mn.e from the bar. Mn.f does not apply, as no run beside it reaches 10 um.
assert VIA_START - BRIDGE_START >= TOP_ENCLOSURE
assert TOP_WIDTH >= 2 * CUT + VIA_SPACE + 2 * VIA_ENCLOSURE and ISLAND_SPACE >= rule("Mn.e")

NETS = ("t1", "t2")

# Places of the bridges' islands along their bars: the middle of the array or the last column
ISLANDS = ("middle", "end")

# A shield on vss between the two bottom plates: a Metal5 line one wide space from each sheet,
# which widens each gap between the plates by this much
SHIELD_WIDTH = rule("Mn.a")
SHIELD_STEP = WIDE_SPACE + SHIELD_WIDTH

# Bottom plate of each top plate
BOTTOMS = {"t1": "b1", "t2": "b2"}


def check(params):
    """Return the array parameters, or raise ValueError on a bad one."""
    names = ("w", "l", "columns", "rows", "dummy")
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"cap_array needs {', '.join(missing)}")
    p = {name: params[name] for name in names}
    p["turned"] = params.get("turned", False)
    p["island"] = params.get("island", "middle")
    p["shield"] = params.get("shield", False)
    if not isinstance(p["shield"], bool):
        raise ValueError(f"cap_array shield must be true or false, not {p['shield']!r}")
    if not isinstance(p["turned"], bool):
        raise ValueError(f"cap_array turned must be true or false, not {p['turned']!r}")
    if p["island"] not in ISLANDS:
        raise ValueError(f"cap_array island must be one of {', '.join(ISLANDS)}, not {p['island']!r}")

    # Check the counts
    for name in ("columns", "rows"):
        value = p[name]
        if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < 1:
            raise ValueError(f"cap_array {name} must be a positive integer, not {value!r}")
    if p["columns"] % 4:
        raise ValueError(f"cap_array columns must be a multiple of 4 for ABBA, not {p['columns']}")
    if p["shield"] and p["columns"] != 4:
        raise ValueError(f"cap_array draws a shield for 4 columns only, not {p['columns']}")

    # Check the sizes against the grid and the least legal unit
    least = {"w": LEAST_W, "l": LEAST_L if p["rows"] == 1 else LEAST_W, "dummy": LEAST_DUMMY}
    for name, low in least.items():
        value = p[name]
        if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value % SIZE_GRID:
            raise ValueError(f"cap_array {name} must be a whole number of nm on the "
                             f"{SIZE_GRID} nm grid, not {value!r}")
        if value < low:
            raise ValueError(f"cap_array {name} = {value} nm is below the least unit of {low} nm")

    # Check the Metal5 slit rule on the widest sheet, under a run of two columns and its bar
    width = 2 * p["w"] + MIM_SPACE + 2 * BOTTOM_ENCLOSURE
    height = p["rows"] * (p["l"] + MIM_SPACE) - MIM_SPACE + BOTTOM_ENCLOSURE + BAR_END
    height += SHIELD_STEP if p["shield"] else 0
    if min(width, height) > SLIT_WIDTH:
        raise ValueError(f"a bottom plate sheet of {width} x {height} nm would need Metal5 slits")
    return p


def column_net(column):
    """t1 or t2 for a column in the pattern A B B A."""
    return NETS[0] if column % 4 in (0, 3) else NETS[1]


def column_groups(columns):
    """Runs of neighbouring columns of one net, as (net, first, last)."""
    found = []
    for c in range(columns):
        net = column_net(c)
        if found and found[-1][0] == net:
            found[-1] = (net, found[-1][1], c)
        else:
            found.append((net, c, c))
    return found


def cut_rows(low, high, size=CUT, space=CUT_SPACE):
    """Lower edges of the cuts that fit between low and high, centred on the 5 nm grid."""
    count = (high - low - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2
    start -= start % 5
    return [start + i * (size + space) for i in range(count)]


def across(low, high, outward):
    """Cut, TopVia1 and strap spans across a dummy, from its inner edge outward.

    outward is -1 where the ring's outside is below low, +1 where it is above high.
    """
    if outward > 0:
        spans = across(-high, -low, -1)
        return tuple((-b, -a) for a, b in spans)
    cut_end = high - INSET - TOP_ENCLOSURE
    via_end = low - VIA_TO_MIM
    return (cut_end - CUT, cut_end), (via_end - CUT, via_end), (via_end - CUT - TOP_ENCLOSURE, high - INSET)


def along(low, high):
    """Cut and strap spans along a dummy, centred on it."""
    start = (low + high) // 2 - CUT // 2
    start -= start % 5
    cut = (start, start + CUT)
    middle = start + CUT // 2
    return cut, (middle - TOP_WIDTH // 2, middle + TOP_WIDTH // 2)


def corner(low, high, outward):
    """Cut and strap spans of a corner dummy along the ring, its strap reaching outward."""
    cut, _, strap = across(low, high, outward)
    if outward > 0:
        return cut, (strap[0], strap[0] + TOP_WIDTH)
    return cut, (strap[1] - TOP_WIDTH, strap[1])


def outside(shape, hole):
    """Boxes that cover a box less a hole in it."""
    x0, y0, x1, y1 = shape
    h0, k0, h1, k1 = hole
    if h0 >= x1 or h1 <= x0 or k0 >= y1 or k1 <= y0:
        return [shape]
    pieces = [(x0, y0, min(x1, h0), y1), (max(x0, h1), y0, x1, y1),
              (max(x0, h0), y0, min(x1, h1), min(y1, k0)), (max(x0, h0), max(y0, k1), min(x1, h1), y1)]
    return [piece for piece in pieces if piece[0] < piece[2] and piece[1] < piece[3]]


def shield(x_left, w, active, hole):
    """Metal5 boxes of the vss shield of a four-column array A B B A."""
    _, ay0, _, ay1 = active
    reach = BOTTOM_ENCLOSURE + WIDE_SPACE
    low, high = ay0 - reach - SHIELD_WIDTH, ay1 + reach + SHIELD_WIDTH
    left = x_left[0] + w + reach
    right = x_left[3] - reach - SHIELD_WIDTH
    return [(left, low, left + SHIELD_WIDTH, high), (right, low, right + SHIELD_WIDTH, high),
            (left, high - SHIELD_WIDTH, right + SHIELD_WIDTH, high),
            (hole[0] - SHIELD_WIDTH, low, left + SHIELD_WIDTH, low + SHIELD_WIDTH),
            (right, low, hole[2] + SHIELD_WIDTH, low + SHIELD_WIDTH)]


def plan(params):
    """Every shape of the array in nm, with the origin at the outline's lower left."""
    p = check(params)
    w, l, columns, rows, dummy = p["w"], p["l"], p["columns"], p["rows"], p["dummy"]
    pitch_y = l + MIM_SPACE
    step = SHIELD_STEP if p["shield"] else 0

    # Space the columns by MIM.b within a run of one net and by a sheet gap between runs
    offsets = [0]
    for c in range(1, columns):
        space = MIM_SPACE if column_net(c) == column_net(c - 1) else SHEET_GAP + step
        offsets.append(offsets[-1] + w + space)

    # Place the active block inside the dummy ring, the bridges a shield's step further out
    margin_x = OUTER + dummy + SHEET_GAP
    margin_y = OUTER + dummy + END_GAP + step
    ax0, ay0 = margin_x, margin_y
    ax1, ay1 = ax0 + offsets[-1] + w, ay0 + rows * pitch_y - MIM_SPACE
    width, height = ax1 + margin_x, ay1 + margin_y
    found = {"params": p, "size": (width, height), "active": (ax0, ay0, ax1, ay1),
             "units": [], "cuts": [], "vias": [], "top": [], "bottom": [], "pins": {}}

    # Strap each run of columns: one column in its middle, two across their gap
    x_left = [ax0 + offset for offset in offsets]
    straps = []
    for net, first, last in column_groups(columns):
        if first == last:
            middle = x_left[first] + w // 2
            x0, x1 = middle - TOP_WIDTH // 2, middle + TOP_WIDTH // 2
        else:
            x0, x1 = x_left[first] + w - REACH, x_left[last] + REACH
        straps.append((net, first, last, x0, x1))

    def outward(net, start, end):
        """A y span from offset start to end beyond the end units on the net's own side."""
        if net == NETS[0]:
            return ay1 + start + step, ay1 + end + step
        return ay0 - end - step, ay0 - start - step

    # Join t1 in a bridge above the active units and t2 in one below, both across every
    # strap, so that each plate has as much TopMetal1 over its own bottom plate
    x0, x1 = straps[0][3], straps[-1][4]
    bridges = {}
    for net in NETS:
        y0, y1 = outward(net, BRIDGE_START, BRIDGE_END)
        bridges[net] = (x0, y0, x1, y1)
    found["top"] += list(bridges.values())

    # Run each strap from its own bridge to short of the other one, and cut its units
    for net, first, last, x0, x1 in straps:
        if net == NETS[0]:
            y0, y1 = ay0 + STRAP_STOP, bridges[net][3]
        else:
            y0, y1 = bridges[net][1], ay1 - STRAP_STOP
        found["top"].append((x0, y0, x1, y1))
        for c in range(first, last + 1):
            ux0, ux1 = x_left[c], x_left[c] + w
            xs = cut_rows(max(ux0 + CUT_ENCLOSURE, x0 + TOP_ENCLOSURE),
                          min(ux1 - CUT_ENCLOSURE, x1 - TOP_ENCLOSURE))
            for r in range(rows):
                uy0 = ay0 + r * pitch_y
                ys = cut_rows(max(uy0 + CUT_ENCLOSURE, y0 + TOP_ENCLOSURE),
                              min(uy0 + l - CUT_ENCLOSURE, y1 - TOP_ENCLOSURE))
                found["units"].append({"box": (ux0, uy0, ux1, uy0 + l), "net": net, "column": c, "row": r})
                found["cuts"] += [(x, y, x + CUT, y + CUT) for x in xs for y in ys]

    # Ring the active block with dummies: sides on the rows, ends on the columns, four corners
    left, right = ax0 - SHEET_GAP - dummy, ax1 + SHEET_GAP
    bottom, top = ay0 - END_GAP - step - dummy, ay1 + END_GAP + step
    xs = [(left, left + dummy)] + [(x, x + w) for x in x_left] + [(right, right + dummy)]
    ys = [(bottom, bottom + dummy)] + [(ay0 + r * pitch_y, ay0 + r * pitch_y + l) for r in range(rows)]
    ys += [(top, top + dummy)]
    for i, (ux0, ux1) in enumerate(xs):
        for j, (uy0, uy1) in enumerate(ys):
            side = -1 if i == 0 else 1 if i == len(xs) - 1 else 0
            end = -1 if j == 0 else 1 if j == len(ys) - 1 else 0
            if not (side or end):
                continue
            found["units"].append({"box": (ux0, uy0, ux1, uy1), "net": "vss", "column": i - 1, "row": j - 1})

            # Strap each dummy outward to a TopVia1 on the ring's Metal5, sides and corners in x
            if side:
                cut_x, via_x, strap_x = across(ux0, ux1, side)
                cut_y, strap_y = corner(uy0, uy1, end) if end else along(uy0, uy1)
                via_y = cut_y
            else:
                cut_y, via_y, strap_y = across(uy0, uy1, end)
                cut_x, strap_x = along(ux0, ux1)

                # Cut the end dummies of the end columns at their outer ends, clear of the bridges
                if i == 1:
                    cut_x = (ux0 + INSET + TOP_ENCLOSURE, ux0 + INSET + TOP_ENCLOSURE + CUT)
                    strap_x = (ux0 + INSET, ux0 + INSET + TOP_WIDTH)
                elif i == len(xs) - 2:
                    cut_x = (ux1 - INSET - TOP_ENCLOSURE - CUT, ux1 - INSET - TOP_ENCLOSURE)
                    strap_x = (ux1 - INSET - TOP_WIDTH, ux1 - INSET)
                via_x = cut_x
            found["cuts"].append((cut_x[0], cut_y[0], cut_x[1], cut_y[1]))
            found["vias"].append((via_x[0], via_y[0], via_x[1], via_y[1]))
            found["top"].append((strap_x[0], strap_y[0], strap_x[1], strap_y[1]))

    # Draw the dummies' Metal5 ring
    hole = (left + dummy + BOTTOM_ENCLOSURE, bottom + dummy + BOTTOM_ENCLOSURE,
            right - BOTTOM_ENCLOSURE, top - BOTTOM_ENCLOSURE)
    found["bottom"] += [("vss", shape) for shape in ((0, 0, width, hole[1]), (0, hole[3], width, height),
                                                     (0, hole[1], hole[0], hole[3]),
                                                     (hole[2], hole[1], width, hole[3]))]

    # Give each bottom plate a sheet under every run of its columns, reaching under its
    # own bridge, and a bar there that joins the sheets clear of the other plate's sheets
    runs = column_groups(columns)
    if p["island"] == "middle":
        centre = (ax0 + ax1) // 2
    else:
        centre = straps[-1][4] - TOP_ENCLOSURE - CUT - VIA_SPACE // 2
    centre -= centre % 5
    strips = {}
    for net in NETS:
        own = [(x_left[first], x_left[last] + w) for name, first, last in runs if name == net]
        bar_y = outward(net, BAR_START, BAR_END)
        if net == NETS[0]:
            span = (ay0 - BOTTOM_ENCLOSURE, bar_y[1])
        else:
            span = (bar_y[0], ay1 + BOTTOM_ENCLOSURE)
        sheets = [(a - BOTTOM_ENCLOSURE, span[0], b + BOTTOM_ENCLOSURE, span[1]) for a, b in own]
        bar = (ax0 - BOTTOM_ENCLOSURE, bar_y[0], ax1 + BOTTOM_ENCLOSURE, bar_y[1])

        # Open a hole in the bar at the middle of the array, rimmed on both sides
        opening_y = outward(net, HOLE_START, HOLE_END)
        opening = (centre - HOLE_HALF, opening_y[0], centre + HOLE_HALF, opening_y[1])
        for shape in sheets + [bar]:
            found["bottom"] += [(BOTTOMS[net], piece) for piece in outside(shape, opening)]

        # Land the bridge on a Metal5 island in the hole, for the block's vias from below.
        # The island faces only its own bottom plate, not the ring on vss.
        island_y = outward(net, ISLAND_START, ISLAND_END)
        found["bottom"].append((net, (centre - TOP_WIDTH // 2, island_y[0], centre + TOP_WIDTH // 2,
                                      island_y[1])))
        via_y = outward(net, VIA_START, VIA_END)
        for x in (centre - VIA_SPACE // 2 - CUT, centre + VIA_SPACE // 2):
            found["vias"].append((x, via_y[0], x + CUT, via_y[1]))

        # Label the bottom plate on the longer piece of its bar beside the hole
        strips[net] = max(outside(bar, opening), key=lambda piece: piece[2] - piece[0])

    # Shield the plates from each other: down each gap between their sheets, over the B sheet's
    # end and under the A sheets' ends out to the ring
    if p["shield"]:
        found["bottom"] += [("vss", shape) for shape in shield(x_left, w, (ax0, ay0, ax1, ay1), hole)]

    # Label the bridges, a strip of each bottom plate and the ring's left side
    found["pins"] = {net: ("TopMetal1", bridges[net]) for net in NETS}
    found["pins"].update({BOTTOMS[net]: ("Metal5", strips[net]) for net in NETS})
    found["pins"]["vss"] = ("Metal5", (0, 0, hole[0], height))
    return turn(found) if p["turned"] else found


def turn(found):
    """The plan mirrored about its diagonal, so that columns run across and the bridges stand
    at the sides."""
    def swap(shape):
        x0, y0, x1, y1 = shape
        return y0, x0, y1, x1

    turned = {"params": found["params"], "size": found["size"][::-1], "active": swap(found["active"]),
              "units": [{**unit, "box": swap(unit["box"])} for unit in found["units"]],
              "pins": {net: (layer, swap(shape)) for net, (layer, shape) in found["pins"].items()},
              "bottom": [(net, swap(shape)) for net, shape in found["bottom"]]}
    for key in ("cuts", "vias", "top"):
        turned[key] = [swap(shape) for shape in found[key]]
    return turned


def cap_array(tech, params, name="cap_array"):
    """Two matched cap_cmim capacitors in common centroid inside a ring of dummy units.

    The active units stand in columns assigned A B B A (repeated), so the
    centroids of C1 (t1 over b1, the A columns) and C2 (t2 over b2, the B
    columns) coincide. An end column has a TopMetal1 strap down its middle,
    and two neighbouring columns of one net share a strap across their gap.
    The t1 straps join in a bridge above the array and the t2 straps in a
    bridge below it. Both bridges span every strap, so that each top plate has
    as much TopMetal1 over the bottom plates. The top plates (TopMetal1, PLUS)
    go to the selection switches.

    Each capacitor has its own Metal5 bottom plate. A run of one net's columns
    stands on one sheet, and sheets of different nets are a sheet gap apart
    (MIM.c on both sides and the wide Metal5 space M5.f) instead of MIM.b.
    The b1 sheets reach up past the active block and join in a bar there, and
    the b2 sheets join in a bar below it. Each bar starts one wide Metal5 space
    clear of the other plate's sheets, and its bridge lies wholly over it, so
    that no bridge passes over the other plate's sheets. Each bridge lands on
    a Metal5 island in a hole in its bar, where a block reaches it from below.
    The hole is at the middle of the bar, or with island = "end" at the last
    column, as near the bridge's end as its TopVia1 pair allows. The bar closes
    round the island, so the island faces no vss.

    With turned = true the whole array is mirrored about its diagonal, so that
    the columns run across and the bridges stand at the right (t1) and left (t2)
    sides. A block whose switches lie along the top then reaches both islands
    from below at the same height.

    No TopMetal1 crosses MIM of another net. What the floating plates still see
    is the sidewall of the other net's nearest straps and bridge ends, the dummy
    straps beside the end columns and beyond the bridges, and the other plate's
    sheets beside the straps. The end dummies over the end columns have their
    straps at their outer ends, where they face little of a bridge.

    The dummies have both plates on vss and their own Metal5 ring, one wide
    Metal5 space (M5.f) from the bottom plates. Each dummy's TopMetal1 strap
    runs outward from its cut to a TopVia1 on that ring.
    """
    found = plan(params)
    design = Design(name=name, libname="manhattan")

    # Draw plates, cuts and straps
    for unit in found["units"]:
        design.append(box("MIM", *unit["box"]))
    for cut in found["cuts"]:
        design.append(box("Vmim", *cut))
    for via in found["vias"]:
        design.append(box("TopVia1", *via))
    for shape in found["top"]:
        design.append(box("TopMetal1", *shape))
    for net, shape in found["bottom"]:
        design.append(box("Metal5", *shape, netname=net))

    for net, (layer, shape) in found["pins"].items():
        x0, y0, x1, y1 = shape
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net, name=net))
    return design, {}
