"""Layout rule script"""

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from manhattan import build, cells
from manhattan.checks import layout_rules
from manhattan.checks.layout_rules import ARRAY_GAP, CENTROID_TOLERANCE, CONTACT_GAP, Extraction
from manhattan.netlist import circuits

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

# Built cells that fail a rule, each a listed miss
BUILT_MISSES = {}


def built_case(name):
    if name in BUILT_MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=BUILT_MISSES[name]))
    return name


@pytest.mark.parametrize("name", [built_case(name) for name in cells.CELLS if cells.has_layout(name)])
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


# The CTIA's switches

CTIA = Path(__file__).resolve().parent / "cases" / "layout_rules" / "ctia.spice"
CTIA_CELLS = ("ctia", "ota_folded_cascode", "cap_array_ctia", "cmos_switch_com", "cmos_switch_sel")
OTA_PAIR = {frozenset({"XOTA/XPMA", "XOTA/XPMB"})}

# Drawn switch rows: diffusion column width, finger W and L in nm
COLUMN = 600
FINGER_W = 500
FINGER_L = 130


def test_the_ctia_case_is_the_built_netlist(built):
    print("tests/cases/layout_rules/ctia.spice holds the freshly built netlists of the CTIA "
          "and its four cells")
    first, _, rest = CTIA.read_text().partition("\n")
    fresh = "".join((built / "netlist" / f"{name}.spice").read_text() for name in CTIA_CELLS)
    assert first.startswith("* ") and "make layouts" in first
    assert rest == fresh


def device_rows(schematic):
    return [(d.name, d.model, d.nets, d.w, d.l, d.ng, d.units) for d in schematic.devices]


def test_the_built_ctia_netlist_takes_its_cells_from_beside_it(built):
    print("the built ctia netlist instantiates four cells whose netlists lie beside it, and reads "
          "to the same 81 flattened devices as the joined case")
    joined = layout_rules.read_netlist(CTIA, "ctia")
    beside = layout_rules.read_netlist(built / "netlist" / "ctia.spice", "ctia")
    assert len(joined.devices) == 81
    assert device_rows(beside) == device_rows(joined) and beside.ports == joined.ports


def netlists_beside(built, folder, skip=(), change=None):
    """Copies of the built netlists of the CTIA and its cells, one left out or changed."""
    folder.mkdir()
    for name in CTIA_CELLS:
        if name not in skip:
            text = (built / "netlist" / f"{name}.spice").read_text()
            (folder / f"{name}.spice").write_text(change(name, text) if change else text)
    return folder / "ctia.spice"


@pytest.mark.parametrize("missing", CTIA_CELLS[1:])
def test_a_cell_missing_beside_the_ctia_netlist_exits_2(built, kit, tmp_path, missing):
    print(f"the built ctia netlist without {missing}.spice beside it exits 2")
    netlist = netlists_beside(built, tmp_path / "netlist", skip=(missing,))
    gds = draw_rows(tmp_path / "ctia.gds", kit, switch_rows("SW1") + switch_rows("SW4"))
    code, text = judge(gds, netlist)
    assert code == 2
    assert f"model {missing!r} is neither a MOS, cap_cmim nor a subcircuit of the file or of a " \
        "netlist beside it" in text.splitlines()[-1]


def garble_select(name, text):
    return text.replace("w=1u", "w=1x") if name == "cmos_switch_sel" else text


def test_a_garbled_cell_beside_the_ctia_netlist_exits_2(built, kit, tmp_path):
    print("the built ctia netlist with an unparsed W in cmos_switch_sel.spice beside it exits 2 "
          "and names that file")
    netlist = netlists_beside(built, tmp_path / "netlist", change=garble_select)
    gds = draw_rows(tmp_path / "ctia.gds", kit, switch_rows("SW1") + switch_rows("SW4"))
    code, text = judge(gds, netlist)
    assert code == 2
    assert "cmos_switch_sel.spice:3: unparsed value '1x'" in text.splitlines()[-1]


def test_a_netlist_keeps_its_own_subcircuits_before_those_beside_it(built, tmp_path):
    print("the joined ctia case beside a garbled cmos_switch_sel.spice reads its own definition "
          "and never opens the file beside it")
    folder = netlists_beside(built, tmp_path / "netlist", skip=("ctia",), change=garble_select).parent
    (folder / "ctia.spice").write_text(CTIA.read_text())
    schematic = layout_rules.read_netlist(folder / "ctia.spice", "ctia")
    assert device_rows(schematic) == device_rows(layout_rules.read_netlist(CTIA, "ctia"))


def ctia_schematic(order=1, drop=(), rewire=None):
    """The flattened CTIA case, with devices dropped or given other nets, in either order."""
    schematic = layout_rules.read_netlist(CTIA, "ctia")
    devices = [d for d in schematic.devices if d.name not in drop]
    for device in devices:
        device.nets.update((rewire or {}).get(device.name, {}))
    return layout_rules.Schematic(schematic.name, schematic.ports, devices[::order])


def pair_names(schematic):
    return {frozenset({a.name, b.name}) for a, b in layout_rules.diff_pairs(schematic)}


def switch_pair(kind, first, second):
    return frozenset({f"XSW{first}/XM{kind}", f"XSW{second}/XM{kind}"})


@pytest.mark.parametrize("order", [1, -1])
def test_the_ctia_switches_are_no_diff_pairs(order):
    print(f"ctia case, devices in order {order}: sw3 and sw4 share out with equal sizes, but each "
          "has its transmission-gate partner, so the OTA's input pair is the only diff pair")
    schematic = ctia_schematic(order)
    assert {"XSW3/XMN", "XSW4/XMN", "XSW1/XMN", "XSW6/XMN"} <= {d.name for d in schematic.devices}
    assert pair_names(schematic) == OTA_PAIR


# Cases of the CTIA's flattened switches: dropped devices, new nets, the pairs then found
NMOS_ONLY = tuple(f"XSW{k}/XMP" for k in range(1, 7))
PAIR_CASES = {
    "sw3 without its pmos": (("XSW3/XMP",), {}, set()),
    "sw4 without its pmos": (("XSW4/XMP",), {}, set()),
    "sw3 and sw4 without their pmos": (("XSW3/XMP", "XSW4/XMP"), {}, {switch_pair("N", 3, 4)}),
    "nmos-only pass switches": (NMOS_ONLY, {}, {switch_pair("N", 3, 4), switch_pair("N", 1, 6),
                                                switch_pair("N", 2, 5)}),
    "pmos of sw3 and sw4 sharing only out": ((), {"XSW3/XMP": {"d": "x3"}, "XSW4/XMP": {"d": "x4"}},
                                             {switch_pair("N", 3, 4), switch_pair("P", 3, 4)}),
    "pmos of sw3 and sw4 with drain and source swapped": (
        (), {"XSW3/XMP": {"d": "out", "s": "a"}, "XSW4/XMP": {"d": "out", "s": "b"}}, set()),
}


@pytest.mark.parametrize("case", PAIR_CASES)
@pytest.mark.parametrize("order", [1, -1])
def test_a_switch_without_its_partner_is_judged_as_a_pair(case, order):
    drop, rewire, pairs = PAIR_CASES[case]
    print(f"ctia case with {case}, devices in order {order}: diff pairs are the OTA's and "
          f"{sorted(sorted(pair) for pair in pairs) or 'no switch'}")
    assert pair_names(ctia_schematic(order, drop, rewire)) == OTA_PAIR | pairs


@pytest.mark.parametrize("order", [1, -1])
def test_every_ctia_dummy_finds_its_own_switch(order):
    print(f"ctia case, devices in order {order}: each of the 12 switch dummies picks the switch of "
          "its own instance, although sw1 and sw2 both touch in, and sw2, sw4 and sw5 touch b")
    mos, dummies = layout_rules.switch_dummies(ctia_schematic(order))
    assert len(dummies) == 12
    for dummy in dummies:
        switch, reason = layout_rules.switch_of(dummy, mos)
        assert switch.name == dummy.name[:-1] and reason == ""


@pytest.mark.parametrize("drop, switch", [
    (("XSW2/XMP",), "XSW1/XMN"),
    (("XSW1/XMP",), None),
    (NMOS_ONLY, None),
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_owner_of_a_ctia_dummy_needs_a_partner_on_its_gate(drop, switch, order):
    print(f"ctia case without {', '.join(drop)}, devices in order {order}: sw1's nmos dummy on in "
          f"belongs to {switch or 'no single switch, since nothing ties its gate to sw1 or sw2'}")
    mos, _ = layout_rules.switch_dummies(ctia_schematic(order, drop))
    (dummy,) = [d for d in mos if d.name == "XSW1/XMND"]
    found, reason = layout_rules.switch_of(dummy, mos)
    if switch:
        assert found.name == switch and reason == ""
    else:
        assert found is None
        assert reason == "2 switches of sg13_lv_nmos and L 0.13 um touch in (" + \
            ", ".join(sorted(("XSW1/XMN", "XSW2/XMN"))[::order]) + ")"


def switch_nets(label):
    """The CTIA's nets on a switch's terminals a, b, en and en_b."""
    _, driven, compensated, control = circuits.CTIA_SWITCHES[label]
    return {"a": driven, "b": compensated, "en": control, "en_b": f"{control}_b"}


def switch_rows(label, kinds=("nmos", "pmos"), moved=None):
    """A switch's rows as the CTIA draws them: columns b a b b, two main fingers and the dummy.

    moved ({kind: terminal}) puts that row's columns of one terminal on a net of their own.
    """
    nets = switch_nets(label)
    rows = []
    for kind in kinds:
        on, off = ("en", "en_b") if kind == "nmos" else ("en_b", "en")
        columns = [f"x_{label}" if (moved or {}).get(kind) == t else nets[t] for t in "babb"]
        rows.append((kind, columns, [nets[on], nets[on], nets[off]]))
    return rows


def draw_rows(path, kit, rows, name="ctia", shifts=None):
    """Rows side by side, each column and gate joined to a labelled Metal2 line of its net.

    Every net has its own line above the rows. A column reaches it in Metal1, a gate in
    GatPoly and then Cont and Metal1, both through Via1. shifts ({(row, gate): nm}) moves
    the GatPoly finger of single gates along the row, leaving its contact where it was.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, box):
        cell.shapes(layout.layer(*kit.layer(layer))).insert(box)

    def square(x, y, half):
        return db.Box(x - half, y - half, x + half, y + half)

    nets = sorted({net for _, columns, gates in rows for net in columns + gates})
    heights = {net: FINGER_W + 600 + 500 * k for k, net in enumerate(nets)}
    step = COLUMN + FINGER_L
    x0 = 0
    for r, (kind, columns, gates) in enumerate(rows):
        active = db.Box(x0, 0, x0 + len(columns) * COLUMN + len(gates) * FINGER_L, FINGER_W)
        put("Activ", active)
        if kind == "pmos":
            put("NWell", active.enlarged(300, 300))
            put("pSD", active.enlarged(200, 200))

        # Contact each column and take it up to its line
        for j, net in enumerate(columns):
            x, top = x0 + j * step + COLUMN // 2, heights[net]
            put("Cont", square(x, FINGER_W // 2, 80))
            put("Metal1", db.Box(x - 80, FINGER_W // 2 - 100, x + 80, top + 100))
            put("Via1", square(x, top, 95))

        # Run each gate up to its line
        for i, net in enumerate(gates):
            left, top = x0 + COLUMN + i * step, heights[net]
            x = left + FINGER_L // 2
            shift = (shifts or {}).get((r, i), 0)
            put("GatPoly", db.Box(left + shift, -200, left + shift + FINGER_L, top))
            put("GatPoly", square(x, top, 130))
            put("Cont", square(x, top, 80))
            put("Metal1", square(x, top, 100))
            put("Via1", square(x, top, 95))
        x0 = active.right + 2000

    # Draw and label the lines
    for net, y in heights.items():
        put("Metal2", db.Box(-500, y - 100, x0, y + 100))
        cell.shapes(layout.layer(*kit.layer("Metal2", "label"))).insert(
            db.Text(net, db.Trans(db.Point(-400, y))))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("labels", [("SW1", "SW4"), ("SW4", "SW1")])
def test_the_ctia_switch_rows_need_no_end_dummies(kit, tmp_path, labels):
    print(f"drawn rows of {' and '.join(labels)} (b a b b, sharing pos_int and pos_int_b) against "
          "the ctia case: each row holds one transmission-gate device, so no row is matched")
    rows = switch_rows(labels[0]) + switch_rows(labels[1])
    code, text = judge(draw_rows(tmp_path / "ctia.gds", kit, rows), CTIA)
    assert code == 1
    passed = lines(text, "row_end_dummies", "pass")
    assert len(passed) == 4 and not lines(text, "row_end_dummies", "FAIL")
    assert all("with 3 fingers: 1 device with no matched partner in the cell (1 in a "
               "transmission gate), so not a matched row" in line for line in passed)

    # Hold the four dummies of the two switches to half their switch's W
    for label in ("SW1", "SW4"):
        for kind in "NP":
            (line,) = [line for line in text.splitlines()
                       if line.startswith(f"compensation_dummies  pass X{label}/XM{kind}D on ")]
            assert f"against X{label}/XM{kind}'s 1.000 um, ratio 0.500" in line

    # Judge the OTA's input pair alone, which the drawing lacks
    (line,) = [line for line in lines(text, "centroids", "FAIL") if " pair " in line]
    assert "FAIL pair XOTA/XPMA/XOTA/XPMB: cannot be decided" in line


@pytest.mark.parametrize("broken", ["SW1", "SW4"])
def test_one_switch_without_a_partner_still_needs_no_end_dummies(kit, tmp_path, broken):
    print(f"drawn rows of SW1 and SW4 with {broken}'s pmos on x_{broken} instead of its a net: "
          "its nmos has no partner, but the other switch's devices are no match for it, so every "
          "row passes")
    rows = [row for label in ("SW1", "SW4")
            for row in switch_rows(label, moved={"pmos": "a"} if label == broken else None)]
    code, text = judge(draw_rows(tmp_path / "ctia.gds", kit, rows), CTIA)
    passed = lines(text, "row_end_dummies", "pass")
    assert len(passed) == 4 and not lines(text, "row_end_dummies", "FAIL")
    assert sum("(1 in a transmission gate)" in line for line in passed) == 2


@pytest.mark.parametrize("terminal", ["a", "b"])
def test_switch_rows_sharing_one_net_with_the_pmos_need_end_dummies(kit, tmp_path, terminal):
    print(f"drawn rows of SW1 and SW4 with each pmos's {terminal} columns on a net of their own: "
          "a pmos with one diffusion net in common is no partner, so the two nmos (gate pos_int) "
          "and the two pmos (gate pos_int_b) are matched and every row fails for its end fingers")
    rows = switch_rows("SW1", moved={"pmos": terminal}) + switch_rows("SW4", moved={"pmos": terminal})
    code, text = judge(draw_rows(tmp_path / "ctia.gds", kit, rows), CTIA)
    assert code == 1
    failed = lines(text, "row_end_dummies", "FAIL")
    assert len(failed) == 4 and not lines(text, "row_end_dummies", "pass")
    assert all("row of 1 matched device whose end finger is not a dummy" in line for line in failed)


@pytest.mark.parametrize("labels", [("SW1", "SW4"), ("SW4", "SW1")])
def test_nmos_only_switch_rows_need_end_dummies(kit, tmp_path, labels):
    print(f"drawn nmos rows of {' and '.join(labels)} without their pmos: two pass switches on "
          "pos_int of equal L are still matched, so both rows fail for their left end finger")
    rows = switch_rows(labels[0], ("nmos",)) + switch_rows(labels[1], ("nmos",))
    code, text = judge(draw_rows(tmp_path / "ctia.gds", kit, rows), CTIA)
    assert code == 1
    failed = lines(text, "row_end_dummies", "FAIL")
    assert len(failed) == 2 and not lines(text, "row_end_dummies", "pass")
    assert all("end finger is not a dummy" in line for line in failed)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.split(".subckt cmos_switch_sel")[0], "nor a subcircuit of the file"),
    (lambda text: text.replace("XSW4 out b pos_int", "XSW4 out pos_int"), "has 5 nets, not 6"),
    (lambda text: text.replace("sg13_lv_nmos w=1u", "sg13_lv_nmos w=1x"), "unparsed value"),
    (lambda text: text.replace(".ends ctia", ""), ".subckt inside .subckt ctia"),
    (None, "is missing"),
])
def test_a_garbled_ctia_netlist_exits_2(kit, tmp_path, change, words):
    print(f"drawn rows of SW1 and SW4 against a garbled or missing ctia case exits 2: '{words}'")
    gds = draw_rows(tmp_path / "ctia.gds", kit, switch_rows("SW1") + switch_rows("SW4"))
    netlist = tmp_path / "ctia.spice"
    if change:
        text = CTIA.read_text()
        assert change(text) != text
        netlist.write_text(change(text))
    code, text = judge(gds, netlist)
    assert code == 2
    assert text.splitlines()[-1].startswith("LAYOUT RULES ERROR") and words in text


# Labels of placed sub-cells

# A drawn pair in the common-centroid order A B B A: its row's column and gate nets
PAIR_ROW = ("nmos", ["x1", "tail", "x2", "tail", "x1"], ["inp", "inn", "inn", "inp"])
PAIR_NETLIST = """* amp: a pair drawn by the layout rule tests
.subckt amp inp inn vss
XMA x1 inp tail vss sg13_lv_nmos w=1u l=0.13u ng=2
XMB x2 inn tail vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends amp
"""
PAIR_ITEM = "pair XSUB/XMA/XSUB/XMB"

# Where the top cell wrap places a sub-cell: turned a quarter, then a second copy apart
PLACED = db.Trans(1, False, 40000, 10000)
APART = db.Trans(0, False, 80000, 0)


def draw_pair(folder, kit, shifts=None):
    """The pair drawn as a cell named amp with a labelled line for each net, and its netlist."""
    gds = draw_rows(folder / "amp.gds", kit, [PAIR_ROW], name="amp", shifts=shifts)
    netlist = folder / "amp.spice"
    netlist.write_text(PAIR_NETLIST)
    return gds, netlist


def label_points(gds, kit):
    """{text: (metal, point)} of the labels of a GDS top cell, the last of each text."""
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for metal in layout_rules.METALS:
        for shape in layout.top_cell().shapes(layout.layer(*kit.layer(metal, "label"))).each():
            if shape.is_text():
                found[shape.text.string] = (metal, db.Point(shape.text.x, shape.text.y))
    return found


def wrap(gds, netlist, kit, folder, nets=None, labels=(), first="sub-cell", copies="one",
         instances=1, name=None):
    """A GDS cell placed in a new top cell, wrap, and its netlist with wrap added.

    nets ({port: net}) gives the nets of wrap that the instances connect the
    ports to, the port's own name where none is given. labels ({text: (metal,
    point)}, points in the sub-cell) are drawn in wrap over the first placement.
    first names the cell that the layout creates first, and the top cell's labels
    go in before the placement where it is "top". copies places the cell "one"
    time, "two" times apart or as an "array" of two. name renames the sub-cell.
    """
    cell_name = Path(gds).stem
    layout = db.Layout()
    if first == "top":
        top = layout.create_cell("wrap")
    layout.read(str(gds))
    if first != "top":
        top = layout.create_cell("wrap")
    cell = layout.cell(cell_name)

    def put_labels():
        for text, (metal, point) in labels.items() if labels else ():
            top.shapes(layout.layer(*kit.layer(metal, "label"))).insert(
                db.Text(text, db.Trans(PLACED * point)))

    # Place the cell, then label the top where the sub-cell came first
    if first == "top":
        put_labels()
    if copies == "array":
        top.insert(db.CellInstArray(cell.cell_index(), PLACED, db.Vector(60000, 0),
                                    db.Vector(0, 60000), 2, 1))
    else:
        top.insert(db.CellInstArray(cell.cell_index(), PLACED))
    if copies == "two":
        top.insert(db.CellInstArray(cell.cell_index(), APART))
    if first != "top":
        put_labels()
    if name:
        cell.name = name
    layout.write(str(folder / "wrap.gds"))

    # Write wrap around the cell's own subcircuit
    text = Path(netlist).read_text()
    ports = next(line.split()[2:] for line in text.splitlines()
                 if line.startswith(f".subckt {cell_name} "))
    wired = [(nets or {}).get(port, port) for port in ports]
    calls = [f"XSUB{k if k > 1 else ''} {' '.join(wired)} {cell_name}"
             for k in range(1, instances + 1)]
    wrapper = folder / "wrap.spice"
    wrapper.write_text("\n".join([f"* wrap: {cell_name} placed by the layout rule tests",
                                  f".subckt wrap {' '.join(sorted(set(wired)))}", *calls,
                                  ".ends wrap", text]))
    return folder / "wrap.gds", wrapper


def pair_lines(text, verdict):
    return [line for line in lines(text, "centroids", verdict) if " pair " in line]


PAIR_NETS = {"inp": "a", "inn": "b"}


@pytest.mark.parametrize("first", ["sub-cell", "top"])
@pytest.mark.parametrize("label", [None, "a"])
def test_a_sub_cell_placed_once_names_the_nets_of_its_instance(kit, tmp_path, first, label):
    agreeing = f", and the top cell's own label {label} on the same line" if label else ""
    print(f"a drawn pair in amp, placed once (turned a quarter) and instantiated once as XSUB, "
          f"the {first} created first{agreeing}: its labels inp and inn name a and b, the nets "
          "that XSUB connects them to, and x1, x2, tail name XSUB/x1, XSUB/x2, XSUB/tail")
    gds, netlist = draw_pair(tmp_path, kit)
    labels = {label: label_points(gds, kit)["inp"]} if label else ()
    gds, netlist = wrap(gds, netlist, kit, tmp_path, PAIR_NETS, labels, first)
    instances = layout_rules.read_netlist(netlist, "wrap").instances
    assert instances == {"amp": [("XSUB", {"inp": "a", "inn": "b", "vss": "vss"})]}
    names = Extraction(gds, kit, instances).names
    assert names == {"a", "b", "XSUB/x1", "XSUB/x2", "XSUB/tail"}
    assert Extraction(gds, kit).names == ({label} if label else set())
    code, text = judge(gds, netlist)
    (line,) = pair_lines(text, "pass")
    assert line.endswith(f"{PAIR_ITEM}: gate centroids 0.0 nm apart "
                         f"(tolerance {CENTROID_TOLERANCE} nm)")
    assert not lines(text, "centroids", "FAIL")


@pytest.mark.parametrize("first", ["sub-cell", "top"])
@pytest.mark.parametrize("label", ["0a", "zz"])
def test_a_sub_cell_label_against_a_top_label_cannot_be_decided(kit, tmp_path, first, label):
    print(f"the placed pair with the top cell's label {label} on the line that amp's inp names a, "
          f"the {first} created first: the net has two names, so the pair cannot be decided")
    gds, netlist = draw_pair(tmp_path, kit)
    metal, point = label_points(gds, kit)["inp"]
    gds, netlist = wrap(gds, netlist, kit, tmp_path, PAIR_NETS, {label: (metal, point)}, first)
    code, text = judge(gds, netlist)
    assert code == 1
    (line,) = pair_lines(text, "FAIL")
    where = layout_rules.where(PLACED * point)
    assert line.endswith(f"{PAIR_ITEM}: cannot be decided: the net at {where} carries {label} "
                         "from the top cell and a from inp in amp (XSUB)")
    assert not pair_lines(text, "pass")


def tie_case(folder, kit, order):
    """The placed pair and a cell tie, instantiated once as XTIE, whose one label p lies on
    amp's inp line and which XTIE connects to b, placed in the given order."""
    gds, netlist = draw_pair(folder, kit)
    metal, point = label_points(gds, kit)["inp"]
    layout = db.Layout()
    layout.read(str(gds))
    amp = layout.cell("amp")
    tie = layout.create_cell("tie")
    tie.shapes(layout.layer(*kit.layer(metal, "label"))).insert(db.Text("p", db.Trans(point)))
    top = layout.create_cell("wrap")
    for cell in (amp, tie)[::order]:
        top.insert(db.CellInstArray(cell.cell_index(), PLACED))
    layout.write(str(folder / "wrap.gds"))
    calls = ["XSUB a b vss amp", "XTIE b tie"][::order]
    wrapper = folder / "wrap.spice"
    wrapper.write_text("\n".join(["* wrap: amp and tie placed by the layout rule tests",
                                  ".subckt wrap a b vss", *calls, ".ends wrap",
                                  ".subckt tie p", ".ends tie", PAIR_NETLIST]))
    return folder / "wrap.gds", wrapper, PLACED * point


@pytest.mark.parametrize("order", [1, -1])
def test_two_sub_cells_naming_one_net_twice_cannot_be_decided(kit, tmp_path, order):
    print(f"the placed pair and a cell tie whose label p names b on amp's inp line, placed in "
          f"order {order}: the net is a and b at once, so the pair cannot be decided")
    gds, netlist, point = tie_case(tmp_path, kit, order)
    code, text = judge(gds, netlist)
    assert code == 1
    (line,) = pair_lines(text, "FAIL")
    assert line.endswith(f"{PAIR_ITEM}: cannot be decided: the net at {layout_rules.where(point)} "
                         "carries a from inp in amp (XSUB) and b from p in tie (XTIE)")


# Sub-cells whose labels stay unused, with the options of wrap that make them
UNUSED = {
    "placed twice": {"copies": "two"},
    "placed as an array of two": {"copies": "array"},
    "instantiated twice": {"instances": 2},
    "named amp_row, which no subcircuit is": {"name": "amp_row"},
}


@pytest.mark.parametrize("case", UNUSED)
def test_labels_of_a_sub_cell_without_one_instance_stay_unused(kit, tmp_path, case):
    print(f"the drawn pair {case}: its labels name no net, so the pair stays undecided")
    gds, netlist = draw_pair(tmp_path, kit)
    code, text = judge(*wrap(gds, netlist, kit, tmp_path, PAIR_NETS, **UNUSED[case]))
    assert code == 1
    failed = pair_lines(text, "FAIL")
    assert len(failed) == UNUSED[case].get("instances", 1)
    assert failed[0].endswith(f"{PAIR_ITEM}: cannot be decided: nets XSUB/tail, XSUB/x1, XSUB/x2, "
                              "a, b have no label in the layout")
    assert not pair_lines(text, "pass")


@pytest.mark.parametrize("gate, shift, verdict", [
    (0, 2 * (CENTROID_TOLERANCE + 1), "FAIL"),
    (1, -2 * (CENTROID_TOLERANCE + 1), "FAIL"),
    (0, 2 * CENTROID_TOLERANCE, "pass"),
])
def test_a_pair_off_centre_in_a_placed_sub_cell(kit, tmp_path, gate, shift, verdict):
    side = "XMA" if gate == 0 else "XMB"
    print(f"the placed pair with one of the two {side} fingers moved {shift} nm inside amp moves "
          f"its centroid {abs(shift) / 2:g} nm against {CENTROID_TOLERANCE} nm: {verdict}")
    gds, netlist = draw_pair(tmp_path, kit, shifts={(0, gate): shift})
    code, text = judge(*wrap(gds, netlist, kit, tmp_path, PAIR_NETS))
    (line,) = pair_lines(text, verdict)
    assert line.endswith(f"{PAIR_ITEM}: gate centroids {abs(shift) / 2:.1f} nm apart "
                         f"(tolerance {CENTROID_TOLERANCE} nm)")


def test_a_label_with_the_stand_in_prefix_exits_2(kit, tmp_path):
    print("the placed pair with a top label that starts with the control character the script "
          "stands in for sub-cell labels exits 2")
    gds, netlist = draw_pair(tmp_path, kit)
    labels = {f"{layout_rules.TAG}0": label_points(gds, kit)["inp"]}
    code, text = judge(*wrap(gds, netlist, kit, tmp_path, PAIR_NETS, labels))
    assert code == 2
    assert "holds the control character" in text.splitlines()[-1]


def verdicts(text):
    """Sorted rule and verdict of every item line."""
    return sorted(tuple(line.split()[:2]) for line in text.splitlines()[1:-1])


def test_a_placed_switch_passes_as_it_does_alone(built, kit, tmp_path):
    print("cmos_switch_min placed once in wrap, whose top cell has no label, passes every rule "
          "on its sub-cell's labels, with the same lines as on its own GDS")
    gds, netlist = cell_files(built, "cmos_switch_min")
    _, alone = judge(gds, netlist)
    code, text = judge(*wrap(gds, netlist, kit, tmp_path))
    assert code == 0 and text.splitlines()[-1].startswith("LAYOUT RULES PASS wrap")
    assert verdicts(text) == verdicts(alone)
    placed = [line.replace("XSUB/", "") for line in lines(text, "compensation_dummies", "pass")]
    assert len(placed) == 2 and placed == lines(alone, "compensation_dummies", "pass")


def test_a_placed_switch_with_a_contradicting_top_label_cannot_be_decided(built, kit, tmp_path):
    print("cmos_switch_min placed once in wrap with the top cell's label c on its net b: both "
          "compensation dummies cannot be decided")
    gds, netlist = cell_files(built, "cmos_switch_min")
    labels = {"c": label_points(gds, kit)["b"]}
    code, text = judge(*wrap(gds, netlist, kit, tmp_path, labels=labels))
    assert code == 1
    assert text.splitlines()[-1] == "LAYOUT RULES FAIL wrap: compensation_dummies"
    failed = lines(text, "compensation_dummies", "FAIL")
    assert len(failed) == 2
    assert all("cannot be decided: the net at " in line and
               "carries c from the top cell and b from b in cmos_switch_min (XSUB)" in line
               for line in failed)


def test_a_placed_array_passes_on_its_sub_cell_labels(kit, tmp_path):
    print("a drawn ABBA array placed once in wrap, whose top cell has no label, passes on its "
          "sub-cell's labels")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit)
    code, text = judge(*wrap(gds, netlist, kit, tmp_path))
    assert code == 0 and text.splitlines()[-1].startswith("LAYOUT RULES PASS wrap")
    assert len(lines(text, "capacitors", "pass")) == 2 and lines(text, "centroids", "pass")


@pytest.mark.parametrize("net, rules", [
    ("t1", ("capacitors", "centroids")),
    ("vss", ("cap_array_edge",)),
])
def test_a_placed_array_with_a_contradicting_top_label(kit, tmp_path, net, rules):
    print(f"a drawn ABBA array placed once in wrap, with the top cell's label n9 on its {net} "
          f"net: {', '.join(rules)} cannot be decided and every other rule passes")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit)
    labels = {"n9": label_points(gds, kit)[net]}
    code, text = judge(*wrap(gds, netlist, kit, tmp_path, labels=labels))
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL wrap: {', '.join(rules)}"
    for rule_name in rules:
        failed = lines(text, rule_name, "FAIL")
        assert failed and all("cannot be decided: the net at " in line and
                              f"carries n9 from the top cell and {net} from {net} in caps (XSUB)"
                              in line for line in failed)


def test_only_cells_of_the_library_are_taken_for_a_subcircuit(built):
    print("in every built GDS, the sub-cells named after a subcircuit that the cell's schematic "
          "instantiates are cells of the library, never a row, device, tap, via or ring template")
    found = {}
    for name in cells.CELLS:
        if not cells.has_layout(name):
            continue
        gds, netlist = cell_files(built, name)
        layout, top = layout_rules.read_gds(gds)
        instances = layout_rules.read_netlist(netlist, name).instances
        named = {cell.name for cell in layout.each_cell()
                 if cell.cell_index() != top.cell_index() and cell.name in instances}
        if named:
            found[name] = named
    print(f"sub-cells named after a subcircuit: {found}")
    assert all(named <= set(cells.CELLS) for named in found.values())
    assert "ota_folded_cascode" in found.get("ctia", set())


def label_texts(layout, cell, kit):
    """(metal, text, x, y) of the labels that a cell itself holds."""
    found = []
    for metal in layout_rules.METALS:
        for shape in cell.shapes(layout.layer(*kit.layer(metal, "label"))).each():
            if shape.is_text():
                found.append((metal, shape.text.string, shape.text.x, shape.text.y))
    return sorted(found)


def test_the_ctia_sub_cells_carry_the_labels_of_their_own_gds(built, kit):
    print("every library cell placed in the built CTIA holds the labels of its own built GDS")
    layout, top = layout_rules.read_gds(built / "gds" / "ctia.gds")
    placed = [cell for cell in layout.each_cell()
              if cell.cell_index() != top.cell_index() and cell.name in cells.CELLS]
    assert {cell.name for cell in placed} == {"ota_folded_cascode", "cap_array_ctia"}
    for cell in placed:
        alone, own = layout_rules.read_gds(built / "gds" / f"{cell.name}.gds")
        print(f"  {cell.name}: {len(label_texts(alone, own, kit))} labels")
        assert own.bbox() == cell.bbox()
        assert label_texts(layout, cell, kit) == label_texts(alone, own, kit) != []


def without_sub_cell_labels(built, kit, path):
    """A copy of the built CTIA whose sub-cells carry no label."""
    layout, top = layout_rules.read_gds(built / "gds" / "ctia.gds")
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for metal in layout_rules.METALS:
            shapes = cell.shapes(layout.layer(*kit.layer(metal, "label")))
            for shape in list(shapes.each()):
                if shape.is_text():
                    shapes.erase(shape)
    layout.write(str(path))
    return path


def test_the_ctia_decides_its_pair_on_its_sub_cell_labels(built, kit, tmp_path):
    print("the built CTIA decides the OTA's input pair, which passes, and with every sub-cell "
          "label removed cannot decide it, while every other line stays as the built CTIA's")
    gds, netlist = cell_files(built, "ctia")
    code, text = judge(gds, netlist)
    _, bare = judge(without_sub_cell_labels(built, kit, tmp_path / "ctia.gds"), netlist)
    (line,) = pair_lines(text, "pass")
    assert "pair XOTA/XPMA/XOTA/XPMB: gate centroids " in line
    (undecided,) = pair_lines(bare, "FAIL")
    assert "pair XOTA/XPMA/XOTA/XPMB: cannot be decided" in undecided
    others = [item for item in text.splitlines()[1:-1] if item != line]
    assert [item for item in bare.splitlines()[1:-1] if item != undecided] == others
    assert code == 0


# Capacitor arrays, drawn here

def draw_array(path, kit, columns="ABBA", rows=2, nets=None, skip=(), shifts=None, supply="vss",
               name="caps", plates=None, moved=None, spread=None, ring=False, slit=0):
    """A MIM array: a ring of dummies on supply around rows of active units in the given columns.

    Without plates every active unit stands on one Metal5 plate, bot. With plates
    ({letter: bottom net}) each active unit has its own Metal5, joined through
    Via4 to a Metal4 comb of its bottom net. moved ({(column, row): bottom net},
    places counted from the ring's corner as in skip) puts single units on another comb.
    spread ("top" or "right", gap in nm) sets the top row or right column of dummies
    that far from the units beside it. Each dummy stands on its own Metal5, or with
    ring on one Metal5 ring, cut across the spread gap by a slit of that many nm.
    """
    nets = nets or {"A": "t1", "B": "t2", "C": "t3"}
    shifts = shifts or {}
    moved = moved or {}
    side, gap = spread or (None, UNIT_PITCH - UNIT)
    extra = gap - (UNIT_PITCH - UNIT)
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
    dummies = db.Region()
    for i in range(nx):
        for j in range(ny):
            if (i, j) in skip:
                continue
            edge = i in (0, nx - 1) or j in (0, ny - 1)
            letter = None if edge else columns[i - 1]
            x, y = i * UNIT_PITCH + shifts.get(letter, 0), j * UNIT_PITCH
            x += extra if side == "right" and i == nx - 1 else 0
            y += extra if side == "top" and j == ny - 1 else 0
            unit = db.Box(x, y, x + UNIT, y + UNIT)
            put("MIM", unit)
            put("Vmim", db.Box(x + 800, y + 800, x + 1200, y + 1200))
            if edge:
                dummies.insert(unit.enlarged(200, 200))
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

    # Stand the dummies on their own Metal5 or on one ring, cut across the spread gap
    if ring:
        hull = dummies.bbox()
        dummies = db.Region(hull) - db.Region(inner.enlarged(400, 400))
        if side == "top":
            middle = (ny - 1) * UNIT_PITCH + extra - gap // 2
            dummies -= db.Region(db.Box(hull.left, middle, hull.right, middle + slit))
        elif side == "right":
            middle = (nx - 1) * UNIT_PITCH + extra - gap // 2
            dummies -= db.Region(db.Box(middle, hull.bottom, middle + slit, hull.top))
    cell.shapes(layout.layer(*kit.layer("Metal5"))).insert(dummies)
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


# Units grouped into arrays, drawn here

def edge_lines(text):
    return [line for line in text.splitlines() if line.startswith("cap_array_edge")]


def assert_split(code, text, count):
    """The dummies moved out stand as an array of count dummies, and the rest fails on its edge."""
    assert code == 1
    assert text.splitlines()[-1] == "LAYOUT RULES FAIL caps: cap_array_edge"
    alone, rest = sorted(edge_lines(text), key=lambda line: f"array of {count} MIM units" not in line)
    assert f"pass array of {count} MIM units" in alone and f"{count} dummies on supplies" in alone
    assert f"FAIL array of {24 - count} MIM units" in rest and "is not a dummy" in rest


@pytest.mark.parametrize("side, count", [("top", 6), ("right", 4)])
@pytest.mark.parametrize("gap, verdict", [(ARRAY_GAP, "pass"), (ARRAY_GAP + 1, "FAIL")])
def test_dummies_on_their_own_metal5_join_within_the_gap(kit, tmp_path, side, count, gap, verdict):
    print(f"a drawn ABBA array, each dummy on its own Metal5, with its {side} dummies {gap} nm "
          f"from the units beside them: {verdict}")
    code, text = judge(*draw_array(tmp_path / "caps.gds", kit, spread=(side, gap)))
    if verdict == "FAIL":
        assert_split(code, text, count)
        return
    assert code == 0
    (line,) = edge_lines(text)
    assert "array of 24 MIM units" in line and "8 active units inside a full ring of 16 dummies" in line


@pytest.mark.parametrize("side, count", [("top", 6), ("right", 4)])
@pytest.mark.parametrize("slit, verdict", [(0, "pass"), (1, "FAIL")])
def test_a_metal5_ring_holds_its_dummies_past_the_gap(kit, tmp_path, side, count, slit, verdict):
    ring = f"cut across the gap by a {slit} nm slit" if slit else "whole"
    print(f"a drawn ABBA array with its dummies on one Metal5 ring and its {side} dummies "
          f"{ARRAY_GAP + 1} nm from the units beside them, the ring {ring}: {verdict}")
    gds, netlist = draw_array(tmp_path / "caps.gds", kit, spread=(side, ARRAY_GAP + 1), ring=True,
                              slit=slit)
    code, text = judge(gds, netlist)
    if verdict == "FAIL":
        assert_split(code, text, count)
        return
    assert code == 0
    (line,) = edge_lines(text)
    assert "array of 24 MIM units" in line and "8 active units inside a full ring of 16 dummies" in line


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


def short_t1(gds, kit):
    """An edit that joins the Metal5 island under the t1 bridge to the b1 plate around it."""
    layout = Extraction(gds, kit)
    nets = {p.bbox(): layout.net_at("Metal5", layout_rules.inner_point(p))
            for p in layout.regions["Metal5"].each()}
    (island,) = [box for box, net in nets.items() if layout_rules.describe(net) == "t1"]
    return lambda edit: edit.add("Metal5", island.enlarged(700, 700))


@pytest.mark.parametrize("name", generated("cap_array"))
def test_a_shorted_capacitor_fails(built, kit, tmp_path, name):
    print(f"{name}: t1 joined to b1 in Metal5 turns C1's units into inner dummies, "
          "C1 no longer matches the schematic and C2 still does")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", short_t1(gds, kit), kit), netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: cap_array_edge, capacitors"
    (edge,) = lines(text, "cap_array_edge", "FAIL")
    assert "is a dummy inside the array" in edge
    (line,) = lines(text, "capacitors", "FAIL")
    assert "capacitor t1/b1:" in line and "no active MIM unit" in line
    (passed,) = lines(text, "capacitors", "pass")
    assert "capacitor t2/b2:" in passed


def join_plates(gds, kit):
    """An edit that fills the Metal5 gap between a t1 unit and the nearest t2 unit in line with it."""
    layout = Extraction(gds, kit)
    tops = {net: [u.box for u in layout.units if u.top.name == net] for net in ("t1", "t2")}
    first, beside = min(((a, b) for a in tops["t1"] for b in tops["t2"]
                         if a.bottom == b.bottom or a.left == b.left),
                        key=lambda pair: layout_rules.distance(*pair))
    if first.bottom == beside.bottom:
        left, right = min(first.right, beside.right), max(first.left, beside.left)
        gap = db.Box(left, first.bottom, right, first.top)
    else:
        low, high = min(first.top, beside.top), max(first.bottom, beside.bottom)
        gap = db.Box(first.left, low, first.right, high)
    return lambda edit: edit.add("Metal5", gap)


@pytest.mark.parametrize("name", generated("cap_array"))
def test_joined_bottom_plates_fail(built, kit, tmp_path, name):
    # Join the vss shield too where it runs between the plates, which puts the dummies on b1 and b2
    shielded = cells.CELLS[name][1].get("shield", False)
    joined = "b1,b2,vss" if shielded else "b1,b2"
    rules = "cap_array_edge, capacitors" if shielded else "capacitors"
    print(f"{name}: b1 joined to b2 in Metal5 fails {rules}, the capacitors' bottom plate now "
          f"being {joined}")
    gds, netlist = cell_files(built, name)
    code, text = judge(edited(gds, tmp_path / f"{name}.gds", join_plates(gds, kit), kit), netlist)
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: {rules}"
    failed = lines(text, "capacitors", "FAIL")
    for item in ("t1/b1", "t2/b2"):
        (line,) = [line for line in failed if f"capacitor {item}:" in line]
        assert "no active MIM unit" in line
    for top in ("t1", "t2"):
        (line,) = [line for line in failed if f"capacitor {top}/{joined}:" in line]
        assert "not a capacitor of the schematic" in line
    if shielded:
        (edge,) = lines(text, "cap_array_edge", "FAIL")
        assert f"is on {joined}, not on vss" in edge


def end_rows(layout):
    """The end rows of dummies of a built array as {side: (gap to the active units, MIM box)}.

    The end rows are the two opposite sides of the ring that lie further from the
    active units than the other two.
    """
    active, dummies = db.Box(), [u.box for u in layout.units if u.dummy]
    for unit in layout.units:
        if not unit.dummy:
            active += unit.box
    found = {}
    for side, beyond, gap in (
            ("left", lambda b: b.right <= active.left, lambda b: active.left - b.right),
            ("right", lambda b: b.left >= active.right, lambda b: b.left - active.right),
            ("bottom", lambda b: b.top <= active.bottom, lambda b: active.bottom - b.top),
            ("top", lambda b: b.bottom >= active.top, lambda b: b.bottom - active.top)):
        row = db.Box()
        for box in dummies:
            if beyond(box):
                row += box
        found[side] = (gap(row), row)
    across = ("left", "right") if found["left"][0] > found["bottom"][0] else ("bottom", "top")
    return {side: found[side] for side in across}


def cut_ring(rows, outline):
    """An edit that cuts a 1 nm slit through the Metal5 ring 1 nm inside each end row's MIM, on
    the side of the active units, and labels the end row's piece of the ring vss."""
    def change(edit):
        for side, (_, row) in rows.items():
            if side in ("left", "right"):
                x = row.right + 1 if side == "left" else row.left - 2
                edit.cut("Metal5", db.Box(x, outline.bottom, x + 1, outline.top))
            else:
                y = row.top + 1 if side == "bottom" else row.bottom - 2
                edit.cut("Metal5", db.Box(outline.left, y, outline.right, y + 1))
            label = db.Text("vss", db.Trans(row.center()))
            edit.cell.shapes(edit.index("Metal5", "label")).insert(label)
    return change


@pytest.mark.parametrize("name", generated("cap_array"))
def test_a_built_array_held_by_its_ring_alone(built, kit, tmp_path, name):
    shielded = cells.CELLS[name][1].get("shield", False)
    outcome = "splits the shielded array" if shielded else "leaves the array whole"
    print(f"{name}: the Metal5 ring slit beside each end row of dummies {outcome}, whose end rows "
          f"lie {'past' if shielded else 'within'} {ARRAY_GAP / 1000:.2f} um of the active units")
    gds, netlist = cell_files(built, name)
    layout = Extraction(gds, kit)
    rows = end_rows(layout)
    gaps = [gap for gap, _ in rows.values()]
    print(f"  end rows {' and '.join(rows)} {', '.join(f'{gap / 1000:.3f}' for gap in gaps)} um "
          "from the active units")
    assert [gap > ARRAY_GAP for gap in gaps] == [shielded, shielded]
    _, whole = judge(gds, netlist)
    (line,) = edge_lines(whole)
    assert f"pass array of {len(layout.units)} MIM units" in line

    # Cut the ring into the two end rows' pieces and the rest
    copy = edited(gds, tmp_path / f"{name}.gds", cut_ring(rows, layout.cell.bbox()), kit)
    cut = Extraction(copy, kit)
    assert len({unit.sheet for unit in layout.units if unit.dummy}) == 1
    assert len({unit.sheet for unit in cut.units if unit.dummy}) == 3
    code, text = judge(copy, netlist)
    if not shielded:
        assert code == 0 and edge_lines(text) == [line]
        return
    assert code == 1
    assert text.splitlines()[-1] == f"LAYOUT RULES FAIL {name}: cap_array_edge"
    found = edge_lines(text)
    assert len(found) == 3
    end = cells.CELLS[name][1]["columns"] + 2
    assert sum(f"pass array of {end} MIM units" in item for item in found) == 2
    (rest,) = [item for item in found if f"FAIL array of {len(layout.units) - 2 * end} MIM units" in item]
    assert "is not a dummy" in rest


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
