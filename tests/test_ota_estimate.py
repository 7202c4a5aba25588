"""Sizing estimates against ngspice runs of the sized OTA"""

import math
import tomllib

import pytest

import benchrun
from manhattan.sizing.tables import run_ngspice

SIZING = benchrun.ROOT / "sizing" / "ota_folded_cascode.toml"
CORNERS = ["tt", "slow", "fast"]


@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The schematics of the OTA and its bias cell, as the build writes them."""
    return benchrun.netlists(["ota_folded_cascode", "ota_bias"], tmp_path_factory.mktemp("cells"))


def deck(netlists, control, corner="tt"):
    """The sized OTA, open loop on its own supply, with the 250 nA reference drawn from vbp.

    vin drives the inverting input, so the output falls as vin rises.
    """
    return f"""sized OTA at {corner}
{benchrun.header(benchrun.corner(corner), netlists)}
vdd vdd 0 {{vdd}}
vdda vdda 0 {{vdd}}
iref vbp 0 250n
xb vbn vbp vcn vcp vdd 0 ota_bias
vref ref 0 0.57
vin in 0 dc 0.57 ac 1
xo ref in out vbn vbp vcn vcp vdda 0 ota_folded_cascode
cl out 0 0.5p
.control
set num_threads=1
save all @n.xo.xmt.nsg13_lv_nmos[ids] @n.xo.xmf2.nsg13_lv_pmos[ids] @n.xo.xmc2.nsg13_lv_pmos[ids]
dc vin 0.56 0.58 0.000005
{control}
.endc
.end
"""


@pytest.fixture(scope="module", params=CORNERS)
def sweep(request, netlists, tmp_path_factory):
    """Gains, currents and feet of the sized OTA from a DC sweep at one corner."""
    control = """let g = -deriv(v(out))
meas dc glo find g when v(out)=0.27
meas dc gmid find g when v(out)=0.57
meas dc ghi find g when v(out)=0.87
meas dc vx find v(xo.x2) when v(out)=0.57
meas dc vz find v(xo.mirror_z2) when v(out)=0.57
meas dc itail find @n.xo.xmt.nsg13_lv_nmos[ids] when v(out)=0.57
meas dc ifold find @n.xo.xmf2.nsg13_lv_pmos[ids] when v(out)=0.57
meas dc ibranch find @n.xo.xmc2.nsg13_lv_pmos[ids] when v(out)=0.57
meas dc idd find i(vdda) when v(out)=0.57"""
    names = ["glo", "gmid", "ghi", "vx", "vz", "itail", "ifold", "ibranch", "idd"]
    stdout = run_ngspice(deck(netlists, control, request.param), tmp_path_factory.mktemp(request.param))
    return request.param, benchrun.figures(stdout, names)


@pytest.mark.parametrize("name, key", [("gmid", "gain_db"), ("glo", "gain_low_edge_db"),
                                       ("ghi", "gain_high_edge_db")])
def test_gain_against_a_dc_sweep(sizing, sweep, name, key):
    corner, found = sweep
    simulated = 20 * math.log10(found[name])
    estimate = sizing["corner"][corner][key]
    print(f"{key} at {corner}: ngspice {simulated:.2f} dB, sizing {estimate:.2f} dB")
    assert simulated == pytest.approx(estimate, abs=1.0)


@pytest.mark.parametrize("name, key", [("itail", "i_tail_ua"), ("ifold", "i_f_ua"),
                                       ("ibranch", "i_b_ua")])
def test_current_against_a_dc_sweep(sizing, sweep, name, key):
    corner, found = sweep
    simulated = abs(found[name]) * 1e6
    estimate = sizing["corner"][corner][key]
    print(f"{key} at {corner}: ngspice {simulated:.4f} uA, sizing {estimate:.4f} uA")
    assert simulated == pytest.approx(estimate, rel=0.03)


def test_feet_against_a_dc_sweep(sizing, sweep):
    corner, found = sweep
    figures_at = sizing["corner"][corner]
    foot_p, foot_n = (figures_at["vdd"] - found["vx"]) * 1e3, found["vz"] * 1e3
    print(f"feet at {corner}: PMOS {foot_p:.1f} mV against {figures_at['foot_p_mv']}, "
          f"NMOS {foot_n:.1f} mV against {figures_at['foot_n_mv']}")
    assert foot_p == pytest.approx(figures_at["foot_p_mv"], abs=10)
    assert foot_n == pytest.approx(figures_at["foot_n_mv"], abs=10)


def test_supply_current_against_a_dc_sweep(sizing, sweep):
    corner, found = sweep
    simulated = abs(found["idd"]) * 1e6
    estimate = sizing["corner"][corner]["idd_ua"]
    print(f"idd at {corner}: the OTA's own supply gives {simulated:.4f} uA, sizing {estimate:.4f} uA")
    assert simulated == pytest.approx(estimate, rel=0.03)


@pytest.fixture(scope="module")
def noise(netlists, tmp_path_factory):
    """Input-referred noise of the sized OTA at 1 kHz and 1 MHz, balanced at vref."""
    control = """meas dc vbalance find v(in) when v(out)=0.57
alter vin dc = $&vbalance
noise v(out) vin dec 10 1k 1meg
setplot previous
print inoise_spectrum[0] inoise_spectrum[30]"""
    return benchrun.figures(run_ngspice(deck(netlists, control), tmp_path_factory.mktemp("noise")),
                   ["inoise_spectrum[0]", "inoise_spectrum[30]"])


def test_noise_at_1khz_against_noise_run(sizing, noise):
    simulated = noise["inoise_spectrum[0]"] * 1e9
    estimate = sizing["corner"]["tt"]["noise_1khz_nv"]
    print(f"input noise at 1 kHz, tt: .noise {simulated:.1f} nV/rtHz, sizing {estimate} nV/rtHz")
    assert simulated == pytest.approx(estimate, rel=0.15)


def test_noise_at_1mhz_against_noise_run(sizing, noise):
    corner = sizing["corner"]["tt"]
    simulated = noise["inoise_spectrum[30]"] * 1e9
    estimate = math.hypot(corner["noise_nv"], corner["flicker_1hz_nv"] / 1e3)
    print(f"input noise at 1 MHz, tt: .noise {simulated:.1f} nV/rtHz, sizing {estimate:.1f} nV/rtHz")
    assert simulated == pytest.approx(estimate, rel=0.15)
