"""The ctia_transfer deck and its post script on an ideal stand-in"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import benchrun
from manhattan.sizing.tables import run_ngspice

DECK = benchrun.ROOT / "benches" / "ctia_transfer.sp"
INCLUDE = benchrun.ROOT / "benches" / "ctia_transfer.inc"
STANDIN = benchrun.ROOT / "tests" / "cases" / "ctia_standin.spice"
NOMINAL_NA = 6.0405

# Scale the stand-in's capacitors so that its gain is that share of T/(2C)
# 0.76 lies just inside the calibration's 25 % guard and 0.74 just outside.
CASES = {"ideal": 1.0, "gain_0.76": 1 / 0.76, "gain_0.74": 1 / 0.74}


def simulate(name, folder):
    """Run the deck on the stand-in, then the post script on its folder."""
    cells = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(f".param standin_cscale={CASES[name]!r}\n")
    text = benchrun.compose(DECK, benchrun.corner("tt"), [STANDIN, cells])
    text = text.replace(".include ctia_transfer.inc", f".include {INCLUDE}")
    run = folder / "run"
    deck_output = run_ngspice(text, run, minutes=10)
    (run / "run.log").write_text(deck_output)
    done = subprocess.run([sys.executable, "-m", "benches.ctia_transfer", "--dir", str(run)],
                          cwd=benchrun.ROOT, capture_output=True, text=True, timeout=120)
    return deck_output, done


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctia_transfer")
    print(f"\nrunning ctia_transfer on the stand-in in {len(CASES)} cases in {folder}")
    with ThreadPoolExecutor(len(CASES)) as pool:
        futures = {name: pool.submit(simulate, name, folder / name) for name in CASES}
        return {name: future.result() for name, future in futures.items()}


def numbers(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text)}


@pytest.mark.parametrize("name", ["ideal", "gain_0.76"])
def test_calibration_follows_the_gain(runs, name):
    deck_output, done = runs[name]
    deck, post = numbers(deck_output), numbers(done.stdout)
    share = 1 / CASES[name]
    print(f"{name}: full scale {deck['full_scale_na']:.4f} nA, kept {deck['calibration_kept']:g}, "
          f"inl_pct {post['inl_pct']:.4f}, ends {post['end_low_error_mv']:+.4f} and "
          f"{post['end_high_error_mv']:+.4f} mV, swap {post['swap_error_mv']:+.4f} mV")
    assert done.returncode == 0 and "ctia_transfer: guard:" not in done.stdout
    assert deck["calibration_kept"] == 0
    assert deck["full_scale_na"] == pytest.approx(NOMINAL_NA / share, rel=2e-3)
    assert abs(post["end_low_error_mv"]) < 0.05 and abs(post["end_high_error_mv"]) < 0.05
    assert post["inl_pct"] < 0.01
    assert abs(post["swap_error_mv"]) < 0.1
    assert post["slope_odd_mv_per_na"] == pytest.approx(post["slope_even_mv_per_na"], rel=1e-4)


def test_gain_past_the_guard_keeps_the_nominal_current(runs):
    deck_output, done = runs["gain_0.74"]
    deck, post = numbers(deck_output), numbers(done.stdout)
    print(f"gain 0.74: full scale {deck['full_scale_na']:.4f} nA, kept {deck['calibration_kept']:g}, "
          f"inl_pct {post['inl_pct']:.3f}")
    assert deck["calibration_kept"] == 1
    assert deck["end_high_na"] == pytest.approx(NOMINAL_NA, rel=1e-4)
    assert deck["end_low_na"] == pytest.approx(-NOMINAL_NA, rel=1e-4)
    assert "nominal full scale was kept" in done.stdout
    assert post["inl_pct"] == pytest.approx(26 * 0.3 / 0.6, rel=0.02)
