"""Sizing estimates against ngspice runs of the sized OTA"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from manhattan.sizing.tables import run_ngspice

SIZING = Path("sizing/ota_folded_cascode.toml")
PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff"}

# Devices of the OTA and its bias cell: instance, drain, gate, source, bulk, sizing entry
OTA = [("tail", "tl", "vbn", "vss", "vss", "tail"),
       ("p1", "x1", "inn", "tl", "vss", "pair"), ("p2", "x2", "inp", "tl", "vss", "pair"),
       ("f1", "x1", "vbp", "vdd", "vdd", "fold"), ("f2", "x2", "vbp", "vdd", "vdd", "fold"),
       ("c1", "y1", "vcp", "x1", "vdd", "pmos_cascode"), ("c2", "out", "vcp", "x2", "vdd", "pmos_cascode"),
       ("n1", "y1", "vcn", "z1", "vss", "nmos_cascode"), ("n2", "out", "vcn", "z2", "vss", "nmos_cascode"),
       ("m1", "z1", "y1", "vss", "vss", "mirror"), ("m2", "z2", "y1", "vss", "vss", "mirror")]
BIAS = [("diode_vbp", "vbp", "vbp", "vdd", "vdd", "diode_vbp"),
        ("sbn", "vbn", "vbp", "vdd", "vdd", "source_vbn"), ("diode_vbn", "vbn", "vbn", "vss", "vss", "diode_vbn"),
        ("scn", "vcn", "vbp", "vdd", "vdd", "source_vcn"), ("diode_vcn", "vcn", "vcn", "vss", "vss", "diode_vcn"),
        ("s", "vcp", "vbn", "vss", "vss", "sink_vcp"), ("diode_vcp", "vcp", "vcp", "vdd", "vdd", "diode_vcp")]


@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads(SIZING.read_text())


def cells(sizing):
    """Subcircuits of the OTA and the bias cell at the committed sizes."""
    devices = dict(sizing["ota_folded_cascode"], **sizing["ota_bias"])

    def line(name, drain, gate, source, bulk, entry):
        size = devices[entry]
        return (f"x{name} {drain} {gate} {source} {bulk} {size['model']} "
                f"w={round(size['w_um'] * size['nf'], 3)}u l={size['l_um']}u ng={size['nf']}")

    lines = [".subckt ota inp inn out vbn vbp vcn vcp vdd vss"] + [line(*d) for d in OTA] + [".ends"]
    lines += [".subckt bias vbn vbp vcn vcp vdd vss"] + [line(*d) for d in BIAS] + [".ends"]
    return "\n".join(lines)


def deck(sizing, control, corner="tt"):
    """The sized OTA, open loop on its own supply, with the 250 nA reference drawn from vbp."""
    vdd, temp = sizing["corner"][corner]["vdd"], sizing["corner"][corner]["temp"]
    return f"""sized OTA at {corner}
.lib cornerMOSlv.lib mos_{PROCESS[corner]}
.temp {temp}
{cells(sizing)}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref vbp 0 250n
xb vbn vbp vcn vcp vdd 0 bias
vref inn 0 0.57
vin inp 0 dc 0.57 ac 1
xo inp inn out vbn vbp vcn vcp vdda 0 ota
cl out 0 0.5p
.control
set num_threads=1
save all @n.xo.xtail.nsg13_lv_nmos[ids] @n.xo.xf2.nsg13_lv_pmos[ids] @n.xo.xc2.nsg13_lv_pmos[ids]
dc vin 0.56 0.58 0.000005
{control}
.endc
.end
"""


def figures(stdout, names):
    """Values that ngspice printed as NAME = NUMBER, all of them or a failure."""
    found = {key.lower(): float(value) for key, value in re.findall(r"^(\w+(?:\[\d+\])?)\s*=\s*(\S+)",
                                                                     stdout, re.M)}
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return found


@pytest.fixture(scope="module", params=list(PROCESS))
def sweep(request, sizing, tmp_path_factory):
    """Gains, currents and feet of the sized OTA from a DC sweep at one corner."""
    control = """let g = -deriv(v(out))
meas dc glo find g when v(out)=0.27
meas dc gmid find g when v(out)=0.57
meas dc ghi find g when v(out)=0.87
meas dc vx find v(xo.x2) when v(out)=0.57
meas dc vz find v(xo.z2) when v(out)=0.57
meas dc itail find @n.xo.xtail.nsg13_lv_nmos[ids] when v(out)=0.57
meas dc ifold find @n.xo.xf2.nsg13_lv_pmos[ids] when v(out)=0.57
meas dc ibranch find @n.xo.xc2.nsg13_lv_pmos[ids] when v(out)=0.57
meas dc idd find i(vdda) when v(out)=0.57"""
    names = ["glo", "gmid", "ghi", "vx", "vz", "itail", "ifold", "ibranch", "idd"]
    stdout = run_ngspice(deck(sizing, control, request.param), tmp_path_factory.mktemp(request.param))
    return request.param, figures(stdout, names)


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
def noise(sizing, tmp_path_factory):
    """Input-referred noise of the sized OTA at 1 kHz and 1 MHz, balanced at vref."""
    control = """meas dc vbalance find v(inp) when v(out)=0.57
alter vin dc = $&vbalance
noise v(out) vin dec 10 1k 1meg
setplot previous
print inoise_spectrum[0] inoise_spectrum[30]"""
    return figures(run_ngspice(deck(sizing, control), tmp_path_factory.mktemp("noise")),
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
