"""The ota_loop bench against a second calculation at tt"""

import math
import tomllib

import pytest

import benchrun

BENCH = benchrun.ROOT / "benches" / "ota_loop.sp"
SIZING = benchrun.ROOT / "sizing" / "ota_folded_cascode.toml"
CELLS = ["ota_folded_cascode", "ota_bias"]
Q = 1.602176634e-19

# Close the OTA's loop at DC only, through a 1 GH inductor
# A DC source shifts inn above out, so the output can be set to a range end while the inputs
# stay at vref.
CIRCUIT = """vbias vddb 0 {vdd}
iref vbp 0 250n
xbias vbn vbp vcn vcp vddb 0 ota_bias
vota vddo 0 {vdd}
vin inp 0 dc 0.57 ac 1
xdut inp inn out vbn vbp vcn vcp vddo 0 ota_folded_cascode
vshift inn fb dc SHIFT
lfb fb out 1G
cac inn 0 1
cload out 0 0.5p"""

# Load the output at vref with a second OTA's inverting input
# In the bench the output drives the OTA's own inverting input, whose gate takes about a tenth
# of the 0.5 pF load. The range ends leave it out, because the bench's open copy drives no gate
# and this one's gate leaks about 0.1 nA at 0.88 V, which takes 1.8 dB off the high edge.
REPLICA = """vreplica vddr 0 {vdd}
vheld held 0 0.57
xreplica held out held vbn vbp vcn vcp vddr 0 ota_folded_cascode"""

LOOP = """ac dec 20 1 1g
let a = v(out) / v(inp)
let adb = db(a)
let pm = 180 + 180 / pi * cph(a)
let fmhz = real(frequency) / 1e6
meas ac gain find adb at=1
meas ac ugbw find fmhz when adb=0
meas ac margin find pm when adb=0
op
let vout = v(out)
print vout"""

BRANCHES = """op
let fold = abs(@n.xdut.xmf1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmf2.nsg13_lv_pmos[ids])
let sink = @n.xdut.xmt.nsg13_lv_nmos[ids] + @n.xdut.xnm1.nsg13_lv_nmos[ids] + @n.xdut.xnm2.nsg13_lv_nmos[ids]
let supply = -i(vota)
print fold sink supply"""

# Read the bias cell's PMOS currents, the only ones fed from vdd
BIAS = """op
let reference = abs(@n.xbias.xmdp.nsg13_lv_pmos[ids])
let copies = abs(@n.xbias.xmsn.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmsc.nsg13_lv_pmos[ids])
let copies = copies + abs(@n.xbias.xmdk.nsg13_lv_pmos[ids])
print reference copies"""

SHORT = """op
let ctotal = 0.5e-12 + @n.xdut.xpmb.nsg13_lv_nmos[cgg]
let cin = @n.xdut.xpmb.nsg13_lv_nmos[cgg]
print cin
ac dec 50 1k 100meg
let gm = abs(i(vsense) / v(inp))
let gm_1k = gm[0]
let hz = real(frequency)
let ratio = gm / (2 * pi * hz * op1.ctotal)
meas ac crossing find hz when ratio=1
print gm_1k"""

NOISE = """noise v(out) vin dec 10 1k 1meg
setplot previous
print inoise_spectrum[30]"""


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return benchrun.netlists(CELLS, tmp_path_factory.mktemp("cells"))


@pytest.fixture(scope="module")
def tt():
    return benchrun.corner("tt")


@pytest.fixture(scope="module")
def bench(netlists, tt, tmp_path_factory):
    """The bench's figures at tt."""
    names = ["gain_db", "ugbw_mhz", "pm_deg", "idd_ua", "idd_bias_ua", "gain_low_edge_db",
             "gain_high_edge_db", "gain_edge_db"]
    return benchrun.run(benchrun.compose(BENCH, tt, netlists), tmp_path_factory.mktemp("bench"), names)


def open_loop(netlists, tt, control, shift=0.0, replica=False):
    """The inductor-closed OTA deck at tt with one control block."""
    return "\n".join(["open-loop OTA, loop closed at DC by a 1 GH inductor", benchrun.header(tt, netlists),
                      CIRCUIT.replace("SHIFT", f"{shift}"), *[REPLICA] * replica, ".control",
                      "set num_threads=1", control, ".endc", ".end"])


@pytest.fixture(scope="module")
def loop(netlists, tt, tmp_path_factory):
    """Open-loop gain, crossing and margin at vref and at both range ends."""
    found = {}
    for name, shift in (("mid", 0.0), ("low", 0.31), ("high", -0.31)):
        text = open_loop(netlists, tt, LOOP, shift, replica=name == "mid")
        found[name] = benchrun.run(text, tmp_path_factory.mktemp(name), ["gain", "ugbw", "margin", "vout"])
    return found


def test_loop_gain_against_the_inductor_method(bench, loop):
    mid = loop["mid"]
    print(f"loop gain at 1 Hz: probe {bench['gain_db']:.2f} dB, inductor {mid['gain']:.2f} dB")
    assert bench["gain_db"] == pytest.approx(mid["gain"], abs=0.5)


def test_unity_gain_frequency_against_the_inductor_method(bench, loop):
    mid = loop["mid"]
    print(f"unity-gain frequency: probe {bench['ugbw_mhz']:.3f} MHz, inductor {mid['ugbw']:.3f} MHz")
    assert bench["ugbw_mhz"] == pytest.approx(mid["ugbw"], rel=0.05)


def test_phase_margin_against_the_inductor_method(bench, loop):
    mid = loop["mid"]
    print(f"phase margin: probe {bench['pm_deg']:.2f} deg, inductor {mid['margin']:.2f} deg")
    assert bench["pm_deg"] == pytest.approx(mid["margin"], abs=2.0)


@pytest.mark.parametrize("edge, level", [("low", 0.26), ("high", 0.88)])
def test_edge_gain_against_the_inductor_method(bench, loop, edge, level):
    found = loop[edge]
    print(f"{edge} edge: DC sweep {bench[f'gain_{edge}_edge_db']:.2f} dB, inductor "
          f"{found['gain']:.2f} dB with the output at {found['vout']:.4f} V")
    assert found["vout"] == pytest.approx(level, abs=0.005)
    assert bench[f"gain_{edge}_edge_db"] == pytest.approx(found["gain"], abs=0.5)
    assert bench["gain_edge_db"] == min(bench["gain_low_edge_db"], bench["gain_high_edge_db"])


def test_supply_current_against_the_branch_currents(bench, netlists, tt, tmp_path):
    text = open_loop(netlists, tt, BRANCHES)
    found = benchrun.run(text, tmp_path / "op", ["fold", "sink", "supply"])
    fold, sink = found["fold"] * 1e6, found["sink"] * 1e6
    print(f"idd: bench {bench['idd_ua']:.4f} uA, folding sources {fold:.4f} uA, "
          f"tail and mirror {sink:.4f} uA")
    assert bench["idd_ua"] == pytest.approx(fold, rel=0.01)
    assert bench["idd_ua"] == pytest.approx(sink, rel=0.01)


def test_bias_current_against_the_branch_currents(bench, netlists, tt, tmp_path):
    groups = tomllib.loads(SIZING.read_text())["ota_bias"].values()
    sized = sum(group["id_ua"] for group in groups if group["model"] == "sg13_lv_pmos")
    found = benchrun.run(open_loop(netlists, tt, BIAS), tmp_path / "op", ["reference", "copies"])
    branches = (found["reference"] + found["copies"]) * 1e6
    print(f"idd_bias: bench {bench['idd_bias_ua']:.4f} uA, reference diode {found['reference'] * 1e6:.4f} uA "
          f"and its copies {found['copies'] * 1e6:.4f} uA, sum {branches:.4f} uA, sizing {sized:.4f} uA")
    assert bench["idd_bias_ua"] == pytest.approx(branches, rel=0.01)
    assert bench["idd_bias_ua"] == pytest.approx(sized, rel=0.2)


def test_unity_gain_frequency_against_the_sizing(bench):
    sized = tomllib.loads(SIZING.read_text())["corner"]["tt"]
    first = sized["gm1_us"] * 1e-6 / (2 * math.pi * 0.5e-12) / 1e6
    print(f"unity-gain frequency: bench {bench['ugbw_mhz']:.3f} MHz, sizing {sized['ugbw_mhz']:.3f} MHz "
          f"with the input gate's {sized['cin_ff']:.1f} fF and the mirror pole at "
          f"{sized['mirror_pole_mhz']:.2f} MHz, gm1/(2 pi 0.5 pF) alone {first:.3f} MHz")
    assert bench["ugbw_mhz"] == pytest.approx(sized["ugbw_mhz"], rel=0.2)


def test_input_noise_against_the_pair_gm(netlists, tt, tmp_path):
    sized = tomllib.loads(SIZING.read_text())["corner"]["tt"]
    i_1, gm1 = sized["i_tail_ua"] / 2 * 1e-6, sized["gm1_us"] * 1e-6
    factor = 1 + (sized["i_f_ua"] + sized["i_b_ua"]) / (sized["i_tail_ua"] / 2)
    hand = math.sqrt(2 * 2 * Q * i_1 / gm1 ** 2 * factor) * 1e9
    text = open_loop(netlists, tt, NOISE)
    simulated = benchrun.run(text, tmp_path / "noise", ["inoise_spectrum[30]"])["inoise_spectrum[30]"] * 1e9
    print(f"input noise at 1 MHz: .noise {simulated:.1f} nV/rtHz, hand {hand:.1f} nV/rtHz "
          f"with the factor {factor:.2f}")
    assert simulated == pytest.approx(hand, rel=0.15)


def test_unity_gain_frequency_against_the_short_circuit_gm(bench, netlists, tt, tmp_path):
    text = open_loop(netlists, tt, SHORT).replace("cload out 0 0.5p", "vsense out short 0\ncshort short 0 1")
    found = benchrun.run(text, tmp_path / "short", ["gm_1k", "cin", "crossing"])
    hand = found["crossing"] / 1e6
    print(f"unity-gain frequency: bench {bench['ugbw_mhz']:.3f} MHz, short-circuit Gm ({found['gm_1k'] * 1e6:.3f} uS "
          f"at 1 kHz) over 2 pi f (0.5 pF + the input gate's {found['cin'] * 1e15:.1f} fF) crosses 1 at "
          f"{hand:.3f} MHz")
    assert bench["ugbw_mhz"] == pytest.approx(hand, rel=0.05)
