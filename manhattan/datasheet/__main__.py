"""Datasheet writer"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from .. import cells
from ..views.symbol import DIRECTIONS
from .plots import (BENCH, CORNERS, CROSSINGS, NETLISTS, DatasheetError, configuration, draw, finish,
                    one_netlist, revision, run_name, sim_command, sim_note)

GENERATOR = "python -m manhattan.datasheet"
CONFIG = "signoff/ctia.toml"
OTA_PREFIX = "ota_"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RUN_TITLE = "* run at "

# Say which netlists a sim run simulated
SIMULATED = {"layout": "which simulated the extracted netlists",
             "schematic": "which simulated the schematic"}

# Match where signoff puts a row over mismatch samples, whose mean ± 3σ it gives as two values
STATISTIC = re.compile(r"\S+, (3sigma|sigma|sigma/mean|mean) of \d+ samples")
ENDS = {"3sigma": 2}
STRETCH = "(stretch)"

# Show the bias cell's supply current, which no row holds, beside the OTA's own
BIAS_FIGURE = "idd_bias_ua"
BIAS_UNIT = "uA"
SUPPLY_ROW = "ota_supply_current"

# Describe each port of the two cells
FUNCTIONS = {
    "ota_folded_cascode": {
        "inp": "non-inverting input, at vref = 0.57 V",
        "inn": "inverting input",
        "out": "output",
        "vbn": "tail gate bias from ota_bias",
        "vbp": "folding-source gate bias from ota_bias",
        "vcn": "NMOS cascode gate bias from ota_bias",
        "vcp": "PMOS cascode gate bias from ota_bias",
        "vdd": "supply, 1.2 V ± 5 %",
        "vss": "ground",
    },
    "ota_bias": {
        "vbn": "tail gate bias",
        "vbp": "folding-source gate bias, with the 250 nA reference drawn out of it",
        "vcn": "NMOS cascode gate bias",
        "vcp": "PMOS cascode gate bias",
        "vdd": "supply, 1.2 V ± 5 %",
        "vss": "ground",
    },
}


def shown(value):
    """A value rounded to four significant digits for display, trailing zeros kept."""
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:#.4g}".rstrip(".")


def paragraph(text):
    return textwrap.wrap(text, width=96) + [""]


def words(names):
    """A list of names in a sentence."""
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def read_report(path):
    """Version, name, verdict and the spec items by name of a signoff report."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        header = {key: report[key] for key in ("version", "name", "verdict")}
        items = report["checks"]["spec"]["items"]
        inputs = report.get("inputs", {})
        not_run = report["not_run"]
        by_name = {item["name"]: item for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled or holds no spec check ({error!r})") from None
    if not all(isinstance(value, str) and value for value in header.values()):
        raise DatasheetError(f"{path}: version, name and verdict must be words, not {header}")
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{path}: inputs must be a table of paths and hashes")

    # Take only a full run, because the datasheet names it as one
    if not isinstance(not_run, list):
        raise DatasheetError(f"{path}: not_run must be a list of checks, not {not_run!r}")
    if not_run or report.get("early"):
        left_out = ", ".join(not_run) if not_run else "all but the early checks"
        raise DatasheetError(f"{path} is of a partial run that left out {left_out}, "
                             f"so run signoff in full")
    return dict(header, items=by_name, inputs=inputs)


def check_inputs(report, path, root):
    """Refuse a report whose inputs have changed since its run."""
    for name, digest in report["inputs"].items():
        source = Path(root) / name
        if not source.is_file():
            raise DatasheetError(f"{path}: input {name} is missing now, so run signoff again")
        if hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path}: input {name} changed since the run, so run signoff again")


def read_values(path):
    """Each row's (where, value, unit, netlist) records of a values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path} is garbled: columns {reader.fieldnames}, "
                                 f"not {VALUE_COLUMNS}")
        rows = {}
        seen = []
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line} is garbled: value {record['value']!r}") from None
            if not math.isfinite(value) or not all(record[key] for key in VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line} is garbled: {record}")
            key = (record["row"], record["where"], record["netlist"])
            statistic = STATISTIC.fullmatch(record["where"])
            allowed = ENDS.get(statistic.group(1), 1) if statistic else 1
            if seen.count(key) >= allowed:
                raise DatasheetError(f"{path}:{line} repeats {', '.join(key)}")
            seen.append(key)
            rows.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_table(path):
    """The data rows of a signoff spec/table.md as dicts."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells_of = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells_of) < 3 or cells_of[0] != TABLE_COLUMNS or not all(
            set(cell) <= {"-", ":"} and cell for cell in cells_of[1]):
        raise DatasheetError(f"{path} is garbled: no table with the columns {', '.join(TABLE_COLUMNS)}")
    for number, row in enumerate(cells_of[2:], start=3):
        if len(row) != len(TABLE_COLUMNS) or not lines[number - 1].startswith("|"):
            raise DatasheetError(f"{path}:{number} is garbled: {lines[number - 1]!r}")
    return [dict(zip(TABLE_COLUMNS, row)) for row in cells_of[2:]]


def parse_limit(text, where):
    """The lower and upper bound of a limit such as 'at least 55' (None where absent)."""
    bounds = {}
    for part in text.split(", "):
        kind, _, number = part.rpartition(" ")
        if kind not in ("at least", "at most") or kind in bounds:
            raise DatasheetError(f"{where}: limit {text!r} is garbled")
        try:
            bounds[kind] = float(number)
        except ValueError:
            raise DatasheetError(f"{where}: limit {text!r} is garbled") from None
        if not math.isfinite(bounds[kind]):
            raise DatasheetError(f"{where}: limit {text!r} is garbled")
    return bounds.get("at least"), bounds.get("at most")


def worst(records, low, high):
    """The corner and value with the least margin to the limit, the first of equals."""
    def margin(record):
        value = record[1]
        margins = [value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf]
        return min(margins)

    chosen = min(records, key=margin)
    return chosen[0], chosen[1]


def join(table, values, path):
    """Each measured row's table entry, by the row names of values.csv."""
    # Match the rows in order and hold each match to its unit and range
    # table.md names a row by its description only. Both files list the rows in the
    # specification's order, and values.csv only the measured ones.
    measured = [row for row in table if row["Worst"]]
    if len(measured) != len(values):
        raise DatasheetError(f"{path} lists {len(measured)} measured rows, but its values.csv "
                             f"lists {len(values)}")
    joined = {}
    for row, (name, records) in zip(measured, values.items()):
        try:
            least, greatest = float(row["Least"]), float(row["Greatest"])
        except ValueError:
            raise DatasheetError(f"{path}: row {row['Row']!r} has a garbled range") from None
        numbers = [record[1] for record in records]
        units = {record[2] for record in records}
        if (units != {row["Unit"]} or not math.isclose(least, min(numbers), rel_tol=1e-3)
                or not math.isclose(greatest, max(numbers), rel_tol=1e-3)):
            raise DatasheetError(f"{path}: row {row['Row']!r} does not match {name} in values.csv")
        joined[name] = row
    return joined


def spec_rows(report, report_path, table, table_path, values, values_path):
    """Name, meaning, limit, worst value, netlist, corner and state of every OTA row."""
    # Hold every row to one netlist kind before matching it to its table entry
    # table.md gives one range and status over all of a row's records, so a row that mixes
    # layout and schematic records cannot be shown as either.
    netlists = {name: one_netlist([record[3] for record in records], name, values_path)
                for name, records in values.items()}
    joined = join(table, values, table_path)
    names = [name for name in report["items"] if name.startswith(OTA_PREFIX) and "/" not in name]
    if not names:
        raise DatasheetError(f"{report_path} judges no OTA row ({OTA_PREFIX}*)")

    # Add the measured stretch rows, which signoff prints but does not judge
    names += [name for name, entry in joined.items() if name.startswith(OTA_PREFIX)
              and name not in names and entry["Status"].endswith(STRETCH)]

    rows = []
    for name in names:
        if name not in joined:
            raise DatasheetError(f"{report_path} judges {name}, but {values_path} holds no value for it")
        entry = joined[name]
        low, high = parse_limit(entry["Limit"], f"{table_path}: row {name}")
        where, value = worst(values[name], low, high)
        item = report["items"].get(name, {"status": "stretch"})
        rows.append({"name": name, "about": entry["Row"], "limit": f"{entry['Limit']} {entry['Unit']}",
                     "worst": value, "unit": entry["Unit"], "netlist": netlists[name], "where": where,
                     "result": entry["Status"], "status": item.get("status"),
                     "pending": item.get("pending")})
    return rows


def read_sim(spec):
    """Values by row and corner, conditions by corner, and the run's name of a sim folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is missing")
    name, bench = run_name(spec)
    if bench != BENCH:
        raise DatasheetError(f"{spec} is a run of {bench}, not of {BENCH}")
    values = read_values(spec / "values.csv")

    # Hold the whole run to one netlist kind and each row to one unit
    netlist = one_netlist([record[3] for records in values.values() for record in records], "the run",
                          spec / "values.csv")
    for row, records in values.items():
        if len({record[2] for record in records}) != 1:
            raise DatasheetError(f"{spec / 'values.csv'} gives {row} in more than one unit")

    # Keep the statistics over mismatch samples apart from the corners
    statistics = {row: [record for record in records if STATISTIC.fullmatch(record[0])]
                  for row, records in values.items()}
    statistics = {row: records for row, records in statistics.items() if records}
    values = {row: [record for record in records if not STATISTIC.fullmatch(record[0])]
              for row, records in values.items()}
    values = {row: records for row, records in values.items() if records}

    # List the corners in file order, the specification's three first
    corners = []
    for records in values.values():
        corners += [record[0] for record in records if record[0] not in corners]
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"{spec / 'values.csv'} has no values at {', '.join(missing)}")

    # Read each corner's conditions from the title of its deck
    conditions = {}
    for corner in corners:
        deck = spec / BENCH / corner / "run.sp"
        if not deck.is_file():
            raise DatasheetError(f"{deck} is missing")
        title = deck.read_text().partition("\n")[0]
        if not title.startswith(RUN_TITLE) or not title[len(RUN_TITLE):].strip():
            raise DatasheetError(f"{deck} is garbled: its title {title!r} names no corner")
        conditions[corner] = title[len(RUN_TITLE):].strip()
    table = {row: {record[0]: record[1] for record in records} for row, records in values.items()}
    units = {row: records[0][2] for row, records in values.items()}

    # Place the bias cell's current beside the OTA's, where the bench printed it
    bias = bias_currents(spec, corners)
    if bias:
        rows = list(table)
        place = rows.index(SUPPLY_ROW) + 1 if SUPPLY_ROW in rows else len(rows)
        rows.insert(place, BIAS_FIGURE)
        table = {row: bias if row == BIAS_FIGURE else table[row] for row in rows}
        units[BIAS_FIGURE] = BIAS_UNIT
    return {"name": name, "netlist": netlist, "values": table, "units": units, "conditions": conditions,
            "corners": list(CORNERS) + [c for c in corners if c not in CORNERS],
            "statistics": statistics}


def printed(log, figure):
    """The value that a run's log prints for a figure, or None where it prints none."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    pattern = re.compile(rf"{re.escape(figure)}\s*=\s*(\S+)")
    lines = [line.strip() for line in log.read_text().splitlines()]
    found = [match.group(1) for match in map(pattern.fullmatch, lines) if match]
    if len(found) > 1:
        raise DatasheetError(f"{log} prints {figure} {len(found)} times")
    if not found:
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{log} is garbled: {figure} = {found[0]}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{log} is garbled: {figure} = {found[0]}")
    return value


def bias_currents(spec, corners):
    """The bias cell's supply current at every corner, or none where no run printed it."""
    currents = {corner: printed(spec / BENCH / corner / "run.log", BIAS_FIGURE) for corner in corners}
    if all(value is None for value in currents.values()):
        return {}

    # Refuse a gap, which the table would show as a blank
    for corner, value in currents.items():
        if value is None:
            others = [other for other in corners if currents[other] is not None]
            raise DatasheetError(f"{spec / BENCH / corner / 'run.log'} prints no {BIAS_FIGURE}, "
                                 f"but the runs at {words(others)} do")
    return currents


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def port_table(name):
    ports = cells.schematic(name).ports
    functions = FUNCTIONS[name]
    if list(functions) != ports or set(DIRECTIONS[name]) != set(ports):
        raise ValueError(f"{name}: the datasheet's port functions {list(functions)} or directions "
                         f"differ from the schematic's ports {ports}")
    rows = [[port, DIRECTIONS[name][port], functions[port]] for port in ports]
    return list_table(f"{name} ports", ["Port", "Direction", "Function"], rows)


def corner_table(title, sim, corners):
    rows = list(sim["values"])
    header = ["Corner", "Conditions"] + [f"{row} ({sim['units'][row]})" for row in rows]
    body = [[corner, sim["conditions"][corner]]
            + [shown(sim["values"][row][corner]) if corner in sim["values"][row] else "none"
               for row in rows]
            for corner in corners]
    return list_table(title, header, body)


def figure(path, caption):
    return [f".. figure:: {path}", "", f"   {caption}", ""]


def document(report, rows, sim, pictures, source, command):
    """The text of the datasheet."""
    main = list(CORNERS)
    crossings = [corner for corner in sim["corners"] if corner not in CORNERS]
    run = sim_command(sim["config"], sim["netlist"])
    on = NETLISTS[sim["netlist"]]
    lines = [f".. Written by {command}",
             "   from signoff's report and a signoff sim run. Do not edit it by hand.", ""]
    lines += heading("OTA datasheet", "=")

    # Describe the cells and the runs
    lines += paragraph(
        "ota_folded_cascode is the CTIA's amplifier, a single-ended folded cascode with an NMOS "
        "input pair, PMOS folding sources and cascodes, and a wide-swing NMOS cascode mirror that "
        "turns the folded current into one output. ota_bias makes its four gate biases from one "
        "250 nA reference current. It drives gates only, so you can share one bias cell among a "
        "row of pixels. The bias cell's current is not counted in the OTA's supply current.")
    lines += paragraph(
        "The figures are measured by the ota_loop bench (``benches/ota_loop.sp``) with the OTA in "
        "unity feedback into 0.5 pF, vref = 0.57 V on inp and ota_bias fed by 250 nA. The edge "
        "gains are the open-loop gain of a second copy with its output at vref − 0.31 V and "
        "vref + 0.31 V.")
    lines += paragraph(
        f"This datasheet was written by ``{GENERATOR}`` at {source}. The specification rows come "
        f"from the full ``signoff run {report['config']}``, signoff {report['version']}'s report of "
        f"the configuration {report['name']}, whose verdict was {report['verdict']}. The corner and "
        f"crossing tables and the plots come from ``{run}``, {SIMULATED[sim['netlist']]}. Every value "
        "is rounded to four significant digits for display, and the values.csv files of both runs "
        "hold them as signoff printed them.")

    # List the ports
    lines += heading("Ports", "-")
    lines += paragraph("ota_folded_cascode and ota_bias have these ports, in the order of their "
                       "subcircuits and xschem symbols.")
    lines += port_table("ota_folded_cascode") + port_table("ota_bias")

    # List the specification rows with their state in signoff
    lines += heading("Specification rows", "-")
    kinds = {row["netlist"] for row in rows}
    shared = NETLISTS[kinds.pop()] if len(kinds) == 1 else None
    lines += paragraph("Each row must hold at every corner. The worst value is the one nearest its "
                       "limit over the report's corners, "
                       + (f"{shared}." if shared else "after extraction or on the schematic as each value says."))
    reasons = []
    body = []
    for row in rows:
        state = row["result"]
        if row["pending"]:
            if row["pending"] not in reasons:
                reasons.append(row["pending"])
            state += f", pending ({reasons.index(row['pending']) + 1})"
        elif row["status"] not in ("pass", "stretch"):
            state += f", signoff status {row['status']}"
        value = f"{shown(row['worst'])} {row['unit']}" + ("" if shared else f" {NETLISTS[row['netlist']]}")
        body.append([row["name"], row["about"], row["limit"], value, row["where"], state])
    lines += list_table("OTA rows", ["Row", "Meaning", "Limit", f"Worst {shared}" if shared else "Worst",
                                     "Corner", "Status"], body)
    if reasons:
        lines += paragraph("A pending row is open in signoff, and its number gives the reason that "
                           "the report holds for it:")
        lines += [f"{number}. {reason}" for number, reason in enumerate(reasons, start=1)] + [""]

    # Tabulate the corners and the crossings
    lines += heading("Corners", "-")
    lines += paragraph(f"These are the ota_loop figures at the specification's corners, from "
                       f"``{run}``. The conditions are those that signoff gave each run.")
    if BIAS_FIGURE in sim["values"]:
        lines += paragraph(f"{BIAS_FIGURE} is the supply current of ota_bias, which includes its "
                           "250 nA reference. No specification row holds it.")
    lines += corner_table(f"ota_loop at the corners, {on}", sim, main)
    lines += heading("Crossings", "-")
    if crossings:
        lines += paragraph("The crossings combine the ends of the supply and temperature ranges "
                           "with process and capacitor corners that the three corners leave out. "
                           "They come from the same run.")
        lines += corner_table(f"ota_loop at the crossings, {on}", sim, crossings)
    else:
        lines += paragraph(f"The run of {sim['name']} holds no crossings, only {words(main)}.")

    # Give the rows over mismatch samples
    if sim["statistics"]:
        lines += heading("Mismatch", "-")
        lines += paragraph("These rows are judged over mismatch samples at the typical corner, in "
                           "the same run. A range is the mean ± 3σ of the samples.")
        body = [[row, records[0][0], " to ".join(shown(value) for value in sorted(r[1] for r in records))
                 + f" {records[0][2]}"] for row, records in sim["statistics"].items()]
        lines += list_table(f"ota_loop over mismatch samples, {on}", ["Row", "Samples", "Value"], body)

    # Show both plots with the run that drew them
    drawn = f"Drawn at {source} from ``{run}``."
    lines += heading("Plots", "-")
    lines += figure(pictures["bode"],
                    f"Loop gain and 180° plus the loop phase at {words(main)}. The dots mark the "
                    f"unity-gain frequency. {drawn}")
    lines += figure(pictures["transfer"],
                    f"Open-loop output against inn, and open-loop gain against the output, at "
                    f"{words(main)}. The dashed lines are the range ends at vref ± 0.31 V. {drawn}")
    return "\n".join(lines).rstrip() + "\n"


def write(report_path, spec, out, pictures, config=CONFIG, crossings=CROSSINGS, root="."):
    """Read both runs, draw the plots and write the datasheet."""
    report_path, spec, out, pictures = (Path(p) for p in (report_path, spec, out, pictures))
    report = read_report(report_path)
    report["config"] = configuration(config, report["name"], root)
    check_inputs(report, report_path, root)
    table_path = report_path.parent / "spec" / "table.md"
    values_path = report_path.parent / "spec" / "values.csv"
    rows = spec_rows(report, report_path, read_table(table_path), table_path, read_values(values_path),
                     values_path)
    sim = read_sim(spec)
    sim["config"] = configuration(crossings, sim["name"], root)

    # Draw the plots, then name the commit with the outputs left out
    bode, transfer = draw(spec, pictures, sim_note(sim["config"], sim["netlist"]), root)
    source = revision(root, (out, bode, transfer))
    relative = {key: Path(os.path.relpath(path, out.parent)).as_posix()
                for key, path in (("bode", bode), ("transfer", transfer))}
    command = (f"{GENERATOR} --report {report_path.as_posix()} --sim {spec.as_posix()} "
               f"--out {out.as_posix()}")
    if (config, crossings) != (CONFIG, CROSSINGS):
        command += f" --config {report['config']} --crossings {sim['config']}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(report, rows, sim, relative, source, command))
    return out, bode, transfer


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the OTA datasheet from signoff's "
                                     "report and an ota_loop sim run.")
    parser.add_argument("--report", default="build/signoff/ctia/report.json", help="signoff report.json")
    parser.add_argument("--sim", default="build/signoff/ctia-crossings.sim.ota_loop/spec",
                        help="spec folder of an ota_loop sim run")
    parser.add_argument("--out", default="doc/datasheet.rst", help="datasheet to write")
    parser.add_argument("--pictures", help="picture folder (default: pictures beside --out)")
    parser.add_argument("--config", default=CONFIG, help="configuration of the full signoff run")
    parser.add_argument("--crossings", default=CROSSINGS, help="configuration of the sim run")
    args = parser.parse_args(argv)
    pictures = args.pictures or Path(args.out).parent / "pictures"

    return finish("datasheet", lambda: write(args.report, args.sim, args.out, pictures, args.config,
                                             args.crossings))


if __name__ == "__main__":
    sys.exit(main())
