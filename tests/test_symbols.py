"""xschem symbols"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from manhattan import cells
from manhattan.netlist import Circuit
from manhattan.views import symbol
from manhattan.views.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views" / "symbols"

# Restate the port directions apart from the writer's table
EXPECTED = {
    "ota_folded_cascode": {"inp": "in", "inn": "in", "out": "out", "vbn": "in", "vbp": "in",
                           "vcn": "in", "vcp": "in", "vdd": "inout", "vss": "inout"},
    "ota_bias": {"vbn": "out", "vbp": "inout", "vcn": "out", "vcp": "out",
                 "vdd": "inout", "vss": "inout"},
    "ctia": {"in": "inout", "out": "out", "vref": "in", "vbn": "in", "vbp": "in", "vcn": "in",
             "vcp": "in", "pos_int": "in", "pos_int_b": "in", "neg_int": "in", "neg_int_b": "in",
             "sel1": "in", "sel1_b": "in", "sel2": "in", "sel2_b": "in",
             "vdd": "inout", "vss": "inout"},
}
PORTS = {"in": "ipin", "out": "opin", "inout": "iopin"}
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$")


def pins(text):
    """Name, direction, number and centre of each pin record, in file order."""
    found = []
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            left, top, right, bottom = (float(v) for v in match.group(1, 2, 3, 4))
            attributes = dict(pair.split("=", 1) for pair in match.group(5).split())
            found.append((attributes["name"], attributes["dir"], int(attributes["sim_pinnumber"]),
                          ((left + right) / 2, (top + bottom) / 2)))
    return found


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert main(["--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def xschem():
    path = shutil.which("xschem")
    if path is None:
        pytest.fail("xschem is not on PATH, so the symbols cannot be read back")
    return path


def test_committed_symbols_are_fresh(fresh):
    print(f"views/symbols/*.sym equal a fresh python -m manhattan.views in {fresh}")
    committed = sorted(p.name for p in VIEWS.glob("*.sym"))
    written = sorted(p.name for p in fresh.glob("*.sym"))
    assert committed == written == sorted(f"{name}.sym" for name in EXPECTED)
    for name in written:
        assert (VIEWS / name).read_text() == (fresh / name).read_text(), (
            f"views/symbols/{name} differs from a fresh write; run make views and copy it")


@pytest.mark.parametrize("name", list(EXPECTED))
def test_symbol_starts_with_its_generator(name):
    print(f"{name}: the first record names python -m manhattan.views")
    lines = (VIEWS / f"{name}.sym").read_text().splitlines()
    assert lines[0].startswith("v {xschem version=")
    assert "python -m manhattan.views" in lines[1] and "Do not edit" in lines[1]


@pytest.mark.parametrize("name", list(EXPECTED))
def test_pins_follow_the_ports(name):
    print(f"{name}: pins in file and sim_pinnumber order equal the subcircuit ports")
    ports = cells.schematic(name).ports
    found = pins((VIEWS / f"{name}.sym").read_text())
    assert [pin[0] for pin in found] == ports
    assert [pin[2] for pin in found] == list(range(1, len(ports) + 1))
    assert {pin[0]: pin[1] for pin in found} == EXPECTED[name]


@pytest.mark.parametrize("name", list(EXPECTED))
def test_xschem_netlists_the_ports_in_order(xschem, tmp_path, name):
    print(f"{name}: xschem netlists one instance with its nets in port order")
    ports = cells.schematic(name).ports
    found = pins((VIEWS / f"{name}.sym").read_text())

    # Tie a schematic port of the matching direction to each pin
    records = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
               f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (pin, direction, _, (x, y)) in enumerate(found, start=1):
        records.append(f"C {{devices/{PORTS[direction]}.sym}} {x:g} {y:g} 0 0 "
                       f"{{name=p{index} lab=n_{pin}}}")
    schematic = tmp_path / "top.sch"
    schematic.write_text("\n".join(records) + "\n")

    # Run xschem without X, with a library path of views/symbols and its own devices
    rc = tmp_path / "xschemrc"
    rc.write_text(f'set XSCHEM_LIBRARY_PATH "{VIEWS}:$XSCHEM_SHAREDIR/xschem_library"\n')
    home = tmp_path / "home"
    home.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    env["HOME"] = str(home)
    command = [xschem, "-q", "-x", "-n", "-s", "-o", str(tmp_path), "--netlist_filename", "top.spice",
               "--rcfile", str(rc), str(schematic)]
    print(" ".join(command))
    run = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "top.spice"
    assert run.returncode == 0 and netlist.is_file(), (
        f"xschem exited {run.returncode}: {run.stdout}{run.stderr}")

    # Compare the instance line with the ports, after joining xschem's continuation lines
    text = netlist.read_text()
    print(text)
    joined = text.replace("\n+ ", " ").splitlines()
    expected = " ".join(["x1"] + [f"n_{port}" for port in ports] + [name])
    assert expected in joined, f"no line {expected!r} in the netlist"
    assert f"* {name} is defined in build/netlist/{name}.spice" in text
    assert f".subckt {name}" not in text


def test_ctia_symbol_gives_vref():
    print("ctia: the symbol carries the reference voltage of 0.57 V")
    assert "T {vref = 0.57 V +/- 10 mV}" in (VIEWS / "ctia.sym").read_text()


def test_port_without_placement_is_refused():
    print("ota_bias with an extra port vref: the writer refuses it")
    circuit = cells.schematic("ota_bias")
    garbled = Circuit(circuit.name, circuit.ports + ["vref"], circuit.devices)
    with pytest.raises(ValueError, match="ports without a placement: \\['vref'\\]"):
        symbol.symbol_text(garbled, {**EXPECTED["ota_bias"], "vref": "in"})


def test_missing_port_is_refused():
    print("ota_folded_cascode without vcp: the writer refuses a pin with no port")
    circuit = cells.schematic("ota_folded_cascode")
    garbled = Circuit(circuit.name, [p for p in circuit.ports if p != "vcp"], circuit.devices)
    directions = {p: d for p, d in EXPECTED["ota_folded_cascode"].items() if p != "vcp"}
    with pytest.raises(ValueError, match="placements without a port: \\['vcp'\\]"):
        symbol.symbol_text(garbled, directions)


def test_bad_direction_is_refused():
    print("ota_bias with vdd marked as supply: the writer accepts only in, out or inout")
    with pytest.raises(ValueError, match="in, out or inout"):
        symbol.symbol_text(cells.schematic("ota_bias"), {**EXPECTED["ota_bias"], "vdd": "supply"})


def test_cell_without_symbol_is_refused(tmp_path):
    print("cmos_switch_min has no symbol placement: the writer refuses it")
    with pytest.raises(ValueError, match="no symbol placement"):
        symbol.write_symbol(cells.schematic("cmos_switch_min"), {}, tmp_path / "cmos_switch_min.sym")
    assert not (tmp_path / "cmos_switch_min.sym").exists()


@pytest.mark.parametrize("arguments", [["no_such_cell"], ["cmos_switch_min"], ["--bogus"]])
def test_command_exits_2_on_a_bad_argument(tmp_path, arguments):
    print(f"python -m manhattan.views {' '.join(arguments)}: exit 2 and nothing written")
    run = subprocess.run([sys.executable, "-m", "manhattan.views", "--out", str(tmp_path), *arguments],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2, run.stdout + run.stderr
    assert not list(tmp_path.glob("*.sym"))
