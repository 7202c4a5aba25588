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

    # Compare the flicker table written beside the nmos table
    if device == "nmos":
        columns, rows = table_numbers(tmp_path / "tt_nmos_flicker.txt")
        committed_columns, committed_rows = table_numbers(CASES / "tt_nmos_flicker.txt")
        assert columns == committed_columns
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


def test_pmos_sweep_and_flicker_match_committed_tables(found, tmp_path):
    print("a fresh tt build of pmos gives the committed small table and flicker table")
    tables.build(found["tt"], "pmos", tmp_path, small=True)
    for name in ("tt_pmos.txt", "tt_pmos_flicker.txt"):
        columns, rows = table_numbers(tmp_path / name)
        committed_columns, committed_rows = table_numbers(CASES / name)
        assert columns == committed_columns
        assert np.array_equal(rows, committed_rows)


def noise_lines(count, value="1.5e-06"):
    return "\n".join(f"inoise_spectrum[0] = {value}" for _ in range(count))


def test_flicker_output_reads():
    count = len(tables.FLICKER_VGS) * len(tables.L_UM)
    print(f"{count} printed noise densities give one row for each length and VGS")
    rows = tables.flicker_rows(noise_lines(count))
    assert len(rows) == count
    assert rows[0][2] == pytest.approx(1.5e-6 ** 2 * tables.FLICKER_HZ * tables.W_UM * rows[0][0])


@pytest.mark.parametrize("text, message", [
    (noise_lines(len(tables.FLICKER_VGS) * len(tables.L_UM) - 1), "printed 168 of 169"),
    (noise_lines(len(tables.FLICKER_VGS) * len(tables.L_UM), "0"), "positive"),
    (noise_lines(1, "1.5e-O6"), "garbled"),
], ids=["one missing", "zero density", "garbled"])
def test_bad_flicker_output_fails(text, message):
    print(f"ngspice noise output that is wrong fails with '{message}'")
    with pytest.raises(TableError, match=message):
        tables.flicker_rows(text)


def test_flicker_falls_as_one_over_f(tmp_path):
    print("the gate-referred noise at 10 Hz is flicker: its power falls tenfold to 100 Hz")
    deck = """flicker slope of one device
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 dc 0.3 ac 1
vd d 0 0.3
xm d g 0 0 sg13_lv_nmos w=1u l=1u ng=1
h1 o 0 vd 1
.control
set num_threads=1
noise v(o) vg dec 1 10 100
setplot previous
print inoise_spectrum[0] inoise_spectrum[1]
.endc
.end
"""
    out = tables.run_ngspice(deck, tmp_path / "slope")
    values = [float(v) for v in re.findall(r"^inoise_spectrum\[\d\] = (\S+)", out, re.M)]
    assert len(values) == 2
    ratio = (values[0] / values[1]) ** 2
    print(f"power at 10 Hz over power at 100 Hz: {ratio:.2f}")
    assert ratio == pytest.approx(10, rel=0.10)


@pytest.mark.parametrize("text, message", [
    ("imag(i(v0))/(2*pi*1meg) = 1.5e-13\nimag(i(v1))/(2*pi*1meg) = 1.5e-1O", "garbled capacitance"),
    ("imag(i(v0))/(2*pi*1meg) = 1.5e-13", "printed 1 of 2"),
], ids=["garbled", "one missing"])
def test_bad_cmim_output_fails(text, message):
    print(f"ngspice capacitance output that is wrong fails with '{message}'")
    with pytest.raises(TableError, match=message):
        tables.cmim_densities(text)
