"""OTA datasheet and its plots"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from manhattan.datasheet import plots
from manhattan.datasheet.__main__ import main, port_table, worst
from manhattan.datasheet.plots import DatasheetError, one_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
PENDING = "the OTA has a schematic only, and its layout brings the extracted run."
PNG = b"\x89PNG\r\n\x1a\n"
PNG_LIMIT = 80_000
SMALL = "tests/cases/datasheet/small.toml"


@pytest.fixture
def cases(tmp_path, monkeypatch):
    """A copy of the cases, with the project's root as the working folder."""
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


@pytest.fixture
def runs(cases):
    """The small schematic report and sim run, with the paths of both."""
    return {"report": cases / "report" / "report.json", "spec": cases / "small.sim.ota_loop" / "spec",
            "out": cases.parent / "doc" / "datasheet.rst", "options": ["--config", SMALL, "--crossings", SMALL]}


@pytest.fixture
def layout_runs(cases):
    """The report and crossings run after extraction, of the project's configurations."""
    return {"report": cases / "layout" / "report.json", "spec": cases / "ctia-crossings.sim.ota_loop" / "spec",
            "out": cases.parent / "doc" / "datasheet.rst", "options": []}


def write_datasheet(runs):
    """Exit status of the writer, and the text it wrote or None."""
    status = main(["--report", str(runs["report"]), "--sim", str(runs["spec"]), "--out", str(runs["out"]),
                   *runs["options"]])
    return status, runs["out"].read_text() if runs["out"].is_file() else None


def header_row(text, title):
    """The header cells of the list-table with this title."""
    lines = text.splitlines()
    start = lines.index(f".. list-table:: {title}")
    first = lines[start + 3][len("   * - "):]
    return [first] + table_row("\n".join(lines[start:]), first)


def table_row(text, name):
    """The cells of one list-table row that starts with name."""
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def set_values(runs, records):
    """Rewrite the report's values.csv with (row, where, value, unit) records in this order."""
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},{u},schematic" for r, w, v, u in records]
    (runs["report"].parent / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_worst_of_a_min_row_in_both_orders():
    print("min row: the least value wins whether it comes first or last")
    records = [("tt", 60.0), ("slow", 58.0)]
    assert worst(records, 55, None) == ("slow", 58.0)
    assert worst(records[::-1], 55, None) == ("slow", 58.0)


def test_worst_of_a_max_row_in_both_orders():
    print("max row: the greatest value wins whether it comes first or last")
    records = [("tt", 1.2), ("slow", 1.5)]
    assert worst(records, None, 3) == ("slow", 1.5)
    assert worst(records[::-1], None, 3) == ("slow", 1.5)


def test_worst_of_a_two_sided_row_in_both_orders():
    print("row within -10 to 10: the value nearest either bound wins in both orders")
    records = [("tt", -7.0), ("slow", 8.0)]
    assert worst(records, -10, 10) == ("slow", 8.0)
    assert worst(records[::-1], -10, 10) == ("slow", 8.0)


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_datasheet_takes_the_least_of_a_min_row(runs, order):
    print(f"ota_gain with the least value at tt, {order}: the datasheet names 55.50 dB at tt")
    gain = [("ota_gain", "tt", 55.5, "dB"), ("ota_gain", "slow", 58, "dB"), ("ota_gain", "fast", 62, "dB")]
    rest = [("ota_supply_current", "tt", 1.2, "uA"), ("ota_supply_current", "slow", 1.5, "uA"),
            ("ota_supply_current", "fast", 1.1, "uA"), ("ota_edge_gain", "tt", 55, "dB"),
            ("ota_edge_gain", "slow", 52, "dB"), ("ota_edge_gain", "fast", 57, "dB")]
    set_values(runs, (gain if order == "least first" else gain[::-1]) + rest)

    # Hold signoff's table to the new range
    table = runs["report"].parent / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 58 | dB | slow | 58 | 62 |", "| 55.5 | dB | tt | 55.5 | 62 |"))
    status, text = write_datasheet(runs)
    assert status == 0
    assert table_row(text, "ota_gain")[2:4] == ["55.50 dB", "tt"]


@pytest.mark.parametrize("order", ["greatest first", "greatest last"])
def test_datasheet_takes_the_greatest_of_a_max_row(runs, order):
    print(f"ota_supply_current with the greatest value at fast, {order}: the datasheet names 1.500 uA")
    current = [("ota_supply_current", "fast", 1.5, "uA"), ("ota_supply_current", "tt", 1.2, "uA"),
               ("ota_supply_current", "slow", 1.1, "uA")]
    rest = [("ota_gain", "tt", 60, "dB"), ("ota_gain", "slow", 58, "dB"), ("ota_gain", "fast", 62, "dB"),
            ("ota_edge_gain", "tt", 55, "dB"), ("ota_edge_gain", "slow", 52, "dB"),
            ("ota_edge_gain", "fast", 57, "dB")]
    ordered = current if order == "greatest first" else current[::-1]
    set_values(runs, rest[:3] + ordered + rest[3:])
    status, text = write_datasheet(runs)
    assert status == 0
    assert table_row(text, "ota_supply_current")[2:4] == ["1.500 uA", "fast"]


def test_datasheet_marks_pending_rows_with_their_reason(runs):
    print("ota_gain and ota_supply_current are pending with one reason, ota_edge_gain passed")
    status, text = write_datasheet(runs)
    assert status == 0
    assert table_row(text, "ota_gain")[-1] == "met on the schematic, pending (1)"
    assert table_row(text, "ota_supply_current")[-1] == "met on the schematic, pending (1)"
    assert table_row(text, "ota_edge_gain")[-1] == "met"
    assert f"1. {PENDING}" in text.splitlines()
    assert "ctia_inl" not in text


def test_datasheet_names_its_generator_and_run(runs):
    print("the first lines are a reST comment naming the generator, and the text names both runs")
    status, text = write_datasheet(runs)
    assert status == 0
    lines = text.splitlines()
    assert lines[0].startswith(".. Written by python -m manhattan.datasheet --report ")
    assert lines[0].endswith(f" --config {SMALL} --crossings {SMALL}")
    assert "Do not edit it by hand." in lines[1] and lines[1].startswith("   ")

    # Name both commands, signoff's version, verdict and configuration, and the commit
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    flat = " ".join(text.split())
    assert f"the full ``signoff run {SMALL}``" in flat
    assert "signoff 1.6c's report of the configuration small, whose verdict was OPEN" in flat
    assert f"``signoff sim {SMALL} ota_loop --schematic``, which simulated the schematic" in flat
    assert f"at commit {commit}" in flat


def test_datasheet_lists_corners_crossings_and_ports(runs):
    print("tt, slow and fast in the corner table, hot in the crossing table, both port tables")
    status, text = write_datasheet(runs)
    assert status == 0
    corners, crossings = text.split("Crossings\n---------")
    assert table_row(corners, "tt") == ["tt, 1.2 V, 27 C", "60.00", "1.200"]
    assert table_row(corners, "slow") == ["ss, 1.14 V, 85 C", "58.00", "1.500"]
    assert table_row(crossings, "hot") == ["ff, 1.14 V, 85 C", "59.00", "1.300"]
    assert "   * - hot" not in corners
    assert ".. list-table:: ota_folded_cascode ports" in text and ".. list-table:: ota_bias ports" in text
    assert ".. figure:: pictures/ota_loop_bode.png" in text
    assert ".. figure:: pictures/ota_loop_transfer.png" in text


def test_port_tables_follow_the_schematic():
    print("each port table lists the subcircuit's ports in order, with the symbol's directions")
    from manhattan import cells
    for name in ("ota_folded_cascode", "ota_bias"):
        lines = port_table(name)
        ports = [line[len("   * - "):] for line in lines if line.startswith("   * - ")][1:]
        assert ports == cells.schematic(name).ports


MISSING = {
    "report": "report/report.json",
    "table": "report/spec/table.md",
    "values": "report/spec/values.csv",
    "sim values": "small.sim.ota_loop/spec/values.csv",
    "corner deck": "small.sim.ota_loop/spec/ota_loop/hot/run.sp",
    "corner log": "small.sim.ota_loop/spec/ota_loop/hot/run.log",
    "configuration": "small.toml",
    "ac wrdata": "small.sim.ota_loop/spec/ota_loop/slow/ota_loop_ac.txt",
    "dc wrdata": "small.sim.ota_loop/spec/ota_loop/fast/ota_loop_dc.txt",
}


@pytest.mark.parametrize("name", list(MISSING))
def test_missing_input_is_refused(runs, capsys, name):
    print(f"{MISSING[name]} deleted: exit 2, the file named, nothing written")
    path = runs["report"].parents[1] / MISSING[name]
    path.unlink()
    if name == "configuration":
        runs["options"] = ["--config", str(path), "--crossings", str(path)]
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert str(path) in capsys.readouterr().err


def test_missing_corner_folder_is_refused(runs, capsys):
    print("sim run without the slow folder: exit 2, the folder named")
    folder = runs["spec"] / "ota_loop" / "slow"
    shutil.rmtree(folder)
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert str(folder) in capsys.readouterr().err


GARBLED = {
    "truncated report": ("report/report.json", lambda text: text[: len(text) // 2]),
    "report without spec": ("report/report.json",
                            lambda text: json.dumps(dict(json.loads(text), checks={}))),
    "table without header": ("report/spec/table.md", lambda text: "\n".join(text.splitlines()[2:])),
    "table with a garbled limit": ("report/spec/table.md",
                                   lambda text: text.replace("at least 55", "over 55")),
    "values with a word": ("report/spec/values.csv", lambda text: text.replace("60,dB", "sixty,dB")),
    "values with a repeated line": ("report/spec/values.csv",
                                    lambda text: text + text.splitlines()[1] + "\n"),
    "values header only": ("report/spec/values.csv", lambda text: text.splitlines()[0] + "\n"),
    "values of another row": ("report/spec/values.csv", lambda text: text.replace("ota_gain", "ota_other")),
    "sim values in other columns": ("small.sim.ota_loop/spec/values.csv",
                                    lambda text: text.replace("row,where", "where,row")),
    "deck without a corner title": ("small.sim.ota_loop/spec/ota_loop/tt/run.sp", lambda text: ".end\n"),
    "ac wrdata with three columns": ("small.sim.ota_loop/spec/ota_loop/tt/ota_loop_ac.txt",
                                     lambda text: "\n".join(" ".join(line.split()[:3])
                                                            for line in text.splitlines())),
    "empty dc wrdata": ("small.sim.ota_loop/spec/ota_loop/slow/ota_loop_dc.txt", lambda text: ""),
    "dc wrdata with nan": ("small.sim.ota_loop/spec/ota_loop/fast/ota_loop_dc.txt",
                           lambda text: text.replace(text.split()[3], "nan", 1)),
}




def test_stale_report_is_refused(runs, tmp_path, capsys):
    print("report whose input changed since its run: exit 2, the input named")
    source = tmp_path / "bench.sp"
    source.write_text("changed\n")
    report = json.loads(runs["report"].read_text())
    report["inputs"] = {str(source): "0" * 64}
    runs["report"].write_text(json.dumps(report))
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert f"input {source} changed since the run" in capsys.readouterr().err


def test_command_exits_2_on_a_missing_report(runs):
    print("python -m manhattan.datasheet with no report: exit 2 from the command line")
    runs["report"].unlink()
    run = subprocess.run([sys.executable, "-m", "manhattan.datasheet", "--report", str(runs["report"]),
                          "--sim", str(runs["spec"]), "--out", str(runs["out"]), *runs["options"]],
                         cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert run.returncode == 2, run.stdout + run.stderr
    assert f"{runs['report']} is missing" in run.stderr
    assert not runs["out"].exists()


def test_plots_write_small_pngs(runs, tmp_path):
    print("python -m manhattan.datasheet.plots on the small run: two PNG files under 80 kB")
    out = tmp_path / "pictures"
    assert plots.main(["--sim", str(runs["spec"]), "--out", str(out), "--config", SMALL]) == 0
    for name in (plots.BODE, plots.TRANSFER):
        data = (out / name).read_bytes()
        print(f"{name}: {len(data)} bytes")
        assert data.startswith(PNG) and len(data) < PNG_LIMIT


def test_plots_refuse_a_missing_corner(runs, tmp_path, capsys):
    print("plots without the fast folder: exit 2, the folder named, no picture")
    shutil.rmtree(runs["spec"] / "ota_loop" / "fast")
    out = tmp_path / "pictures"
    assert plots.main(["--sim", str(runs["spec"]), "--out", str(out), "--config", SMALL]) == 2
    assert str(runs["spec"] / "ota_loop" / "fast") in capsys.readouterr().err
    assert not list(out.glob("*.png"))


def test_unity_crossing_is_interpolated_in_log_frequency():
    print("20 dB at 1 Hz falling to -20 dB at 100 Hz crosses 0 dB at 10 Hz; a loop under 0 dB has none")
    assert plots.unity_crossing([1.0, 100.0], [20.0, -20.0]) == pytest.approx(10.0)
    assert plots.unity_crossing([1.0, 100.0], [-1.0, -20.0]) is None


def test_revision_says_when_the_tree_differs(tmp_path):
    print("a fresh repository: clean, dirty after an edit, clean again when the edit is an output")
    repository = tmp_path / "repository"
    repository.mkdir()
    (repository / "source.txt").write_text("one\n")
    (repository / "datasheet.rst").write_text("one\n")
    identity = {"GIT_AUTHOR_NAME": "datasheet test", "GIT_AUTHOR_EMAIL": "test@localhost",
                "GIT_COMMITTER_NAME": "datasheet test", "GIT_COMMITTER_EMAIL": "test@localhost"}
    for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "start"]):
        subprocess.run(["git", "-C", str(repository), *command], check=True, capture_output=True,
                       env=dict(os.environ, **identity))
    commit = subprocess.run(["git", "-C", str(repository), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    output = repository / "datasheet.rst"
    assert plots.revision(repository, [output]) == f"commit {commit}"

    # Edit an output, then a source
    output.write_text("two\n")
    assert plots.revision(repository, [output]) == f"commit {commit}"
    (repository / "source.txt").write_text("two\n")
    assert plots.revision(repository, [output]) == f"commit {commit} with uncommitted changes"


def test_revision_outside_a_repository_is_refused(tmp_path):
    print("a folder outside git: the commit cannot be named, so it is refused")
    with pytest.raises(DatasheetError, match="git rev-parse"):
        plots.revision(tmp_path)


# Rows over mismatch samples

OFFSET_ROW = "| OTA offset | at least -4.5, at most 4.5 | {worst} | mV | tt, 3sigma of 30 samples | {least} | {greatest} | met on the schematic (stretch) |"
SAMPLES = "tt, 3sigma of 30 samples"


def add_offset(runs, ends, repeats=2):
    """Give the report and the sim run a stretch row over 30 samples with its two ends."""
    least, greatest = min(ends), max(ends)
    worst_end = min(ends, key=lambda value: min(value + 4.5, 4.5 - value))
    table = runs["report"].parent / "spec" / "table.md"
    table.write_text(table.read_text() + OFFSET_ROW.format(worst=worst_end, least=least, greatest=greatest) + "\n")
    for path in (runs["report"].parent / "spec" / "values.csv", runs["spec"] / "values.csv"):
        lines = [f'ota_offset,"{SAMPLES}",{ends[k % 2]},mV,schematic' for k in range(repeats)]
        path.write_text(path.read_text() + "\n".join(lines) + "\n")


@pytest.mark.parametrize("ends, expected", [((-3.4, 2.8), "-3.400"), ((2.8, -3.4), "-3.400"),
                                            ((-2.0, 4.0), "4.000"), ((4.0, -2.0), "4.000")],
                         ids=["low end nearer, low first", "low end nearer, high first",
                              "high end nearer, low first", "high end nearer, high first"])
def test_stretch_row_over_samples_shows_the_end_nearer_its_limit(runs, ends, expected):
    print(f"ota_offset ends {ends}: the OTA rows show {expected} mV, and the mismatch table both ends")
    add_offset(runs, ends)
    status, text = write_datasheet(runs)
    assert status == 0
    row = table_row(text, "ota_offset")
    assert row[1] == "at least -4.5, at most 4.5 mV"
    assert row[2] == f"{expected} mV" and row[3] == SAMPLES
    assert row[4] == "met on the schematic (stretch)"

    # Keep the samples out of the corner tables
    assert "ota_offset (mV)" not in text
    low, high = sorted(ends)
    assert table_row(text.split("Mismatch")[1], "ota_offset") == [SAMPLES, f"{low:#.4g} to {high:#.4g} mV"]


def test_third_value_over_samples_is_refused(runs, capsys):
    print("three values of one row over 30 samples: exit 2, values.csv named")
    add_offset(runs, (-3.4, 2.8), repeats=3)
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert "repeats ota_offset" in capsys.readouterr().err


# Runs on the extracted netlists

CONFIG = "signoff/ctia.toml"
CROSSINGS = "signoff/crossings.toml"
BIAS_HEADER = ["Corner", "Conditions", "ota_gain (dB)", "ota_ugbw (MHz)", "ota_phase_margin (deg)",
               "ota_supply_current (uA)", "idd_bias_ua (uA)", "ota_edge_gain (dB)"]


def refusal(capsys):
    """The writer's message, held to one line."""
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1, message
    return message


def test_layout_runs_are_named_after_extraction(layout_runs):
    print("layout report and crossings: every table and both commands say after extraction")
    status, text = write_datasheet(layout_runs)
    assert status == 0
    assert header_row(text, "OTA rows")[3] == "Worst after extraction"
    assert table_row(text, "ota_gain")[2:] == ["64.74 dB", "slow", "met"]
    assert table_row(text, "ota_width")[2:] == ["33.42 um", "the bounding box of ota_folded_cascode",
                                                "missed (stretch)"]
    for title in ("ota_loop at the corners, after extraction", "ota_loop at the crossings, after extraction",
                  "ota_loop over mismatch samples, after extraction"):
        assert f".. list-table:: {title}" in text

    # Name the full run and the sim without --schematic
    flat = " ".join(text.split())
    assert f"the full ``signoff run {CONFIG}``, signoff 1.6c's report of the configuration ctia" in flat
    assert f"``signoff sim {CROSSINGS} ota_loop``, which simulated the extracted netlists" in flat
    assert "schematic" not in flat
    assert text.splitlines()[0].endswith("--out " + str(layout_runs["out"]))


def test_schematic_runs_are_named_on_the_schematic(runs):
    print("schematic report and sim: every table says on the schematic, and no bias column")
    status, text = write_datasheet(runs)
    assert status == 0
    assert header_row(text, "OTA rows")[3] == "Worst on the schematic"
    assert ".. list-table:: ota_loop at the corners, on the schematic" in text
    assert ".. list-table:: ota_loop at the crossings, on the schematic" in text
    assert "after extraction" not in text and "idd_bias_ua" not in text


def test_report_and_sim_are_named_apart(layout_runs, runs):
    print("layout report with a schematic sim: the rows after extraction, the corners on the schematic")
    layout_runs.update(spec=runs["spec"], options=["--crossings", SMALL])
    status, text = write_datasheet(layout_runs)
    assert status == 0
    assert header_row(text, "OTA rows")[3] == "Worst after extraction"
    assert ".. list-table:: ota_loop at the corners, on the schematic" in text
    assert f"``signoff sim {SMALL} ota_loop --schematic``" in " ".join(text.split())


def test_bias_current_stands_beside_the_supply_current(layout_runs):
    print("idd_bias_ua from each corner's log: a column after ota_supply_current in both corner tables")
    status, text = write_datasheet(layout_runs)
    assert status == 0
    corners, crossings = text.split("Crossings\n---------")
    assert header_row(corners, "ota_loop at the corners, after extraction") == BIAS_HEADER
    assert header_row(crossings, "ota_loop at the crossings, after extraction") == BIAS_HEADER
    assert table_row(corners, "tt")[4:6] == ["1.122", "1.301"]
    assert table_row(crossings, "ff_hot_low")[4:6] == ["1.137", "1.310"]
    assert "idd_bias_ua is the supply current of ota_bias, which includes its 250 nA reference." in (
        " ".join(text.split()))


def test_bias_current_without_a_supply_row_comes_last(layout_runs):
    print("crossings run without ota_supply_current: idd_bias_ua is the last column, not dropped")
    values = layout_runs["spec"] / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("ota_supply_current,")))
    status, text = write_datasheet(layout_runs)
    assert status == 0
    header = header_row(text, "ota_loop at the corners, after extraction")
    assert header[-2:] == ["ota_edge_gain (dB)", "idd_bias_ua (uA)"]
    assert table_row(text.split("Crossings\n---------")[1], "ss_cold")[-1] == "1.281"


@pytest.mark.parametrize("corner", ["ff_hot_low", "tt"])
def test_bias_current_missing_at_one_corner_is_refused(layout_runs, capsys, corner):
    print(f"idd_bias_ua left out of the log at {corner} only: exit 2, that log named")
    log = layout_runs["spec"] / "ota_loop" / corner / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("idd_bias_ua")))
    status, text = write_datasheet(layout_runs)
    assert status == 2 and text is None
    message = refusal(capsys)
    assert f"{log} prints no idd_bias_ua, but the runs at " in message


def set_netlists(path, kinds):
    """Give the records of a values.csv these netlist kinds, by (row, where) or for all."""
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines[1:], start=1):
        row, rest = line.split(",", 1)
        where = rest.rsplit(",", 3)[0].strip('"')
        kind = kinds.get((row, where), kinds.get(row, kinds.get("*")))
        if kind:
            lines[number] = line.rsplit(",", 1)[0] + "," + kind
    path.write_text("\n".join(lines) + "\n")


def test_rows_of_two_kinds_name_each_value(layout_runs):
    print("ota_gain on the schematic, the other rows after extraction: each worst value names its kind")
    set_netlists(layout_runs["report"].parent / "spec" / "values.csv", {"ota_gain": "schematic"})
    status, text = write_datasheet(layout_runs)
    assert status == 0
    assert header_row(text, "OTA rows")[3] == "Worst"
    assert table_row(text, "ota_gain")[2] == "64.74 dB on the schematic"
    assert table_row(text, "ota_ugbw")[2] == "2.168 MHz after extraction"


@pytest.mark.parametrize("kinds", [("layout", "schematic"), ("schematic", "layout")],
                         ids=["layout at tt", "schematic at tt"])
def test_row_of_both_kinds_is_refused(layout_runs, capsys, kinds):
    print(f"ota_gain {kinds[0]} at tt and {kinds[1]} elsewhere: exit 2, the row and values.csv named")
    values = layout_runs["report"].parent / "spec" / "values.csv"
    set_netlists(values, {("ota_gain", "tt"): kinds[0], "ota_gain": kinds[1]})
    status, text = write_datasheet(layout_runs)
    assert status == 2 and text is None
    assert refusal(capsys) == (f"datasheet: {values}: ota_gain mixes layout and schematic records, "
                               "and must hold one netlist kind")


def test_sim_of_both_kinds_is_refused(layout_runs, capsys):
    print("crossings run with ff_hot_low on the schematic: exit 2, the sim's values.csv named")
    values = layout_runs["spec"] / "values.csv"
    set_netlists(values, {(row, "ff_hot_low"): "schematic" for row in
                          ("ota_gain", "ota_ugbw", "ota_phase_margin", "ota_supply_current", "ota_edge_gain")})
    status, text = write_datasheet(layout_runs)
    assert status == 2 and text is None
    assert refusal(capsys) == (f"datasheet: {values}: the run mixes layout and schematic records, "
                               "and must hold one netlist kind")


@pytest.mark.parametrize("where", ["report", "sim"])
def test_unknown_netlist_kind_is_refused(layout_runs, capsys, where):
    print(f"{where} values.csv with a record on netlist 'spice': exit 2 with a one-line reason")
    values = (layout_runs["report"].parent / "spec" if where == "report" else layout_runs["spec"]) / "values.csv"
    set_netlists(values, {("ota_ugbw", "slow"): "spice"})
    status, text = write_datasheet(layout_runs)
    assert status == 2 and text is None
    message = refusal(capsys)
    assert message.startswith(f"datasheet: {values}: ")
    assert message.endswith("has netlist 'spice', which is neither layout nor schematic")


def test_mixed_kinds_are_refused_in_either_order():
    print("one_netlist: layout and schematic in either order give the same refusal")
    for kinds in (["layout", "schematic"], ["schematic", "layout"]):
        with pytest.raises(DatasheetError, match="the run mixes layout and schematic records"):
            one_netlist(kinds, "the run", "values.csv")
    assert one_netlist(["layout", "layout"], "the run", "values.csv") == "layout"


LAYOUT_GARBLED = {
    "bias current nan": ("ctia-crossings.sim.ota_loop/spec/ota_loop/slow/run.log",
                         lambda text: text.replace("idd_bias_ua = 1.2855", "idd_bias_ua = nan #")),
    "bias current a word": ("ctia-crossings.sim.ota_loop/spec/ota_loop/ss_cold/run.log",
                            lambda text: text.replace("idd_bias_ua = 1.2805164210e+00", "idd_bias_ua = none")),
    "bias current twice": ("ctia-crossings.sim.ota_loop/spec/ota_loop/fast/run.log",
                           lambda text: text + "idd_bias_ua = 1.3\n"),
    "report without not_run": ("layout/report.json",
                               lambda text: json.dumps({k: v for k, v in json.loads(text).items()
                                                        if k != "not_run"})),
}


@pytest.mark.parametrize("fixture, garbles, name",
                         [("runs", GARBLED, name) for name in GARBLED]
                         + [("layout_runs", LAYOUT_GARBLED, name) for name in LAYOUT_GARBLED])
def test_garbled_input_is_refused(request, capsys, fixture, garbles, name):
    found = request.getfixturevalue(fixture)
    relative, garble = garbles[name]
    print(f"{relative}, {name}: exit 2, the file named, nothing written")
    path = found["report"].parents[1] / relative
    path.write_text(garble(path.read_text()))
    status, text = write_datasheet(found)
    message = refusal(capsys)
    assert status == 2 and text is None, message
    assert str(path) in message


@pytest.mark.parametrize("change", [{"not_run": ["drc", "lvs"], "verdict": "PARTIAL"}, {"early": True}],
                         ids=["only some checks", "early"])
def test_partial_report_is_refused(layout_runs, capsys, change):
    print(f"report of a run with {change}: exit 2, since the datasheet names a full run")
    report = json.loads(layout_runs["report"].read_text())
    layout_runs["report"].write_text(json.dumps(dict(report, **change)))
    status, text = write_datasheet(layout_runs)
    assert status == 2 and text is None
    assert f"{layout_runs['report']} is of a partial run that left out " in refusal(capsys)


@pytest.mark.parametrize("option, name", [("--config", "ctia"), ("--crossings", "ctia-crossings")])
def test_configuration_of_another_run_is_refused(runs, capsys, option, name):
    print(f"small runs with {option} left at the project's: exit 2, both names given")
    runs["options"] = ["--config", SMALL, "--crossings", SMALL]
    runs["options"][runs["options"].index(option) + 1] = CONFIG if option == "--config" else CROSSINGS
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert f"configures '{name}', but the run is of 'small'" in refusal(capsys)


def test_garbled_configuration_is_refused(runs, tmp_path, capsys):
    print("configuration that is no TOML: exit 2, the file named")
    config = tmp_path / "small.toml"
    config.write_text("name = \n")
    runs["options"] = ["--config", str(config), "--crossings", SMALL]
    status, text = write_datasheet(runs)
    assert status == 2 and text is None
    assert f"{config} is garbled" in refusal(capsys)


def test_plots_name_the_run_of_a_layout_sim(layout_runs, tmp_path):
    print("plots of the crossings run with the project's configuration: two PNG files")
    out = tmp_path / "pictures"
    assert plots.main(["--sim", str(layout_runs["spec"]), "--out", str(out)]) == 0
    assert plots.sim_note(CROSSINGS, plots.sim_netlist(layout_runs["spec"])) == (
        f"signoff sim {CROSSINGS} ota_loop (after extraction)")
    assert all((out / name).read_bytes().startswith(PNG) for name in (plots.BODE, plots.TRANSFER))


def test_plots_refuse_another_configuration(runs, tmp_path, capsys):
    print("plots of the small run with the default crossings configuration: exit 2, no picture")
    out = tmp_path / "pictures"
    assert plots.main(["--sim", str(runs["spec"]), "--out", str(out)]) == 2
    assert "configures 'ctia-crossings', but the run is of 'small'" in capsys.readouterr().err
    assert not out.exists()
