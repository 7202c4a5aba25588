"""OTA, bias and CTIA sizing"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from manhattan.sizing import checks, ctia, ota
from manhattan.sizing.__main__ import MODELS, main, rounded
from manhattan.sizing.lookup import FlickerTable, MosTable, read_cmim
from manhattan.sizing.mismatch import Pelgrom, read_pelgrom
from manhattan.sizing.tables import TableError, run_ngspice

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "tables"
LIMITS = ROOT / "signoff" / "ctia.limits.toml"
OTA_SIZING = ROOT / "sizing" / "ota_folded_cascode.toml"
CTIA_SIZING = ROOT / "sizing" / "ctia.toml"
KINDS = {model: kind for kind, model in MODELS.items()}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Split the groups into those that bias copies follow and the rest
COPIED = list(dict.fromkeys(copied for copied, _ in ota.MIRRORED.values()))
UNCOPIED = [name for name in ota.GROUPS if name not in COPIED]


@pytest.fixture(scope="module")
def tables():
    found = {kind: MosTable(CASES / f"tt_{kind}.txt") for kind in MODELS}
    found.update({f"{kind}_flicker": FlickerTable(CASES / f"tt_{kind}_flicker.txt") for kind in MODELS})
    return found


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(OTA_SIZING.read_text())


@pytest.fixture(scope="module")
def sizes(committed):
    """Size objects of every device in the committed file."""
    devices = dict(committed["ota_folded_cascode"], **committed["ota_bias"])
    return {name: ota.Size(KINDS[d["model"]], d["w_um"], d["l_um"], d["nf"]) for name, d in devices.items()}


@pytest.fixture(scope="module")
def ota_figures(tables, sizes):
    return ota.evaluate(tables, sizes, 1.2, 27)


@pytest.fixture(scope="module")
def ctia_figures(ota_figures):
    area, edge = read_cmim(CASES / "tt_cmim.txt")
    return ctia.evaluate(area, edge, ctia.units_per_capacitor(area, edge), ota_figures, 27)


@pytest.fixture(scope="module")
def rows():
    return checks.spec_rows(LIMITS)


def limits_without(tmp_path, name):
    """A copy of the locked limits file without one [[spec]] row."""
    blocks = LIMITS.read_text().split("[[spec]]")
    path = tmp_path / "ctia.limits.toml"
    path.write_text("[[spec]]".join(block for block in blocks if f'name = "{name}"' not in block))
    return path


def device(name, drain, gate, source, bulk, entry):
    """An sg13_lv_nmos instance line at a committed size."""
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_nmos "
            f"w={round(entry['w_um'] * entry['nf'], 3)}u l={entry['l_um']}u ng={entry['nf']}")


def printed(stdout, name):
    """Every value that ngspice printed for one name, in order."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", stdout, re.M)]


@pytest.mark.parametrize("gain, count", [(49.99, 1), (50.01, 0), (50.0, 0)])
def test_edge_gain_floor(gain, count):
    print(f"an edge gain of {gain} dB at slow gives {count} misses")
    misses = checks.edge_gain({"tt": {"gain_edge_db": 55.0}, "slow": {"gain_edge_db": gain}})
    assert len(misses) == count
    assert all("slow" in miss and "tt" not in miss for miss in misses)


@pytest.mark.parametrize("lowest, expected", [(True, ("slow", 54.7)), (False, ("fast", 66.9))],
                         ids=["lowest", "highest"])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")], ids=["slow first", "fast first"])
def test_worst_ignores_order(order, lowest, expected):
    print(f"worst {'lowest' if lowest else 'highest'} gain_db with corners in the order {order}")
    values = {"slow": {"gain_db": 54.7}, "fast": {"gain_db": 66.9}}
    assert checks.worst({name: values[name] for name in order}, "gain_db", lowest) == expected


def test_worst_of_no_corner_fails():
    print("worst over no corner fails")
    with pytest.raises(ValueError, match="no corner holds gain_db"):
        checks.worst({}, "gain_db")


def test_worst_of_missing_figure_fails():
    print("worst over a corner without the figure fails")
    with pytest.raises(ValueError, match="corner fast has no figure gain_db"):
        checks.worst({"slow": {"gain_db": 54.7}, "fast": {"pm_deg": 83.0}}, "gain_db")


def at_limits(rows):
    """Figures of one corner that sit exactly at every limit."""
    floor = 4 * BOLTZMANN * 300.15 / CHARGE * 1e3
    figures = {key: rows[name].get("min", rows[name].get("max")) for name, key in checks.ROWS.items()}
    figures.update(gain_edge_db=50.0, edge_error_mv=checks.edge_error_limit(rows),
                   input_cascode_vds_mv=floor, input_cascode_floor_mv=floor)
    return {"slow": figures}


def test_figures_at_limits_pass(rows):
    print("figures exactly at every limit give no miss")
    assert checks.all_misses(at_limits(rows), rows) == []


@pytest.mark.parametrize("key, step, word", [
    ("gain_db", -0.01, "ota_gain"),
    ("ugbw_mhz", -0.01, "ota_ugbw"),
    ("pm_deg", -0.01, "ota_phase_margin"),
    ("idd_ua", 0.01, "ota_supply_current"),
    ("dr_db", -0.01, "ctia_dynamic_range"),
    ("gain_edge_db", -0.01, "the edge gain"),
    ("edge_error_mv", 0.01, "the finite-gain error"),
    ("input_cascode_vds_mv", -0.01, "input cascode"),
])
def test_figure_past_limit_misses(rows, key, step, word):
    print(f"{key} moved {step:+} past its limit gives one miss naming {word}")
    figures = at_limits(rows)
    figures["slow"][key] += step
    misses = checks.all_misses(figures, rows)
    assert len(misses) == 1
    assert word in misses[0] and "slow" in misses[0]


def test_edge_error_limit(rows):
    print("the locked 0.5 % INL row allows a finite-gain error of 1.5 mV")
    assert rows["ctia_inl"]["max"] == 0.5
    assert checks.edge_error_limit(rows) == pytest.approx(1.5, rel=1e-12)


def test_missing_limits_file_fails(tmp_path):
    print("spec_rows on a missing limits file fails")
    with pytest.raises(TableError, match="is missing"):
        checks.spec_rows(tmp_path / "ctia.limits.toml")


@pytest.mark.parametrize("name", [*checks.ROWS, "ctia_inl"])
def test_limits_without_row_fail(tmp_path, name):
    print(f"spec_rows on a limits file without {name} fails")
    with pytest.raises(TableError, match=f"has no row {name}$"):
        checks.spec_rows(limits_without(tmp_path, name))


@pytest.mark.parametrize("name", UNCOPIED)
def test_group_size_follows_table(tables, committed, name):
    entry = committed["ota_folded_cascode"][name]
    area = committed["offset"].get(f"{name}_area_um2", 0.0)
    print(f"{name}: the tt table and a least area of {area} um2 give the committed "
          f"{entry['nf']} x {entry['w_um']}/{entry['l_um']} um")
    size = ota.size_group(tables, ota.GROUPS[name], area)
    assert (MODELS[size.kind], size.w, size.nf, size.l) == (entry["model"], entry["w_um"], entry["nf"], entry["l_um"])

    # Check that the offset area only ever widens a group beyond its gm/ID width
    assert ota.size_group(tables, ota.GROUPS[name]).total <= size.total + 1e-9


@pytest.mark.parametrize("name", COPIED)
def test_copied_group_keeps_its_width(tables, committed, name):
    entry = committed["ota_folded_cascode"][name]
    size = ota.size_group(tables, ota.GROUPS[name])
    total = entry["w_um"] * entry["nf"]
    print(f"{name}: the tt table gives {size.total:.2f} um, committed as {entry['nf']} x {entry['w_um']} um "
          f"= {total:.2f} um")
    assert (MODELS[size.kind], entry["l_um"]) == (entry["model"], size.l)
    assert entry["nf"] >= size.nf

    # Allow the finger floor to widen a group split too finely
    if entry["w_um"] == ota.FINGER_MIN:
        assert size.total / entry["nf"] <= ota.FINGER_MIN
    else:
        assert abs(total - size.total) <= entry["nf"] * ota.GRID / 2 + 1e-9


@pytest.mark.parametrize("name", ota.MIRRORED)
def test_bias_copy_is_count_of_fingers(committed, name):
    copied, current = ota.MIRRORED[name]
    entry, source = committed["ota_bias"][name], committed["ota_folded_cascode"][copied]
    count = source["nf"] * current / ota.GROUPS[copied].current
    print(f"{name}: {entry['nf']} fingers of {copied}'s {source['w_um']}/{source['l_um']} um "
          f"against {count:.6f} for {current * 1e9:.0f} nA")
    assert (entry["model"], entry["w_um"], entry["l_um"]) == (source["model"], source["w_um"], source["l_um"])
    assert entry["nf"] == pytest.approx(count, abs=1e-9)
    assert entry["id_ua"] == round(current * 1e6, 3)


def test_ota_figures_match_committed(committed, ota_figures):
    written = {key: value for key, value in committed["corner"]["tt"].items() if key not in ("vdd", "temp")}
    print(f"{len(written)} OTA figures at tt from the small tables equal the committed ones")
    assert {key: rounded(key, ota_figures[key]) for key in written} == written


def test_ctia_figures_match_committed(ctia_figures):
    corner = tomllib.loads(CTIA_SIZING.read_text())["corner"]["tt"]
    written = {key: value for key, value in corner.items() if key not in ("cap", "temp")}
    print(f"{len(written)} CTIA figures at tt from the small tables equal the committed ones")
    assert {key: rounded(key, ctia_figures[key]) for key in written} == written


def test_white_noise_counts_every_device(ota_figures):
    i_1 = ota_figures["i_tail_ua"] * 1e-6 / 2
    i_f, i_b = ota_figures["i_f_ua"] * 1e-6, ota_figures["i_b_ua"] * 1e-6
    gm1 = ota_figures["gm1_us"] * 1e-6
    density = math.sqrt(2 * 2 * CHARGE * (i_1 + i_f + i_b)) / gm1
    ratio = density ** 2 / (2 * 2 * CHARGE * i_1 / gm1 ** 2)
    print(f"noise at tt: {density * 1e9:.2f} nV/rtHz by hand against {ota_figures['noise_nv']:.2f}, "
          f"{ratio:.4f} times the pair's own power")
    assert ota_figures["noise_nv"] * 1e-9 == pytest.approx(density, rel=1e-9)

    # Check the folding source carries the pair and the branch
    assert ratio == pytest.approx(2 * i_f / i_1, rel=1e-9)


def test_ktc_and_dynamic_range(ctia_figures):
    ktc = math.sqrt(BOLTZMANN * 300.15 / (ctia_figures["c_ff"] * 1e-15))
    dynamic_range = 20 * math.log10(0.6 / (ctia_figures["noise_uv"] * 1e-6))
    print(f"kT/C at tt: {ktc * 1e6:.2f} uV by hand, dynamic range {dynamic_range:.3f} dB by hand")
    assert ctia_figures["ktc_uv"] * 1e-6 == pytest.approx(ktc, rel=1e-9)
    assert ctia_figures["dr_db"] == pytest.approx(dynamic_range, rel=1e-9)


def test_input_device_against_ngspice(committed, tmp_path):
    pair, corner = committed["ota_folded_cascode"]["pair"], committed["corner"]["tt"]
    source = corner["pair_source_mv"] * 1e-3
    vgs, vsb, vds = 0.57 - source, source, 1.2 - corner["foot_p_mv"] * 1e-3 - source
    current, gm = corner["i_tail_ua"] * 1e-6 / 2, corner["gm1_us"] * 1e-6

    # Simulate the pair device at its tt voltages
    deck = "\n".join([
        "Input device of the OTA at its tt operating point",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vg g 0 {vgs:.6f}", f"vd d 0 {vds:.6f}", "vs s 0 0", f"vb b 0 {-vsb:.6f}",
        device("pair", "d", "g", "s", "b", pair),
        ".control", "set num_threads=1", "op",
        "print @n.xpair.nsg13_lv_nmos[ids] @n.xpair.nsg13_lv_nmos[gm]",
        ".endc", ".end"]) + "\n"
    stdout = run_ngspice(deck, tmp_path / "pair")
    simulated_current = printed(stdout, "@n.xpair.nsg13_lv_nmos[ids]")[0]
    simulated_gm = printed(stdout, "@n.xpair.nsg13_lv_nmos[gm]")[0]
    print(f"pair at VGS {vgs:.4f} V, VDS {vds:.4f} V, VSB {vsb:.4f} V: ID {simulated_current * 1e6:.4f} uA "
          f"against {current * 1e6:.4f} uA, gm {simulated_gm * 1e6:.3f} uS against {gm * 1e6:.3f} uS")
    assert simulated_current == pytest.approx(current, rel=0.10)
    assert simulated_gm == pytest.approx(gm, rel=0.10)


def test_lower_output_half_against_ngspice(committed, tables, sizes, tmp_path):
    stage, bias, corner = committed["ota_folded_cascode"], committed["ota_bias"], committed["corner"]["tt"]
    r_down = ota.operating_point(tables, sizes, 1.2, 0.57)["r_down"]

    # Hold the mirror gate through a copy of the cascode, as the OTA does, so that the copy sits
    # near the mirror device's VDS. A plain diode at VDS = VGS copies about 7 % less current.
    deck = "\n".join([
        "Lower half of the OTA output stage at mid output",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vdd vdd 0 1.2",
        f"icn vdd vcn {bias['diode_vcn']['id_ua']}u",
        device("diode_vcn", "vcn", "vcn", "0", "0", bias["diode_vcn"]),
        f"ibranch vdd gate {corner['i_b_ua']}u",
        device("input", "gate", "vcn", "inner", "0", stage["nmos_cascode"]),
        device("copy", "inner", "gate", "0", "0", stage["mirror"]),
        device("mirror", "foot", "gate", "0", "0", stage["mirror"]),
        device("cascode", "drain", "vcn", "foot", "0", stage["nmos_cascode"]),
        "vdrain drain 0 0.57",
        ".control", "set num_threads=1", "set numdgt=12",
        "op", "print v(foot)",
        "alter vdrain dc = 0.565", "op", "print i(vdrain)",
        "alter vdrain dc = 0.575", "op", "print i(vdrain)",
        ".endc", ".end"]) + "\n"
    stdout = run_ngspice(deck, tmp_path / "lower")
    foot = printed(stdout, "v(foot)")[0] * 1e3
    low, high = printed(stdout, "i(vdrain)")
    resistance = 0.01 / abs(high - low)
    print(f"lower half at 0.57 V: foot {foot:.1f} mV against {corner['foot_n_mv']} mV, "
          f"R {resistance / 1e6:.1f} MOhm against {r_down / 1e6:.1f} MOhm")
    assert foot == pytest.approx(corner["foot_n_mv"], abs=15)
    assert resistance == pytest.approx(r_down, rel=0.25)


def test_units_per_capacitor():
    area, edge = read_cmim(CASES / "tt_cmim.txt")
    print(f"{ctia.units_per_capacitor(area, edge)} units of cap_cmim make each capacitor at tt")
    assert ctia.units_per_capacitor(area, edge) == 4


def test_halved_area_density_fails():
    area, edge = read_cmim(CASES / "tt_cmim.txt")
    print("half the tt area density needs more units than the array holds")
    with pytest.raises(ValueError, match="holds 4 for each capacitor"):
        ctia.units_per_capacitor(area / 2, edge)


def test_array_fits_pixel():
    width, height = ctia.array_size()
    print(f"the active units take {width:.2f} x {height:.2f} um inside the 32 um pixel")
    assert width <= 32 and height <= 32


def test_command_without_tables_fails(tmp_path, capsys):
    print("the command on a missing tables folder exits 2 and names tt_nmos.txt")
    code = main(["--tables", str(tmp_path / "tables"), "--limits", str(LIMITS), "--out", str(tmp_path / "out")])
    assert code == 2
    assert re.search(r"error: the table .*tt_nmos\.txt is missing", capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_command_without_inl_row_fails(tmp_path, capsys):
    print("the command on a limits file without ctia_inl exits 2")
    limits = limits_without(tmp_path, "ctia_inl")
    code = main(["--tables", str(tmp_path / "tables"), "--limits", str(limits), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "has no row ctia_inl" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("order", [(1.2, 1.1), (1.1, 1.2)], ids=["1.2 V first", "1.1 V first"])
def test_least_edge_gain_ignores_order(tables, sizes, order):
    print(f"the least edge gain over two supplies, {order[0]} V listed first, is the lower of the two")
    alone = [ota.least_edge_gain({"only": (tables, vdd)}, sizes) for vdd in order]
    both, _ = ota.least_edge_gain({f"at {vdd}": (tables, vdd) for vdd in order}, sizes)
    alone = [score for score, _ in alone]
    assert alone[0] != pytest.approx(alone[1], abs=0.1)
    assert both == min(alone)


def test_limits_row_without_bound_fails(tmp_path):
    print("spec_rows on a limits file whose ota_gain row has no min fails")
    text = LIMITS.read_text().replace('figure = "ota_loop.gain_db"\nmin = 55\n', 'figure = "ota_loop.gain_db"\n')
    assert text != LIMITS.read_text()
    path = tmp_path / "ctia.limits.toml"
    path.write_text(text)
    with pytest.raises(TableError, match="no bound for ota_gain"):
        checks.spec_rows(path)


def test_table_of_another_corner_fails(tmp_path, capsys):
    print("the command fails on a tables folder whose slow table holds the tt corner")
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "tt_pelgrom.txt").write_text((CASES / "tt_pelgrom.txt").read_text())
    for corner in ("tt", "slow", "fast", "slow_cap_bcs"):
        for kind in ("nmos", "pmos", "nmos_flicker", "pmos_flicker", "cmim"):
            text = (CASES / f"tt_{kind}.txt").read_text()
            (folder / f"{corner}_{kind}.txt").write_text(
                text if corner == "slow" else text.replace("corner tt ", f"corner {corner} "))
    code = main(["--tables", str(folder), "--limits", str(LIMITS), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "holds corner tt, not slow" in capsys.readouterr().err


@pytest.mark.parametrize("vds", [0.01, 1.3], ids=["below the grid", "above the grid"])
def test_current_off_the_vds_grid_fails(tables, sizes, vds):
    print(f"a drain current read at VDS = {vds} V, off the table grid, fails instead of clamping")
    with pytest.raises(TableError, match="VDS"):
        ota.current(tables["pmos"], sizes["fold"], 0.4, vds)


# σ(Vos) of the pair, the folding sources and the mirror

def committed_pelgrom(committed):
    """The Pelgrom coefficients that the committed sizing used."""
    values = committed["offset"]
    return {kind: Pelgrom(kind, values[f"{kind}_a_vt_mv_um"], values[f"{kind}_a_beta_pct_um"])
            for kind in MODELS}


@pytest.mark.parametrize("sigma, count", [(1501.0, 1), (1499.0, 0), (1500.0, 0)])
def test_offset_budget(sigma, count):
    print(f"a σ(Vos) of {sigma} uV against the 1.5 mV budget gives {count} misses")
    misses = checks.offset(sigma, ota.OFFSET_LIMIT * 1e6)
    assert len(misses) == count
    assert all("1.501 mV" in miss for miss in misses)


def test_offset_of_unknown_sigma_misses():
    print("a σ(Vos) that is not a number misses the budget")
    assert len(checks.offset(float("nan"), 1500.0)) == 1


def test_offset_by_hand():
    print("σ(Vos) of a made-up operating point against the formula worked by hand")
    gm1 = 10e-6
    point = {"gm1": gm1, "pair": {"gm": 10e-6, "gm_id": 25.0}, "fold": {"gm": 12e-6, "gm_id": 20.0},
             "mirror": {"gm": 4e-6, "gm_id": 15.0}}
    sizes = {"pair": ota.Size("nmos", 2.0, 2.0, 4), "fold": ota.Size("pmos", 1.5, 3.0, 7),
             "mirror": ota.Size("nmos", 1.5, 8.0, 1)}
    pelgrom = {"nmos": Pelgrom("nmos", 4.0, 0.6), "pmos": Pelgrom("pmos", 2.0, 0.5)}

    # Work each part out with both devices of its group
    hand = {}
    for name, a_vt, a_beta in (("pair", 4e-3, 0.6e-2), ("fold", 2e-3, 0.5e-2), ("mirror", 4e-3, 0.6e-2)):
        gm, current, root = point[name]["gm"], point[name]["gm"] / point[name]["gm_id"], \
            math.sqrt(sizes[name].total * sizes[name].l)
        hand[name] = math.sqrt(2 * ((gm * a_vt / root) ** 2 + (current * a_beta / root) ** 2)) / gm1
    sigma, parts = ota.offset(point, sizes, pelgrom)
    print("parts " + ", ".join(f"{name} {parts[name] * 1e3:.4f} mV by code, {hand[name] * 1e3:.4f} by hand"
                               for name in hand))
    assert parts == pytest.approx(hand, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(sum(v * v for v in hand.values())), rel=1e-12)

    # Check the pair alone: sqrt(2) A_VT / sqrt(W L) in the weak-inversion limit of its β term
    assert parts["pair"] > math.sqrt(2) * 4e-3 / 4


@pytest.mark.parametrize("order", [("pair", "fold"), ("fold", "pair")], ids=["pair first", "fold first"])
def test_spread_follows_the_larger_part(order):
    print(f"parts of 2 and 1 mV at 3 um2 each, {order[0]} listed first, spread to 18 and 9 um2")
    parts = {"pair": 2e-3, "fold": 1e-3}
    areas = ota.spread({name: parts[name] for name in order}, {name: 3.0 for name in order},
                       {name: 1.0 for name in order}, 1e-3)
    assert areas == pytest.approx({"pair": 18.0, "fold": 9.0}, rel=1e-12)

    # Check that the new areas bring the root sum of squares to the target
    total = sum(parts[name] ** 2 * 3.0 / areas[name] for name in parts)
    assert math.sqrt(total) == pytest.approx(1e-3, rel=1e-12)


def test_spread_counts_a_group_it_does_not_grow():
    print("a 0.6 mV mirror part leaves the pair and the folding sources 0.8 mV of a 1 mV target")
    parts = {"pair": 2e-3, "fold": 1e-3, "mirror": 0.6e-3}
    areas = ota.spread(parts, {"pair": 3.0, "fold": 3.0, "mirror": 5.0}, {"pair": 1.0, "fold": 1.0}, 1e-3)
    assert set(areas) == {"pair", "fold"}
    assert areas == pytest.approx({"pair": 28.125, "fold": 14.0625}, rel=1e-12)


def test_spread_keeps_a_floor():
    print("a group whose share falls under its floor stays there, and the others share the rest")
    parts, areas = {"pair": 2e-3, "fold": 0.4e-3}, {"pair": 3.0, "fold": 100.0}
    found = ota.spread(parts, areas, {"pair": 1.0, "fold": 100.0}, 1e-3)
    assert found["fold"] == 100.0
    assert found["pair"] == pytest.approx(12.0 / 0.84, rel=1e-12)
    assert math.sqrt(parts["pair"] ** 2 * 3.0 / found["pair"] + parts["fold"] ** 2) == pytest.approx(1e-3)


def test_spread_past_a_fixed_part_fails():
    print("a mirror part over the target alone leaves no room, which fails the spread")
    with pytest.raises(TableError, match="no gate area of pair brings σ"):
        ota.spread({"pair": 1e-3, "mirror": 1.2e-3}, {"pair": 3.0, "mirror": 5.0}, {"pair": 1.0}, 1e-3)


def test_committed_offset_from_tables(tables, sizes, committed):
    print("σ(Vos) and its parts at tt from the small tables equal the committed ones")
    values = committed["offset"]
    point = ota.operating_point(tables, sizes, 1.2, ota.VREF)
    sigma, parts = ota.offset(point, sizes, committed_pelgrom(committed))
    print(f"σ(Vos) {sigma * 1e6:.2f} uV against the committed {values['sigma_uv']} uV")

    # Allow the rounding of the committed sizes and coefficients
    assert sigma * 1e6 == pytest.approx(values["sigma_uv"], abs=0.5)
    assert {name: part * 1e6 for name, part in parts.items()} == \
        pytest.approx({name: values[f"{name}_uv"] for name in ota.OFFSET_GROUPS}, abs=0.5)
    assert values["sigma_uv"] <= values["limit_uv"] == ota.OFFSET_LIMIT * 1e6


def test_committed_coefficients_are_the_fitted_ones(committed):
    print("the committed coefficients are those of a fit on 200 samples a size, near the small set's")
    small = read_pelgrom(CASES / "tt_pelgrom.txt", "tt")
    for kind, coefficients in committed_pelgrom(committed).items():
        assert coefficients.a_vt_mv_um == pytest.approx(small[kind].a_vt_mv_um, rel=0.10)


def test_search_reaches_the_target(tables):
    print("the area search on the small tables at tt alone reaches the aim within its rounds")
    pelgrom = read_pelgrom(CASES / "tt_pelgrom.txt", "tt")
    sizes = ota.size_for_offset({"tt": (tables, 1.2)}, pelgrom)
    sigma, _ = ota.offset(ota.operating_point(tables, sizes, 1.2, ota.VREF), sizes, pelgrom)
    assert sigma <= ota.OFFSET_TARGET

    # Check that more mismatched folding sources leave less room, so that the pair grows
    worse = dict(pelgrom, pmos=Pelgrom("pmos", 1.4 * pelgrom["pmos"].a_vt_mv_um, pelgrom["pmos"].a_beta_pct_um))
    larger = ota.size_for_offset({"tt": (tables, 1.2)}, worse)
    print(f"pair gate area {ota.gate_area(sizes['pair']):.1f} um2, with 1.4 times the PMOS A_VT "
          f"{ota.gate_area(larger['pair']):.1f} um2")
    assert ota.gate_area(larger["pair"]) > 1.2 * ota.gate_area(sizes["pair"])


def test_search_that_cannot_reach_fails(tables):
    print("an aim of 0.05 mV, which no gate area on the tables reaches, fails the search")
    pelgrom = read_pelgrom(CASES / "tt_pelgrom.txt", "tt")
    with pytest.raises(TableError):
        ota.size_for_offset({"tt": (tables, 1.2)}, pelgrom, target=0.05e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_command_with_bad_pelgrom_fails(tmp_path, capsys, damage):
    print(f"the command on a tables folder with a {damage} tt_pelgrom.txt exits 2")
    folder = tmp_path / "tables"
    folder.mkdir()
    for corner in ("tt", "slow", "fast", "slow_cap_bcs"):
        for kind in ("nmos", "pmos", "nmos_flicker", "pmos_flicker", "cmim"):
            text = (CASES / f"tt_{kind}.txt").read_text()
            (folder / f"{corner}_{kind}.txt").write_text(text.replace("corner tt ", f"corner {corner} "))
    if damage == "garbled":
        text = (CASES / "tt_pelgrom.txt").read_text()
        (folder / "tt_pelgrom.txt").write_text(text.replace("nmos 0.5 0.5 100", "nmos 0.5 O.5 100"))
    code = main(["--tables", str(folder), "--limits", str(LIMITS), "--out", str(tmp_path / "out")])
    assert code == 2
    assert ("is missing" if damage == "missing" else "not a number") in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
