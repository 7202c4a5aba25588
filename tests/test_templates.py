"""MOS and tap templates on the grid"""

import itertools

import numpy as np
import pytest

from manhattan.tech import grid, mos, tap

SIZES = list(itertools.product(("nmos", "pmos"), (300, 500, 1000, 2000), (130, 1000, 2000),
                               (1, 2, 3), (0, 1), (False, True)))


@pytest.mark.parametrize("kind, w, l, nf, dummies, short", SIZES)
def test_pins_lie_on_tracks(kit, kind, w, l, nf, dummies, short):
    params = {"type": kind, "w": w, "l": l, "nf": nf, "dummies": dummies, "sd_short": short}
    print(f"{mos.cellname(params)}: outline on the placement grid, pins on Metal2 tracks")
    instance = kit.templates["mos"].generate(params=params)
    width, height = instance.size
    assert width % grid.X_PITCH == 0 and height % grid.Y_PITCH == 0

    # Each pin is a Metal2 rail centred on a horizontal track
    rows = set()
    for name, pin in instance.pins.items():
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        assert pin.layer[0] == "Metal2"
        assert (y0 + y1) // 2 % grid.Y_PITCH == 0, name
        assert 0 <= x0 < x1 <= width
        rows.add((y0 + y1) // 2)
    assert len(rows) == len(instance.pins)
    assert ("D" in instance.pins) is not short

    # Contact columns and gates sit on the size grid, the outer columns a track in from the outline
    geo = mos.geometry(params)
    xs = [col["x"] for col in geo["columns"]] + [gate["x"] for gate in geo["gates"]]
    assert all(x % grid.SIZE_GRID == 0 for x in xs)
    assert geo["columns"][0]["x"] == grid.X_PITCH
    assert width - geo["columns"][-1]["x"] in range(grid.X_PITCH, 2 * grid.X_PITCH)


def test_dummy_ends_follow_the_finger_count():
    print("odd nf: the right dummy ties to D; even nf: both dummies tie to S")
    odd = mos.geometry({"type": "nmos", "w": 500, "l": 130, "nf": 3, "dummies": 1})
    even = mos.geometry({"type": "nmos", "w": 500, "l": 130, "nf": 2, "dummies": 1})
    assert [g["tie"] for g in odd["gates"]] == ["S", None, None, None, "D"]
    assert [g["tie"] for g in even["gates"]] == ["S", None, None, "S"]
    assert [c["net"] for c in odd["columns"]] == ["S", "S", "D", "S", "D", "D"]


def test_rails_meet_the_metal2_area():
    print("a one-via rail is lengthened to 720 nm for Mn.d")
    x0, x1 = mos.rail_span([960])
    assert x1 - x0 >= mos.RAIL_MIN
    assert (x1 - x0) * 200 >= 144000


def test_contact_rows_by_hand():
    print("contact rows in 1000 nm of Activ: (1000 - 140 - 160) // 340 + 1 = 3")
    rows = mos.contact_rows(700, 1560)
    assert len(rows) == 3
    assert rows[0] >= 700 and rows[-1] + 160 <= 1560
    assert rows[1] - rows[0] == 340


@pytest.mark.parametrize("params, word", [
    ({"type": "ptap", "length": 439}, "length"),
    ({"type": "ntap"}, "length"),
    ({"type": "nwell", "length": 1000}, "type"),
])
def test_bad_tap_parameters_fail(params, word):
    # The shortest strip is one contact with its inset at both ends: 160 + 2 * 70 + 2 * 70 = 440
    print(f"tap parameters {params} fail")
    with pytest.raises(ValueError, match=word):
        tap.check(params)


def test_vertical_tap_is_the_horizontal_one_turned(kit):
    print("a vertical strip has the horizontal strip's rectangles with x and y swapped")
    flat = tap.elements({"type": "ptap", "length": 2000})
    turned = tap.elements({"type": "ptap", "length": 2000, "vertical": True})
    for key, shape in flat.items():
        assert np.array_equal(np.asarray(turned[key].xy)[:, ::-1], np.asarray(shape.xy))


def test_shortest_tap_passes():
    print("a 440 nm strip holds one contact")
    assert len([s for s in tap.elements({"type": "ptap", "length": 440}).values()
                if s.layer[0] == "Cont"]) == 1
