"""Pelgrom coefficients from the kit's mismatch models"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from manhattan.sizing import mismatch, tables
from manhattan.sizing.mismatch import Pelgrom, read_pelgrom
from manhattan.sizing.tables import TableError

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "ctia.limits.toml"
CASES = Path(__file__).parent / "cases" / "tables"
SMALL = CASES / "tt_pelgrom.txt"


@pytest.fixture(scope="module")
def tt():
    return tables.corners(LIMITS)["tt"]


def synthetic_rows(a_vt, a_beta, kinds=("nmos", "pmos")):
    """Size rows whose sigmas lie exactly on A/sqrt(W·L) for each kind."""
    rows = []
    for kind in kinds:
        for w, l in mismatch.SIZES:
            root = math.sqrt(w * l)
            rows.append((kind, w, l, 200, a_vt[kind] / root, a_beta[kind] / root, 0.1 / root))
    return rows


def edited_copy(tmp_path, edit):
    """Copy the committed small set into tmp_path and let edit change its lines."""
    lines = SMALL.read_text().splitlines()
    edit(lines)
    path = tmp_path / SMALL.name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_recovers_known_coefficients():
    print("sigmas on 3.9 mV um and 0.5 % um give back exactly those coefficients")
    rows = synthetic_rows({"nmos": 3.9, "pmos": 3.9}, {"nmos": 0.5, "pmos": 0.5})
    fitted = mismatch.coefficients(rows)
    for kind in ("nmos", "pmos"):
        assert fitted[kind].a_vt_mv_um == pytest.approx(3.9, rel=1e-12)
        assert fitted[kind].a_beta_pct_um == pytest.approx(0.5, rel=1e-12)

    # Check the units of one device at W = L = 2 um
    assert fitted["nmos"].sigma_vt(2.0, 2.0) == pytest.approx(1.95e-3, rel=1e-12)
    assert fitted["nmos"].sigma_beta(2.0, 2.0) == pytest.approx(2.5e-3, rel=1e-12)


@pytest.mark.parametrize("order", [("nmos", "pmos"), ("pmos", "nmos")], ids=["nmos first", "pmos first"])
@pytest.mark.parametrize("a_vt, a_beta", [({"nmos": 3.9, "pmos": 2.2}, {"nmos": 0.5, "pmos": 0.33}),
                                          ({"nmos": 2.2, "pmos": 3.9}, {"nmos": 0.33, "pmos": 0.5})],
                         ids=["nmos larger", "pmos larger"])
def test_kinds_kept_apart(tt, tmp_path, order, a_vt, a_beta):
    print(f"A_VT {a_vt} and A_beta {a_beta} with {order[0]} rows first stay with their kinds")
    rows = synthetic_rows(a_vt, a_beta, order)
    path = mismatch.write_pelgrom(tmp_path / "tt_pelgrom.txt", tt, rows, mismatch.coefficients(rows))
    found = read_pelgrom(path, "tt")
    for kind in ("nmos", "pmos"):
        assert found[kind].kind == kind
        assert found[kind].a_vt_mv_um == pytest.approx(a_vt[kind], rel=1e-5)
        assert found[kind].a_beta_pct_um == pytest.approx(a_beta[kind], rel=1e-5)


def test_wild_size_fails():
    print("one size at twice its Pelgrom sigma fails the fit")
    areas = [w * l for w, l in mismatch.SIZES]
    sigmas = [3.9 / math.sqrt(area) for area in areas]
    sigmas[4] *= 2
    with pytest.raises(TableError, match="from the fit"):
        mismatch.fit(areas, sigmas)


def test_shared_draws_fail():
    print("instances that share one draw of delvto fail")
    samples = 100
    threshold = np.column_stack([np.full(samples, 0.25), np.full(samples, 1e-3),
                                 1 + np.linspace(-0.01, 0.01, samples), np.full(samples, 2e-6),
                                 np.full(samples, 2e-6)])
    current = np.column_stack([np.linspace(1e-4, 1.1e-4, samples), np.full(samples, 1e-4),
                               np.full(samples, 0.25)])
    with pytest.raises(TableError, match="not independent draws"):
        mismatch.size_sigmas("nmos", threshold, current)


def test_missing_file_fails(tmp_path):
    print("a missing Pelgrom table fails")
    with pytest.raises(TableError, match="missing"):
        read_pelgrom(tmp_path / "tt_pelgrom.txt", "tt")


# Edit a copy of the small set in one way each
def garble_number(lines):
    lines[-1] = lines[-1].replace(".", "l", 1)


def drop_pmos(lines):
    del lines[-1]


def zero_coefficient(lines):
    fields = lines[-2].split()
    lines[-2] = " ".join(fields[:2] + ["0"])


def garble_size(lines):
    lines[4] = lines[4].replace(" 100 ", " 1O0 ")


@pytest.mark.parametrize("edit, message", [
    (garble_number, "not a number"),
    (drop_pmos, "no fit of pmos"),
    (zero_coefficient, "not positive"),
    (garble_size, "not a number"),
], ids=["garbled coefficient", "missing type", "zero coefficient", "garbled size row"])
def test_bad_table_fails(tmp_path, edit, message):
    print(f"a Pelgrom table edited by {edit.__name__} fails with '{message}'")
    with pytest.raises(TableError, match=message):
        read_pelgrom(edited_copy(tmp_path, edit), "tt")


def test_wrong_corner_fails():
    print("the tt set read for the slow corner fails")
    with pytest.raises(TableError, match="holds corner tt, not slow"):
        read_pelgrom(SMALL, "slow")


def test_small_set_reads_back():
    lines = SMALL.read_text().splitlines()
    found = read_pelgrom(SMALL, "tt")
    print(f"small set: nmos {found['nmos']}, pmos {found['pmos']}")
    assert lines[0].startswith("# pelgrom table written by python -m manhattan.sizing.mismatch "
                               "--corner tt --small; do not edit")
    assert f"nmos {found['nmos'].a_vt_mv_um:.6g} {found['nmos'].a_beta_pct_um:.6g}" in lines
    assert f"pmos {found['pmos'].a_vt_mv_um:.6g} {found['pmos'].a_beta_pct_um:.6g}" in lines
    assert isinstance(found["pmos"], Pelgrom)


def test_small_run_matches_committed_set(tt, tmp_path):
    print("a fresh small run at tt gives the committed set's numbers")
    path = mismatch.build(tt, tmp_path, small=True)
    assert path.read_text().splitlines()[1:] == SMALL.read_text().splitlines()[1:]


def card_value(device):
    """The kit's delvto_mm of one type in mV·um."""
    text = (tables.kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    found = re.search(rf"^\.param sg13g2_lv_{device}_delvto_mm\s*=\s*(\S+)", text, re.M)
    assert found, f"no delvto_mm of {device} in the kit"
    return 1e3 * float(found.group(1))


@pytest.mark.parametrize("device, model, vgs, vds", [
    ("nmos", "sg13_lv_nmos", 0.25, 0.6), ("pmos", "sg13_lv_pmos", -0.35, -0.6)])
def test_pair_spread_by_hand(tmp_path, device, model, vgs, vds):
    pairs, w, l = 100, 2.0, 2.0

    # Draw 100 pairs of one size on a seed of their own
    deck = [f"Pairs of {model} at W = L = 2 um", ".lib cornerMOSlv.lib mos_tt_mismatch",
            ".option seed=3", ".temp 27", f"vg g 0 {vgs}", f"vd d 0 {vds}", "vs s 0 0", "vb b 0 0"]
    deck += [f"xp{k} d g s b {model} w={w}u l={l}u ng=1" for k in range(2 * pairs)]
    deck += [".control", "set num_threads=1", "op"]
    deck += [f"print @n.xp{k}.n{model}[vth]" for k in range(2 * pairs)]
    deck += [".endc", ".end"]
    out = tables.run_ngspice("\n".join(deck) + "\n", tmp_path / "pairs")
    vth = [float(v) for v in re.findall(rf"^@n\.xp\d+\.n{model}\[vth\] = (\S+)", out, re.M)]
    assert len(vth) == 2 * pairs

    # Refer the pair spread to one device and to unit area
    difference = np.array(vth[0::2]) - np.array(vth[1::2])
    by_hand = 1e3 * np.std(difference, ddof=1) / math.sqrt(2) * math.sqrt(w * l)
    fitted = read_pelgrom(SMALL, "tt")[device].a_vt_mv_um
    card = card_value(device)
    print(f"{device}: pairs give {by_hand:.3f} mV um, the fit {fitted:.3f} mV um, "
          f"the card's delvto_mm {card:.3f} mV um")
    assert by_hand == pytest.approx(fitted, rel=0.20)
    assert by_hand == pytest.approx(card, rel=0.20)
