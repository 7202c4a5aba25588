"""GDS export"""

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from manhattan.export import write_gds
from manhattan.tech.grid import box


def region(path, pair):
    """Merged shapes of one layer of a GDS top cell, flattened."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*pair)
    assert index is not None, f"no layer {pair}"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout


def test_rectangle_lands_on_the_kit_layer(kit, tmp_path):
    print("a Metal2 rectangle at (100, 200)-(500, 400) nm is 10/0 at those corners")
    design = Design(name="one_rect", libname="test")
    design.append(box("Metal2", 100, 200, 500, 400))
    path = write_gds(design, tmp_path / "one_rect.gds", kit)
    shapes, layout = region(path, (10, 0))
    assert layout.dbu == pytest.approx(0.001)
    assert [p.bbox() for p in shapes.each()] == [db.Box(100, 200, 500, 400)]


def test_mirrored_template_by_hand(kit, tmp_path):
    print("an nmos w=500 l=130 nf=1 mirrored at x and placed at (0, 2100)")
    device = kit.templates["mos"].generate(params={"type": "nmos", "w": 500, "l": 130, "nf": 1},
                                           transform="MX")
    device.xy = np.array([0, 2100])
    design = Design(name="mirrored", libname="test")
    design.append(device)
    path = write_gds(design, tmp_path / "mirrored.gds", kit)

    # Activ is (330, 420)-(1590, 920) in the template, so 2100 - y after the mirror
    active, _ = region(path, (1, 0))
    assert [p.bbox() for p in active.each()] == [db.Box(330, 1180, 1590, 1680)]

    # The gate runs from 180 nm below Activ to its 300 nm pad centred at y = 1260
    poly, _ = region(path, (5, 0))
    assert poly.bbox() == db.Box(960 - 150, 2100 - 1410, 960 + 150, 2100 - 240)


def test_routed_wire_and_pin_label(kit, tmp_path):
    print("a Metal3 route from track (1, 1) to (1, 3) and its pin label")
    grid = kit.routing["m3m2"]
    design = Design(name="wire", libname="test")
    design.append(grid.route(mn=[[1, 1], [1, 3]]))
    design.append(grid.via(mn=[1, 1]))
    design.append(grid.pin(name="a", mn=[[1, 1], [1, 3]], netname="a"))
    path = write_gds(design, tmp_path / "wire.gds", kit)

    # Width 200 about x = 480, and 145 nm past each end point
    metal, layout = region(path, (30, 0))
    assert [p.bbox() for p in metal.each()] == [db.Box(380, 275, 580, 1405)]
    cuts, _ = region(path, (29, 0))
    assert [p.bbox() for p in cuts.each()] == [db.Box(385, 325, 575, 515)]
    texts = list(layout.top_cell().shapes(layout.find_layer(30, 25)).each())
    assert [t.text.string for t in texts] == ["a"]


def test_instance_outside_the_library_fails(kit, tmp_path):
    print("an instance of a design the writer was not given fails")
    design = Design(name="top", libname="test")
    design.append(Instance(libname="test", cellname="absent", xy=np.array([0, 0])))
    with pytest.raises(KeyError, match="absent"):
        write_gds(design, tmp_path / "top.gds", kit)


def test_unsupported_transform_fails(kit, tmp_path):
    print("a rotated instance fails instead of being written wrongly")
    device = kit.templates["mos"].generate(params={"type": "nmos", "w": 500, "l": 130, "nf": 1},
                                           transform="R90")
    design = Design(name="rotated", libname="test")
    design.append(device)
    with pytest.raises(ValueError, match="R90"):
        write_gds(design, tmp_path / "rotated.gds", kit)


def test_pin_on_an_unknown_layer_fails(kit, tmp_path):
    print("a pin on a layer the kit lacks fails")
    design = Design(name="bad_pin", libname="test")
    design.append(Pin(xy=np.array([[0, 0], [100, 100]]), layer=["Metal9", "pin"], netname="x", name="x"))
    with pytest.raises(Exception, match="Metal9"):
        write_gds(design, tmp_path / "bad_pin.gds", kit)


def own_texts(layout, cell, pair):
    """(text, x, y) of the texts that a cell itself holds on one layer."""
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return sorted((s.text.string, s.text.x, s.text.y) for s in cell.shapes(index).each() if s.is_text())


def own_boxes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return [s.box for s in cell.shapes(index).each() if s.is_box()]


def test_a_placed_design_labels_its_own_cell(kit, tmp_path):
    print("a design placed at (1000, 2000) with pin a and a label-purpose pin x1 on Metal3, under a "
          "top with pin b on Metal2: a and x1 are texts of the placed cell alone, a with its pin "
          "shape and x1 without, and b is the top cell's only text")
    part = Design(name="part", libname="test")
    part.append(box("Metal3", 0, 0, 400, 1000))
    part.append(Pin(xy=np.array([[0, 0], [400, 1000]]), layer=["Metal3", "pin"], netname="a", name="a"))
    part.append(Pin(xy=np.array([[0, 600], [400, 800]]), layer=["Metal3", "label"], netname="x1",
                    name="x1"))
    top = Design(name="top", libname="test")
    top.append(Instance(libname="test", cellname="part", xy=np.array([1000, 2000])))
    top.append(box("Metal2", 0, 0, 600, 200))
    top.append(Pin(xy=np.array([[0, 0], [600, 200]]), layer=["Metal2", "pin"], netname="b", name="b"))
    path = write_gds(top, tmp_path / "top.gds", kit, {"part": part})

    layout = db.Layout()
    layout.read(str(path))
    cells = {cell.name: cell for cell in layout.each_cell()}
    assert set(cells) == {"top", "part"}

    # Name a and x1 in the placed cell, at its own coordinates
    metal3 = kit.layer("Metal3", "label")
    assert own_texts(layout, cells["part"], metal3) == [("a", 200, 500), ("x1", 200, 700)]
    assert own_boxes(layout, cells["part"], kit.layer("Metal3", "pin")) == [db.Box(0, 0, 400, 1000)]

    # Keep the top cell to its own pin
    metal2 = kit.layer("Metal2", "label")
    assert own_texts(layout, cells["top"], metal3) == []
    assert own_boxes(layout, cells["top"], kit.layer("Metal3", "pin")) == []
    assert own_texts(layout, cells["top"], metal2) == [("b", 300, 100)]
    assert own_texts(layout, cells["part"], metal2) == []

    # Find a and x1 once each below the top cell, moved with the instance
    index = layout.find_layer(*metal3)
    found = []
    shapes = layout.top_cell().begin_shapes_rec(index)
    while not shapes.at_end():
        text = shapes.shape().text
        point = shapes.trans() * db.Point(text.x, text.y)
        found.append((text.string, point.x, point.y, layout.cell(shapes.cell_index()).name))
        shapes.next()
    assert sorted(found) == [("a", 1200, 2500, "part"), ("x1", 1200, 2700, "part")]
