"""laygo2 design to GDS"""

from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

# laygo2 transforms as KLayout quarter turns after a mirror at the x axis
TRANSFORMS = {"R0": (0, False), "R180": (2, False), "MX": (0, True), "MY": (2, True)}


def rect_box(rect):
    """Corners of a laygo2 rectangle with its extensions, in nm."""
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    h, v = int(rect.hextension or 0), int(rect.vextension or 0)
    return db.Box(int(x0) - h, int(y0) - v, int(x1) + h, int(y1) + v)


def placement(item):
    """KLayout transform of an instance's origin and orientation."""
    if item.transform not in TRANSFORMS:
        raise ValueError(f"transform {item.transform!r} of {item.name} is not supported")
    x, y = (int(v) for v in item.xy)
    turns, mirror = TRANSFORMS[item.transform]
    return db.Trans(turns, mirror, x, y)


class Writer:
    """Writes one GDS cell for each template and each design."""

    def __init__(self, tech, library):
        self.tech = tech
        self.library = library
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def layer(self, pair):
        name, purpose = pair[0], pair[1]
        number, datatype = self.tech.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def insert(self, parent, child, item):
        """Place a child cell, as an array where the instance has a shape."""
        trans = placement(item)
        shape = item.shape if item.shape is not None else np.array([1, 1])
        nx, ny = (int(v) for v in shape)
        if nx * ny == 1:
            parent.insert(db.CellInstArray(child.cell_index(), trans))
            return
        px, py = (int(v) for v in item.pitch)
        parent.insert(db.CellInstArray(child.cell_index(), trans, db.Vector(px, 0), db.Vector(0, py), nx, ny))

    def template_cell(self, vinst):
        """The cell of a virtual instance, written once for each cell name."""
        if vinst.cellname in self.cells:
            return self.cells[vinst.cellname]
        cell = self.layout.create_cell(vinst.cellname)
        self.cells[vinst.cellname] = cell
        for element in vinst.native_elements.values():
            self.add(cell, element)
        return cell

    def design_cell(self, name):
        """The cell of a design that an instance refers to, labelled with its own pins."""
        if name in self.cells:
            return self.cells[name]
        if name not in self.library:
            raise KeyError(f"instance of {name}, which is not in the library given to the writer")
        cell = self.layout.create_cell(name)
        self.cells[name] = cell
        self.fill(cell, self.library[name])
        self.label(cell, self.library[name])
        return cell

    def add(self, cell, element):
        """Write one laygo2 object into a cell."""
        if isinstance(element, VirtualInstance):
            self.insert(cell, self.template_cell(element), element)
        elif isinstance(element, Instance):
            self.insert(cell, self.design_cell(element.cellname), element)
        elif isinstance(element, Pin):
            return
        elif isinstance(element, Rect):
            cell.shapes(self.layer(element.layer)).insert(rect_box(element))
        else:
            raise TypeError(f"cannot write {type(element).__name__} to GDS")

    def fill(self, cell, design):
        for group in (design.rects, design.virtual_instances, design.instances):
            for element in group.values():
                self.add(cell, element)

    def label(self, cell, design):
        """Draw each pin on its layer's pin purpose and name it with a text.

        A pin given on the label purpose names an inner net and gets the text only.
        """
        for pin in design.pins.values():
            name = pin.netname or pin.name
            layer, purpose = pin.layer[0], pin.layer[1]
            box = db.Box(*(int(v) for v in np.asarray(pin.xy).flatten()))
            if purpose != "label":
                cell.shapes(self.layer((layer, "pin"))).insert(box)
            cell.shapes(self.layer((layer, "label"))).insert(db.Text(name, db.Trans(box.center())))


def write_gds(design, path, tech, library=None):
    """Write a design and every cell below it to a GDS file, each cell labelled with its pins."""
    writer = Writer(tech, library or {})
    top = writer.layout.create_cell(design.cellname or design.name)
    writer.cells[top.name] = top
    writer.fill(top, design)
    writer.label(top, design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    writer.layout.write(str(path))
    return path
