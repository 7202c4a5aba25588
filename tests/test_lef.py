"""Magic LEF abstracts"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from manhattan import build

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "manhattan" / "views" / "lef.tcl"
GRID = 0.005

# Give the ring's pSD edge by hand: 0.03 um outside its Metal1 at (-0.39, -0.36) and (5.19, 2.46)
RINGED_BOX = (-0.42, -0.39, 5.22, 2.49)


@pytest.fixture(scope="module")
def magicrc():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so no LEF can be written")
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        pytest.fail(f"the kit's magicrc is not at {path}")
    return path


def ports(netlist):
    """The ports of a schematic netlist's subcircuit, as make lef reads them."""
    return re.search(r"^\.subckt \S+ (.*)$", Path(netlist).read_text(), re.M).group(1)


def write_lef(magicrc, gds, lef, cwd, names=None):
    """Run the script in batch Magic, as make lef does."""
    if names is None:
        names = ports(Path(cwd) / "netlist" / f"{Path(gds).stem}.spice")
    env = dict(os.environ, GDS=str(gds), LEF=str(lef), PORTS=names)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    return subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


def macro(text):
    """Name, SIZE, ORIGIN and pins with their USE of the one MACRO in a LEF text."""
    name = re.search(r"^MACRO (\S+)", text, re.M).group(1)
    size = tuple(float(v) for v in re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M).groups())
    origin = tuple(float(v) for v in re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.M).groups())
    pins = {}
    for pin, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.M | re.S):
        use = re.search(r"USE (\S+) ;", body)
        pins[pin] = use.group(1) if use else "SIGNAL"
    return name, size, origin, pins


@pytest.fixture(scope="module")
def ringed(tmp_path_factory, magicrc):
    out = tmp_path_factory.mktemp("ringed")
    assert build.main(["nmos_ringed", "--out", str(out)]) == 0
    run = write_lef(magicrc, Path("gds/nmos_ringed.gds"), Path("views/lef/nmos_ringed.lef"), out)
    print(run.stdout[-400:], run.stderr[-400:])
    assert run.returncode == 0
    return out


def test_ringed_cell_abstract(ringed):
    print("nmos_ringed: one MACRO of the GDS box, with a PIN for every schematic port")
    text = (ringed / "views" / "lef" / "nmos_ringed.lef").read_text()
    assert text.splitlines()[0] == ("# Written by manhattan/views/lef.tcl (make lef) "
                                    "from gds/nmos_ringed.gds; do not edit")
    name, size, origin, pins = macro(text)
    assert name == "nmos_ringed"

    # Hold the GDS box to the hand figure, then SIZE and ORIGIN to both
    layout = db.Layout()
    layout.read(str(ringed / "gds" / "nmos_ringed.gds"))
    drawn = layout.top_cell().dbbox()
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == pytest.approx(RINGED_BOX, abs=1e-6)
    left, bottom, right, top = RINGED_BOX
    assert size == pytest.approx((right - left, top - bottom), abs=GRID)
    assert origin == pytest.approx((-left, -bottom), abs=GRID)

    # Match the pins to the schematic's ports
    netlist = (ringed / "netlist" / "nmos_ringed.spice").read_text()
    ports = re.search(r"^\.subckt nmos_ringed (.*)$", netlist, re.M).group(1).split()
    assert sorted(pins) == sorted(ports) == ["d", "g", "s", "vss"]
    assert pins["vss"] == "GROUND"


def test_second_run_is_byte_equal(ringed, magicrc):
    print("nmos_ringed: a second run into another folder writes the same bytes")
    run = write_lef(magicrc, Path("gds/nmos_ringed.gds"), Path("again/nmos_ringed.lef"), ringed)
    assert run.returncode == 0, run.stderr
    first = (ringed / "views" / "lef" / "nmos_ringed.lef").read_bytes()
    assert (ringed / "again" / "nmos_ringed.lef").read_bytes() == first


def test_missing_gds_fails(tmp_path, magicrc):
    print("a GDS that is not there: non-zero exit and no LEF")
    run = write_lef(magicrc, tmp_path / "gds" / "nothing.gds", tmp_path / "nothing.lef", tmp_path, "a")
    assert run.returncode != 0
    assert "there is no" in run.stderr
    assert not (tmp_path / "nothing.lef").exists()


def test_cut_off_gds_fails(ringed, tmp_path, magicrc):
    print("nmos_ringed's GDS cut in half: non-zero exit and no LEF")
    whole = (ringed / "gds" / "nmos_ringed.gds").read_bytes()
    gds = tmp_path / "nmos_ringed.gds"
    gds.write_bytes(whole[:len(whole) // 2 + 1])
    run = write_lef(magicrc, gds, tmp_path / "nmos_ringed.lef", tmp_path, "d g s vss")
    assert run.returncode != 0
    assert "cut off" in run.stderr
    assert not (tmp_path / "nmos_ringed.lef").exists()


def placed_cells(path, top_shape=None, turn=db.Trans.M45, label="a"):
    """A labelled top cell with a turned child at negative x and a 3 by 2 array of it."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal, text = layout.layer(8, 0), layout.layer(8, 25)
    unit, top = layout.create_cell("unit"), layout.create_cell(path.stem)
    unit.shapes(metal).insert(db.Box(0, 0, 1000, 400))
    top.shapes(metal).insert(top_shape or db.Box(0, 0, 500, 500))
    if label:
        top.shapes(text).insert(db.Text(label, db.Trans(250, 250)))
    place = turn if isinstance(turn, db.ICplxTrans) else db.ICplxTrans(db.Trans(turn, db.Vector(-3000, -200)))
    top.insert(db.CellInstArray(unit.cell_index(), place))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(1000, 700)),
                                db.Vector(1200, 0), db.Vector(0, 600), 3, 2))
    layout.write(str(path))
    return top.dbbox()


def test_turned_and_arrayed_references(tmp_path, magicrc):
    print("a child mirrored about y = x and a 3 by 2 array: SIZE and ORIGIN are KLayout's box")
    drawn = placed_cells(tmp_path / "placed.gds")

    # Take the left and bottom edges from the turned child, the right and top ones from the array's far copy
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == pytest.approx((-3.0, -0.2, 4.4, 1.7))
    run = write_lef(magicrc, tmp_path / "placed.gds", tmp_path / "placed.lef", tmp_path, "a")
    assert run.returncode == 0, run.stderr
    name, size, origin, pins = macro((tmp_path / "placed.lef").read_text())
    assert name == "placed" and list(pins) == ["a"]
    assert size == pytest.approx((7.4, 1.9), abs=GRID / 10)
    assert origin == pytest.approx((3.0, 0.2), abs=GRID / 10)


def test_off_grid_box_is_rounded_outward(tmp_path, magicrc):
    print("a box from (-0.001, 0) to (5.003, 0.502) um: the outline grows to the 5 nm grid")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("off_grid")
    top.shapes(layout.layer(8, 0)).insert(db.Box(-1, 0, 5003, 502))
    top.shapes(layout.layer(8, 25)).insert(db.Text("a", db.Trans(250, 250)))
    layout.write(str(tmp_path / "off_grid.gds"))
    run = write_lef(magicrc, tmp_path / "off_grid.gds", tmp_path / "off_grid.lef", tmp_path, "a")
    assert run.returncode == 0, run.stderr
    _, size, origin, _ = macro((tmp_path / "off_grid.lef").read_text())
    assert origin == pytest.approx((0.005, 0.0), abs=1e-6)
    assert size == pytest.approx((5.010, 0.505), abs=1e-6)


REFUSED = {"path": "PATH", "turned_45": "no right angle", "unlabelled": "no label"}


@pytest.fixture(scope="module")
def ota(tmp_path_factory, magicrc):
    out = tmp_path_factory.mktemp("ota")
    assert build.main(["ota_folded_cascode", "--out", str(out)]) == 0
    return out


def test_inner_net_labels_are_no_pins(ota, magicrc):
    print("ota_folded_cascode: the labels of x1, x2, tail and y1 name nets, and only the ports are PINs")
    run = write_lef(magicrc, Path("gds/ota_folded_cascode.gds"), Path("ota.lef"), ota)
    assert run.returncode == 0, run.stderr
    _, _, _, pins = macro((ota / "ota.lef").read_text())
    assert sorted(pins) == sorted(ports(ota / "netlist" / "ota_folded_cascode.spice").split())
    assert pins["vdd"] == "POWER" and pins["vss"] == "GROUND"


@pytest.mark.parametrize("names, word", [("inp inn out nothere", "no label for its port nothere"),
                                         ("", "no ports")])
def test_ports_without_labels_fail(ota, magicrc, names, word):
    print(f"ports {names!r}: the script refuses them, with a non-zero exit and no LEF")
    run = write_lef(magicrc, Path("gds/ota_folded_cascode.gds"), Path("refused.lef"), ota, names)
    assert run.returncode != 0
    assert word in run.stderr
    assert not (ota / "refused.lef").exists()


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_layouts_fail(tmp_path, magicrc, case):
    print(f"{case}: the script refuses it, with a non-zero exit and no LEF")
    gds = tmp_path / f"{case}.gds"
    if case == "path":
        placed_cells(gds, top_shape=db.Path([db.Point(0, 0), db.Point(500, 0)], 200))
    elif case == "turned_45":
        placed_cells(gds, turn=db.ICplxTrans(1, 45, False, -3000, -200))
    else:
        placed_cells(gds, label="")
    run = write_lef(magicrc, gds, tmp_path / f"{case}.lef", tmp_path, "a")
    assert run.returncode != 0
    assert REFUSED[case] in run.stderr
    assert not (tmp_path / f"{case}.lef").exists()
