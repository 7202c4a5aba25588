"""Floating-plate capacitances from an extracted netlist"""

import re
from pathlib import Path

import pytest

from manhattan.ctia import plates
from manhattan.sizing.tables import run_ngspice

CASE = Path(__file__).resolve().parent / "cases" / "plates" / "two_plates.spice"
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "ctia.spice"


def test_couplings_sum_each_other_net():
    print("t1's pieces sum to 2 fF to a, 1.5 fF to vss and 0.3 fF to t2, in either node order, "
          "and its own pieces and other subcircuits count nothing")
    found = plates.capacitors(CASE, "ctia")
    t1 = plates.couplings(found, "t1")
    assert t1 == pytest.approx({"a": 2e-15, "vss": 1.5e-15, "t2": 0.3e-15})
    t2 = plates.couplings(found, "t2")
    assert t2 == pytest.approx({"b": 4e-15, "t1": 0.3e-15, "xdut_x1": 0.25e-15})


def test_report_lists_the_largest_first():
    lines = plates.report(CASE)
    print("\n".join(lines))
    assert lines[0] == "t1 total 3.80 fF"
    assert lines[1:4] == ["  t1 to a 2.000 fF", "  t1 to vss 1.500 fF", "  t1 to t2 0.300 fF"]
    assert lines[4] == "t2 total 4.55 fF"


@pytest.mark.parametrize("text, word", [
    (".subckt ctia t1 a\nC0 t1 a 2q\n.ends\n", "unparsed value"),
    (".subckt ctia t1 a\nC0 t1 a\n.ends\n", "3 fields"),
    (".subckt other t1 a\nC0 t1 a 2f\n.ends\n", "no subcircuit ctia"),
    (".subckt ctia t1 a\nC0 t2 a 2f\n.ends\n", "no capacitor joins t1"),
])
def test_garbled_netlists_fail(tmp_path, text, word):
    print(f"a netlist that {word} fails")
    path = tmp_path / "ctia.spice"
    path.write_text(text)
    with pytest.raises(plates.NetlistError, match=word):
        plates.report(path)


def test_missing_netlist_fails_with_a_message(tmp_path, capsys):
    print("the command on a missing netlist exits 1 and names it")
    assert plates.main([str(tmp_path / "none.spice")]) == 1
    assert "none.spice cannot be read" in capsys.readouterr().err


def ac_total(path, net, folder):
    """A net's capacitance to every other net by an ngspice AC run of the netlist's R and C alone,
    with every node of other nets held at ground."""
    lines, inside, nodes = [], False, set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt" and words[1] == "ctia":
            inside = True
        elif words and words[0] == ".ends":
            inside = False
        elif inside and words and words[0][0] in "CR":
            lines.append(" ".join(words[:4]))
            nodes |= {words[1], words[2]}
    held = sorted(node for node in nodes if plates.net_of(node) != net)
    deck = ["* Capacitance of one net by AC", *lines, f"vdrive {net} 0 dc 0 ac 1"]
    deck += [f"vhold{k} {node} 0 0" for k, node in enumerate(held)]
    deck += [".control", "ac lin 1 1k 1k", "print abs(i(vdrive))/(2*3.14159265358979*1e3)",
             ".endc", ".end"]
    output = run_ngspice("\n".join(deck) + "\n", folder)
    found = re.search(r"^abs\(i\(vdrive\)\)\S*\s*=\s*(\S+)", output, re.M)
    if not found:
        raise AssertionError(f"ngspice printed no current:\n{output[-500:]}")
    return float(found.group(1))


@pytest.mark.parametrize("net", plates.PLATES)
def test_extracted_plates_against_an_ac_run(tmp_path, net):
    print(f"{net} of the extracted CTIA: the summed capacitors against ngspice's AC current, "
          "within 1 %")
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extracted writes it"
    summed = sum(plates.couplings(plates.capacitors(EXTRACTED, "ctia"), net).values())
    measured = ac_total(EXTRACTED, net, tmp_path / "ac")
    print(f"  summed {summed * 1e15:.3f} fF, AC {measured * 1e15:.3f} fF")
    assert measured == pytest.approx(summed, rel=0.01)
