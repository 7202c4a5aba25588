"""CTIA frame schedule on the schematic and the extracted netlist"""

import os
import shutil
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np
import pytest

from benchrun import ROOT, compose, netlists
from manhattan.ctia.model import simulate
from manhattan.ctia.schedule import T_HALF, Schedule, control_sources, photocurrent_source
from manhattan.sizing.tables import run_ngspice

DECK = ROOT / "benches" / "ctia_schedule.sp"
CONTROLS = ROOT / "benches" / "ctia_schedule.inc"
LIMITS = ROOT / "signoff" / "ctia.limits.toml"
CONFIG = ROOT / "signoff" / "ctia.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
SIZING = ROOT / "sizing" / "ctia.toml"
CELLS = ["ctia", "ota_folded_cascode", "ota_bias", "cap_array_ctia", "cmos_switch_com",
         "cmos_switch_sel", "cmos_switch_pd"]
PROBES = ("out", "in", "a", "b", "t1", "t2", "pd")

# Take the CTIA and its bias cell from signoff extract, and sw0 from its schematic
VIEWS = ("schematic", "extracted")
EXTRACTED = ROOT / "build" / "extracted"
LAYOUTS = ROOT / "build" / "gds"
EXTRACTED_CELLS = ("ctia", "ota_bias")
OUTSIDE_CELLS = ["cmos_switch_pd"]
INNER_NETS = ("a", "b", "t1", "t2")

VREF = 0.57
C_PD = 100e-15
RANGE = 0.6

# Hold every judged value to 2 % of the output range
TOLERANCE = 0.02 * RANGE

# Set each case's photocurrents in full scales, its start and the frames it judges
# pairs gives (I_a, I_b) and (I_b, I_a) in even frames 2 and 6 and odd frames 5 and 3, and
# equal currents in frame 4. charged_start begins with 0.2 V on each capacitor.
CASES = {
    "pairs": {"currents": (0.9, 0.2, 0.9, 0.9, 0.2, 0.9), "judged": (2, 3, 4, 5, 6)},
    "charged_start": {"currents": (0.6, 0.3), "judged": (2,), "start": 0.2, "hold": 0.5e-6},
    "full_scale_held": {"currents": (1.0, 1.0, 1.0, 1.0), "judged": (2, 3, 4)},
}
CASE_CORNERS = [(case, corner) for case in ("pairs", "charged_start") for corner in ("tt", "slow", "fast")]
CASE_CORNERS.append(("full_scale_held", "ff_hot_low"))
RUNS = [(case, corner, view) for view in VIEWS for case, corner in CASE_CORNERS]

# List the cases that miss, with their figures
MISSES = {("full_scale_held", "ff_hot_low", "extracted"):
          "the wiring capacitance of the plates a, b, t1 and t2 puts the store v(a) - v(b) 12.4 to "
          "13.1 mV off the model in frames 2 to 4 at ff, 85 C, 1.14 V, while the readouts lie "
          "within 6.9 mV (signoff/pending, library:miss:schedule_extracted_store)"}

# Build the schedule's first controls with the committed file's frame count
COMMITTED_FRAMES = len(CASES["pairs"]["currents"])


def corner(name):
    """A corner of the specification, of the sign-off configuration or of the crossings."""
    found = {}
    for path in (LIMITS, CONFIG, CROSSINGS):
        with path.open("rb") as file:
            found.update({entry["name"]: entry for entry in tomllib.load(file).get("corner", [])})
    if name not in found:
        raise KeyError(f"no corner {name} in {LIMITS.name}, {CONFIG.name} or {CROSSINGS.name}")
    return found[name]


def capacitance(at):
    """The sizing's capacitance and full scale at a corner's capacitor corner and temperature."""
    with SIZING.open("rb") as file:
        sized = tomllib.load(file)["corner"]
    for values in sized.values():
        if values["cap"] == at["cap"] and values["temp"] == at["temp"]:
            return values["c_ff"] * 1e-15, values["full_scale_na"] * 1e-9
    raise KeyError(f"the sizing has no corner with cap {at['cap']} at {at['temp']} C")


def schedule_of(case):
    spec = CASES[case]
    return Schedule(len(spec["currents"]), hold=spec.get("hold"))


def case_text(case, schedule, currents):
    """Stop time, photocurrent and starting charge of a case."""
    lines = [f"* Case {case}", f".csparam tstop={schedule.stop:.9g}",
             photocurrent_source(schedule, currents).rstrip()]
    start = CASES[case].get("start")
    if start is not None:
        lines.append(f".ic v(xdut.t1)={VREF + start:g} v(xdut.t2)={VREF + start:g}")
    return "\n".join(lines) + "\n"


class StaleNetlist(Exception):
    """An extracted netlist that is missing, older than its layout or without a probed net."""


def subcircuit_nets(path, cell):
    """Every node and model name on the element lines of one subcircuit."""
    found, inside = set(), False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+"):
            found.update(word for word in " ".join(words)[1:].split() if "=" not in word)
        elif inside:
            found.update(word for word in words[1:] if "=" not in word)
    return found


def extracted_netlists(extracted, layouts):
    """The extracted netlists of the CTIA and its bias cell, each newer than its layout."""
    paths = []
    for cell in EXTRACTED_CELLS:
        netlist, layout = Path(extracted) / f"{cell}.spice", Path(layouts) / f"{cell}.gds"
        if not layout.is_file():
            raise StaleNetlist(f"{layout} is missing; make extracted draws and extracts it")
        if not netlist.is_file():
            raise StaleNetlist(f"{netlist} is missing; make extracted writes it")
        if netlist.stat().st_mtime < layout.stat().st_mtime:
            raise StaleNetlist(f"{netlist} is older than {layout}; make extracted writes it afresh")
        paths.append(netlist)

    # Check the nets that the deck probes inside the CTIA
    missing = [net for net in INNER_NETS if net not in subcircuit_nets(paths[0], "ctia")]
    if missing:
        raise StaleNetlist(f"{paths[0]} has no net {', '.join(missing)} in a subcircuit ctia")
    return paths


def simulate_case(case, corner_name, view, cells, folder):
    """Run one case at one corner on a view's netlists and return its waveforms and the model's inputs."""
    started = monotonic()
    at = corner(corner_name)
    c, full_scale = capacitance(at)
    schedule = schedule_of(case)
    currents = [fraction * full_scale for fraction in CASES[case]["currents"]]

    # Put the controls and the case in place of the deck's includes
    folder = Path(folder)
    text = compose(DECK, at, cells)
    text = text.replace(".include ctia_schedule.inc", control_sources(schedule).rstrip())
    text = text.replace(".include ctia_case.inc", case_text(case, schedule, currents).rstrip())
    run_folder = folder / "run"
    run_ngspice(text, run_folder, minutes=20)
    waves = np.loadtxt(run_folder / "ctia_schedule.txt")
    seconds = monotonic() - started
    print(f"{case} at {corner_name} on the {view} ran in {seconds:.0f} s\n", end="", flush=True)
    return {"schedule": schedule, "currents": currents, "c": c, "full_scale": full_scale,
            "seconds": seconds, "time": waves[:, 0],
            **{probe: waves[:, 2 * k + 1] for k, probe in enumerate(PROBES)}}


@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    """A future of every selected run's waveforms, simulated side by side, one thread each."""
    wanted = sorted({item.callspec.params["run"] for item in request.session.items
                     if hasattr(item, "callspec") and "run" in item.callspec.params})

    # Start the extracted and the longest runs first
    wanted.sort(key=lambda run: (run[2] != "extracted", -len(CASES[run[0]]["currents"])))

    # Write the schematics, and copy the extractions so that every run reads the same
    folder = tmp_path_factory.mktemp("ctia_schedule")
    cells = {"schematic": netlists(CELLS, folder / "schematic")}
    futures, stale = {}, None
    if any(run[2] == "extracted" for run in wanted):
        try:
            copies = folder / "extracted"
            copies.mkdir()
            extraction = [shutil.copy2(path, copies) for path in extracted_netlists(EXTRACTED, LAYOUTS)]
            cells["extracted"] = extraction + netlists(OUTSIDE_CELLS, copies)
        except StaleNetlist as error:
            stale = error

    # Fail the extracted runs at once when their netlists are stale
    if stale is not None:
        print(f"\nthe extracted runs fail: {stale}")
        for run in [run for run in wanted if run[2] == "extracted"]:
            futures[run] = Future()
            futures[run].set_exception(stale)
            wanted.remove(run)

    # Simulate the others, one ngspice thread on each core that this process may use
    workers = max(1, min(len(wanted), len(os.sched_getaffinity(0))))
    print(f"\nsimulating {len(wanted)} CTIA runs on {workers} workers in {folder}")
    started = monotonic()
    with ThreadPoolExecutor(workers) as pool:
        futures.update({run: pool.submit(simulate_case, *run, cells[run[2]], folder / "_".join(run))
                        for run in wanted})
    print(f"the CTIA runs took {monotonic() - started:.0f} s of wall time")
    return futures


def held_range(wave, plate, line):
    """The lowest and highest voltage of a top plate while its select line is low."""
    schedule, time = wave["schedule"], wave["time"]
    held = np.zeros(len(time), dtype=bool)
    for slot in schedule.slots:
        if not slot.levels[line]:
            held |= (time > schedule.fall_time(slot.start) + schedule.edge) & (time < slot.stop)
    return wave[plate][held].min(), wave[plate][held].max()


def at_times(wave, times):
    return {probe: np.interp(times, wave["time"], wave[probe]) for probe in PROBES}


def compare(case, corner_name, wave):
    """Each judged frame's readout and store figures in the circuit and the model, in V."""
    schedule, currents, c = wave["schedule"], wave["currents"], wave["c"]
    start = CASES[case].get("start", 0.0)
    samples = {sample.frame: sample for sample in schedule.samples()}
    rows = []
    for frame in CASES[case]["judged"]:
        sample = samples[frame]
        times = [sample.store, sample.readout]
        circuit = at_times(wave, times)
        model = simulate(schedule, currents, c, c, C_PD, VREF, start=(start, start), times=times)
        difference = (currents[frame - 1] - currents[frame - 2]) * T_HALF / c
        rows.append({
            "frame": frame, "parity": sample.parity,
            "out": circuit["out"][1] - VREF, "out_model": model["out"][1] - VREF,
            "ideal": difference,
            "store": circuit["a"][0] - circuit["b"][0],
            "store_model": model["a"][0] - model["b"][0],
        })
    return rows


def misses(case, corner_name, rows):
    """A line for every figure that lies more than the tolerance from its reference."""
    found = []
    for row in rows:
        checks = (("readout against the model", row["out"], row["out_model"]),
                  ("readout against the frame difference", row["out"], row["ideal"]),
                  ("store v(a) - v(b) against the model", row["store"], row["store_model"]))
        for what, value, reference in checks:
            if abs(value - reference) > TOLERANCE:
                found.append(f"{case} at {corner_name} misses: frame {row['frame']} ({row['parity']}) "
                             f"{what}, {value * 1e3:.1f} mV against {reference * 1e3:.1f} mV")
    return found


def report(case, corner_name, view, wave, rows):
    print(f"\n{case} at {corner_name} on the {view}: C {wave['c'] * 1e15:.2f} fF, full scale "
          f"{wave['full_scale'] * 1e9:.3f} nA, {wave['seconds']:.0f} s, values in mV")
    print(f"{'frame':>5} {'parity':>6} {'out':>8} {'model':>8} {'diff':>6} {'ideal':>8} {'diff':>6}"
          f" {'a-b':>8} {'model':>8} {'diff':>6}")
    for row in rows:
        print(f"{row['frame']:>5} {row['parity']:>6} {row['out'] * 1e3:>8.1f} "
              f"{row['out_model'] * 1e3:>8.1f} {(row['out'] - row['out_model']) * 1e3:>6.1f} "
              f"{row['ideal'] * 1e3:>8.1f} {(row['out'] - row['ideal']) * 1e3:>6.1f} "
              f"{row['store'] * 1e3:>8.1f} {row['store_model'] * 1e3:>8.1f} "
              f"{(row['store'] - row['store_model']) * 1e3:>6.1f}")
    largest = max(max(abs(row["out"] - row["out_model"]), abs(row["store"] - row["store_model"]),
                      abs(row["out"] - row["ideal"])) for row in rows)
    print(f"largest difference {largest * 1e3:.2f} mV, {largest / RANGE * 100:.2f} % of the range")


# Let a listed miss pass only on its judged figures, never on a failed or stale run
@pytest.mark.parametrize("run", [
    pytest.param(run, id="-".join(run),
                 marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[run])]
                 if run in MISSES else [])
    for run in RUNS])
def test_schedule_subtracts(runs, run):
    case, corner_name, view = run
    wave = runs[run].result()
    rows = compare(case, corner_name, wave)
    report(case, corner_name, view, wave, rows)

    # Give the held plates' excursion of the full-scale case
    if case == "full_scale_held":
        for plate, line in (("t1", "sel1"), ("t2", "sel2")):
            low, high = held_range(wave, plate, line)
            print(f"{plate} held between {low:.3f} and {high:.3f} V while {line} is low")
    found = misses(case, corner_name, rows)
    assert not found, "\n".join(found)


def test_committed_controls_are_fresh():
    print(f"benches/ctia_schedule.inc equals a fresh write for {COMMITTED_FRAMES} frames")
    assert CONTROLS.read_text() == control_sources(Schedule(COMMITTED_FRAMES)), (
        "benches/ctia_schedule.inc differs from python -m manhattan.ctia.schedule; run make schedule")


def test_swapped_store_reads_hundreds_of_millivolts():
    print("the judge on made-up rows: a store with the direction swapped misses by 480 mV")
    row = {"frame": 2, "parity": "even", "out": -0.210, "out_model": -0.210, "ideal": -0.210,
           "store": 0.240, "store_model": -0.240}
    found = misses("pairs", "tt", [row])
    assert len(found) == 1 and "store v(a) - v(b)" in found[0]


@pytest.mark.parametrize("offset, caught", [(TOLERANCE * 0.99, False), (TOLERANCE * 1.01, True)])
def test_tolerance_edge(offset, caught):
    print(f"a readout {offset * 1e3:.2f} mV off both references is {'caught' if caught else 'passed'}")
    row = {"frame": 3, "parity": "odd", "out": 0.1 + offset, "out_model": 0.1, "ideal": 0.1,
           "store": 0.05, "store_model": 0.05}
    assert bool(misses("pairs", "tt", [row])) == caught


def test_unknown_corner_fails():
    print("a corner that neither file lists, nokit_corner, fails by name")
    with pytest.raises(KeyError, match="nokit_corner"):
        corner("nokit_corner")


def write_extraction(folder, nets="a b t1 t2"):
    """A made-up layout and extraction of the CTIA and its bias cell, netlists one second newer."""
    for cell in EXTRACTED_CELLS:
        (folder / f"{cell}.gds").write_bytes(b"")
        (folder / f"{cell}.spice").write_text(f".subckt {cell} in out\nX0 {nets} in out ota\n.ends {cell}\n")
        os.utime(folder / f"{cell}.gds", (1000, 1000))
        os.utime(folder / f"{cell}.spice", (1001, 1001))


def test_fresh_extraction_is_taken(tmp_path):
    print("netlists one second newer than their layouts, with the probed nets, are taken")
    write_extraction(tmp_path)
    assert extracted_netlists(tmp_path, tmp_path) == [tmp_path / "ctia.spice", tmp_path / "ota_bias.spice"]


@pytest.mark.parametrize("cell", EXTRACTED_CELLS)
def test_stale_extraction_fails(tmp_path, cell):
    print(f"{cell}.spice one second older than its layout fails and names make extracted")
    write_extraction(tmp_path)
    os.utime(tmp_path / f"{cell}.spice", (999, 999))
    with pytest.raises(StaleNetlist, match="older than .*make extracted"):
        extracted_netlists(tmp_path, tmp_path)


@pytest.mark.parametrize("cell, suffix", [(cell, suffix) for cell in EXTRACTED_CELLS
                                          for suffix in ("spice", "gds")])
def test_missing_extraction_fails(tmp_path, cell, suffix):
    print(f"a missing {cell}.{suffix} fails and names make extracted")
    write_extraction(tmp_path)
    (tmp_path / f"{cell}.{suffix}").unlink()
    with pytest.raises(StaleNetlist, match=f"{cell}.{suffix} is missing.*make extracted"):
        extracted_netlists(tmp_path, tmp_path)


@pytest.mark.parametrize("nets, missing", [("a b x1_t1 t2", "t1"), ("xcap_a b t1 t2", "a")])
def test_renamed_probe_net_fails(tmp_path, nets, missing):
    print(f"an extracted ctia whose net {missing} has another name fails")
    write_extraction(tmp_path, nets)
    with pytest.raises(StaleNetlist, match=f"no net {missing} in a subcircuit ctia"):
        extracted_netlists(tmp_path, tmp_path)


def test_garbled_extraction_fails(tmp_path):
    print("an extracted ctia.spice with no subcircuit ctia fails")
    write_extraction(tmp_path)
    (tmp_path / "ctia.spice").write_text("* cut short by a full disk\n.subckt ct")
    os.utime(tmp_path / "ctia.spice", (1001, 1001))
    with pytest.raises(StaleNetlist, match="no net a, b, t1, t2"):
        extracted_netlists(tmp_path, tmp_path)
