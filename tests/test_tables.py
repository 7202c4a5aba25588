"""gm/ID table generation by ngspice"""

import re
from pathlib import Path

import numpy as np
import pytest

from manhattan.sizing import tables
from manhattan.sizing.lookup import MosTable
from manhattan.sizing.tables import TableError

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "ctia.limits.toml"
CASES = Path(__file__).parent / "cases" / "tables"


@pytest.fixture(scope="module")
def found():
    return tables.corners(LIMITS)


def table_numbers(path):
    """The column line and the numeric rows of a table file."""
    lines = Path(path).read_text().splitlines()
    return lines[2], np.loadtxt(path, skiprows=3, ndmin=2)


def sources(deck):
    """Every value that the deck sets on each source, in order."""
    values = {}
    for name, value in re.findall(r"^alter (\w+) dc = (\S+)$", deck, re.M):
        values.setdefault(name, []).append(float(value))
    stop, step = re.search(r"^dc vg 0 (\S+) (\S+)$", deck, re.M).groups()
    values["vg"] = [float(stop), float(step)]
    return values


def write_sweep(path, rows, count=1, garble=False):
    """A wrdata file of the given number of rows for count lengths."""
    names = ["v-sweep"] + [f"q{k}" for k in range(6 * count)]
    body = [" ".join(f"{0.01 * r + k:.8e}" for k in range(len(names))) for r in range(rows)]
    if garble:
        body[7] = body[7].replace("e+00", "e+0O", 1)
    path.write_text("\n".join([" ".join(names)] + body) + "\n")
    return path


def test_corners_from_the_limits_file(found):
    print("corners: tt, slow and fast from the limits file and the crossing slow_cap_bcs")
    assert set(found) == {"tt", "slow", "fast", "slow_cap_bcs"}
    assert found["tt"]["process"] == "tt" and found["tt"]["temp"] == 27
    assert found["slow_cap_bcs"] == dict(found["slow"], name="slow_cap_bcs", cap="bcs")
    assert found["slow"]["cap"] == "wcs"


def test_missing_limits_file_fails(tmp_path):
    print("a missing limits file fails")
    with pytest.raises(TableError, match="is missing"):
        tables.corners(tmp_path / "ctia.limits.toml")


def test_limits_without_corners_fail(tmp_path):
    print("a limits file without [[corner]] fails")
    path = tmp_path / "ctia.limits.toml"
    path.write_text('kind = "analog"\n\n[[spec]]\nname = "ota_gain"\nmin = 55\n')
    with pytest.raises(TableError, match=r"has no \[\[corner\]\]"):
        tables.corners(path)


def test_pmos_deck_signs(found):
    print("the pmos deck drives gate and drain negative, bulk positive, and names sg13_lv_pmos")
    deck = tables.mos_deck(found["tt"], "pmos")
    values = sources(deck)
    assert "sg13_lv_pmos" in deck and "sg13_lv_nmos" not in deck
    assert all(v < 0 for v in values["vd"]) and all(v < 0 for v in values["vg"])

    # Reverse-bias the n-well with the source at ground
    assert all(v >= 0 for v in values["vb"]) and max(values["vb"]) == 0.4


def test_nmos_deck_signs(found):
    print("the nmos deck drives gate and drain positive, bulk negative, and names sg13_lv_nmos")
    deck = tables.mos_deck(found["tt"], "nmos")
    values = sources(deck)
    assert "sg13_lv_nmos" in deck and "sg13_lv_pmos" not in deck
    assert all(v > 0 for v in values["vd"]) and all(v > 0 for v in values["vg"])
    assert all(v <= 0 for v in values["vb"]) and min(values["vb"]) == -0.4


@pytest.mark.parametrize("device", ["nmos", "cmim"])
def test_sweep_matches_committed_table(found, tmp_path, device):
    print(f"a fresh tt sweep of {device} gives the committed small table's numbers")
    path = tables.build(found["tt"], device, tmp_path, small=True)
    columns, rows = table_numbers(path)
    committed_columns, committed_rows = table_numbers(CASES / f"tt_{device}.txt")
    assert columns == committed_columns
    assert rows.shape == committed_rows.shape
    assert np.array_equal(rows, committed_rows)


def test_full_sweep_file_reads(tmp_path):
    print(f"a sweep file of {len(tables.VGS)} rows of 7 columns reads")
    path = write_sweep(tmp_path / "sweep_0_0.txt", len(tables.VGS))
    assert tables.read_sweep(path, 1).shape == (len(tables.VGS), 7)


def test_sweep_file_with_missing_row_fails(tmp_path):
    print("a sweep file one row short fails")
    path = write_sweep(tmp_path / "sweep_0_0.txt", len(tables.VGS) - 1)
    with pytest.raises(TableError, match="does not hold 121 rows"):
        tables.read_sweep(path, 1)


def test_sweep_file_with_garbled_value_fails(tmp_path):
    print("a sweep file with a garbled value fails")
    path = write_sweep(tmp_path / "sweep_0_0.txt", len(tables.VGS), garble=True)
    with pytest.raises(TableError):
        tables.read_sweep(path, 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("ngspice missing from PATH fails")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        tables.run_ngspice("empty deck\n.end\n", tmp_path / "run")


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    print("an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        tables.run_ngspice("empty deck\n.end\n", tmp_path / "run")


def test_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    print("a PDK_ROOT without ihp-sg13g2 fails")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="ihp-sg13g2 is not installed"):
        tables.run_ngspice("empty deck\n.end\n", tmp_path / "run")


def test_operating_point_matches_table(tmp_path):
    table = MosTable(CASES / "tt_nmos.txt")
    current, width, vds, vsb = 0.4e-6, 0.84, 0.6, 0.3

    # Predict VGS and gm from the table
    vgs = table.vgs_for("id_w", current / width, 1.0, vds, vsb)
    gm = table("gm_id", 1.0, vgs, vds, vsb) * current

    # Simulate the device at those voltages
    deck = "\n".join([
        "Operating point of sg13_lv_nmos against the gm/ID table",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vg g 0 {vgs:.6f}", f"vd d 0 {vds}", "vs s 0 0", f"vb b 0 {-vsb}",
        "xm d g s b sg13_lv_nmos w=0.84u l=1u ng=2",
        ".control", "set num_threads=1", "op",
        "print @n.xm.nsg13_lv_nmos[ids] @n.xm.nsg13_lv_nmos[gm]",
        ".endc", ".end"]) + "\n"
    printed = dict(re.findall(r"\[(ids|gm)\] = (\S+)", tables.run_ngspice(deck, tmp_path / "op")))
    simulated_current, simulated_gm = float(printed["ids"]), float(printed["gm"])
    print(f"nmos 2 x 0.42/1 um at VGS {vgs:.4f} V: ID {simulated_current * 1e6:.4f} uA against "
          f"{current * 1e6:.4f} uA, gm {simulated_gm * 1e6:.3f} uS against {gm * 1e6:.3f} uS")
    assert simulated_current == pytest.approx(current, rel=0.10)
    assert simulated_gm == pytest.approx(gm, rel=0.10)
