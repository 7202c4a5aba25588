"""Schematic netlists"""

import tomllib

import pytest

from manhattan import cells
from manhattan.netlist import Circuit, Device, circuits, um
from manhattan.primitives.cmos_switch import compensation


def devices(name):
    return {d.name: d for d in cells.schematic(name).devices}


def test_selection_switch_has_a_long_pmos():
    print("cmos_switch_sel: PMOS L = 1 um, NMOS L = 0.13 um")
    found = devices("cmos_switch_sel")
    assert found["MP"].l == 1000 and found["MPD"].l == 1000
    assert found["MN"].l == 130


@pytest.mark.parametrize("name", ["cmos_switch_min", "cmos_switch_sel"])
def test_dummies_have_half_the_switch_width(name):
    print(f"{name}: each compensation dummy has half its switch's W, source and drain on b")
    found = devices(name)
    for main, dummy in (("MN", "MND"), ("MP", "MPD")):
        assert 2 * found[dummy].w == found[main].w
        assert found[dummy].nets["d"] == found[dummy].nets["s"] == "b"
    assert found["MND"].nets["g"] == found["MP"].nets["g"] == "en_b"
    assert found["MPD"].nets["g"] == found["MN"].nets["g"] == "en"


@pytest.mark.parametrize("w, nf, expected", [(500, 2, (500, 1)), (600, 3, (300, 3)), (500, 4, (500, 2))])
def test_layout_dummy_matches_the_circuit(w, nf, expected):
    print(f"a switch of {nf} x {w} nm has a layout dummy of {expected[1]} x {expected[0]} nm")
    assert compensation(w, nf) == expected
    assert expected[0] * expected[1] * 2 == w * nf
    assert circuits.half_fingers(nf) == expected[1]


def test_odd_half_finger_off_grid_fails():
    print("half of a 510 nm finger is off the 10 nm grid")
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        compensation(510, 1)


def test_subcircuit_text():
    print("cmos_switch_min writes a subcircuit with literal sizes in um")
    text = cells.schematic("cmos_switch_min").spice()
    assert ".subckt cmos_switch_min a b en en_b vdd vss" in text
    assert "XMN b en a vss sg13_lv_nmos w=1u l=0.13u ng=2 m=1" in text
    assert text.rstrip().endswith(".ends cmos_switch_min")


def test_ringed_device_ties_its_dummies():
    print("nmos_ringed: both end dummies are shorted to s")
    found = devices("nmos_ringed")
    for name in ("MDL", "MDR"):
        assert set(found[name].nets[t] for t in "dgs") == {"s"}
        assert found[name].nets["b"] == "vss"


def test_port_without_device_fails():
    print("a port that reaches no device fails")
    circuit = Circuit("loose", ["a", "z"], [Device("M1", "sg13_lv_nmos",
                                                   {"d": "a", "g": "a", "s": "a", "b": "a"}, 500, 130)])
    with pytest.raises(ValueError, match="z"):
        circuit.spice()


def test_device_without_bulk_fails():
    print("a device with no bulk net fails")
    with pytest.raises(ValueError, match="no b net"):
        Device("M1", "sg13_lv_nmos", {"d": "a", "g": "a", "s": "a"}, 500, 130).line()


@pytest.mark.parametrize("value", [0, -10, 12.5])
def test_bad_size_fails(value):
    print(f"a size of {value} nm fails")
    with pytest.raises(ValueError):
        um(value)


def test_ota_reads_the_committed_sizes():
    print("ota_folded_cascode and ota_bias: each device has the total W, L and fingers of its sizing entry")
    committed = tomllib.loads((cells.SIZING / "ota_folded_cascode.toml").read_text())
    pairs = [("ota_folded_cascode", name, group) for name, group in (
        ("MT", "tail"), ("PMA", "pair"), ("PMB", "pair"), ("MF1", "fold"), ("MF2", "fold"),
        ("MC1", "pmos_cascode"), ("MC2", "pmos_cascode"), ("NM1", "mirror"), ("NM2", "mirror"),
        ("NM3", "nmos_cascode"), ("NM4", "nmos_cascode"))]
    pairs += [("ota_bias", name, group) for name, group in (
        ("MDP", "diode_vbp"), ("MSN", "source_vbn"), ("MDN", "diode_vbn"), ("MSC", "source_vcn"),
        ("MDC", "diode_vcn"), ("MKP", "sink_vcp"), ("MDK", "diode_vcp"))]
    for cell, name, group in pairs:
        entry, device = committed[cell][group], devices(cell)[name]
        assert device.model == entry["model"]
        assert device.w == round(entry["w_um"] * entry["nf"] * 1000), (cell, name)
        assert (device.l, device.ng) == (round(entry["l_um"] * 1000), entry["nf"]), (cell, name)


def test_ota_inputs_and_folds():
    print("ota_folded_cascode: inp folds into the mirror's diode side, inn into out")
    found = devices("ota_folded_cascode")
    assert (found["PMA"].nets["g"], found["PMA"].nets["d"]) == ("inp", "x1")
    assert (found["PMB"].nets["g"], found["PMB"].nets["d"]) == ("inn", "x2")
    assert found["MC1"].nets["d"] == found["NM1"].nets["g"] == found["NM3"].nets["d"] == "y1"
    assert found["MC2"].nets["d"] == found["NM4"].nets["d"] == "out"


def test_bias_diodes_are_diodes():
    print("ota_bias: each diode has its gate on its drain, and vbp feeds every PMOS source")
    found = devices("ota_bias")
    for name in ("MDP", "MDN", "MDC", "MDK"):
        assert found[name].nets["g"] == found[name].nets["d"]
    assert {found[name].nets["g"] for name in ("MDP", "MSN", "MSC")} == {"vbp"}


def test_embedding_needs_every_port():
    print("a circuit embedded without a net for one of its ports fails")
    pair = circuits.diff_pair("pair", {"type": "nmos", "w": 500, "l": 500, "nf": 2})
    with pytest.raises(ValueError, match="no net for ports s"):
        circuits.embed(pair, "P", {"d1": "a", "d2": "b", "g1": "c", "g2": "d", "vss": "vss"})
