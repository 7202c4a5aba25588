"""Technology grid and kit loading"""

import os

import pytest

from manhattan import tech
from manhattan.tech import grid, layers, mos


def test_snap_to_grid():
    print("snap 1234 nm to 10 nm and up to the 480 nm pitch")
    assert grid.snap(1234) == 1230
    assert grid.snap(1236) == 1240
    assert grid.snap_up(961, grid.X_PITCH) == 1440
    assert grid.snap_up(960, grid.X_PITCH) == 960


def test_placement_grid_maps_both_ways(kit):
    print("placement grid: (2, 2) is (960, 840) nm and back")
    assert list(kit.placement[2, 2]) == [960, 840]
    assert list(kit.placement.mn([960, 840])) == [2, 2]


@pytest.mark.parametrize("name, purpose, pair", [
    ("Metal1", "drawing", (8, 0)), ("Metal1", "pin", (8, 2)), ("Metal1", "label", (8, 25)),
    ("Metal2", "drawing", (10, 0)), ("Via1", "drawing", (19, 0)), ("TopMetal1", "drawing", (126, 0)),
    ("Activ", "drawing", (1, 0)), ("GatPoly", "drawing", (5, 0)), ("pSD", "drawing", (14, 0)),
    ("NWell", "drawing", (31, 0)), ("Cont", "drawing", (6, 0)), ("MIM", "drawing", (36, 0)),
])
def test_layer_map_from_the_kit(kit, name, purpose, pair):
    print(f"{name}.{purpose} is GDS {pair[0]}/{pair[1]} in the kit's files")
    assert kit.layer(name, purpose) == pair


def test_unknown_kit_is_refused():
    print("the made-up kit nokit is refused by name")
    with pytest.raises(tech.KitError, match="'nokit' is not defined"):
        tech.load("nokit")


def test_missing_kit_folder_fails(tmp_path):
    print("a PDK_ROOT without ihp-sg13g2 fails")
    with pytest.raises(tech.KitError, match="not installed"):
        tech.load("ihp-sg13g2", pdk_root=str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    print("an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.load("ihp-sg13g2")


def test_missing_layer_map_fails(tmp_path):
    print("a missing stream map fails")
    with pytest.raises(tech.KitError, match="missing"):
        layers.read_stream_map(tmp_path / "sg13g2.map")


def test_garbled_layer_map_fails(tmp_path):
    print("a stream map line with three fields fails with its line number")
    path = tmp_path / "sg13g2.map"
    path.write_text("# header\nMetal1 NET,PIN 8 0\nMetal2 NET 10\n")
    with pytest.raises(tech.KitError, match=r"sg13g2.map:3: unparsed line"):
        layers.read_stream_map(path)


def test_layer_map_of_another_kit_fails(tmp_path):
    print("a well-formed map without Metal1 fails")
    path = tmp_path / "other.map"
    path.write_text("met1 NET 68 20\n")
    with pytest.raises(tech.KitError, match="no Metal1"):
        layers.read_stream_map(path)


def test_garbled_layer_properties_fail(tmp_path):
    print("a truncated .lyp fails")
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name>")
    with pytest.raises(tech.KitError):
        layers.read_layer_properties(path)


def test_layer_properties_without_activ_fail(tmp_path):
    print("a .lyp that lacks a front-end layer fails")
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties><properties><name>GatPoly.drawing</name>"
                    "<source>5/0@1</source></properties></layer-properties>")
    with pytest.raises(tech.KitError, match="Activ"):
        layers.read_layer_properties(path)


def test_unknown_layer_fails(kit):
    print("a layer the kit lacks fails by name")
    with pytest.raises(tech.KitError, match="Metal9"):
        kit.layer("Metal9")


def test_unknown_rule_fails():
    print("a rule name that is not in the table fails")
    with pytest.raises(KeyError, match="Gat.z"):
        tech.rule("Gat.z")


@pytest.mark.parametrize("params, word", [
    ({"type": "nmos", "w": 290, "l": 130, "nf": 1}, "w must"),
    ({"type": "nmos", "w": 300, "l": 120, "nf": 1}, "l must"),
    ({"type": "nmos", "w": 305, "l": 130, "nf": 1}, "w must"),
    ({"type": "nmos", "w": 500, "l": 130, "nf": 0}, "nf must"),
    ({"type": "nmos", "w": 500, "l": 130, "nf": 1, "dummies": -1}, "dummies must"),
    ({"type": "nfet", "w": 500, "l": 130, "nf": 1}, "type must"),
    ({"type": "pmos", "w": 500, "l": 130}, "nf must"),
])
def test_bad_mos_parameters_fail(params, word):
    print(f"MOS parameters {params} fail with '{word}'")
    with pytest.raises(ValueError, match=word):
        mos.check(params)


def test_smallest_mos_parameters_pass():
    print("w = 300 nm and l = 130 nm are the smallest accepted")
    assert mos.check({"type": "nmos", "w": 300, "l": 130, "nf": 1})["dummies"] == 0


def test_finger_pitch_by_hand():
    print("finger pitch: l + 2 Cnt.f + Cnt.a rounded up to 20 nm, and at least two x pitches")
    assert mos.finger_pitch(130) == 960
    assert mos.finger_pitch(580) == 960
    assert mos.finger_pitch(590) == 980
    assert mos.finger_pitch(2000) == 2380
    assert mos.finger_pitch(3000) == 3380
    assert mos.finger_pitch(6010) == 6400


def test_pdk_root_is_set_for_the_suite():
    print("PDK_ROOT is set")
    assert os.environ.get("PDK_ROOT")
