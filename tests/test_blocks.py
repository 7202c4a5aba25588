"""OTA and bias cell generators"""

import copy
from collections import Counter

import numpy as np
import pytest
from laygo2.object.database import Design

from manhattan import cells
from manhattan.netlist import circuits
from manhattan.primitives import ringed
from manhattan.blocks import ota
from manhattan.tech import row


# Name the mirror sub-cell's nets as the OTA's schematic does
SUBCELL_NETS = {"ota_folded_cascode_mirror": {"in": "y1", "z1": "mirror_z1", "z2": "mirror_z2"}}


def layout_ends(design, nets=None):
    """(first net, last net) of every row placed in a design, with its type and size."""
    nets = nets or {}
    ends = []
    for instance in design.virtual_instances.values():
        params = instance.params
        if params and "pattern" in params:
            walked = row.walk(params["pattern"], params["devices"])
            ends.append((params["type"], params["w"], params["l"],
                         nets.get(walked[0], walked[0]), nets.get(walked[-1], walked[-1])))
    return ends


def schematic_ends(circuit):
    """The same from the off dummies of a circuit: both sides on one net, the gate on the body."""
    found = [(d.model.split("_")[-1], d.w, d.l, d.nets["d"]) for d in circuit.devices
             if d.nets["d"] == d.nets["s"] and d.nets["g"] == d.nets["b"]]
    return Counter(found)


@pytest.mark.parametrize("nf, patterns", [(7, ("AABBAA", "BBAABB", "AB")), (7, ("ABBAABB", "BAABBAA")),
                                          (2, ("ABBA",)), (3, ("AABB", "AB"))])
def test_shared_rows_pass_rows_that_walk(nf, patterns):
    print(f"{nf} fingers a side in {patterns}: A and B each hold {nf}, each row walks")
    assert circuits.shared_rows(nf, patterns) == list(patterns)
    for letters in patterns:
        assert row.walk(letters, {"A": {"d": "x1", "s": "vdd"}, "B": {"d": "x2", "s": "vdd"}})


@pytest.mark.parametrize("nf, patterns, word", [
    (7, ("AABBAA", "BBAABB", "AA"), "hold 8 and 6"),
    (7, ("AABBAA", "BBAABB", "BB"), "hold 6 and 8"),
    (7, (), "strings"), (7, "AB", "strings"), (7, ("AABBAA", "BBAACB", "AB"), "strings"),
    (2, ("ABAB",), "two drains"),
])
def test_shared_rows_refuse_bad_rows(nf, patterns, word):
    print(f"{nf} fingers a side in {patterns!r} fails")
    with pytest.raises(ValueError, match=word):
        circuits.shared_rows(nf, patterns)


@pytest.mark.parametrize("letters, ends", [("ABBAA", ("x1", "vdd")), ("BAABBA", ("x2", "x1")),
                                           ("ABBA", ("x1", "x1")), ("B", ("x2", "vdd")),
                                           ("AABBAA", ("vdd", "vdd")), ("BBA", ("vdd", "x1"))])
def test_row_ends_by_hand(letters, ends):
    print(f"{letters}: the row starts on {ends[0]} and ends on {ends[1]}")
    assert circuits.row_ends(letters, {"A": "x1", "B": "x2"}, "vdd") == ends
    walked = row.walk(letters, {"A": {"d": "x1", "s": "vdd"}, "B": {"d": "x2", "s": "vdd"}})
    assert (walked[0], walked[-1]) == ends


@pytest.mark.parametrize("name", ["ota_folded_cascode", "ota_bias"])
def test_schematic_dummies_sit_where_the_rows_end(kit, name):
    print(f"{name}: each row end of the layout has an off dummy of its size on that net in the schematic")
    design, library = cells.layout(kit, name)
    ends = layout_ends(design)
    for sub in library.values():
        ends += layout_ends(sub, SUBCELL_NETS.get(sub.name))
    wanted = Counter()
    for kind, w, l, first, last in ends:
        wanted[(kind, w, l, first)] += 1
        wanted[(kind, w, l, last)] += 1
    assert schematic_ends(cells.schematic(name)) == wanted


def bias_sizes():
    return copy.deepcopy(cells.CELLS["ota_bias"][1])


@pytest.mark.parametrize("group, nf", [("diode_vbp", 4), ("source_vcn", 5), ("source_vbn", 2)])
def test_bias_rows_refuse_other_counts(group, nf):
    print(f"{group} with {nf} fingers no longer fills the bias rows, which must fail")
    sizes = bias_sizes()
    sizes[group]["nf"] = nf
    with pytest.raises(ValueError, match="fingers"):
        ota.bias_rows(sizes)


def test_bias_rows_refuse_other_fingers():
    print("a source_vbn 10 nm wider a finger than diode_vbp cannot share its rows")
    sizes = bias_sizes()
    sizes["source_vbn"]["w"] += 10
    with pytest.raises(ValueError, match="other fingers"):
        ota.bias_rows(sizes)


def test_bias_cell_refuses_unequal_nmos_pair(kit):
    print("a sink_vcp of two fingers cannot share the diode_vbn row")
    sizes = bias_sizes()
    sizes["sink_vcp"]["nf"] = 2
    with pytest.raises(ValueError, match="single fingers"):
        ota.ota_bias(kit, sizes)


def test_pair_wider_than_the_mirror_fails(kit):
    print("a pair of twelve fingers a side is wider than the mirror whose ring it shares")
    sizes = copy.deepcopy(cells.CELLS["ota_folded_cascode"][1])
    sizes["pair"]["nf"] = 12
    with pytest.raises(ValueError, match="wider than the mirror"):
        ota.ota_folded_cascode(kit, sizes)


@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_reaches_the_named_strip(side):
    print(f"a rail from x = 2000 to 5000 nm tied to the {side} strip of a ring around (0, 0, 9600, 4200)")
    design = Design(name="tie", libname="test")
    ringed.tie_to_ring(design, (0, 0, 9600, 4200), [(2000, 5000, 840)], side=side)
    metal = [r for r in design.rects.values() if r.layer[0] == "Metal2"]
    via = [r for r in design.rects.values() if r.layer[0] == "Via1"]
    (x0, _), (x1, _) = np.sort(np.asarray(metal[0].xy), axis=0)
    (v0, _), (v1, _) = np.sort(np.asarray(via[0].xy), axis=0)
    strip = -240 if side == "left" else 9600 + 240
    assert (v0 + v1) // 2 == strip
    assert (x0, x1) == ((strip - 145, 5000) if side == "left" else (2000, strip + 145))


def test_tie_refuses_another_side():
    print("a tie to the top strip fails")
    with pytest.raises(ValueError, match="left or right"):
        ringed.tie_to_ring(Design(name="tie", libname="test"), (0, 0, 9600, 4200), [], side="top")
