"""σ(Vos) of the sizing against a Monte Carlo run of the OTA"""

import re
import statistics
import tomllib

import pytest

import benchrun
from manhattan.sizing.tables import run_ngspice

SIZING = benchrun.ROOT / "sizing" / "ota_folded_cascode.toml"
CELLS = ["ota_folded_cascode", "ota_bias"]
COPIES = 60
SEED = 5

# Name each offset group's devices in the schematic
GROUPS = {"pair": ("XPMA", "XPMB"), "fold": ("XMF1", "XMF2"), "mirror": ("XNM1", "XNM2")}


def held(text, keep):
    """A netlist whose devices draw no mismatch, except those named in keep."""
    lines = []
    for line in text.splitlines():
        if line.startswith("X") and line.split()[0] not in keep:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def monte_carlo(folder, keep):
    """Output minus vref of COPIES OTAs in unity feedback, each with its own mismatch draw."""
    paths = benchrun.netlists(CELLS, folder / "cells")
    ota, bias = (path.read_text() for path in paths)
    lines = ["Offset of OTA copies in unity feedback",
             ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={SEED}", ".temp 27",
             held(ota, keep), held(bias, ()),
             "vdd vdd 0 1.2", "vin inp 0 0.57", "iref vbp 0 250n",
             "xbias vbn vbp vcn vcp vdd 0 ota_bias"]
    lines += [f"x{k} inp o{k} o{k} vbn vbp vcn vcp vdd 0 ota_folded_cascode" for k in range(COPIES)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print (v(o{k}) - v(inp)) * 1e3" for k in range(COPIES)]
    lines += [".endc", ".end"]
    stdout = run_ngspice("\n".join(lines) + "\n", folder / "run")
    values = [float(v) for v in re.findall(r"^\(v\(o\d+\) - v\(inp\)\) \* 1e3 = (\S+)$", stdout, re.M)]
    assert len(values) == COPIES, f"ngspice printed {len(values)} of {COPIES} offsets"
    return values


@pytest.fixture(scope="module")
def sized():
    return tomllib.loads(SIZING.read_text())["offset"]


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    """The offsets of every copy with each group's mismatch alone, and with all three."""
    groups = dict(GROUPS, all=sum(GROUPS.values(), ()))
    return {name: monte_carlo(tmp_path_factory.mktemp(name), keep) for name, keep in groups.items()}


@pytest.mark.parametrize("group", ["all", *GROUPS])
def test_offset_against_monte_carlo(sized, offsets, group):
    values = offsets[group]
    sigma = statistics.stdev(values)
    expected = sized["sigma_uv" if group == "all" else f"{group}_uv"] / 1e3
    print(f"{group}: {COPIES} copies at seed {SEED}, σ {sigma:.3f} mV, mean {statistics.mean(values):+.3f} mV, "
          f"against the sizing's {expected:.3f} mV")
    assert sigma == pytest.approx(expected, rel=0.3)


def test_offset_within_the_row(offsets):
    mean, sigma = statistics.mean(offsets["all"]), statistics.stdev(offsets["all"])
    ends = (mean - 3 * sigma, mean + 3 * sigma)
    print(f"{COPIES} copies at seed {SEED}: mean ± 3σ from {ends[0]:+.3f} to {ends[1]:+.3f} mV, "
          f"against the ota_offset row's ± 4.5 mV")
    assert -4.5 <= ends[0] and ends[1] <= 4.5
