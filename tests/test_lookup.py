"""Reading and interpolating gm/ID tables"""

import math
from pathlib import Path

import pytest

from manhattan.sizing.lookup import FlickerTable, MosTable, read_cmim
from manhattan.sizing.tables import COLUMNS, QUANTITIES, TableError

CASES = Path(__file__).parent / "cases" / "tables"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def nmos():
    return MosTable(CASES / "tt_nmos.txt")


def edited_copy(tmp_path, name, edit):
    """Copy a committed table into tmp_path and let edit change its lines."""
    lines = (CASES / name).read_text().splitlines()
    edit(lines)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def row_index(lines, prefix):
    return next(k for k, line in enumerate(lines) if line.startswith(prefix))


def set_field(lines, prefix, column, text):
    k = row_index(lines, prefix)
    fields = lines[k].split()
    fields[column] = text
    lines[k] = " ".join(fields)


# Edit a copy of the nmos table in one way each
def garble_number(lines):
    set_field(lines, "1 0 0.3 0.2 ", 5, "3l.07")


def drop_row(lines):
    del lines[row_index(lines, "2 0.4 0.6 0.35 ")]


def rename_column(lines):
    lines[2] = lines[2].replace("gm_id", "gmid")


def drop_header(lines):
    del lines[0:2]


def dip_current(lines):
    set_field(lines, "1 0 0.3 0.3 ", 4, "1e-12")


@pytest.mark.parametrize("device, prefix", [("nmos", "2 0.4 0.3 0.35 "), ("pmos", "4 0 0.6 0.5 ")])
def test_grid_point_equals_file_row(device, prefix):
    print(f"{device} at the grid point '{prefix.strip()}' reads back its file row")
    lines = (CASES / f"tt_{device}.txt").read_text().splitlines()
    values = [float(x) for x in lines[row_index(lines, prefix)].split()]
    l_um, vsb, vds, vgs = values[:4]
    table = MosTable(CASES / f"tt_{device}.txt")
    for quantity, expected in zip(QUANTITIES, values[4:]):
        assert table(quantity, l_um, vgs, vds, vsb) == pytest.approx(expected, rel=1e-12)


def test_linear_quantity_halfway_lies_between(nmos):
    print("gm_id at VGS 0.305 V is the mean of its values at 0.30 and 0.31 V")
    low, high = nmos("gm_id", 1.0, 0.30, 0.3), nmos("gm_id", 1.0, 0.31, 0.3)
    middle = nmos("gm_id", 1.0, 0.305, 0.3)
    assert min(low, high) < middle < max(low, high)
    assert middle == pytest.approx((low + high) / 2, rel=1e-12)


def test_current_halfway_is_geometric_mean(nmos):
    print("id_w at VGS 0.305 V is the geometric mean of its values at 0.30 and 0.31 V")
    low, high = nmos("id_w", 1.0, 0.30, 0.3), nmos("id_w", 1.0, 0.31, 0.3)
    assert nmos("id_w", 1.0, 0.305, 0.3) == pytest.approx(math.sqrt(low * high), rel=1e-9)


@pytest.mark.parametrize("target, l_um, vds, vsb", [
    (1e-9, 1.0, 0.3, 0.0), (2.5e-7, 2.0, 0.25, 0.2), (1e-6, 4.0, 0.6, 0.4),
])
def test_vgs_for_inverts_current(nmos, target, l_um, vds, vsb):
    print(f"vgs_for inverts id_w = {target:g} A/um at L {l_um} um, VDS {vds} V, VSB {vsb} V")
    vgs = nmos.vgs_for("id_w", target, l_um, vds, vsb)
    assert nmos("id_w", l_um, vgs, vds, vsb) == pytest.approx(target, rel=1e-6)


@pytest.mark.parametrize("target, l_um, vds, vsb", [
    (20.0, 1.0, 0.3, 0.0), (10.0, 2.0, 0.25, 0.2), (6.0, 4.0, 0.6, 0.4),
])
def test_vgs_for_inverts_falling_gm_id(nmos, target, l_um, vds, vsb):
    print(f"vgs_for inverts gm_id = {target} S/A on its falling side at L {l_um} um, VDS {vds} V")
    vgs = nmos.vgs_for("gm_id", target, l_um, vds, vsb)
    assert nmos("gm_id", l_um, vgs, vds, vsb) == pytest.approx(target, rel=1e-6)

    # Check the falling side by a step up in VGS
    assert nmos("gm_id", l_um, vgs + 0.005, vds, vsb) < target


@pytest.mark.parametrize("device, l_um", [("nmos", 1.0), ("pmos", 2.0)])
def test_weak_inversion_gm_id(device, l_um):
    table = MosTable(CASES / f"tt_{device}.txt")
    thermal = BOLTZMANN * (table.temp + 273.15) / CHARGE

    # Take n from the subthreshold slope
    low, high = table("id_w", l_um, 0.075, 0.3), table("id_w", l_um, 0.125, 0.3)
    slope = 0.05 / math.log(high / low)
    n = slope / thermal
    expected = 1 / (n * thermal)
    found = table("gm_id", l_um, 0.1, 0.3)
    print(f"{device} L {l_um} um at VGS 0.1 V: n = {n:.3f}, gm_id {found:.2f} S/A "
          f"against 1/(n U_T) = {expected:.2f} S/A")
    assert found == pytest.approx(expected, rel=0.10)

    # Bound n, which a wrong temperature in the header would move
    assert 1.0 < n < 1.6


def test_missing_table_fails(tmp_path):
    print("a missing table file fails")
    with pytest.raises(TableError, match="missing"):
        MosTable(tmp_path / "tt_nmos.txt")


@pytest.mark.parametrize("edit, message", [
    (garble_number, f"not {len(COLUMNS)} numbers"),
    (drop_row, "rows, not the .* of a full grid"),
    (rename_column, "has columns .* gmid"),
    (drop_header, "no table header"),
    (dip_current, "does not rise with VGS"),
], ids=["garbled number", "row removed", "wrong column", "no header", "current dips"])
def test_bad_table_fails(tmp_path, edit, message):
    print(f"a table edited by {edit.__name__} fails with '{message}'")
    with pytest.raises(TableError, match=message):
        MosTable(edited_copy(tmp_path, "tt_nmos.txt", edit))


def test_edited_copy_unchanged_reads(tmp_path):
    print("an unedited copy of the nmos table reads, so the edits alone cause the failures")
    assert MosTable(edited_copy(tmp_path, "tt_nmos.txt", lambda lines: None)).axes[0] == [1, 2, 3, 4, 6]


@pytest.mark.parametrize("vds, word", [(1.201, "1.2010"), (0.049, "0.0490")])
def test_vds_off_grid_fails(nmos, vds, word):
    print(f"VDS {vds} V just past the grid fails")
    with pytest.raises(TableError, match=f"VDS = {word} V is outside"):
        nmos("gm_id", 1.0, 0.3, vds)


def test_vds_at_grid_top_passes(nmos):
    print("VDS exactly 1.2 V at the top of the grid passes")
    assert nmos("gm_id", 1.0, 0.3, 1.2) > 0


def test_length_off_grid_fails(nmos):
    print("L 1.5 um is not in the small table and fails")
    with pytest.raises(TableError, match="L = 1.5 um is not on the grid"):
        nmos("gm_id", 1.5, 0.3, 0.3)


def test_unreachable_current_fails(nmos):
    top = nmos("id_w", 1.0, 0.7, 0.3)
    print(f"id_w above the grid's largest {top:.3g} A/um at L 1 um fails")
    with pytest.raises(TableError, match="id_w = .* is not reached"):
        nmos.vgs_for("id_w", 2 * top, 1.0, 0.3)


def test_cmim_densities_match_the_kit():
    area, edge = read_cmim(CASES / "tt_cmim.txt")
    print(f"cap_cmim at tt: {area * 1e15:.4g} fF/um^2 and {edge * 1e18:.4g} aF/um "
          "against the kit's 1.5 fF/um^2 and 40 aF/um")
    assert area == pytest.approx(1.5e-15, rel=0.01)
    assert edge == pytest.approx(40e-18, rel=0.10)


def test_missing_cmim_table_fails(tmp_path):
    print("a missing cap_cmim table fails")
    with pytest.raises(TableError, match="missing"):
        read_cmim(tmp_path / "tt_cmim.txt")


def garble_cmim(lines):
    lines[3] = lines[3].replace("e-15", "e-1S")


def double_cmim(lines):
    lines.append(lines[3])


@pytest.mark.parametrize("edit, message", [
    (garble_cmim, "not a number"),
    (double_cmim, "not one row"),
], ids=["garbled", "two rows"])
def test_bad_cmim_table_fails(tmp_path, edit, message):
    print(f"a cap_cmim table edited by {edit.__name__} fails with '{message}'")
    with pytest.raises(TableError, match=message):
        read_cmim(edited_copy(tmp_path, "tt_cmim.txt", edit))


@pytest.fixture(scope="module")
def flicker():
    return FlickerTable(CASES / "tt_nmos_flicker.txt")


def test_flicker_grid_point_equals_file_row(flicker):
    print("flicker at L = 2 um, VGS = 0.3 V equals its row of the file")
    row = next(line for line in (CASES / "tt_nmos_flicker.txt").read_text().splitlines()
               if line.startswith("2 0.3 "))
    assert flicker(2.0, 0.3) == pytest.approx(float(row.split()[2]), rel=1e-9)


def test_flicker_halfway_is_geometric_mean(flicker):
    print("flicker halfway between two VGS points is their geometric mean")
    expected = math.sqrt(flicker(1.0, 0.3) * flicker(1.0, 0.35))
    assert flicker(1.0, 0.325) == pytest.approx(expected, rel=1e-9)


# Edit a copy of the flicker table in one way each
def garble_flicker(lines):
    set_field(lines, "1 0.3 ", 2, "2.2e-1O")


def drop_flicker_row(lines):
    del lines[row_index(lines, "4 0.5 ")]


def zero_flicker(lines):
    set_field(lines, "2 0.4 ", 2, "0")


def rename_flicker_column(lines):
    lines[2] = lines[2].replace("flicker_v2um2", "flicker")


@pytest.mark.parametrize("edit, message", [
    (garble_flicker, "not 3 numbers"),
    (drop_flicker_row, "full grid"),
    (zero_flicker, "not positive"),
    (rename_flicker_column, "has columns"),
    (drop_header, "no table header"),
], ids=["garbled number", "row removed", "zero density", "wrong column", "no header"])
def test_bad_flicker_table_fails(tmp_path, edit, message):
    print(f"a flicker table edited by {edit.__name__} fails with '{message}'")
    with pytest.raises(TableError, match=message):
        FlickerTable(edited_copy(tmp_path, "tt_nmos_flicker.txt", edit))


def test_missing_flicker_table_fails(tmp_path):
    print("a missing flicker table fails")
    with pytest.raises(TableError, match="missing"):
        FlickerTable(tmp_path / "tt_nmos_flicker.txt")


@pytest.mark.parametrize("l, vgs, word", [(1.5, 0.3, "L = 1.5"), (1.0, 0.701, "VGS = 0.7010"),
                                          (1.0, 0.099, "VGS = 0.0990")])
def test_flicker_off_grid_fails(flicker, l, vgs, word):
    print(f"flicker at L = {l} um, VGS = {vgs} V is off the grid and fails")
    with pytest.raises(TableError, match=word):
        flicker(l, vgs)


def drop_temperature(lines):
    lines[1] = lines[1].replace(" temp 27", "")


def garble_temperature(lines):
    lines[1] = lines[1].replace(" temp 27", " temp 2x7")


@pytest.mark.parametrize("edit, message", [(drop_temperature, "no corner or no temperature"),
                                           (garble_temperature, "temperature that is not a number")],
                         ids=["no temperature", "garbled temperature"])
def test_header_without_temperature_fails(tmp_path, edit, message):
    print(f"a table edited by {edit.__name__} fails, because the 4 U_T floors need the temperature")
    with pytest.raises(TableError, match=message):
        MosTable(edited_copy(tmp_path, "tt_nmos.txt", edit))
    with pytest.raises(TableError, match=message):
        FlickerTable(edited_copy(tmp_path, "tt_nmos_flicker.txt", edit))


def test_cmim_of_another_corner_fails():
    print("a cap_cmim table read for the slow corner but holding tt fails")
    with pytest.raises(TableError, match="holds corner tt, not slow"):
        read_cmim(CASES / "tt_cmim.txt", "slow")
