"""Tables and plots of doc/datasheet.rst, from the values of one CI run and the records in doc/.

Every row of the sign-off configurations must have a figure at each of its corners in the run's values.csv, unless
signoff/pending lists it, in which case it is printed as not measured in that run. A missing file, row or corner,
or a value that is not a number, stops the generator before it writes anything."""

import argparse
import csv
import itertools
import json
import math
import shutil
import sys
import tomllib
from pathlib import Path

from . import deck, measure, records

CONFIGS = ["signoff/ravdrive.toml", "signoff/ravdrive_core.toml"]
PENDING = "signoff/pending"
BENCH_FIGURES = ["ready_ns", "gain_error_db", "lpf_release_mv", "release_ns", "bias_settled_ns"]
MODEL_FIGURES = ["gain_db", "slice_gain_db", "error_db", "buffer_db", "slice_buffer_db", "mixer_db", "slice_mixer_db",
                 "driver_db", "slice_driver_db", "dc_error_mv", "slice_dc_error_mv", "gain_sigma_db"]
RANGES_FIGURES = ["gain_db", "buffer_db", "mixer_ratio", "driver_db", "dc_error_mv", "supply_mw"]
SPECTRUM_FLOOR_DBC = -100
COPIED = ["band.png", "spectrum.png", "core_layout.png", "noise_floor.rst", "datasheet.rst"]


class DatasheetError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def shown(value):
    """Four significant digits, without an exponent between 1e-4 and 1e5."""
    text = f"{value:.4g}"
    return f"{value:.3e}" if "e" in text else text


def header_line(path, start):
    """The first line of a record, which must say that it is generated and by what."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].lower().startswith(start):
        raise DatasheetError(f"{path}: the first line does not start with '{start}'")
    return lines[0].lstrip("#. ").strip(), lines[1:]


# rows of the configurations

def load_config(root, config):
    path = Path(root) / config
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as file:
        own = tomllib.load(file)
    parts = []
    if "include" in own:
        included = Path(root) / own["include"]
        if not included.is_file():
            raise DatasheetError(f"{included}: no such limits file")
        with open(included, "rb") as file:
            parts.append(tomllib.load(file))
    parts.append(own)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    specs = [spec for part in parts for spec in part.get("spec", [])]
    goals = [goal for part in parts for goal in part.get("goal", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    return {"name": Path(config).stem, "corners": corners, "specs": specs, "goals": goals, "benches": benches}


def combinations(at):
    """Each combination of a row's 'at' values, as {name: float}, sorted by name."""
    if not at:
        return [{}]
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, map(float, values))) for values in itertools.product(*lists)]


def condition_text(combination):
    return " ".join(f"{name}={value:g}" for name, value in sorted(combination.items()))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def worst(spec, values):
    """The value nearest to failing the row's limit, the least for a lower limit and the greatest for an upper."""
    values = list(values)
    if not values:
        raise DatasheetError(f"row {spec['name']}: no values to pick the worst from")
    if "min" in spec and "max" in spec:
        return min(values, key=lambda value: min(value - spec["min"], spec["max"] - value))
    return min(values) if "min" in spec else max(values)


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# values of the run

def read_values(path, corners):
    """values.csv as a list of {row, corner, condition, statistic, value, unit, netlist}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        entries = []
        for line, row in enumerate(reader, start=2):
            where = f"{path}, line {line}"
            if None in row or any(value is None for value in row.values()):
                raise DatasheetError(f"{where}: not five fields")
            place, _, statistic = row["where"].partition(", ")
            words = place.split()
            if not words or words[0] not in corners:
                raise DatasheetError(f"{where}: unknown corner in '{row['where']}'")
            condition = {}
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if not equals:
                    raise DatasheetError(f"{where}: unreadable condition '{word}'")
                condition[name] = number(value, where)
            entries.append({"row": row["row"], "corner": words[0], "condition": condition, "statistic": statistic,
                            "value": number(row["value"], where), "unit": row["unit"], "netlist": row["netlist"]})
    if not entries:
        raise DatasheetError(f"{path}: no values")
    return entries


def read_pending(path):
    """Reasons of the pending rows, {row name: reason}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    reasons = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def bench_source(spec_folder, bench, definition=None):
    """How the run simulated a bench, from the netlist of each of its runs, which must agree. A command bench that
    lists no cells runs logic tools, not a transistor netlist."""
    folder = Path(spec_folder) / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no runs of bench {bench}")
    if definition is not None and "command" in definition and "cell" not in definition:
        return f"logic, no transistor netlist ({bench} bench)"
    sources = {deck.describe(deck.netlist_sources(run / "cells.spice")) for run in runs}
    if len(sources) != 1:
        raise DatasheetError(f"{folder}: the runs of bench {bench} simulate different netlists: {sorted(sources)}")
    source = sources.pop()
    return f"model against the transistor slice, {source}" if bench == "model" else source


def judge_rows(config, entries, pending, spec_folder):
    """One line a row and condition, with its figure at each corner, its worst figure and its source."""
    corners = [corner["name"] for corner in config["corners"]]
    typical = next((corner["name"] for corner in config["corners"] if corner["process"] == "tt"), None)
    lines, used = [], set()
    for spec in config["specs"]:
        name = spec["name"]
        row_entries = [entry for entry in entries if entry["row"] == name]
        unit = spec.get("unit", "")
        if not row_entries:
            if name not in pending:
                raise DatasheetError(f"row {name} has no figure in the run and is not in {PENDING}")
            lines.append({"spec": spec, "condition": "", "cells": {corner: "not measured" for corner in spec.get("corners", corners)},
                          "values": {}, "worst": None, "source": f"not measured in this run, {pending[name]}"})
            continue
        for entry in row_entries:
            if entry["unit"] != unit:
                raise DatasheetError(f"row {name} is in '{entry['unit']}' in the run and in '{unit}' in its limit")
        bench = spec["figure"].split(".")[0]
        if bench not in config.get("benches", {bench: None}):
            raise DatasheetError(f"row {name} names bench {bench}, which {config['name']} does not define")
        source = bench_source(spec_folder, bench, config.get("benches", {}).get(bench))
        netlists = {entry["netlist"] for entry in row_entries}
        if not source.startswith("logic") and ("schematic" in netlists) != ("schematic" in source):
            raise DatasheetError(f"row {name}: the run says {sorted(netlists)} and its netlist '{source}'")
        row_corners = spec.get("corners", [typical] if "samples" in spec else corners)
        for combination in combinations(spec.get("at")):
            cells, values, by_corner = {}, [], {}
            for corner in row_corners:
                found = [entry for entry in row_entries if entry["corner"] == corner and entry["condition"] == combination]
                if not found:
                    raise DatasheetError(f"row {name} has no figure at {corner} {condition_text(combination)}".rstrip())
                if "samples" in spec and not all(entry["statistic"] for entry in found):
                    raise DatasheetError(f"row {name} at {corner} is not the statistic of its samples")
                used.update(id(entry) for entry in found)
                cells[corner] = " / ".join(shown(entry["value"]) for entry in found)
                by_corner[corner] = [entry["value"] for entry in found]
                values += by_corner[corner]
            statistic = {entry["statistic"] for entry in row_entries if entry["statistic"]}
            condition = ", ".join([condition_text(combination)] * bool(combination) + sorted(statistic))
            lines.append({"spec": spec, "condition": condition, "cells": cells, "values": by_corner,
                          "worst": worst(spec, values), "source": source})
        left = [entry for entry in row_entries if id(entry) not in used]
        if left:
            raise DatasheetError(f"row {name} has figures at {left[0]['corner']} {condition_text(left[0]['condition'])} "
                                 f"that its limit does not ask for")
    unknown = {entry["row"] for entry in entries} - {spec["name"] for spec in config["specs"]}
    if unknown:
        raise DatasheetError(f"the run has rows that {config['name']} does not hold: {sorted(unknown)}")
    return lines


def goal_figures(config, lines):
    """Each goal's figure, its expression evaluated on the worst figures of the rows that it names."""
    worst_of = {}
    for line in lines:
        if line["worst"] is not None:
            name = line["spec"]["name"]
            candidates = [line["worst"]] + ([worst_of[name]] if name in worst_of else [])
            worst_of[name] = worst(line["spec"], candidates)

    class Rows:
        def __getattr__(self, name):
            if name not in worst_of:
                raise DatasheetError(f"a goal names row {name}, which has no figure in the run")
            return worst_of[name]

    figures = []
    for goal in config["goals"]:
        try:
            value = eval(goal["value"], {"__builtins__": {}}, {"max": max, "min": min, "spec": Rows()})
        except DatasheetError:
            raise
        except Exception as error:
            raise DatasheetError(f"goal {goal['figure']}: {error}") from None
        figures.append((goal, value))
    return figures


# rst

def cell_text(cell):
    """A cell as rst text; a cell of punctuation alone (a unit of %) is escaped so that rst keeps it as text."""
    cell = str(cell)
    return "\\" + cell if cell and not any(character.isalnum() for character in cell) else cell


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"a row of table '{title}' has {len(row)} cells against {len(header)}")
        lines.append(f"   * - {cell_text(row[0])}".rstrip())
        lines += [f"     - {cell_text(cell)}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def generated(source):
    return f".. generated by ravdrive/datasheet.py (make datasheet) from {source}, do not edit\n\n"


def source_keys(judged):
    """A letter for each netlist that the rows were simulated on, in the order of first use."""
    keys = {}
    for _, lines in judged:
        for line in lines:
            if line["worst"] is not None and line["source"] not in keys:
                keys[line["source"]] = "abcdefghijklmnopqrstuvwxyz"[len(keys)]
    return keys


def rows_table(config, lines, run, corners, keys):
    header = ["Row", "Limit", "Unit"] + corners + ["Worst", "Source"]
    rows = []
    for line in lines:
        spec = line["spec"]
        name = f"{spec['name']}, {line['condition']}" if line["condition"] else spec["name"]
        if spec.get("stretch"):
            name += " (stretch)"
        if line["worst"] is None:
            judged, source = "not measured", line["source"]
        else:
            judged = shown(line["worst"]) + ("" if meets(spec, line["worst"]) else ", not met")
            source = keys[line["source"]]
        rows.append([name, limit_text(spec), spec.get("unit", "")] + [line["cells"].get(corner, "") for corner in corners]
                    + [judged, source])
    return list_table(f"Rows of {config['name']}, {run}", header, rows)


def source_legend(keys):
    return list_table("Sources of the figures", ["Source", "Netlist"], [[key, source] for source, key in keys.items()])


def definitions_table(configs):
    rows = []
    for config in configs:
        for spec in config["specs"]:
            text = spec.get("about") or spec.get("reason") or ""
            rows.append([spec["name"], text])
    return list_table("What each row measures", ["Row", "Definition"], rows, widths=[1, 4])


def corners_table(config):
    rows = []
    for corner in config["corners"]:
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return list_table("Corners", ["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


# records in doc/

def read_ranges(path, corners):
    source, lines = header_line(path, "# generated by make ranges")
    table = {}
    for row in csv.DictReader(lines):
        where = f"{path}, {row.get('corner')} {row.get('condition')}"
        if row.get("corner") not in corners or not row.get("condition"):
            raise DatasheetError(f"{where}: unknown corner or no condition")
        table[(row["condition"], row["corner"])] = {figure: number(row.get(figure), where) for figure in RANGES_FIGURES}
    conditions = list(dict.fromkeys(condition for condition, _ in table))
    for condition in conditions:
        for corner in corners:
            if (condition, corner) not in table:
                raise DatasheetError(f"{path}: no run of {condition} at {corner}")
    if not conditions:
        raise DatasheetError(f"{path}: no runs")
    return source, conditions, table


def ranges_tables(ranges, corners):
    source, conditions, table = ranges
    gain = list_table(f"Conversion gain (dB) at the ends of the operating range, {source}",
                      ["Condition"] + corners,
                      [[condition] + [f"{table[(condition, corner)]['gain_db']:.2f}" for corner in corners]
                       for condition in conditions])
    rows = []
    for condition in conditions:
        values = [table[(condition, corner)] for corner in corners]
        rows.append([condition,
                     f"{min(value['dc_error_mv'] for value in values):.2f} to {max(value['dc_error_mv'] for value in values):.2f}",
                     f"{min(value['supply_mw'] for value in values):.2f} to {max(value['supply_mw'] for value in values):.2f}",
                     f"{min(value['mixer_ratio'] for value in values):.3f}"])
    other = list_table(f"DC error, supply power and mixer fundamental over the corners, {source}",
                       ["Condition", "DC error (mV)", "Supply power (mW)", "Least mixer fundamental (of ideal)"], rows)
    return gain + "\n" + other


def read_band(path, corners):
    source, lines = header_line(path, "# written by ravdrive/records.py (make band)")
    gains = {}
    for row in csv.DictReader(lines):
        where = f"{path}, {row.get('corner')} {row.get('frequency_mhz')}"
        if row.get("corner") not in corners:
            raise DatasheetError(f"{where}: unknown corner")
        gains[(number(row.get("frequency_mhz"), where), row["corner"])] = number(row.get("gain_db"), where)
    frequencies = sorted({frequency for frequency, _ in gains})
    if not frequencies:
        raise DatasheetError(f"{path}: no rows")
    for frequency in frequencies:
        for corner in corners:
            if (frequency, corner) not in gains:
                raise DatasheetError(f"{path}: no gain at {frequency:g} MHz at {corner}")
    return source, frequencies, gains


def band_table(band, corners):
    source, frequencies, gains = band
    return list_table(f"Model conversion gain (dB) over the LO band, {source}", ["LO (MHz)"] + corners,
                      [[f"{frequency:g}"] + [f"{gains[(frequency, corner)]:.2f}" for corner in corners]
                       for frequency in frequencies])


def read_spectrum(path):
    source, lines = header_line(path, "# written by ravdrive/records.py (make spectrum)")
    cases = {}
    for row in csv.DictReader(lines):
        where = f"{path}, {row.get('case')} {row.get('offset_mhz')}"
        if not row.get("case"):
            raise DatasheetError(f"{where}: no case")
        cases.setdefault(row["case"], []).append((number(row.get("offset_mhz"), where), number(row.get("dbc"), where)))
    if not cases:
        raise DatasheetError(f"{path}: no rows")
    return source, cases


def spectrum_table(spectrum):
    source, cases = spectrum
    rows = []
    for case, lines in cases.items():
        for offset, level in sorted(lines):
            if level > SPECTRUM_FLOOR_DBC:
                rows.append([case, f"{offset:+g}", f"{round(level, 1) + 0.0:.1f}"])
    return list_table(f"Sidebands above {SPECTRUM_FLOOR_DBC} dBc, {source}", ["Case", "Offset from the LO (MHz)", "Level (dBc)"], rows)


def wake_count_table(wake_record, floor, corners):
    source, runs = wake_record
    errors = {key: run["count_error_db"] for key, run in runs.items()}
    rows = []
    for count in records.WAKE_COUNTS:
        per_corner = [max(errors[(corner, sign)][count] for sign in records.WAKE_SIGNS) for corner in corners]
        rows.append([str(count)] + [shown(value) for value in per_corner] + [shown(max(per_corner))])
    table = list_table(f"Gain error (dB) from a READY at precharge fall + 20 ns x count, the larger of both offset "
                       f"signs, {source}", ["Count"] + corners + ["Worst"], rows)
    smallest = measure.smallest_count(errors, records.WAKE_LIMIT_DB)
    ready = [run["ready_error_db"] for run in runs.values()]
    counted = [errors[key][records.WAKE_COUNT] for key in errors]
    if smallest is None:
        sentence = (f"No wake_count from 0 to {max(records.WAKE_COUNTS)} holds the gain within "
                    f"{records.WAKE_LIMIT_DB:g} dB at every corner and offset sign in these runs.")
    else:
        sentence = (f"The smallest wake_count from which every count holds the gain within {records.WAKE_LIMIT_DB:g} dB "
                    f"at every corner and offset sign is {smallest}, against the floor of {floor} that the sequencer "
                    f"applies.")
    check = (f"At count {records.WAKE_COUNT} the table's figures are {shown(min(counted))} to {shown(max(counted))} dB, "
             f"and the bench's own measure from the real READY of the same runs gave {shown(min(ready))} to "
             f"{shown(max(ready))} dB.")
    return table + "\n" + sentence + " " + check + "\n"


def run_figures(spec_folder, bench, folder_name):
    folder = Path(spec_folder) / bench / folder_name
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.is_file():
            try:
                return measure.read(path.read_text(), path)
            except measure.MeasureError as error:
                raise DatasheetError(str(error)) from None
    raise DatasheetError(f"{folder}: no post.log or command.log, so the run or its measure did not finish")


def run_folder_name(spec_folder, bench, corner, combination):
    """signoff names a run folder by its corner and its 'at' values, written with or without '.0'."""
    folder = Path(spec_folder) / bench
    wanted = {name: value for name, value in combination.items()}
    matches = []
    for path in folder.glob(f"{corner}_*") if folder.is_dir() else []:
        words = path.name[len(corner) + 1:]
        found = {}
        for name in sorted(wanted, key=len, reverse=True):
            marker = f"{name}_"
            if marker not in words:
                break
            value = words[words.index(marker) + len(marker):].split("_")[0]
            try:
                found[name] = float(value)
            except ValueError:
                break
        if found == wanted:
            matches.append(path.name)
    if not combination and (folder / corner).is_dir():
        return corner
    if len(matches) != 1:
        raise DatasheetError(f"{folder}: {len(matches)} runs at {corner} {condition_text(combination)}")
    return matches[0]


def wake_bench_table(config, spec_folder, run, corners):
    rows = []
    for spec in config["specs"]:
        if spec["figure"] not in ("wake.gain_error_db", "wake_offset.gain_error_db"):
            continue
        bench = spec["figure"].split(".")[0]
        for combination in combinations(spec.get("at")):
            for corner in corners:
                figures = run_figures(spec_folder, bench, run_folder_name(spec_folder, bench, corner, combination))
                missing = [name for name in BENCH_FIGURES if name not in figures]
                if missing:
                    raise DatasheetError(f"{bench} at {corner} {condition_text(combination)}: no {', '.join(missing)}")
                shown_condition = condition_text({name: value for name, value in combination.items() if name != "windows"})
                rows.append([bench, shown_condition, corner] + [shown(figures[name]) for name in BENCH_FIGURES])
    return list_table(f"Wake runs of {run}, {bench_source(spec_folder, 'wake')}",
                      ["Bench", "Condition", "Corner", "READY (ns)", "Gain error (dB)", "lpf - vm at release (mV)",
                       "Precharge falls (ns)", "Bias settled (ns)"], rows)


def startup_table(lines, run, corners):
    by_name = {line["spec"]["name"]: line for line in lines}
    for name in ("startup_recovery", "startup"):
        if name not in by_name or by_name[name]["worst"] is None:
            raise DatasheetError(f"row {name} has no figure in the run")
    rows = []
    for corner in corners:
        recovery = by_name["startup_recovery"]["values"][corner]
        error = by_name["startup"]["values"][corner]
        if len(recovery) != 2 or len(error) != 2:
            raise DatasheetError(f"the startup rows at {corner} do not hold one value for each start")
        rows.append([corner] + [f"{value:.2f}" for value in recovery + error])
    return list_table(f"Start-up from the low-pass capacitor at either rail, {run}, {by_name['startup']['source']}",
                      ["Corner", "Recovery from vss (us)", "Recovery from vdd (us)", "DC error from vss (mV)",
                       "DC error from vdd (mV)"], rows)


def model_table(spec_folder, run, corners):
    rows = []
    for corner in corners:
        figures = run_figures(spec_folder, "model", corner)
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"model bench at {corner}: no {', '.join(missing)}")
        pair = lambda model, slice_: f"{figures[model]:.3f} / {figures[slice_]:.3f}"
        rows.append([corner, pair("buffer_db", "slice_buffer_db"), pair("mixer_db", "slice_mixer_db"),
                     pair("driver_db", "slice_driver_db"), pair("gain_db", "slice_gain_db"),
                     f"{figures['error_db']:.3f}", f"{figures['dc_error_mv']:.2f} / {figures['slice_dc_error_mv']:.2f}",
                     f"{figures['gain_sigma_db']:.3f}"])
    return list_table(f"Model bench, model / slice in each cell, {run}, {bench_source(spec_folder, 'model')}",
                      ["Corner", "Buffer (dB)", "Mixer (dB)", "Driver (dB)", "Gain (dB)", "error_db",
                       "DC error (mV)", "Model gain sigma (dB)"], rows)


LOGIC_CORNERS = [("slow", "ss_100C_1v60, maximum RC"), ("fast", "ff_n40C_1v95, minimum RC"),
                 ("hot", "ff_100C_1v95, maximum RC")]


def logic_table(spec_folder, run):
    """The flow bench's slacks and its estimate of the logic's off-state current, one column a Liberty corner."""
    figures = run_figures(spec_folder, "flow", run_folder_name(spec_folder, "flow", "tt", {}))
    rows = [("worst setup slack (ns)", "setup_slack_{}_ns", ["slow", "fast"]),
            ("worst hold slack (ns)", "hold_slack_{}_ns", ["slow", "fast"]),
            ("off current, en low and clk running (uA)", "off_current_{}_ua", ["slow", "fast", "hot"]),
            ("leakage, en low (nW)", "leakage_{}_nw", ["slow", "fast", "hot"])]
    needed = [pattern.format(corner) for _, pattern, names in rows for corner in names]
    needed += ["route_violations", "cells", "core_area_um2"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"flow bench: no {', '.join(missing)}")
    table_rows = []
    for title, pattern, names in rows:
        table_rows.append([title] + [shown(figures[pattern.format(corner)]) if corner in names else ""
                                     for corner, _ in LOGIC_CORNERS])
    table = list_table(f"Sequencer after the OpenROAD flow, {run}, routed layout with OpenRCX extraction",
                       ["Figure"] + [f"{corner} ({liberty})" for corner, liberty in LOGIC_CORNERS], table_rows)
    sentence = (f"Detailed routing left {shown(figures['route_violations'])} DRC and antenna violations. The block holds "
                f"{shown(figures['cells'])} standard cells, tap and fill cells aside, in a core of "
                f"{shown(figures['core_area_um2'])} um2.")
    return table + "\n" + sentence + "\n"


def checks_table(build_folder, configs, run):
    """The verdict of each configuration in the run and the status of each of its checks that judged anything."""
    rows = []
    for config in configs:
        path = Path(build_folder) / "signoff" / config["name"] / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        try:
            report = json.loads(path.read_text())
            verdict, checks = report["verdict"], report["checks"]
            statuses = [(name, check["status"], [item["name"] for item in check["items"]]) for name, check in checks.items()]
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: unreadable report ({error})") from None
        rows.append([config["name"], "verdict", f"SIGNOFF {verdict}", ""])
        for name, status, items in statuses:
            if status != "n/a":
                rows.append([config["name"], name, status, ", ".join(items) if name != "spec" else f"{len(items)} items"])
    return list_table(f"signoff's checks in {run}", ["Configuration", "Check", "Status", "Items"], rows)


def goal_text(goals, run):
    sentences = []
    for goal, value in goals:
        limit = limit_text({"name": goal["figure"], **{key: goal[key] for key in ("min", "max") if key in goal}})
        verdict = "met" if meets(goal, value) else "not met"
        sentences.append(f"The goal {goal['figure']} is {shown(value)} against {limit}, {verdict}, in {run}.")
    return " ".join(sentences) + "\n"


# plots

def gain_plot(lines, ranges, corners, run, path):
    from matplotlib import pyplot

    gains = next(line for line in lines if line["spec"]["name"] == "gain")
    source, conditions, table = ranges
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    positions = range(len(corners))
    values = [gains["values"][corner][0] for corner in corners]
    low = [min(table[(condition, corner)]["gain_db"] for condition in conditions) for corner in corners]
    high = [max(table[(condition, corner)]["gain_db"] for condition in conditions) for corner in corners]
    axes.vlines(positions, low, high, color="grey", linewidth=6, alpha=0.4, label="over the operating range, make ranges")
    axes.plot(positions, values, "o", color="black", label="915 MHz, nominal pins, CI run")
    axes.axhline(3, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(0, max(high) + 1.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


# the whole datasheet

def build(root, build_folder, run, records_folder):
    """Every generated file's name and text, and the plots to draw, or an error before anything is written."""
    root, build_folder, records_folder = Path(root), Path(build_folder), Path(records_folder)
    configs = [load_config(root, config) for config in CONFIGS]
    corners = [corner["name"] for corner in configs[0]["corners"]]
    pending = read_pending(root / PENDING)
    judged, goals = [], []
    for config in configs:
        if [corner["name"] for corner in config["corners"]] != corners:
            raise DatasheetError(f"{config['name']} has other corners than {configs[0]['name']}")
        spec_folder = build_folder / "signoff" / config["name"] / "spec"
        entries = read_values(spec_folder / "values.csv", corners)
        lines = judge_rows(config, entries, pending, spec_folder)
        judged.append((config, lines))
        goals += goal_figures(config, lines)

    keys = source_keys(judged)
    slice_config, slice_lines = judged[0]
    spec_folder = build_folder / "signoff" / slice_config["name"] / "spec"
    ranges = read_ranges(records_folder / "ranges.csv", corners)
    band = read_band(records_folder / "band.csv", corners)
    spectrum = read_spectrum(records_folder / "spectrum.csv")
    wake_record = records.read_wake(records_folder / "wake.csv")
    header_line(records_folder / "noise_floor.rst", ".. written by make noise")
    floor = records.sequencer_floor(root / "rtl" / "ravdrive_seq.sv")
    for name in COPIED:
        if not (records_folder / name).is_file():
            raise DatasheetError(f"{records_folder / name}: no such file")

    files = {
        "datasheet_run.rst": generated("the --run argument and the run's reports")
        + f"The tables of rows come from {run}, whose sign-off checks ended as below.\n\n"
        + checks_table(build_folder, [config for config, _ in judged], run),
        "datasheet_corners.rst": generated(f"{CONFIGS[0]}'s limits") + corners_table(slice_config),
        "datasheet_rows.rst": generated("the values.csv of each configuration in the run and its netlists")
        + "\n".join(rows_table(config, lines, run, corners, keys) for config, lines in judged)
        + "\n" + source_legend(keys) + "\n" + goal_text(goals, run),
        "datasheet_definitions.rst": generated("the sign-off configurations") + definitions_table([config for config, _ in judged]),
        "datasheet_ranges.rst": generated("doc/ranges.csv") + ranges_tables(ranges, corners),
        "datasheet_band.rst": generated("doc/band.csv") + band_table(band, corners),
        "datasheet_spectrum.rst": generated("doc/spectrum.csv") + spectrum_table(spectrum),
        "datasheet_wake.rst": generated("the wake runs of the CI run and doc/wake.csv")
        + wake_bench_table(slice_config, spec_folder, run, corners) + "\n" + wake_count_table(wake_record, floor, corners),
        "datasheet_startup.rst": generated("the run's startup rows") + startup_table(slice_lines, run, corners),
        "datasheet_model.rst": generated("the run's model bench logs") + model_table(spec_folder, run, corners),
        "datasheet_logic.rst": generated("the run's flow bench log") + logic_table(spec_folder, run),
    }
    plots = [(gain_plot, (slice_lines, ranges, corners, run), "datasheet_gain.png"),
             (records.wake_plot, (wake_record[1], floor), "wake.png")]
    return files, plots


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.datasheet")
    parser.add_argument("--build", required=True, help="the build folder of a CI run, holding signoff/NAME/spec")
    parser.add_argument("--run", required=True, help="which run the build folder holds, as the tables name it")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--records", default="doc", help="the folder of the make targets' records")
    parser.add_argument("--no-plots", action="store_true", help="only the tables, for a check without matplotlib")
    options = parser.parse_args(arguments)
    try:
        if not options.run.strip():
            raise DatasheetError("--run must name the run, for example 'the clean-clone CI run at commit abc1234'")
        files, plots = build(Path.cwd(), options.build, options.run, options.records)
    except (DatasheetError, records.RecordError, deck.DeckError, measure.MeasureError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)
    if options.no_plots:
        plots = []
    for draw, arguments_of_plot, name in plots:
        draw(*arguments_of_plot, out / name)
    if out.resolve() != Path(options.records).resolve():
        for name in COPIED:
            shutil.copy(Path(options.records) / name, out / name)
    print(f"wrote {len(files)} tables and {len(plots)} plots of the datasheet into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
