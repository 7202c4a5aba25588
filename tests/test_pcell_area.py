"""MOS template area against the kit's PCell"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from manhattan import tech
from manhattan.tech import mos, pcell_area
from manhattan.tech.grid import Y_PITCH
from manhattan.tech.layers import KitError
from manhattan.tech.rules import rule

ROOT = Path(__file__).resolve().parents[1]

# A small device with w and l unequal and two fingers, so a swap or a per-finger slip shows
SMALL = {"type": "pmos", "w": 1000, "l": 500, "nf": 2}


@pytest.fixture(scope="module")
def names(kit):
    return pcell_area.layer_names(kit)


def one_cell(kit, shapes):
    """A layout of one cell holding boxes given as (layer, purpose, box)."""
    layout = db.Layout()
    cell = layout.create_cell("test")
    for name, purpose, box in shapes:
        cell.shapes(layout.layer(*kit.layer(name, purpose))).insert(box)
    return layout


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "manhattan.tech.pcell_area", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=300)


def fails(argv, match):
    """Run main in this process and check its one-line reason for stopping."""
    with pytest.raises(SystemExit) as stop:
        pcell_area.main(argv)
    reason = stop.value.code
    assert isinstance(reason, str) and "\n" not in reason
    assert re.search(match, reason), reason


def test_unset_pdk_root_fails():
    print("without PDK_ROOT the command exits 1 with one line")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(env=env)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == ["pcell_area: PDK_ROOT is not set, so the kit's "
                                                  "layer map cannot be read"]


def test_unknown_kit_fails():
    print("the made-up kit nokit is refused")
    fails(["--kit", "nokit"], "'nokit' is not defined")


def test_unknown_group_fails():
    print("a group that the sizing file lacks is refused")
    fails(["--group", "nogroup"], "no sizes for ota_folded_cascode.nogroup")


def test_kit_without_pcell_library_fails(kit, tmp_path, monkeypatch):
    print("a kit folder with layer files but no PCell library fails")
    for part in ("map", "properties"):
        relative = tech.KITS[kit.name][part]
        link = tmp_path / kit.name / relative
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(kit.root / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails([], "has no PCell library sg13g2_pycell_lib")


def test_unknown_pcell_fails(kit):
    print("a device type that the library has no PCell for fails")
    with pytest.raises(KitError, match="has no PCell nomos"):
        pcell_area.pcell(kit, {**SMALL, "type": "nomos"})


def test_pcell_that_draws_nothing_fails(kit):
    print("a garbled width makes the PCell fail, which is reported")
    with pytest.raises(KitError, match="drew nothing .*could not convert"):
        pcell_area.pcell(kit, {**SMALL, "w": "x", "nf": 1})


def test_empty_layout_fails(names):
    print("a layout without cells, one with two top cells and a cell without shapes all fail")
    with pytest.raises(KitError, match="one top cell, not 0"):
        pcell_area.drawn_box(db.Layout(), names)
    layout = db.Layout()
    layout.create_cell("empty")
    with pytest.raises(KitError, match="no drawn shapes"):
        pcell_area.drawn_box(layout, names)
    layout.create_cell("second")
    with pytest.raises(KitError, match="one top cell, not 2"):
        pcell_area.drawn_box(layout, names)


def test_pin_shapes_alone_fail(kit, names):
    print("a cell with only a Metal1 pin box has nothing drawn")
    layout = one_cell(kit, [("Metal1", "pin", db.Box(0, 0, 500, 500))])
    with pytest.raises(KitError, match="no drawn shapes"):
        pcell_area.drawn_box(layout, names)


def test_unnamed_layer_fails(names):
    print("a shape on a layer that the kit does not name fails")
    assert (250, 250) not in names
    layout = db.Layout()
    cell = layout.create_cell("stray")
    cell.shapes(layout.layer(250, 250)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(KitError, match="250/250"):
        pcell_area.drawn_box(layout, names)


@pytest.mark.parametrize("order", [1, -1])
def test_box_takes_each_extreme_in_either_order(kit, names, order):
    print(f"Activ sets x and GatPoly sets y, listed in order {order}")
    shapes = [("Activ", "drawing", db.Box(0, 0, 2000, 500)),
              ("GatPoly", "drawing", db.Box(800, -180, 1300, 680)),
              ("NWell", "drawing", db.Box(-310, -310, 2310, 810))][::order]
    layout = one_cell(kit, shapes)
    assert pcell_area.drawn_box(layout, names) == db.Box(-310, -310, 2310, 810)
    assert pcell_area.drawn_box(layout, names, ("NWell",)) == db.Box(0, -180, 2000, 680)


def test_ratio_is_template_over_pcell():
    print("a box twice as wide gives 2 one way and 0.5 the other")
    wide, narrow = db.Box(0, 0, 2000, 1000), db.Box(0, 0, 1000, 1000)
    assert pcell_area.ratio(wide, narrow) == pytest.approx(2.0)
    assert pcell_area.ratio(narrow, wide) == pytest.approx(0.5)
    with pytest.raises(KitError, match="cannot compare"):
        pcell_area.ratio(wide, db.Box(0, 0, 1000, 0))


def test_box_printed_in_um():
    print("a 2000 x 1500 nm box prints as 2.00 x 1.50 um and 3.00 um2")
    assert pcell_area.describe(db.Box(0, 0, 2000, 1500)) == "2.00 x 1.50 um = 3.00 um2"


def test_pcell_box_by_hand(kit, names):
    print("SG13_dev pmos w = 1 um per finger, l = 0.5 um, two fingers, against the rule values")
    layout = pcell_area.pcell(kit, SMALL)
    w, l, nf = SMALL["w"], SMALL["l"], SMALL["nf"]

    # Activ holds a contact column at each end and between the gates
    active = 2 * rule("Cnt.c") + (nf + 1) * rule("Cnt.a") + 2 * nf * rule("Cnt.f") + nf * l
    assert active == 2060

    # NWell encloses Activ on all sides, pSD by pSD.c across and by pSD.i along the gates
    box = pcell_area.drawn_box(layout, names)
    assert (box.width(), box.height()) == (active + 2 * rule("NW.c"), w + 2 * rule("NW.c"))
    box = pcell_area.drawn_box(layout, names, ("NWell",))
    assert (box.width(), box.height()) == (active + 2 * rule("pSD.c"), w + 2 * rule("pSD.i"))


def test_template_box_by_hand(kit, names):
    print("template pmos of the same size: NWell sets the width, gates and rails the height")
    layout = pcell_area.template(kit, SMALL)
    box = pcell_area.drawn_box(layout, names)

    # NWell encloses the template's Activ across, whatever its finger pitch
    x0, _, x1, _ = mos.geometry(SMALL)["active"]
    assert x1 - x0 > SMALL["nf"] * SMALL["l"]
    assert box.width() == x1 - x0 + 2 * rule("NW.c")

    # The rails and gate pads may add up to two routing tracks to the well's height
    least = SMALL["w"] + 2 * rule("NW.c")
    assert least <= box.height() <= least + 2 * Y_PITCH


def test_fold_run_prints_its_ratio():
    print("the command at the fold size prints boxes whose areas give its ratio")
    result = run("--group", "fold")
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    assert "w = 1.80 um per finger, l = 3.00 um, nf = 7" in result.stdout
    areas = {source: float(area) for source, area in
             re.findall(r"^(template|pcell): [\d.]+ x [\d.]+ um = ([\d.]+) um2", result.stdout, re.M)}
    ratio = float(re.search(r"^ratio = ([\d.]+)$", result.stdout, re.M).group(1))
    assert ratio == pytest.approx(areas["template"] / areas["pcell"], abs=0.006)
