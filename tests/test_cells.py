"""Built cells"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from manhattan import build, cells
from manhattan.export import write_gds
from manhattan.primitives.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("name", [name for name in cells.CELLS if cells.has_layout(name)])
def test_every_port_is_labelled_on_metal(built, name):
    print(f"{name}: every schematic port has a metal label in the top cell")
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    assert top.name == name
    labels = set()
    for info in layout.layer_infos():
        if info.datatype == 25:
            labels |= {s.text.string for s in top.shapes(layout.find_layer(info)).each() if s.is_text()}
    assert set(cells.schematic(name).ports) <= labels
    assert (built / "netlist" / f"{name}.spice").read_text().startswith(f"* {name}")


def test_every_listed_cell_has_a_layout(built):
    print("every listed cell has a GDS, and signoff/ctia.toml lists none with no layout")
    with (ROOT / "signoff" / "ctia.toml").open("rb") as file:
        unlaid = {cell["name"] for cell in tomllib.load(file).get("cell", []) if cell.get("layout") == ""}
    assert unlaid == set()
    assert {name for name in cells.CELLS if not cells.has_layout(name)} == unlaid
    assert {path.stem for path in (built / "gds").glob("*.gds")} == set(cells.CELLS) - unlaid


@pytest.mark.parametrize("around, pair", [("nmos", (14, 0)), ("pmos", (31, 0))])
def test_guard_ring_is_closed(kit, tmp_path, around, pair):
    print(f"{around} ring: Activ, Metal1 and the implant each form one loop around the box")
    ring = guard_ring(kit, (0, 0, 2880, 2100), around, "body")
    path = write_gds(ring, tmp_path / "ring.gds", kit)
    layout = db.Layout()
    layout.read(str(path))
    for layer in ((1, 0), (8, 0)):
        merged = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer))).merged()
        polygons = list(merged.each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, layer
    implant = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*pair))).merged()
    assert implant.count() == 1


@pytest.mark.parametrize("inner, around, word", [
    ((0, 0, 2000, 2100), "nmos", "placement grid"),
    ((0, 0, 2880, 2100), "npn", "nmos or pmos"),
    ((960, 0, 480, 2100), "pmos", "placement grid"),
])
def test_bad_ring_fails(kit, inner, around, word):
    print(f"a ring around {inner} for {around} fails")
    with pytest.raises(ValueError, match=word):
        guard_ring(kit, inner, around, "body")


def test_build_refuses_an_unknown_kit(capsys):
    print("the build refuses the made-up kit nokit")
    assert build.main(["--kit", "nokit", "--out", "unused"]) == 2
    assert "'nokit' is not defined" in capsys.readouterr().err


def test_build_refuses_an_unknown_cell():
    print("the build refuses a cell that is not listed")
    with pytest.raises(SystemExit):
        build.main(["no_such_cell"])
