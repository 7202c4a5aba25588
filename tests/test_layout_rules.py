"""Layout rule script"""

import contextlib
import io
import os
import subprocess
import sys

import klayout.db as db
import pytest

from manhattan import build, cells
from manhattan.checks import layout_rules
from manhattan.checks.layout_rules import CENTROID_TOLERANCE, CONTACT_GAP, Extraction

# Synthetic capacitor arrays: unit size and pitch in nm
UNIT = 2000
UNIT_PITCH = 2600


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out)]) == 0
    return out


def judge(gds, netlist):
    """Run the script in-process and return its exit code and printed lines."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        code = layout_rules.main([str(gds), str(netlist)])
    print(text.getvalue(), end="")
    return code, text.getvalue()


def lines(text, rule, verdict):
    return [line for line in text.splitlines() if line.startswith(rule) and line.split()[1] == verdict]


def cell_files(built, name):
    return built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"


def generated(generator):
    return [name for name, (kind, _) in cells.CELLS.items() if kind == generator]


# Copies of built GDS with one change

def edited(source, target, change, kit):
    """Write a flattened copy of a GDS top cell with change(edit) applied."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.flatten(-1, True)
    change(Edit(layout, cell, kit))
    layout.write(str(target))
    return target


class Edit:
    """Layer access of a flattened top cell by kit layer name."""

    def __init__(self, layout, cell, kit):
        self.layout, self.cell, self.kit = layout, cell, kit

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def region(self, name):
        return db.Region(self.cell.shapes(self.index(name))).merged()

    def replace(self, name, region):
        shapes = self.cell.shapes(self.index(name))
        shapes.clear()
        shapes.insert(region)

    def cut(self, name, box):
        self.replace(name, self.region(name) - db.Region(box))

    def add(self, name, box):
        self.cell.shapes(self.index(name)).insert(box)

    def rings(self):
        """Hulls of the Activ polygons with a hole, lowest first."""
        found = [p.bbox() for p in self.region("Activ").each() if p.holes()]
        return sorted(found, key=lambda box: box.bottom)

    def drop_label(self, text):
        for name in layout_rules.METALS:
            shapes = self.cell.shapes(self.index(name, "label"))
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text.string == text:
                    shapes.erase(shape)


# Built cells

@pytest.mark.parametrize("name", [name for name in cells.CELLS if cells.has_layout(name)])
def test_every_built_cell_passes(built, name):
    print(f"{name}: every layout rule holds on the freshly built GDS")
    code, text = judge(*cell_files(built, name))
    assert code == 0
    assert text.splitlines()[-1].startswith(f"LAYOUT RULES PASS {name}")
    assert not lines(text, "", "FAIL")


def run_module(gds, netlist, **options):
    """Run the script as python -m in a new process."""
    command = [sys.executable, "-m", "manhattan.checks.layout_rules", str(gds), str(netlist)]
    run = subprocess.run(command, capture_output=True, text=True, **options)
    print(run.stdout, end="")
    return run


def test_script_runs_as_a_module(built):
    print("python -m manhattan.checks.layout_rules on nmos_ringed exits 0 with a PASS line")
    run = run_module(*cell_files(built, "nmos_ringed"))
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1].startswith("LAYOUT RULES PASS nmos_ringed")


def test_a_missing_kit_exits_2(built, tmp_path):
    print("with PDK_ROOT naming an empty folder the script exits 2")
    run = run_module(*cell_files(built, "nmos_ringed"), env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert run.returncode == 2
    assert "LAYOUT RULES ERROR" in run.stdout


def crash(*args):
    raise RuntimeError("planted crash")


@pytest.mark.parametrize("where", ["rule", "extraction"])
def test_a_crash_exits_2(built, monkeypatch, where):
    print(f"nmos_ringed: an unexpected exception in the {where} exits 2 with LAYOUT RULES ERROR, "
          "not 1 with a traceback")
    if where == "rule":
        monkeypatch.setitem(layout_rules.CHECKS, "centroids", crash)
    else:
        monkeypatch.setattr(Extraction, "find_units", crash)
    code, text = judge(*cell_files(built, "nmos_ringed"))
    assert code == 2
    last = text.splitlines()[-1]
    assert last.startswith("LAYOUT RULES ERROR") and "RuntimeError: planted crash" in last
    assert "LAYOUT RULES FAIL" not in text and "LAYOUT RULES PASS" not in text


def cleared(edit):
    edit.cell.clear_shapes()


@pytest.mark.parametrize("name, rules", [
    ("ota_mirror", ("guard_ring", "row_end_dummies")),
    ("nmos_ringed", ("guard_ring", "row_end_dummies")),
    ("cap_array_ctia", ("cap_array_edge", "capacitors", "centroids")),
])
def test_an_empty_layout_fails(built, kit, tmp_path, name, rules):
    print(f"{name}: an empty top cell against the real netlist fails {', '.join(rules)}, "
          "since the schematic has devices for them")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", cleared, kit), netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: {', '.join(rules)}"
    for rule_name in rules:
        (line,) = lines(text, rule_name, "FAIL")
        assert "but the layout no" in line


# Rule 1: guard rings

def slot(edit, name, ring, outward):
    """Cut a 0.1 um slot across the right strip of a ring, reaching outward nm either side.

    An NWell slot must reach past the 0.24 um that the well encloses the strip by, and stay
    short of the gates half a track inside the ring.
    """
    middle = ring.center().y
    edit.cut(name, db.Box(ring.right - 300 - outward, middle - 50, ring.right + outward, middle + 50))


@pytest.mark.parametrize("name, layer, outward, words", [
    ("nmos_ringed", "Activ", 0, "open in Activ"),
    ("nmos_ringed", "pSD", 100, "open in its implant"),
    ("nmos_ringed", "Metal1", 0, "open in Metal1"),
    ("pmos_ringed", "Activ", 0, "open in Activ"),
    ("pmos_ringed", "NWell", 500, "open in its implant"),
    ("pmos_ringed", "Metal1", 0, "open in Metal1"),
])
def test_a_ring_gap_fails(built, kit, tmp_path, name, layer, outward, words):
    print(f"{name}: a 0.1 um gap across the ring in {layer} fails with 'guard ring {words}'")
    gds, netlist = cell_files(built, name)
    copy = edited(gds, tmp_path / f"{name}.gds",
                  lambda edit: slot(edit, layer, edit.rings()[0], outward), kit)
    code, text = judge(copy, netlist)
    assert code == 1
    failed = lines(text, "guard_ring", "FAIL")
    assert failed and all("guard ring open" in line for line in failed)
    assert any(f"guard ring {words}" in line for line in failed)


@pytest.mark.parametrize("which", [0, 1])
def test_either_of_two_rings_open_fails(built, kit, tmp_path, which):
    kinds = ("nmos", "pmos")
    print(f"cmos_switch_min: a gap in the {kinds[which]} ring fails while the other ring passes")
    gds, netlist = cell_files(built, "cmos_switch_min")
    copy = edited(gds, tmp_path / "switch.gds",
                  lambda edit: slot(edit, "Metal1", edit.rings()[which], 0), kit)
    code, text = judge(copy, netlist)
    assert code == 1
    failed = lines(text, "guard_ring", "FAIL")
    assert len(failed) == 1 and f"{kinds[which]} gates" in failed[0]
    assert len(lines(text, "guard_ring", "pass")) == 1


def respace(edit, gaps):
    """Redraw the contacts of a ring's bottom strip with the given gaps first, then 0.18 um gaps."""
    ring = edit.rings()[0]
    size, space = 160, 180
    middle = ring.bottom + 150
    bottom = [p.bbox() for p in edit.region("Cont").each() if p.bbox().center().y == middle]
    first, last = min(bottom, key=lambda b: b.left), max(bottom, key=lambda b: b.left)
    for box in bottom:
        if box not in (first, last):
            edit.cut("Cont", box)
    x = first.right
    for gap in gaps:
        x += gap
        edit.add("Cont", db.Box(x, middle - size // 2, x + size, middle + size // 2))
        x += size
    while last.left - (x + space + size) >= space:
        x += space
        edit.add("Cont", db.Box(x, middle - size // 2, x + size, middle + size // 2))
        x += size


@pytest.mark.parametrize("gaps, verdict", [
    ((CONTACT_GAP + 5,), "FAIL"),
    ((CONTACT_GAP - 5,), "pass"),
    ((CONTACT_GAP + 5, 800), "FAIL"),
    ((800, CONTACT_GAP + 5), "FAIL"),
    ((CONTACT_GAP - 5, 800), "pass"),
    ((800, CONTACT_GAP - 5), "pass"),
])
def test_a_stretch_without_contacts(built, kit, tmp_path, gaps, verdict):
    longest = max(gaps)
    print(f"nmos_ringed: ring contacts with gaps of {gaps} nm, the longest {longest} nm "
          f"against {CONTACT_GAP} nm: {verdict}")
    gds, netlist = cell_files(built, "nmos_ringed")
    copy = edited(gds, tmp_path / "ring.gds", lambda edit: respace(edit, gaps), kit)
    code, text = judge(copy, netlist)
    (line,) = lines(text, "guard_ring", verdict)
    assert f"{longest / 1000:.3f} um" in line
    assert code == (1 if verdict == "FAIL" else 0)
    if verdict == "FAIL":
        assert "guard ring open in Cont" in line


def test_an_nmos_in_an_nwell_ring_fails(built, kit, tmp_path):
    print("nmos_ringed: NWell drawn over the whole p+ ring fails as an open implant")
    gds, netlist = cell_files(built, "nmos_ringed")

    def cover(edit):
        ring = edit.rings()[0]
        hole = db.Box(ring.left + 300, ring.bottom + 300, ring.right - 300, ring.top - 300)
        edit.replace("NWell", db.Region(ring.enlarged(200, 200)) - db.Region(hole))

    code, text = judge(edited(gds, tmp_path / "ring.gds", cover, kit), netlist)
    assert code == 1
    assert "NWell over the p+ ring" in lines(text, "guard_ring", "FAIL")[0]


def test_a_device_without_ring_fails(built, kit, tmp_path):
    print("nmos_ringed: with the ring's Activ deleted the gates have no ring and fail")
    gds, netlist = cell_files(built, "nmos_ringed")

    def strip(edit):
        edit.replace("Activ", db.Region([p for p in edit.region("Activ").each() if not p.holes()]))

    code, text = judge(edited(gds, tmp_path / "ring.gds", strip, kit), netlist)
    assert code == 1
    assert "guard ring open or missing" in lines(text, "guard_ring", "FAIL")[0]


# Rule 2: row-end dummies

def end_finger(edit, side):
    """Cut the Activ of a diff pair's lowest row from its left- or rightmost gate outward."""
    row = min((polygon.bbox() for polygon in edit.region("Activ").each() if not polygon.holes()),
              key=lambda box: box.bottom)
    gates = sorted((polygon.bbox() for polygon in (edit.region("Activ") & edit.region("GatPoly")).each()
                    if row.contains(polygon.bbox().center())), key=lambda box: box.left)
    gate = gates[0 if side == "left" else -1]
    if side == "left":
        edit.cut("Activ", db.Box(row.left - 10, row.bottom - 10, gate.right, row.top + 10))
    else:
        edit.cut("Activ", db.Box(gate.left, row.bottom - 10, row.right + 10, row.top + 10))


@pytest.mark.parametrize("name", generated("diff_pair"))
@pytest.mark.parametrize("side", ["left", "right"])
def test_a_matched_row_without_an_end_dummy_fails(built, kit, tmp_path, name, side):
    print(f"{name}: the {side} end dummy cut off the matched row fails")
    gds, netlist = cell_files(built, name)
    copy = edited(gds, tmp_path / f"{name}.gds", lambda edit: end_finger(edit, side), kit)
    code, text = judge(copy, netlist)
    assert code == 1
    (line,) = lines(text, "row_end_dummies", "FAIL")
    assert "end finger is not a dummy" in line


def cascode_end(edit):
    """Cut the Activ of the upper left row of a mirror from its leftmost gate outward."""
    rows = [polygon.bbox() for polygon in edit.region("Activ").each() if not polygon.holes()]
    row = min(rows, key=lambda box: (-box.bottom, box.left))
    gates = [polygon.bbox() for polygon in (edit.region("Activ") & edit.region("GatPoly")).each()
             if row.contains(polygon.bbox().center())]
    gate = min(gates, key=lambda box: box.left)
    edit.cut("Activ", db.Box(row.left - 10, row.bottom - 10, gate.right, row.top + 10))


@pytest.mark.parametrize("name", generated("cascode_mirror"))
def test_a_cascode_row_without_an_end_dummy_fails(built, kit, tmp_path, name):
    print(f"{name}: a cascode in a row of its own is matched to the other, so its end dummy counts")
    gds, netlist = cell_files(built, name)
    copy = edited(gds, tmp_path / f"{name}.gds", cascode_end, kit)
    code, text = judge(copy, netlist)
    assert code == 1
    (line,) = lines(text, "row_end_dummies", "FAIL")
    assert "end finger is not a dummy" in line
    assert len(lines(text, "row_end_dummies", "pass")) == 2


def ratioed(edit, path, amount):
    """Narrow one device of the lowest row at both ends of its gates, then cut the row's left end.

    The device is the one that owns the rightmost active finger of the row.
    """
    layout = Extraction(path, edit.kit)
    lowest = min(f.box.bottom for f in layout.fingers)
    row = [f for f in layout.fingers if f.box.bottom == lowest]
    device = layout_rules.device_key(max((f for f in row if not f.dummy), key=lambda f: f.box.left))
    for finger in row:
        if not finger.dummy and layout_rules.device_key(finger) == device:
            box = finger.box
            edit.cut("Activ", db.Box(box.left, box.top - amount, box.right, box.top + 10))
            edit.cut("Activ", db.Box(box.left, box.bottom - 10, box.right, box.bottom + amount))
    gate = min(row, key=lambda f: f.box.left).box
    outline = next(polygon.bbox() for polygon in edit.region("Activ").each()
                   if not polygon.holes() and polygon.bbox().contains(gate.center()))
    edit.cut("Activ", db.Box(outline.left - 10, outline.bottom - 10, gate.right, outline.top + 10))


# Narrowing one row of a two-row pair also moves that side's centroid
RATIOED_FAILS = {"ota_pair": "row_end_dummies, centroids"}


@pytest.mark.parametrize("name", generated("diff_pair") + generated("cascode_mirror"))
def test_a_ratioed_row_without_an_end_dummy_fails(built, kit, tmp_path, name):
    print(f"{name}: one device of the lowest row drawn 100 nm narrower is still matched, "
          "so the row fails without its left end dummy")
    gds, netlist = cell_files(built, name)
    copy = edited(gds, tmp_path / f"{name}.gds", lambda edit: ratioed(edit, gds, 50), kit)
    code, text = judge(copy, netlist)
    assert code == 1
    failed = RATIOED_FAILS.get(name, "row_end_dummies")
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: {failed}"
    (line,) = lines(text, "row_end_dummies", "FAIL")
    assert "end finger is not a dummy" in line


def test_an_unmatched_row_needs_no_end_dummy(built, kit, tmp_path):
    print("nmos_ringed: one device in its row, so the row rule passes without its right end dummy")
    gds, netlist = cell_files(built, "nmos_ringed")
    copy = edited(gds, tmp_path / "row.gds", lambda edit: end_finger(edit, "right"), kit)
    code, text = judge(copy, netlist)
    assert lines(text, "row_end_dummies", "pass")
    assert not lines(text, "row_end_dummies", "FAIL")


# Rule 4: compensation dummies

def grow_dummy(edit, kind, change, path):
    """Change the W of a switch's compensation dummy by moving the top of its Activ."""
    layout = Extraction(path, edit.kit)
    (finger,) = [f for f in layout.fingers
                 if f.kind == kind and f.dummy and f.gate.name != f.sides[0].name]
    row = next(polygon.bbox() for polygon in edit.region("Activ").each()
               if not polygon.holes() and polygon.bbox().contains(finger.box.center()))
    if change > 0:
        edit.add("Activ", db.Box(row.left, row.top, row.right, row.top + change))
    else:
        edit.cut("Activ", db.Box(row.left - 10, row.top + change, row.right + 10, row.top + 10))


@pytest.mark.parametrize("kind, change, verdict", [
    ("nmos", 100, "FAIL"),
    ("pmos", 100, "FAIL"),
    ("nmos", 9, "pass"),
    ("nmos", 10, "pass"),
    ("nmos", 11, "FAIL"),
    ("pmos", -11, "FAIL"),
    ("pmos", -9, "pass"),
])
def test_compensation_dummy_width(built, kit, tmp_path, kind, change, verdict):
    print(f"cmos_switch_min: the {kind} dummy's W of 0.5 um changed by {change} nm "
          f"against a 1 um switch and a 2 % tolerance: {verdict}")
    gds, netlist = cell_files(built, "cmos_switch_min")
    copy = edited(gds, tmp_path / "switch.gds", lambda edit: grow_dummy(edit, kind, change, gds), kit)
    code, text = judge(copy, netlist)
    assert code == (1 if verdict == "FAIL" else 0)
    dummy = {"nmos": "XMND", "pmos": "XMPD"}[kind]
    (line,) = [line for line in text.splitlines()
               if line.startswith("compensation_dummies") and dummy in line]
    assert line.split()[1] == verdict
    assert f"W {(500 + change) / 1000:.3f} um" in line
    other = {"XMND": "XMPD", "XMPD": "XMND"}[dummy]
    assert [line for line in lines(text, "compensation_dummies", "pass") if other in line]


def test_an_unlabelled_net_cannot_be_decided(built, kit, tmp_path):
    print("cmos_switch_min: with the label of b removed the dummies cannot be decided and fail")
    gds, netlist = cell_files(built, "cmos_switch_min")
    code, text = judge(edited(gds, tmp_path / "switch.gds", lambda edit: edit.drop_label("b"), kit),
                       netlist)
    assert code == 1
    failed = lines(text, "compensation_dummies", "FAIL")
    assert len(failed) == 2
    assert all("cannot be decided: nets b have no label" in line for line in failed)


def mos(name, kind, d, g, s, w=1000):
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    return layout_rules.Device(name, model, {"d": d, "g": g, "s": s, "b": "vss"}, w, 130, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_switch_of_a_dummy_is_the_one_whose_partner_shares_its_gate(order):
    print(f"a dummy on in between two NMOS switches on in picks sw0, devices in order {order}")
    devices = [mos("MN0", "nmos", "in", "en0", "pd"), mos("MP0", "pmos", "in", "en0_b", "pd"),
               mos("MN1", "nmos", "in", "pos", "a"), mos("MP1", "pmos", "in", "pos_b", "a")][::order]
    dummy = mos("MND0", "nmos", "in", "en0_b", "in", 1000)
    switch, reason = layout_rules.switch_of(dummy, devices + [dummy])
    assert switch.name == "MN0" and reason == ""


@pytest.mark.parametrize("devices, words", [
    ([mos("MN0", "nmos", "b", "x", "a"), mos("MN1", "nmos", "b", "y", "c")], "2 switches"),
    ([mos("MP0", "pmos", "b", "x", "a")], "0 switches"),
])
def test_a_dummy_without_one_switch_cannot_be_decided(devices, words):
    print(f"a dummy on b among {[d.name for d in devices]} has no single switch: '{words}'")
    dummy = mos("MND", "nmos", "b", "z", "b")
    switch, reason = layout_rules.switch_of(dummy, devices + [dummy])
    assert switch is None and words in reason


# Rule 5: diff pair centroids

def move_finger(edit, path, gate, shift):
    """Move the GatPoly of the leftmost finger driven by one gate net along x."""
    layout = Extraction(path, edit.kit)
    finger = min((f for f in layout.fingers if f.gate.name == gate), key=lambda f: f.box.left)
    poly = edit.region("GatPoly")
    moving = poly.interacting(db.Region(finger.box))
    edit.replace("GatPoly", (poly - moving) + moving.moved(shift, 0))


@pytest.mark.parametrize("name", generated("diff_pair"))
@pytest.mark.parametrize("gate, shift, verdict", [
    ("g1", 2 * (CENTROID_TOLERANCE + 1), "FAIL"),
    ("g2", -2 * (CENTROID_TOLERANCE + 1), "FAIL"),
    ("g1", 2 * CENTROID_TOLERANCE, "pass"),
])
def test_pair_centroids(built, kit, tmp_path, name, gate, shift, verdict):
    gds, netlist = cell_files(built, name)
    nf = cells.CELLS[name][1]["nf"]
    shift = shift * nf // 2
    print(f"{name}: one of {nf} {gate} fingers moved {shift} nm moves its centroid {shift / nf:g} nm "
          f"against {CENTROID_TOLERANCE} nm: {verdict}")
    copy = edited(gds, tmp_path / f"{name}.gds", lambda edit: move_finger(edit, gds, gate, shift), kit)
    code, text = judge(copy, netlist)
    (line,) = lines(text, "centroids", verdict)
    assert f"{abs(shift) / nf:.1f} nm apart" in line
    assert code == (1 if verdict == "FAIL" else 0)


# Capacitor arrays, drawn here

def draw_array(path, kit, columns="ABBA", rows=2, nets=None, skip=(), shifts=None, supply="vss",
               name="caps", plates=None, moved=None):
    """A MIM array: a ring of dummies on supply around rows of active units in the given columns.

    Without plates every active unit stands on one Metal5 plate, bot. With plates
    ({letter: bottom net}) each active unit has its own Metal5, joined through
    Via4 to a Metal4 comb of its bottom net. moved ({(column, row): bottom net},
    places counted from the ring's corner as in skip) puts single units on another comb.
    """
    nets = nets or {"A": "t1", "B": "t2", "C": "t3"}
    shifts = shifts or {}
    moved = moved or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, box, purpose="drawing"):
        cell.shapes(layout.layer(*kit.layer(layer, purpose))).insert(box)

    def label(layer, text, point):
        cell.shapes(layout.layer(*kit.layer(layer, "label"))).insert(db.Text(text, db.Trans(point)))

    nx, ny = len(columns) + 2, rows + 2
    inner = db.Box()
    combs = []
    for i in range(nx):
        for j in range(ny):
            if (i, j) in skip:
                continue
            edge = i in (0, nx - 1) or j in (0, ny - 1)
            letter = None if edge else columns[i - 1]
            x, y = i * UNIT_PITCH + shifts.get(letter, 0), j * UNIT_PITCH
            unit = db.Box(x, y, x + UNIT, y + UNIT)
            put("MIM", unit)
            put("Vmim", db.Box(x + 800, y + 800, x + 1200, y + 1200))
            if edge:
                put("Metal5", unit.enlarged(200, 200))
                put("TopMetal1", db.Box(x - 200, y, x + UNIT, y + UNIT))
                put("TopVia1", db.Box(x - 180, y + 900, x - 20, y + 1100))
                label("TopMetal1", supply, unit.center())
            else:
                inner += unit
                put("TopMetal1", unit)
                label("TopMetal1", nets[letter], unit.center())
                if plates:
                    put("Metal5", unit.enlarged(200, 200))
                    combs.append((moved.get((i, j), plates[letter]), x, y))
    if plates:
        draw_combs(put, label, inner, combs, sorted(set(plates.values())))
    else:
        put("Metal5", inner.enlarged(200, 200))
        label("Metal5", "bot", inner.p1 - db.Vector(100, 100))
    layout.write(str(path))

    # Write the matching schematic
    tops = sorted({nets[letter] for letter in columns})
    bottoms = {letter: (plates or {}).get(letter, "bot") for letter in columns}
    netlist = path.with_suffix(".spice")
    used = sorted((letter, top) for letter, top in nets.items() if letter in columns)
    devices = [f"XC{i} {top} {bottoms[letter]} cap_cmim w=2u l=2u m={columns.count(letter) * rows}"
               for i, (letter, top) in enumerate(used)]
    ports = tops + sorted(set(bottoms.values())) + [supply]
    netlist.write_text("\n".join([f"* {name}", f".subckt {name} {' '.join(ports)}",
                                  *devices, f"XCD {supply} {supply} cap_cmim w=2u l=2u m=1",
                                  f".ends {name}", ""]))
    return path, netlist


def draw_combs(put, label, inner, units, bottoms):
    """Join each active unit's Metal5 through Via4 to the Metal4 comb of its bottom net.

    Comb k has a bar along each row at its own height in the units and a spine
    outside the active block, on the left for the first net and on the right
    for the second, so that no bar of one comb reaches the other's spine.
    """
    rows = sorted({y for _, _, y in units})
    spines = {bottoms[0]: inner.left - 350, bottoms[-1]: inner.right + 250}
    for k, bottom in enumerate(bottoms):
        spine = spines[bottom]
        low, high = min(spine, inner.left), max(spine + 100, inner.right)
        heights = [y + 300 + 1200 * k for y in rows]
        put("Metal4", db.Box(spine, heights[0], spine + 100, heights[-1] + 200))
        for height in heights:
            put("Metal4", db.Box(low, height, high, height + 200))
        label("Metal4", bottom, db.Point(spine + 50, heights[0] + 100))
    for bottom, x, y in units:
        height = y + 300 + 1200 * bottoms.index(bottom)
        put("Via4", db.Box(x + 900, height + 5, x + 1090, height + 195))


def test_a_drawn_array_passes(kit, tmp_path):
    print("a drawn ABBA array of 2 x 4 active units in a ring of 16 dummies on vss passes")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit))
    assert code == 0
    assert "4 active units" not in text and "8 active units inside a full ring of 16 dummies" in text
    assert lines(text, "centroids", "pass")
    assert len(lines(text, "capacitors", "pass")) == 2
    assert "nothing to judge, the schematic has no MOS device and the layout no MOS gate" in \
        lines(text, "guard_ring", "n/a")[0]


@pytest.mark.parametrize("place", [(0, 0), (2, 0), (5, 2), (3, 3)])
def test_a_missing_dummy_unit_fails(kit, tmp_path, place):
    print(f"a drawn array with the dummy at column {place[0]}, row {place[1]} removed fails")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, skip=(place,)))
    assert code == 1
    (line,) = lines(text, "cap_array_edge", "FAIL")
    assert f"no unit at column {place[0]}, row {place[1]}" in line


def test_an_active_unit_on_the_edge_fails(kit, tmp_path):
    print("a drawn array whose left dummy column is missing has active units on its edge and fails")
    skip = [(0, j) for j in range(4)]
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, skip=skip))
    assert code == 1
    assert "is not a dummy" in lines(text, "cap_array_edge", "FAIL")[0]


@pytest.mark.parametrize("supply, words", [("vdd", None), ("vbias", "not on")])
def test_dummies_sit_on_a_supply(kit, tmp_path, supply, words):
    print(f"a drawn array with dummies on {supply}: {'FAIL' if words else 'pass'}")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, supply=supply)
    if words:
        netlist.write_text(netlist.read_text().replace(f" {supply}\n", " vss\n", 1))
    code, text = judge(gds, netlist)
    if words:
        assert code == 1 and words in lines(text, "cap_array_edge", "FAIL")[0]
    else:
        assert code == 0


def test_an_array_without_a_supply_port_cannot_be_decided(kit, tmp_path):
    print("a drawn array whose schematic has no vdd or vss port fails as undecided")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, supply="gnd")
    code, text = judge(gds, netlist)
    assert code == 1
    assert "cannot be decided: the schematic has no vdd or vss port" in text


@pytest.mark.parametrize("old, new, item, words", [
    ("t1 bot cap_cmim w=2u l=2u m=4", "t1 bot cap_cmim w=2u l=2u m=5", "t1/bot",
     "4 units of 16.0000 um2 in all against the schematic's 5 of 20.0000 um2"),
    ("t1 bot cap_cmim w=2u l=2u m=4", "t1 bot cap_cmim w=2.1u l=2u m=4", "t1/bot",
     "4 units of 16.0000 um2 in all against the schematic's 4 of 16.8000 um2"),
    ("XCD ", "XC9 t3 bot cap_cmim w=2u l=2u m=2\nXCD ", "t3/bot", "no active MIM unit"),
    ("XC1 t2 bot cap_cmim w=2u l=2u m=4\n", "", "t2/bot", "not a capacitor of the schematic"),
    ("XC0 t1 bot", "XC0 bot t1", "bot/t1", "4 units have the plates the other way round"),
])
def test_capacitors_match_the_schematic(kit, tmp_path, old, new, item, words):
    print(f"a drawn ABBA array against a schematic with {old!r} made {new!r} fails "
          f"capacitor {item}: '{words}'")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit)
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    code, text = judge(gds, netlist)
    assert code == 1
    assert text.splitlines()[-1] == "LAYOUT RULES FAIL caps: capacitors"
    (line,) = [line for line in lines(text, "capacitors", "FAIL") if f"capacitor {item}:" in line]
    assert words in line


# Two capacitors on their own bottom plates

PLATES = {"A": "b1", "B": "b2"}


def test_a_two_plate_array_passes(kit, tmp_path):
    print("a drawn ABBA array with t1 over b1 and t2 over b2 passes, each capacitor on its own plate")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, plates=PLATES))
    assert code == 0
    passed = lines(text, "capacitors", "pass")
    assert len(passed) == 2
    assert "capacitor t1/b1: 4 units" in passed[0] and "capacitor t2/b2: 4 units" in passed[1]
    assert "t1/b1 and t2/b2 lie 0.0 nm apart" in lines(text, "centroids", "pass")[0]


@pytest.mark.parametrize("place", [(1, 1), (4, 2)])
def test_a_unit_on_the_other_plate_fails(kit, tmp_path, place):
    print(f"a drawn two-plate ABBA array with the t1 unit at column {place[0]}, row {place[1]} "
          "on b2's plate fails capacitors for t1/b1 and t1/b2")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, plates=PLATES, moved={place: "b2"}))
    assert code == 1
    failed = lines(text, "capacitors", "FAIL")
    (short,) = [line for line in failed if "capacitor t1/b1:" in line]
    assert "3 units of 12.0000 um2 in all against the schematic's 4 of 16.0000 um2" in short
    (extra,) = [line for line in failed if "capacitor t1/b2:" in line]
    assert "1 active MIM unit with the top plate on t1 and the bottom plate on b2" in extra
    assert "capacitor t2/b2:" in lines(text, "capacitors", "pass")[0]


@pytest.mark.parametrize("top, bottom, count", [("t1", "b1", 5), ("t2", "b2", 5),
                                                ("t1", "b1", 3), ("t2", "b2", 3)])
def test_a_plate_count_off_by_one_fails(kit, tmp_path, top, bottom, count):
    other = {"t1": "t2/b2", "t2": "t1/b1"}[top]
    print(f"a drawn two-plate ABBA array against a schematic with {count} units of {top}/{bottom} "
          f"fails that capacitor alone, and {other} passes")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, plates=PLATES)
    text = netlist.read_text()
    old = f" {top} {bottom} cap_cmim w=2u l=2u m=4"
    assert old in text
    netlist.write_text(text.replace(old, f" {top} {bottom} cap_cmim w=2u l=2u m={count}"))
    code, text = judge(gds, netlist)
    assert code == 1
    assert text.splitlines()[-1] == "LAYOUT RULES FAIL caps: capacitors"
    (line,) = lines(text, "capacitors", "FAIL")
    assert f"capacitor {top}/{bottom}: 4 units of 16.0000 um2 in all" in line
    assert f"against the schematic's {count} of {4 * count:.4f} um2" in line
    (passed,) = lines(text, "capacitors", "pass")
    assert f"capacitor {other}:" in passed


@pytest.mark.parametrize("missing, top", [("b2", "t2"), ("b1", "t1")])
def test_a_missing_bottom_label_fails(kit, tmp_path, missing, top):
    print(f"a drawn two-plate ABBA array without its {missing} label fails capacitor {top}/{missing}")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, plates=PLATES)
    copy = edited(gds, tmp_path / "unlabelled.gds", lambda edit: edit.drop_label(missing), kit)
    code, text = judge(copy, netlist)
    assert code == 1
    failed = lines(text, "capacitors", "FAIL")
    (line,) = [line for line in failed if f"capacitor {top}/{missing}:" in line]
    assert "no active MIM unit" in line
    (extra,) = [line for line in failed if f"capacitor {top}/net " in line]
    assert "not a capacitor of the schematic" in extra


@pytest.mark.parametrize("old, new, words", [
    (" t2 b2 cap_cmim w=2u", " t2 b2 cap_cmim w=2x", "unparsed value"),
    (" t1 b1 cap_cmim", " t1 cap_cmim", "takes 2 nets, not 1"),
    ("b2 cap_cmim w=2u l=2u m=4", "b2 cap_cmim w=2u l=2u m=4.5", "whole number"),
    (".ends caps", "", "has no .ends"),
])
def test_a_garbled_two_plate_netlist_exits_2(kit, tmp_path, old, new, words):
    print(f"a drawn two-plate ABBA array against its netlist with {old!r} made {new!r} exits 2 "
          f"and says '{words}'")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, plates=PLATES)
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    code, text = judge(gds, netlist)
    assert code == 2
    assert text.splitlines()[-1].startswith("LAYOUT RULES ERROR") and words in text


@pytest.mark.parametrize("shifts, verdict", [
    ({"A": CENTROID_TOLERANCE + 1}, "FAIL"),
    ({"A": CENTROID_TOLERANCE}, "pass"),
    ({"B": -(CENTROID_TOLERANCE + 1)}, "FAIL"),
])
def test_array_centroids(kit, tmp_path, shifts, verdict):
    print(f"a drawn ABBA array with {shifts} nm moves of a capacitor's units: {verdict}")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, shifts=shifts))
    assert code == (1 if verdict == "FAIL" else 0)
    (line,) = lines(text, "centroids", verdict)
    assert f"{abs(list(shifts.values())[0]):.1f} nm apart" in line


@pytest.mark.parametrize("shifts", [{"B": 3 * CENTROID_TOLERANCE, "C": CENTROID_TOLERANCE},
                                    {"B": CENTROID_TOLERANCE, "C": 3 * CENTROID_TOLERANCE}])
def test_the_worst_pair_of_three_capacitors_counts(kit, tmp_path, shifts):
    print(f"a drawn ABCCBA array with moves {shifts} nm fails on the worst pair, "
          f"{3 * CENTROID_TOLERANCE} nm")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, columns="ABCCBA", shifts=shifts))
    assert code == 1
    (line,) = lines(text, "centroids", "FAIL")
    assert f"{3 * CENTROID_TOLERANCE:.1f} nm apart" in line
    worst = max(shifts, key=shifts.get)
    assert {"B": "t2", "C": "t3"}[worst] in line and "t1" in line


# Capacitor arrays, built

def units(edit):
    """MIM boxes by column and row, left to right and bottom to top."""
    boxes = [p.bbox() for p in edit.region("MIM").each()]
    xs = sorted({b.center().x for b in boxes})
    ys = sorted({b.center().y for b in boxes})
    return {(xs.index(b.center().x), ys.index(b.center().y)): b for b in boxes}, len(xs), len(ys)


@pytest.mark.parametrize("name", generated("cap_array"))
@pytest.mark.parametrize("corner", [True, False])
def test_a_built_array_missing_a_dummy_fails(built, kit, tmp_path, name, corner):
    print(f"{name}: the {'corner' if corner else 'middle top'} dummy unit removed fails")
    gds, netlist = cell_files(built, name)

    def remove(edit):
        places, nx, ny = units(edit)
        edit.cut("MIM", places[(0, 0) if corner else (nx // 2, ny - 1)])

    code, text = judge(edited(gds, tmp_path / f"{name}.gds", remove, kit), netlist)
    assert code == 1
    assert "no unit at column" in lines(text, "cap_array_edge", "FAIL")[0]


def short_t1(edit):
    """Join the Metal5 island under the t1 bridge to the b1 plate around it."""
    pieces = sorted((p.bbox() for p in edit.region("Metal5").each()), key=lambda box: box.area())
    island = max(pieces[:2], key=lambda box: box.bottom)
    edit.add("Metal5", island.enlarged(700, 0))


@pytest.mark.parametrize("name", generated("cap_array"))
def test_a_shorted_capacitor_fails(built, kit, tmp_path, name):
    print(f"{name}: t1 joined to b1 in Metal5 turns C1's units into inner dummies, "
          "C1 no longer matches the schematic and C2 still does")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", short_t1, kit), netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: cap_array_edge, capacitors"
    (edge,) = lines(text, "cap_array_edge", "FAIL")
    assert "is a dummy inside the array" in edge
    (line,) = lines(text, "capacitors", "FAIL")
    assert "capacitor t1/b1:" in line and "no active MIM unit" in line
    (passed,) = lines(text, "capacitors", "pass")
    assert "capacitor t2/b2:" in passed


def join_plates(gds, kit):
    """An edit that fills the Metal5 gap between the first t1 unit and the t2 unit right of it."""
    layout = Extraction(gds, kit)
    first = min((u.box for u in layout.units if u.top.name == "t1"), key=lambda box: (box.left, box.bottom))
    beside = min((u.box for u in layout.units if u.top.name == "t2" and u.box.bottom == first.bottom),
                 key=lambda box: box.left)
    return lambda edit: edit.add("Metal5", db.Box(first.right, first.bottom, beside.left, first.top))


@pytest.mark.parametrize("name", generated("cap_array"))
def test_joined_bottom_plates_fail(built, kit, tmp_path, name):
    print(f"{name}: b1 joined to b2 in Metal5 fails both capacitors, whose bottom plate is now b1,b2")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", join_plates(gds, kit), kit), netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: capacitors"
    failed = lines(text, "capacitors", "FAIL")
    for item in ("t1/b1", "t2/b2"):
        (line,) = [line for line in failed if f"capacitor {item}:" in line]
        assert "no active MIM unit" in line
    for top in ("t1", "t2"):
        (line,) = [line for line in failed if f"capacitor {top}/b1,b2:" in line]
        assert "not a capacitor of the schematic" in line


@pytest.mark.parametrize("name", generated("cap_array"))
def test_a_built_array_without_its_b2_label_fails(built, kit, tmp_path, name):
    print(f"{name}: the b2 label removed fails capacitor t2/b2, and t1/b1 still passes")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", lambda edit: edit.drop_label("b2"), kit),
                       netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: capacitors"
    (line,) = [line for line in lines(text, "capacitors", "FAIL") if "capacitor t2/b2:" in line]
    assert "no active MIM unit" in line
    (passed,) = lines(text, "capacitors", "pass")
    assert "capacitor t1/b1:" in passed


@pytest.mark.parametrize("name", generated("cap_array"))
@pytest.mark.parametrize("step, verdict", [(CENTROID_TOLERANCE + 1, "FAIL"),
                                           (CENTROID_TOLERANCE, "pass")])
def test_built_array_centroids(built, kit, tmp_path, name, step, verdict):
    print(f"{name}: one t1 unit moved so that t1's centroid moves {step} nm: {verdict}")
    gds, netlist = cell_files(built, name)
    layout = Extraction(gds, kit)
    found = [u for u in layout.units if u.top.name == "t1"]

    def move(edit):
        box = min((u.box for u in found), key=lambda b: (b.left, b.bottom))
        edit.cut("MIM", box)
        edit.add("MIM", box.moved(step * len(found), 0))

    code, text = judge(edited(gds, tmp_path / f"{name}.gds", move, kit), netlist)
    assert code == (1 if verdict == "FAIL" else 0)
    assert f"{step:.1f} nm apart" in lines(text, "centroids", verdict)[0]


# Inputs

def test_a_missing_gds_exits_2(built, tmp_path):
    print("a GDS that is not there exits 2")
    code, text = judge(tmp_path / "none.gds", cell_files(built, "nmos_ringed")[1])
    assert code == 2 and "is missing" in text


def test_a_garbled_gds_exits_2(built, tmp_path):
    print("a GDS cut off after 100 bytes exits 2")
    gds, netlist = cell_files(built, "nmos_ringed")
    broken = tmp_path / "broken.gds"
    broken.write_bytes(gds.read_bytes()[:100])
    code, text = judge(broken, netlist)
    assert code == 2 and "cannot be read" in text


def test_a_gds_without_top_cell_exits_2(built, tmp_path):
    print("a GDS with no cell exits 2")
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    code, text = judge(empty, cell_files(built, "nmos_ringed")[1])
    assert code == 2 and "0 top cells" in text


def test_one_argument_exits_2(built):
    print("the script given a GDS and no netlist exits 2 with its usage")
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        code = layout_rules.main([str(cell_files(built, "nmos_ringed")[0])])
    print(text.getvalue(), end="")
    assert code == 2 and "usage" in text.getvalue()


def test_a_missing_netlist_exits_2(built, tmp_path):
    print("a netlist that is not there exits 2")
    code, text = judge(cell_files(built, "nmos_ringed")[0], tmp_path / "none.spice")
    assert code == 2 and "is missing" in text


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("XM1 d g s vss sg13_lv_nmos", "XM1 d g sg13_lv_nmos"), "takes 4 nets"),
    (lambda text: text.replace("w=2u", "w=2x"), "unparsed value"),
    (lambda text: text.replace("l=0.13u ng=2", "ng=2"), "no l="),
    (lambda text: text.replace("sg13_lv_nmos w=2u", "sg13_lv_nmoz_x w=2u"), "unparsed device line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(".")),
     "outside a .subckt"),
    (lambda text: "* nothing here\n", "no .subckt"),
    (lambda text: text.replace(".ends nmos_ringed", ""), "has no .ends"),
    (lambda text: text.replace("nmos_ringed", "other_cell"), "no .subckt nmos_ringed"),
])
def test_a_garbled_netlist_exits_2(built, tmp_path, change, words):
    print(f"a garbled nmos_ringed netlist exits 2 and says '{words}'")
    gds, netlist = cell_files(built, "nmos_ringed")
    broken = tmp_path / "broken.spice"
    broken.write_text(change(netlist.read_text()))
    code, text = judge(gds, broken)
    assert code == 2 and words in text
