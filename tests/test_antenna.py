"""Antenna check"""

import contextlib
import io
import subprocess
import sys

import klayout.db as db
import pytest

from manhattan.checks import antenna

# Ant.b of the kit's rules, the largest ratio of cumulative metal area to gate area
# without a diode, and the least diffusion area in um2 that counts as a diode
METAL_RATIO = 200
DIODE_AREA = 0.16

# Gate of sg13_lv_nmos, W 1 um and L 0.13 um, with its poly contact and Metal1 pad, in nm
GATE = db.Box(435, 0, 565, 1000)
GATE_AREA = GATE.area() * 1e-6
PAD = db.Box(300, 1300, 700, 1600)
RUN_WIDTH = 200
CELL = "antenna_case"


def run_length(ratio):
    """The Metal2 run in nm that brings the gate's net to ratio times the gate area."""
    metal = ratio * GATE_AREA * 1e6 - PAD.area()
    return int(round(metal / RUN_WIDTH / 5)) * 5


def metal_ratio(run, strap=0):
    return (PAD.area() + strap + run * RUN_WIDTH) / GATE.area()


def draw_gate(layout, cell, kit, run, diode):
    """Draw the gate, its Metal1 pad, a Metal2 run joined by Via1 and an optional n+ diode."""
    def put(name, box):
        cell.shapes(layout.layer(*kit.layer(name))).insert(box)

    # Gate over Activ with no diffusion contact, and its poly contact off the channel
    put("Activ", db.Box(0, 0, 1000, 1000))
    put("GatPoly", db.Box(GATE.left, -180, GATE.right, 1600))
    put("GatPoly", db.Box(350, 1300, 650, 1600))
    put("Cont", db.Box(420, 1370, 580, 1530))
    put("Metal1", PAD)

    # Metal2 run from the pad
    put("Via1", db.Box(405, 1355, 595, 1545))
    put("Metal2", db.Box(PAD.left, 1300, PAD.left + run, 1500))

    # Diode of 400 nm by diode nm on the gate's net through a Metal1 strap
    if diode:
        put("Activ", db.Box(2000, 1250, 2400, 1250 + diode))
        put("Cont", db.Box(2120, 1370, 2280, 1530))
        put("Metal1", db.Box(PAD.right, 1300, 2400, 1600))


def draw(path, kit, run, diode=0, placements=None):
    """Write a GDS of the gate case, in the top cell or placed in it by each transformation."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    if placements:
        gate = layout.create_cell("gate")
        draw_gate(layout, gate, kit, run, diode)
        for trans in placements:
            top.insert(db.CellInstArray(gate.cell_index(), trans))
    else:
        draw_gate(layout, top, kit, run, diode)
    layout.write(str(path))
    return path


STRAP = (2400 - PAD.right) * PAD.height()
PAST = run_length(METAL_RATIO * 1.02)
UNDER = run_length(METAL_RATIO * 0.98)


def check(gds, out):
    """Run the script in-process and return its exit code and printed text."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        code = antenna.main([str(gds), "--out", str(out)])
    print(text.getvalue(), end="")
    return code, text.getvalue()


def violations(text, rule):
    return [line for line in text.splitlines() if line.startswith(rule + " ")]


# Cases past and under the limits

@pytest.fixture(scope="module")
def failing(kit, tmp_path_factory):
    """The gate with a Metal2 run just past Ant.b, run as python -m."""
    folder = tmp_path_factory.mktemp("failing")
    gds = draw(folder / "long.gds", kit, PAST)
    command = [sys.executable, "-m", "manhattan.checks.antenna", str(gds), "--out", str(folder)]
    run = subprocess.run(command, capture_output=True, text=True)
    print(run.stdout, run.stderr, end="")
    return gds, folder, run


def test_a_long_metal2_run_fails(failing):
    print(f"a gate with a {PAST / 1000:.1f} um Metal2 run and no diode, metal ratio "
          f"{metal_ratio(PAST):.1f} against {METAL_RATIO}, fails as python -m")
    _, _, run = failing
    assert metal_ratio(PAST) > METAL_RATIO
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[-1] == f"ANTENNA FAIL {CELL}: 6 violations"
    assert violations(run.stdout, "Ant.b_Metal2") == [
        f"Ant.b_Metal2 at (0.435,0;0.565,1) um in {CELL}: Max. ratio of cumulative Metal2 area "
        f"to connected Gate area (without protection diode) = {METAL_RATIO:.1f}."]
    assert not violations(run.stdout, "Ant.b_Metal1")


def test_a_short_metal2_run_passes(kit, tmp_path):
    print(f"the same gate with a {UNDER / 1000:.1f} um Metal2 run, metal ratio "
          f"{metal_ratio(UNDER):.1f} against {METAL_RATIO}, passes")
    assert metal_ratio(UNDER) < METAL_RATIO
    code, text = check(draw(tmp_path / "short.gds", kit, UNDER), tmp_path)
    assert code == 0
    rules = len(antenna.RULES)
    assert text.splitlines()[-1] == f"ANTENNA PASS {CELL}: {rules} rules, 0 violations on 1 gate"


@pytest.mark.parametrize("height, verdict", [(410, 0), (390, 1)])
def test_a_diode_on_the_long_run(kit, tmp_path, height, verdict):
    area = 0.4 * height / 1000
    print(f"the long Metal2 run with an n+ diode of {area:.3f} um2 on its net, "
          f"{'over' if verdict == 0 else 'under'} {DIODE_AREA} um2, "
          f"{'passes' if verdict == 0 else 'fails'}")
    assert (area > DIODE_AREA) == (verdict == 0)
    code, text = check(draw(tmp_path / "diode.gds", kit, PAST, diode=height), tmp_path)
    assert code == verdict
    if verdict:
        assert metal_ratio(PAST, STRAP) > METAL_RATIO
        assert len(violations(text, "Ant.b_Metal2")) == 1
        assert text.splitlines()[-1] == f"ANTENNA FAIL {CELL}: 6 violations"
    else:
        assert text.splitlines()[-1].startswith(f"ANTENNA PASS {CELL}: ")


def test_each_placement_is_placed_in_the_top_cell(kit, tmp_path):
    print("the long run case placed twice, once turned, gives each violation at both places")
    placements = [db.Trans(db.Vector(5000, 7000)), db.Trans(1, False, db.Vector(-5000, 7000))]
    gds = draw(tmp_path / "twice.gds", kit, PAST, placements=placements)
    code, text = check(gds, tmp_path)
    assert code == 1
    assert text.splitlines()[-1] == f"ANTENNA FAIL {CELL}: 12 violations"
    places = {line.split(" um ")[0] for line in violations(text, "Ant.b_Metal2")}
    assert places == {"Ant.b_Metal2 at (5.435,7;5.565,8)", "Ant.b_Metal2 at (-6,7.435;-5,7.565)"}


# Inputs

def test_a_missing_gds_exits_2(tmp_path):
    print("a GDS that is not there exits 2")
    code, text = check(tmp_path / "none.gds", tmp_path)
    assert code == 2 and "is missing" in text.splitlines()[-1]


def test_a_garbled_gds_exits_2(failing, tmp_path):
    print("a GDS cut off after 100 bytes exits 2")
    broken = tmp_path / "broken.gds"
    broken.write_bytes(failing[0].read_bytes()[:100])
    code, text = check(broken, tmp_path)
    assert code == 2 and "cannot be read" in text.splitlines()[-1]


@pytest.mark.parametrize("count", [0, 2])
def test_a_gds_without_one_top_cell_exits_2(tmp_path, count):
    print(f"a GDS with {count} top cells exits 2")
    layout = db.Layout()
    for number in range(count):
        layout.create_cell(f"top{number}")
    gds = tmp_path / "tops.gds"
    layout.write(str(gds))
    code, text = check(gds, tmp_path)
    assert code == 2 and f"{count} top cells, not one" in text.splitlines()[-1]


def test_no_argument_exits_2(tmp_path):
    print("the script given no GDS exits 2 with its usage")
    text = io.StringIO()
    with contextlib.redirect_stdout(text), contextlib.redirect_stderr(io.StringIO()):
        code = antenna.main([])
    assert code == 2 and "ANTENNA ERROR: usage" in text.getvalue()


# Reports

def garble(report, change):
    """A run_deck that writes a changed copy of a report instead of running KLayout."""
    def fake(files, gds, cell, out):
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"{cell}.lyrdb"
        if change is not None:
            path.write_text(change(report))
        return path
    return fake


def first_polygon(text):
    start = text.index("<value>polygon: ")
    return text[start:text.index("</value>", start)]


@pytest.mark.parametrize("change, words", [
    (None, "is missing"),
    (lambda text: "", "cannot be read"),
    (lambda text: text[:len(text) // 2], "cannot be read"),
    (lambda text: text.replace("<report-database>", "<other>").replace("</report-database>",
                                                                         "</other>"),
     "not a KLayout report database"),
    (lambda text: text.replace("<name>Ant.b_Metal2</name>", "<name>Ant.x</name>"),
     "no category for Ant.b_Metal2"),
    (lambda text: text.replace(f"<top-cell>{CELL}</top-cell>", "<top-cell>other</top-cell>"),
     "is of top cell 'other'"),
    (lambda text: text[:text.index("<items>")] + "</report-database>\n", "no items section"),
    (lambda text: text.replace(first_polygon(text), "<value>polygon: (0.435,0;0.4x5,1"),
     "unparsed value"),
    (lambda text: text.replace(first_polygon(text), "<value>path: (0,0;1,1) w=1"),
     "unparsed value"),
    (lambda text: text.replace(first_polygon(text), "<value>[#m1_ratio] float: 1"), "has no shape"),
    (lambda text: text.replace("float: ", "float: x", 1), "unparsed value"),
    (lambda text: text.replace("<category>'Ant.b_Metal3'</category>",
                               "<category>'Ant.q'</category>", 1), "unknown rule 'Ant.q'"),
    (lambda text: text.replace(f"<cell>{CELL}</cell>", "<cell>gate</cell>", 1),
     "unknown cell 'gate'"),
])
def test_a_garbled_report_exits_2(failing, monkeypatch, tmp_path, change, words):
    print(f"the long run's report, changed, exits 2 and says '{words}'")
    gds, folder, _ = failing
    report = (folder / f"{CELL}.lyrdb").read_text()
    monkeypatch.setattr(antenna, "run_deck", garble(report, change))
    code, text = check(gds, tmp_path)
    assert code == 2
    assert text.splitlines()[-1].startswith("ANTENNA ERROR: ") and words in text


def test_the_unchanged_report_fails(failing, monkeypatch, tmp_path):
    print("the long run's report read again unchanged gives the same 6 violations")
    gds, folder, _ = failing
    report = (folder / f"{CELL}.lyrdb").read_text()
    monkeypatch.setattr(antenna, "run_deck", garble(report, lambda text: text))
    code, text = check(gds, tmp_path)
    assert code == 1 and text.splitlines()[-1] == f"ANTENNA FAIL {CELL}: 6 violations"


# Tool and kit

def test_a_missing_klayout_exits_2(failing, monkeypatch, tmp_path):
    print("with no klayout on PATH the script exits 2")
    monkeypatch.setenv("PATH", str(tmp_path))
    code, text = check(failing[0], tmp_path)
    assert code == 2 and "klayout is not on PATH" in text


def test_a_missing_kit_exits_2(failing, monkeypatch, tmp_path):
    print("with PDK_ROOT naming an empty folder the script exits 2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, text = check(failing[0], tmp_path)
    assert code == 2 and "ANTENNA ERROR" in text


def test_a_kit_without_the_deck_exits_2(failing, monkeypatch, tmp_path):
    print("a kit without the antenna deck exits 2")
    monkeypatch.setattr(antenna, "DECK", "libs.tech/klayout/tech/drc/rule_decks/nothing.drc")
    code, text = check(failing[0], tmp_path)
    assert code == 2 and "the kit has no" in text and "nothing.drc" in text


@pytest.mark.parametrize("script, words", [
    ('raise "planted crash"', "klayout exited 1 with ERROR: RuntimeError: planted crash"),
    ('puts "ERROR: planted error line"', "klayout exited 0 with ERROR: planted error line"),
])
def test_a_deck_that_crashes_exits_2(failing, monkeypatch, tmp_path, script, words):
    print(f"a deck that ends with '{words}' exits 2")
    deck = tmp_path / "planted.rb"
    deck.write_text(script + "\n")
    kit_files = antenna.kit_files
    monkeypatch.setattr(antenna, "kit_files", lambda kit: {**kit_files(kit), "deck": deck})
    code, text = check(failing[0], tmp_path)
    assert code == 2 and words in text


def test_a_run_over_the_time_limit_exits_2(failing, monkeypatch, tmp_path):
    print("a run stopped by the time limit exits 2")
    monkeypatch.setattr(antenna, "TIME_LIMIT", 0.01)
    code, text = check(failing[0], tmp_path)
    assert code == 2 and "did not finish within 0.01 s" in text


def test_a_crash_of_the_script_exits_2(failing, monkeypatch, tmp_path):
    print("an unexpected exception in the report reader exits 2, not 1")

    def crash(*args):
        raise RuntimeError("planted crash")

    monkeypatch.setattr(antenna, "read_report", crash)
    monkeypatch.setattr(antenna, "run_deck", garble("", lambda text: text))
    code, text = check(failing[0], tmp_path)
    assert code == 2 and "crashed with RuntimeError: planted crash" in text

