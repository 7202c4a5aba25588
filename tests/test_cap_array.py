"""Capacitor array"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from manhattan import cells
from manhattan.export import write_gds
from manhattan.netlist import Capacitor, circuits
from manhattan.primitives import cap_array as array
from manhattan.sizing.lookup import read_cmim

NAMES = ["cap_array_ctia", "cap_array_small"]

# The listed cells, and one array of 8 columns in 2 rows to show the repeated pattern
PARAMS = {name: cells.CELLS[name][1] for name in NAMES}
PARAMS["cap_array_8x2"] = {"w": 2680, "l": 2680, "columns": 8, "rows": 2, "dummy": 1260}
DRAWN = list(PARAMS)
PLATES = {"t1": "b1", "t2": "b2"}
TABLE = Path("tests/cases/tables/tt_cmim.txt")


def layer_shapes(kit, layout, top, name, purpose="drawing"):
    """Merged polygons of one layer, flat."""
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return []
    return list(db.Region(top.begin_shapes_rec(index)).merged().each())


def layer_labels(kit, layout, top, name):
    """(text, point) of every label of one metal."""
    index = layout.find_layer(*kit.layer(name, "label"))
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp.to_p()) for shape in top.shapes(index).each()
            if shape.is_text()]


def find(polygons, point):
    """Index of the polygon that holds a point, or None."""
    for i, polygon in enumerate(polygons):
        if polygon.inside(point):
            return i
    return None


def trace(kit, path):
    """Each MIM plate of a GDS with its top and bottom nets, traced from the metal labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    mims = layer_shapes(kit, layout, top, "MIM")
    tops = layer_shapes(kit, layout, top, "TopMetal1")
    bottoms = layer_shapes(kit, layout, top, "Metal5")
    mim_region = db.Region(mims)

    # Join TopMetal1 and Metal5 pieces through TopVia1 off the MIM
    parent = {("top", i): ("top", i) for i in range(len(tops))}
    parent.update({("bottom", i): ("bottom", i) for i in range(len(bottoms))})

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for via in layer_shapes(kit, layout, top, "TopVia1"):
        if not db.Region(via).overlapping(mim_region).is_empty():
            continue
        centre = via.bbox().center()
        ends = [find(tops, centre), find(bottoms, centre)]
        assert None not in ends, f"TopVia1 at {centre} lands on nothing"
        parent[root(("top", ends[0]))] = root(("bottom", ends[1]))

    # Name each joined piece from its labels, and refuse a piece with two names
    names = {}
    for kind, shapes, metal in (("top", tops, "TopMetal1"), ("bottom", bottoms, "Metal5")):
        for text, point in layer_labels(kit, layout, top, metal):
            index = find(shapes, point)
            assert index is not None, f"label {text} lies off {metal}"
            piece = root((kind, index))
            assert names.get(piece, text) == text, f"{names[piece]} and {text} are joined"
            names[piece] = text

    # Take each plate's top net through its cuts and its bottom net from the Metal5 under it
    units = []
    all_cuts = layer_shapes(kit, layout, top, "Vmim")
    for mim in mims:
        cuts = [cut.bbox().center() for cut in all_cuts if mim.inside(cut.bbox().center())]
        assert cuts, f"MIM at {mim.bbox()} has no Vmim"
        assert None not in [find(tops, cut) for cut in cuts], f"a cut of MIM at {mim.bbox()} has no TopMetal1"
        top_nets = {names.get(root(("top", find(tops, cut)))) for cut in cuts}
        bottom = names.get(root(("bottom", find(bottoms, mim.bbox().center()))))
        assert len(top_nets) == 1, f"MIM at {mim.bbox()} reaches {top_nets}"
        box = mim.bbox()
        units.append({"box": (box.left, box.bottom, box.right, box.top), "top": top_nets.pop(),
                      "bottom": bottom, "sheet": find(bottoms, box.center())})
    return units


def outline(path):
    """Lower left and upper right corners of a GDS top cell, in nm."""
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    return box.left, box.bottom, box.right, box.top


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    """GDS of the listed cells and the 8 column array, written here."""
    out = tmp_path_factory.mktemp("cap")
    paths = {}
    for name, params in PARAMS.items():
        design, library = array.cap_array(kit, params, name)
        paths[name] = write_gds(design, out / f"{name}.gds", kit, library)
    return paths


@pytest.fixture(scope="module")
def drawn(kit, written):
    """The traced units of each written array."""
    return {name: trace(kit, path) for name, path in written.items()}


@pytest.mark.parametrize("name", DRAWN)
def test_capacitors_match(drawn, name):
    print(f"{name}: t1 and t2 have as many units, as much area and the same centroid, "
          "each on its own bottom plate")
    units = drawn[name]
    for net, plate in PLATES.items():
        bottoms = {u["bottom"] for u in units if u["top"] == net}
        print(f"  {net} units stand on {sorted(bottoms, key=str)}")
        assert bottoms == {plate}
    groups = {net: [u["box"] for u in units if u["top"] == net] for net in ("t1", "t2")}
    assert len(groups["t1"]) == len(groups["t2"]) > 0
    areas = {net: sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) for net, boxes in groups.items()}
    assert areas["t1"] == areas["t2"]

    # Compare doubled centre sums, which are exact integers
    sums = {net: (sum(x0 + x1 for x0, _, x1, _ in boxes), sum(y0 + y1 for _, y0, _, y1 in boxes))
            for net, boxes in groups.items()}
    assert sums["t1"] == sums["t2"]


def neighbours(unit, units):
    """Directions (left, right, down, up) in which another unit lies in line with this one."""
    x0, y0, x1, y1 = unit["box"]
    found = set()
    for other in units:
        a0, b0, a1, b1 = other["box"]
        if b0 < y1 and b1 > y0:
            found |= {"left"} if a1 <= x0 else {"right"} if a0 >= x1 else set()
        if a0 < x1 and a1 > x0:
            found |= {"down"} if b1 <= y0 else {"up"} if b0 >= y1 else set()
    return found


@pytest.mark.parametrize("name", DRAWN)
def test_edge_units_are_dummies(drawn, name):
    print(f"{name}: every unit on the array's edge has both plates on vss")
    units = drawn[name]
    edge = [u for u in units if len(neighbours(u, units)) < 4]
    assert edge
    assert all(u["top"] == "vss" and u["bottom"] == "vss" for u in edge)
    assert all(u in edge for u in units if u["top"] == "vss")


@pytest.mark.parametrize("name", DRAWN)
def test_dummies_close_a_ring(drawn, name):
    print(f"{name}: dummies fill the four corners and flank every active row and column")
    units = drawn[name]
    dummies = [u["box"] for u in units if u["top"] == "vss"]
    x0 = min(b[0] for b in dummies)
    y0 = min(b[1] for b in dummies)
    x1 = max(b[2] for b in dummies)
    y1 = max(b[3] for b in dummies)
    for corner in ((x0, y0), (x0, y1), (x1, y0), (x1, y1)):
        assert any(corner[0] in (b[0], b[2]) and corner[1] in (b[1], b[3]) for b in dummies), corner
    for unit in units:
        if unit["top"] == "vss":
            continue
        ux0, uy0, ux1, uy1 = unit["box"]
        assert any(b[0] == x0 and (b[1], b[3]) == (uy0, uy1) for b in dummies)
        assert any(b[2] == x1 and (b[1], b[3]) == (uy0, uy1) for b in dummies)
        assert any(b[1] == y0 and (b[0], b[2]) == (ux0, ux1) for b in dummies)
        assert any(b[3] == y1 and (b[0], b[2]) == (ux0, ux1) for b in dummies)


@pytest.mark.parametrize("name", DRAWN)
def test_mim_count(drawn, name):
    params = PARAMS[name]
    columns, rows = params["columns"], params["rows"]
    expected = columns * rows + 2 * (columns + rows) + 4
    print(f"{name}: the GDS holds {columns} x {rows} active units and a ring, {expected} MIM plates")
    units = drawn[name]
    assert len(units) == expected
    assert sum(u["top"] != "vss" for u in units) == columns * rows


@pytest.mark.parametrize("name", DRAWN)
def test_schematic_lists_the_drawn_units(drawn, name):
    print(f"{name}: the schematic lists every drawn unit with its plates and size, ports t1 t2 b1 b2 vss")
    drawn_units = sorted((u["top"], u["bottom"], u["box"][2] - u["box"][0], u["box"][3] - u["box"][1])
                         for u in drawn[name])
    circuit = circuits.cap_array(name, PARAMS[name])

    # A turned array draws each unit's W along y
    turned = PARAMS[name].get("turned", False)
    listed = sorted((d.nets["plus"], d.nets["minus"], *((d.l, d.w) if turned else (d.w, d.l)))
                    for d in circuit.devices)
    assert drawn_units == listed
    assert circuit.ports == ["t1", "t2", "b1", "b2", "vss"]


@pytest.mark.parametrize("name", DRAWN)
def test_bottom_plates_apart(drawn, name):
    print(f"{name}: no Metal5 joins b1 and b2, and each stands on its own sheets")
    units = drawn[name]
    sheets = {plate: {u["sheet"] for u in units if u["bottom"] == plate} for plate in PLATES.values()}
    print(f"  Metal5 polygons under b1 units {sorted(sheets['b1'])}, under b2 units {sorted(sheets['b2'])}")
    assert None not in sheets["b1"] | sheets["b2"]
    assert len(sheets["b1"]) == len(sheets["b2"]) == 1
    assert not sheets["b1"] & sheets["b2"]


@pytest.mark.parametrize("name", DRAWN)
def test_columns_and_outline(drawn, written, name):
    params = PARAMS[name]
    w, l, columns, rows, dummy = (params[key] for key in ("w", "l", "columns", "rows", "dummy"))
    step = array.SHIELD_STEP if params.get("shield") else 0
    gap = array.SHEET_GAP + step
    runs = columns // 2 + 1
    width = (2 * (array.OUTER + dummy + array.SHEET_GAP) + columns * w
             + (runs - 1) * gap + (columns - runs) * array.MIM_SPACE)
    height = 2 * (array.OUTER + dummy + array.END_GAP + step) + rows * l + (rows - 1) * array.MIM_SPACE
    turned = params.get("turned", False)
    print(f"{name}: columns of one capacitor MIM.b apart, of two a sheet gap {gap} nm apart, "
          f"outline {width / 1000:.2f} x {height / 1000:.2f} um{', turned' if turned else ''}")
    assert outline(written[name]) == ((0, 0, height, width) if turned else (0, 0, width, height))

    # Measure the space from each active column to the next, along y in a turned array
    start = 1 if turned else 0
    active = [u for u in drawn[name] if u["top"] != "vss"]
    lefts = sorted({u["box"][start] for u in active})
    nets = [next(u["top"] for u in active if u["box"][start] == x) for x in lefts]
    assert nets == [array.column_net(c) for c in range(columns)]
    for c in range(1, columns):
        space = lefts[c] - lefts[c - 1] - w
        assert space == (array.MIM_SPACE if nets[c] == nets[c - 1] else gap), c


def test_ctia_outline(written):
    print("cap_array_ctia: the outline is 31.76 x 32.00 um, as the README and the user guide give it")
    assert outline(written["cap_array_ctia"]) == (0, 0, 31760, 32000)


def test_capacitance_against_sizing(drawn):
    print("cap_array_ctia: area and edge sum of each capacitor at tt within 1 % of the sizing's c_ff")
    area, edge = read_cmim(TABLE, "tt")
    with open("sizing/ctia.toml", "rb") as file:
        sized = tomllib.load(file)["corner"]["tt"]["c_ff"]
    for net in ("t1", "t2"):
        total = 0.0
        for u in drawn["cap_array_ctia"]:
            if u["top"] == net:
                w, l = ((u["box"][2] - u["box"][0]) / 1000, (u["box"][3] - u["box"][1]) / 1000)
                total += (area * w * l + edge * 2 * (w + l)) * 1e15
        print(f"  {net}: {total:.2f} fF against {sized} fF")
        assert total == pytest.approx(sized, rel=0.01)


def test_capacitor_line():
    print("a capacitor writes its top plate first, its size in um and m=1, and needs both plates")
    unit = Capacitor("C1_1", "cap_cmim", {"plus": "t1", "minus": "b1"}, 4630, 3530)
    assert unit.line() == "XC1_1 t1 b1 cap_cmim w=4.63u l=3.53u m=1"
    with pytest.raises(ValueError, match="no minus net"):
        Capacitor("C1_2", "cap_cmim", {"plus": "t1"}, 4630, 3530).line()


GOOD = {"w": 4630, "l": 3530, "columns": 4, "rows": 4, "dummy": 1260}


@pytest.mark.parametrize("change", [
    {"w": array.LEAST_W}, {"l": array.LEAST_W}, {"l": array.LEAST_L, "rows": 1},
    {"dummy": array.LEAST_DUMMY}, {"columns": 8},
    {"w": 14100, "l": 4000, "rows": 6}, {"w": 14110, "l": 26180, "rows": 1},
])
def test_least_parameters_pass(change):
    print(f"cap_array takes {change}, at its limit, with a cut in every unit")
    found = array.plan({**GOOD, **change})
    for unit in found["units"]:
        x0, y0, x1, y1 = unit["box"]
        assert any(x0 <= c[0] and c[2] <= x1 and y0 <= c[1] and c[3] <= y1 for c in found["cuts"]), unit


@pytest.mark.parametrize("change, word", [
    ({"columns": 3}, "multiple of 4"),
    ({"columns": 6}, "multiple of 4"),
    ({"columns": 0}, "positive integer"),
    ({"rows": 2.0}, "positive integer"),
    ({"w": 1000}, "least unit"),
    ({"w": array.LEAST_W - 10}, "least unit"),
    ({"l": array.LEAST_W - 10}, "least unit"),
    ({"l": array.LEAST_L - 10, "rows": 1}, "least unit"),
    ({"dummy": array.LEAST_DUMMY - 10}, "least unit"),
    ({"w": 4635}, "grid"),
    ({"l": "3530"}, "grid"),
    ({"w": 14110, "l": 4000, "rows": 6}, "slits"),
    ({"w": 14110, "l": 26190, "rows": 1}, "slits"),
])
def test_bad_parameters_fail(change, word):
    print(f"cap_array refuses {change}")
    with pytest.raises(ValueError, match=word):
        array.plan({**GOOD, **change})


def test_missing_parameter_fails():
    print("cap_array refuses parameters without a dummy size")
    with pytest.raises(ValueError, match="needs dummy"):
        array.plan({key: value for key, value in GOOD.items() if key != "dummy"})


@pytest.mark.parametrize("fault, text, word", [
    ("no unit_l_um", "[capacitor]\nunit_w_um = 4.63\n", "no capacitor array"),
    ("an unclosed table header", "[capacitor\nunit_w_um = 4.63\n", "garbled"),
    ("unit_space_um = 0.5",
     "[capacitor]\nunit_w_um = 4.63\nunit_l_um = 3.53\nunit_space_um = 0.5\narray = 6\nunits_each = 8\n",
     "MIM.b"),
    ("array = 5",
     "[capacitor]\nunit_w_um = 4.63\nunit_l_um = 3.53\nunit_space_um = 0.6\narray = 5\nunits_each = 8\n",
     "columns"),
])
def test_bad_sizing_table_fails(tmp_path, monkeypatch, fault, text, word):
    print(f"the capacitor reader refuses a table with {fault}")
    (tmp_path / "ctia.toml").write_text(text)
    monkeypatch.setattr(cells, "SIZING", tmp_path)
    with pytest.raises(ValueError, match=word):
        cells.capacitor_array("ctia")


def test_missing_sizing_table_fails(tmp_path, monkeypatch):
    print("the capacitor reader refuses a missing sizing file")
    monkeypatch.setattr(cells, "SIZING", tmp_path)
    with pytest.raises(FileNotFoundError, match="missing"):
        cells.capacitor_array("ctia")


def test_ctia_array_follows_sizing():
    print("cap_array_ctia takes its unit and counts from sizing/ctia.toml")
    with open("sizing/ctia.toml", "rb") as file:
        table = tomllib.load(file)["capacitor"]
    params = cells.CELLS["cap_array_ctia"][1]
    assert (params["w"], params["l"]) == (round(table["unit_w_um"] * 1000), round(table["unit_l_um"] * 1000))
    assert params["columns"] * params["rows"] == 2 * table["units_each"]
    assert params["columns"] == table["array"] - 2
