"""CTIA layout generator"""

import klayout.db as db
import pytest

from manhattan import cells
from manhattan.blocks import ctia as block
from manhattan.checks.layout_rules import Extraction
from manhattan.export import write_gds
from manhattan.netlist import circuits
from manhattan.primitives import cap_array
from manhattan.tech import row

# Outline of the drawn CTIA in nm, as the user guide gives it
OUTLINE = (-1720, -390, 30040, 31610)

# Longest Metal3 and Metal4 wiring of a top plate, in um
PLATE_WIRING = 6.0


@pytest.fixture(scope="module")
def drawn(kit):
    """The CTIA's design, library and its GDS written here."""
    design, library = cells.layout(kit, "ctia")
    return design, library


@pytest.fixture(scope="module")
def gds(kit, drawn, tmp_path_factory):
    design, library = drawn
    return write_gds(design, tmp_path_factory.mktemp("ctia") / "ctia.gds", kit, library)


@pytest.fixture(scope="module")
def extraction(kit, gds):
    return Extraction(gds, kit)


def test_outline_is_the_arrays(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    found = (box.left, box.bottom, box.right, box.top)
    print(f"ctia outline {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um at {found}, "
          "the capacitor array's own")
    assert found == OUTLINE


def test_switch_rows_hold_half_w_dummies(drawn):
    print("each switch row reads b a b b, its dummy half the switch's W, as the schematic's")
    design, _ = drawn
    switches = {label: terminals for label, terminals in circuits.CTIA_SWITCHES.items()}
    seen = set()
    for instance in design.virtual_instances.values():
        params = instance.params
        if not params or params.get("shorted") != "D":
            continue
        label, kind = instance.name.split("_")
        role, driven, compensated, control = switches[label]
        columns = row.walk(params["pattern"], params["devices"])
        assert columns == [compensated, driven, compensated, compensated], instance.name
        sizes = cells.CELLS[{"commutator": "cmos_switch_com", "select": "cmos_switch_sel"}[role]][1]
        circuit = circuits.cmos_switch("switch", sizes)
        main, dummy = (next(d for d in circuit.devices if d.name == name)
                       for name in (("MN", "MND") if kind == "nmos" else ("MP", "MPD")))
        fingers = {letter: params["pattern"].count(letter) * params["w"] for letter in "AD"}
        print(f"  {instance.name}: {fingers['A']} nm and dummy {fingers['D']} nm, "
              f"schematic {main.w} and {dummy.w} nm")
        assert (fingers["A"], fingers["D"]) == (main.w, dummy.w) and 2 * dummy.w == main.w
        seen.add(instance.name)
    assert len(seen) == 12


def plate_wiring(extraction, net):
    """Metal3 and Metal4 of a net in um of length, from its area at the 0.2 um width."""
    circuit = extraction.l2n.netlist().circuit_by_name(extraction.top)
    found = circuit.net_by_name(net)
    assert found is not None, f"no net {net} in the layout"
    return {layer: extraction.l2n.shapes_of_net(found, extraction.layers[layer], True).area() / 200 / 1000
            for layer in ("Metal3", "Metal4")}


def test_top_plates_take_short_equal_routes(extraction):
    print("t1 and t2 reach their select switches over equal short routes, and t2 carries its "
          "balance plate")
    found = {net: plate_wiring(extraction, net) for net in block.PLATES}
    for net, lengths in found.items():
        print(f"  {net}: Metal3 {lengths['Metal3']:.2f} um, Metal4 {lengths['Metal4']:.2f} um")
    plate = block.BALANCE_WIDTH * block.BALANCE_HEIGHT / 200 / 1000
    assert found["t1"]["Metal3"] == pytest.approx(found["t2"]["Metal3"], abs=0.01)
    assert found["t1"]["Metal3"] + found["t1"]["Metal4"] < PLATE_WIRING
    assert found["t2"]["Metal4"] > found["t1"]["Metal4"] + plate
    assert block.BALANCED == "t2"


def test_islands_end_clear_of_the_bridge_ends():
    print("an island at the end keeps its TopVia1 pair 0.42 um inside the bridge (TV1.d)")
    params = cells.CELLS["cap_array_ctia"][1]
    plan = cap_array.plan({**params, "turned": False})
    bridges = [shape for layer, shape in plan["pins"].values() if layer == "TopMetal1"]
    islands = [shape for net, shape in plan["bottom"] if net in cap_array.NETS]
    vias = [via for via in plan["vias"] if any(i[0] <= via[0] and via[2] <= i[2] and i[1] <= via[1]
                                                and via[3] <= i[3] for i in islands)]
    assert len(vias) == 4
    for x0, y0, x1, y1 in vias:
        bridge = next(b for b in bridges if b[1] <= y0 and y1 <= b[3])
        print(f"  via at x {x0}..{x1}, bridge to {bridge[2]}: {bridge[2] - x1} nm")
        assert bridge[2] - x1 >= cap_array.TOP_ENCLOSURE and x0 - bridge[0] >= cap_array.TOP_ENCLOSURE


def test_turned_array_mirrors_the_plan():
    print("a turned array is the plan mirrored about its diagonal")
    params = cells.CELLS["cap_array_ctia"][1]
    straight, turned = (cap_array.plan({**params, "turned": value}) for value in (False, True))
    assert turned["size"] == straight["size"][::-1]
    for key in ("cuts", "vias", "top"):
        assert sorted(turned[key]) == sorted((y0, x0, y1, x1) for x0, y0, x1, y1 in straight[key])


def test_shield_parts_the_bottom_plates():
    print("the shield keeps b1 and b2 two wide spaces and its own width apart, and joins the ring")
    plan = cap_array.plan(cells.CELLS["cap_array_ctia"][1])
    regions = {net: db.Region() for net in ("b1", "b2", "vss")}
    for net, shape in plan["bottom"]:
        if net in regions:
            regions[net].insert(db.Box(*shape))
    gap = 2 * cap_array.WIDE_SPACE + cap_array.SHIELD_WIDTH
    near = regions["b1"].separation_check(regions["b2"], gap)
    print(f"  b1 to b2 pairs closer than {gap} nm: {near.count()}")
    assert near.is_empty()
    assert not regions["b1"].separation_check(regions["b2"], gap + 10).is_empty()
    assert regions["vss"].merged().count() == 1


def test_array_without_shield_keeps_its_gaps():
    print("the same array without its shield keeps one wide space between b1 and b2")
    plan = cap_array.plan({**cells.CELLS["cap_array_ctia"][1], "shield": False})
    regions = {net: db.Region() for net in ("b1", "b2")}
    for net, shape in plan["bottom"]:
        if net in regions:
            regions[net].insert(db.Box(*shape))
    assert regions["b1"].separation_check(regions["b2"], cap_array.WIDE_SPACE).is_empty()
    assert not regions["b1"].separation_check(regions["b2"], cap_array.WIDE_SPACE + 10).is_empty()


@pytest.mark.parametrize("extra, word", [({"turned": "yes"}, "turned"), ({"island": "left"}, "island"),
                                         ({"shield": 1}, "shield"),
                                         ({"shield": True, "columns": 8, "rows": 2}, "4 columns")])
def test_array_refuses_bad_options(extra, word):
    print(f"cap_array refuses {extra}")
    with pytest.raises(ValueError, match=word):
        cap_array.plan({**cells.CELLS["cap_array_ctia"][1], **extra})


def test_switch_row_refuses_other_finger_counts():
    print("a switch of 4 fingers has a 2 finger dummy, which the b a b b row cannot hold")
    size = {**cells.CELLS["cmos_switch_com"][1], "n_nf": 4}
    with pytest.raises(ValueError, match="one-finger dummy"):
        block.switch_row("nmos", size, block.terminals_of("SW1"))


def test_strip_wider_than_the_ota_fails(kit, monkeypatch):
    print("six switches wider than the OTA fail with their width")
    params = cells.CELLS["ctia"][1]
    wide = {**cells.CELLS["cmos_switch_com"][1], "p_l": 4000}
    monkeypatch.setitem(cells.CELLS, "cmos_switch_com", ("cmos_switch", wide))
    with pytest.raises(ValueError, match="six switches need"):
        cells.ctia_layout(kit, params, "ctia")


def test_block_builds_around_an_ota_with_short_cascodes(kit, monkeypatch):
    print("with the OTA's cascodes cut to 0.13 um, as a planted fault does, the CTIA still draws, "
          "taking a column beside another where no other is free")
    generator, params = cells.CELLS["ota_folded_cascode"]
    short = {**params, **{group: {**params[group], "l": 130} for group in ("pmos_cascode", "nmos_cascode")}}
    monkeypatch.setitem(cells.CELLS, "ota_folded_cascode", (generator, short))
    design, _ = cells.ctia_layout(kit, cells.CELLS["ctia"][1], "ctia")
    assert design.cellname == "ctia"
