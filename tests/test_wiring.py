"""Wiring capacitance of extracted nets"""

from pathlib import Path

import pytest

from manhattan.datasheet import wiring

ROOT = Path(__file__).resolve().parent
CASE = ROOT / "cases" / "wiring" / "two_nets.spice"


def test_hand_case():
    print("out: 1 + 2.5 fF, x2: 1 + 0.5 fF, the total counts each capacitor once (4 fF)")
    per_net, total = wiring.capacitances(CASE)
    assert per_net["out"] == pytest.approx(3.5)
    assert per_net["x2"] == pytest.approx(1.5)
    assert per_net["vss"] == pytest.approx(2.5)
    assert total == pytest.approx(4.0)


def test_command_prints_the_nets(capsys):
    print("the command prints each asked net and the total")
    assert wiring.main([str(CASE), "x2", "out"]) == 0
    assert capsys.readouterr().out.splitlines()[-3:] == ["x2 = 1.50 fF", "out = 3.50 fF", "total = 4.00 fF"]


@pytest.mark.parametrize("text, word", [
    ("Cw0 a b\n", "two nodes and a value"),
    ("Cw0 a b 1q\n", "no value"),
    ("* no capacitor\nRw0 a b 10\n", "no capacitor"),
])
def test_garbled_netlist_fails(tmp_path, text, word):
    print(f"a netlist with {text.strip()!r} fails")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=word):
        wiring.capacitances(path)


def test_missing_netlist_and_net_fail(tmp_path, capsys):
    print("a missing netlist and a net with no capacitor each exit 1")
    assert wiring.main([str(tmp_path / "none.spice"), "out"]) == 1
    assert wiring.main([str(CASE), "out", "y1"]) == 1
    assert "no capacitor on y1" in capsys.readouterr().err
