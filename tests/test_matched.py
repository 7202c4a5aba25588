"""Row template, diff_pair and cascode_mirror"""

import tomllib

import numpy as np
import pytest

from manhattan import cells
from manhattan.netlist import circuits
from manhattan.primitives import cascode_mirror, diff_pair
from manhattan.tech import grid, row

PAIR = {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}}


def params(pattern, devices=PAIR, **extra):
    return {"type": "nmos", "w": 750, "l": 2000, "pattern": pattern, "devices": devices,
            "body": "vss", **extra}


@pytest.mark.parametrize("pattern, nets", [
    ("ABBA", ["d1", "s", "d2", "s", "d1"]),
    ("AB", ["d1", "s", "d2"]),
    ("AA", ["d1", "s", "d1"]),
    ("BA", ["d2", "s", "d1"]),
])
def test_columns_walk_the_pattern(pattern, nets):
    print(f"{pattern}: diffusion columns {nets}")
    assert row.walk(pattern, PAIR) == nets


def test_devices_that_share_no_net_cannot_abut():
    print("a cascode pair with no common diffusion net cannot share diffusion")
    devices = {"A": {"d": "in", "g": "vc", "s": "z1"}, "B": {"d": "out", "g": "vc", "s": "z2"}}
    with pytest.raises(ValueError, match="share no net"):
        row.walk("AB", devices)


@pytest.mark.parametrize("extra, word", [
    ({"w": 290}, "w must"),
    ({"l": 125}, "l must"),
    ({"type": "npn"}, "type"),
    ({"pattern": "ABC"}, "letter"),
    ({"devices": {"A": {"d": "x", "g": "g", "s": "x"}}, "pattern": "A"}, "drain and source"),
    ({"body": None}, "body"),
    ({"dummies": -1}, "dummies"),
    ({"low": ["d1", "s"]}, "leave out"),
    ({"high": ["g1"]}, "high rails"),
    ({"shorted": "A"}, "named as shorted"),
    ({"shorted": "C"}, "shorted must"),
    ({"shorted": ["A"]}, "shorted must"),
])
def test_bad_row_parameters_fail(extra, word):
    print(f"row parameters with {extra} fail")
    with pytest.raises(ValueError, match=word):
        row.geometry({**params("ABBA"), **extra})


SWITCH = {"A": {"d": "b", "g": "en", "s": "a"}, "D": {"d": "b", "g": "en_b", "s": "b"}}


def test_shorted_dummy_shares_the_switch_diffusion():
    print("a switch AA and its shorted dummy D walk b a b b, with rails for a, b, en and en_b")
    geometry = row.geometry(params("AAD", SWITCH, shorted="D", dummies=0))
    assert [column["net"] for column in geometry["columns"]] == ["b", "a", "b", "b"]
    assert [gate["net"] for gate in geometry["gates"]] == ["en", "en", "en_b"]
    assert sorted(geometry["y_rail"]) == ["a", "b", "en", "en_b"]


def test_unnamed_shorted_dummy_fails():
    print("the same dummy without shorted fails, so no row shorts a device by accident")
    with pytest.raises(ValueError, match="drain and source on one net"):
        row.geometry(params("AAD", SWITCH, dummies=0))


@pytest.mark.parametrize("pattern, kind, w, l", [
    ("ABBA", "nmos", 750, 2000), ("ABBAABBA", "pmos", 300, 130), ("AB", "nmos", 570, 4000),
])
def test_row_pins_lie_on_tracks(kit, pattern, kind, w, l):
    p = params(pattern, type=kind, w=w, l=l)
    print(f"{row.cellname(p)}: outline on the grid, one rail a net on its own track")
    instance = kit.templates["row"].generate(params=p)
    width, height = instance.size
    assert width % grid.X_PITCH == 0 and height % grid.Y_PITCH == 0
    rows = set()
    for name, pin in instance.pins.items():
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        assert (y0 + y1) // 2 % grid.Y_PITCH == 0, name
        assert 0 <= x0 < x1 <= width
        rows.add((y0 + y1) // 2)
    assert len(rows) == len(instance.pins) == 6


def test_end_dummies_sit_on_the_end_columns_with_gates_on_the_body():
    print("ABBA with one dummy a side: dummy columns repeat d1, dummy gates on vss")
    geo = row.geometry(params("ABBA"))
    assert [c["net"] for c in geo["columns"]] == ["d1", "d1", "s", "d2", "s", "d1", "d1"]
    assert [g["net"] for g in geo["gates"]] == ["vss", "g1", "g2", "g2", "g1", "vss"]


@pytest.mark.parametrize("nf", [2, 4, 6])
def test_pair_centroids_coincide(nf):
    print(f"{nf} fingers a side: the mean x of A's gates equals B's")
    geo = row.geometry(diff_pair.row_params({"type": "nmos", "w": 500, "l": 500, "nf": nf})[0])
    xs = {letter: [g["x"] for g in geo["gates"] if g["letter"] == letter] for letter in "AB"}
    assert len(xs["A"]) == len(xs["B"]) == nf
    assert sum(xs["A"]) == sum(xs["B"])


@pytest.mark.parametrize("nf", [2, 4, 6, 8])
def test_two_row_pair_centroids_coincide(nf):
    print(f"{nf} fingers a side in ABBA over BAAB: A and B have equal gate counts and x sums in each row's pair")
    rows = [row.geometry(params) for params in
            diff_pair.row_params({"type": "nmos", "w": 500, "l": 500, "nf": nf, "rows": 2})]
    xs = {letter: [[g["x"] for g in geo["gates"] if g["letter"] == letter] for geo in rows]
          for letter in "AB"}
    assert [len(found) for found in xs["A"]] == [len(found) for found in xs["B"]] == [nf // 2] * 2
    assert sum(map(sum, xs["A"])) == sum(map(sum, xs["B"]))
    assert [geo["columns"][0]["net"] for geo in rows] == ["d1", "d2"]


@pytest.mark.parametrize("rows", [0, 3, 1.0])
def test_pair_takes_one_or_two_rows(rows):
    print(f"a pair in {rows!r} rows fails")
    with pytest.raises(ValueError, match="row"):
        diff_pair.patterns(4, rows)


@pytest.mark.parametrize("nf, word", [(1, "at least 2"), (3, "even"), (0, "at least 2"),
                                      (2.0, "integer"), (True, "integer")])
def test_pair_needs_an_even_finger_count(nf, word):
    print(f"a pair of {nf!r} fingers a side fails")
    with pytest.raises(ValueError, match=word):
        diff_pair.pattern(nf)


def test_mirror_interdigitates():
    print("mirror patterns: 1 finger AB, 2 ABBA, 3 ABBAAB")
    assert [cascode_mirror.interdigitate(nf) for nf in (1, 2, 3)] == ["AB", "ABBA", "ABBAAB"]


@pytest.mark.parametrize("wide, ports", [(True, ["in", "out", "vc", "vss"]), (False, ["in", "out", "vss"])])
def test_mirror_schematic_follows_the_option(wide, ports):
    print(f"wide_swing={wide}: ports {ports}, mirror gates on {'in' if wide else 'z1'}")
    size = {"w": 570, "l": 4000, "nf": 1}
    circuit = circuits.cascode_mirror("m", {"type": "nmos", "wide_swing": wide,
                                            "mirror": size, "cascode": dict(size, l=2000, nf=2)})
    assert circuit.ports == ports
    gates = {device.name: device.nets["g"] for device in circuit.devices}
    assert gates["M1"] == gates["M2"] == ("in" if wide else "z1")
    assert gates["M3"] == gates["M4"] == ("vc" if wide else "in")
    assert len(circuit.devices) == 10


def test_mirror_with_a_missing_size_fails():
    print("a mirror without cascode sizes fails")
    with pytest.raises(ValueError, match="cascode"):
        cascode_mirror.check({"type": "nmos", "wide_swing": True, "mirror": {"w": 500, "l": 500, "nf": 1}})


def test_ota_cells_take_the_committed_sizes():
    print("ota_pair (in two rows, as in the OTA) and ota_mirror carry the sizes of sizing/ota_folded_cascode.toml")
    with (cells.SIZING / "ota_folded_cascode.toml").open("rb") as file:
        sizes = tomllib.load(file)["ota_folded_cascode"]

    def nm(group):
        return {"w": round(sizes[group]["w_um"] * 1000), "l": round(sizes[group]["l_um"] * 1000),
                "nf": sizes[group]["nf"]}

    assert cells.CELLS["ota_pair"][1] == {"type": "nmos", **nm("pair"), "rows": 2}
    mirror = cells.CELLS["ota_mirror"][1]
    assert mirror["mirror"] == nm("mirror") == {"w": 840, "l": 6000, "nf": 1}
    assert mirror["cascode"] == nm("nmos_cascode")


def test_missing_sizing_fails(tmp_path, monkeypatch):
    print("a missing sizing file, a missing group and an unknown model each fail")
    monkeypatch.setattr(cells, "SIZING", tmp_path)
    with pytest.raises(FileNotFoundError, match="ota_folded_cascode.toml"):
        cells.sized("ota_folded_cascode", "pair")
    (tmp_path / "ota_folded_cascode.toml").write_text("[ota_folded_cascode.tail]\n")
    with pytest.raises(ValueError, match="no sizes"):
        cells.sized("ota_folded_cascode", "pair")
    (tmp_path / "ota_folded_cascode.toml").write_text('[ota_folded_cascode.pair]\nmodel = "npn13G2"\n')
    with pytest.raises(ValueError, match="no sizes"):
        cells.sized("ota_folded_cascode", "pair")


@pytest.mark.parametrize("nf", [0, 1.0, None])
def test_mirror_needs_a_whole_finger_count(nf):
    print(f"a mirror device of {nf!r} fingers fails")
    with pytest.raises(ValueError, match="integer"):
        cascode_mirror.interdigitate(nf)
