import argparse
import csv
import datetime
import os
import sys
import tomllib

# Benches whose figures move with the hold core; their rows get a schematic and an extracted column.
CORE_BENCHES = ["wake", "refresh", "pedestal", "droop", "supply", "stale_wake", "ktc", "model"]
HEADER = ["row", "where", "value", "unit", "netlist"]
GENERATOR = "doc/tables.py"


class TableError(Exception):
    pass


# CONFIGURATION

def load_configuration(path):
    """Corners, benches, cells and rows of a configuration and everything it includes."""
    configuration = {"corner": [], "bench": [], "cell": [], "spec": []}
    pending = [path]
    seen = set()
    while pending:
        name = pending.pop(0)
        if name in seen:
            continue
        seen.add(name)
        try:
            with open(name, "rb") as handle:
                entries = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{name}: {error}")
        included = entries.get("include", [])
        pending += [included] if isinstance(included, str) else included
        for key in configuration:
            configuration[key] += entries.get(key, [])

    corners = [corner["name"] for corner in configuration["corner"]]
    if "typical" not in corners:
        raise TableError(f"{path}: no typical corner")
    return {"corners": corners,
            "benches": {bench["name"] for bench in configuration["bench"]},
            "cells": {cell["name"] for cell in configuration["cell"]},
            "rows": configuration["spec"]}


# VALUES

def parse_where(where, corners):
    """Corner and at-point of a where field, such as 'slow_cold vin=0.25, 3sigma of 30 samples'."""
    words = where.split(",")[0].split()
    if not words or words[0] not in corners:
        return None, {}
    point = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise TableError(f"unreadable where field {where!r}")
        point[name] = float(value)
    return words[0], point


def read_values(path, corners):
    """Lines of a values.csv, grouped by row name."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header}, expected {HEADER}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path} line {number}: {len(fields)} fields")
            name, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path} line {number}: value {text!r} is no number")
            try:
                corner, point = parse_where(where, corners)
            except (TableError, ValueError):
                raise TableError(f"{path} line {number}: unreadable where field {where!r}")
            values.setdefault(name, []).append(
                {"where": where, "corner": corner, "point": point, "value": value, "unit": unit})
    return values


# SUMMARY

def worst(row, numbers):
    """The figure nearest its limit; without a limit, the largest in magnitude."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(numbers, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(numbers)
    if low is not None:
        return min(numbers)
    return max(numbers, key=abs)


def at_points(row):
    points = [{}]
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        points = [dict(point, **{name: float(value)}) for point in points for value in values]
    return points


def summarize(row, lines, corners, source, layout=False):
    """Minimum, typical and maximum of one row; typical is None where the row skips it."""
    name = row["name"]
    if not lines:
        raise TableError(f"{source}: no figures for row {name}")
    unit = row.get("unit", "")
    for line in lines:
        if line["unit"] != unit:
            raise TableError(f"{source}: row {name} in {line['unit']!r}, expected {unit!r}")
    numbers = [line["value"] for line in lines]

    # a figure of the drawn layout names no corner
    if layout:
        if len(lines) != 1 or lines[0]["corner"] is not None:
            raise TableError(f"{source}: row {name} has {len(lines)} figures, expected one")
        return numbers[0], numbers[0], numbers[0]
    for line in lines:
        if line["corner"] is None:
            raise TableError(f"{source}: row {name} at {line['where']!r} names no corner")

    # mismatch samples run at the typical corner unless the row names its corners
    row_corners = row.get("corners") or (["typical"] if row.get("samples") else corners)
    for corner in row_corners:
        for point in at_points(row):
            if not any(line["corner"] == corner and line["point"] == point for line in lines):
                raise TableError(f"{source}: row {name} has no figure at {corner} {point}")
    strays = {line["corner"] for line in lines} - set(row_corners)
    if strays:
        raise TableError(f"{source}: row {name} has figures at {sorted(strays)}")

    typical = [line["value"] for line in lines if line["corner"] == "typical"]
    return min(numbers), worst(row, typical) if typical else None, max(numbers)


# TABLES

def number(value):
    # a lone hyphen would read as a bullet list in a table cell
    if value is None:
        return "\u2014"
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        return "none, reported"
    return f"{text} (stretch)" if row.get("stretch") else text


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def run_date(path):
    return datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()


def build(configuration, schematic_folder, schematic_run, extracted_path, extracted_run):
    corners = configuration["corners"]
    extracted = read_values(extracted_path, corners)
    schematic = {}
    core_rows, single_rows, unbuilt_rows = [], [], []

    for row in configuration["rows"]:
        bench = row["figure"].split(".")[0]
        described = [f"``{row['name']}``", row.get("about", ""), row.get("unit", ""), limit(row)]
        as_extracted = extracted.get(row["name"], [])
        if bench not in configuration["benches"] and bench not in configuration["cells"]:
            unbuilt_rows.append(described)
        elif bench in CORE_BENCHES:
            if bench not in schematic:
                path = os.path.join(schematic_folder, bench, "spec", "values.csv")
                schematic[bench] = (path, read_values(path, corners))
            path, values = schematic[bench]
            figures = (summarize(row, values.get(row["name"], []), corners, path)
                       + summarize(row, as_extracted, corners, extracted_path))
            core_rows.append(described + [number(value) for value in figures])
        else:
            figures = summarize(row, as_extracted, corners, extracted_path,
                                layout=bench in configuration["cells"])
            single_rows.append(described + [number(value) for value in figures])

    schematic_dates = sorted({run_date(path) for path, _ in schematic.values()})
    text = [f".. Generated by {GENERATOR} from the figures of signoff sim and signoff run; "
            "rerun it rather than editing this file.", ""]
    text += [
        "Each row gives the minimum, typical and maximum of its figure over the corners and input "
        "levels at which the specification sets it. The typical figure is the typical corner's, "
        "the worst of its input levels where there are several (for a row without a limit, the "
        "largest in magnitude). A dash marks a row that is not set at the typical corner.",
        "",
        f"The schematic figures come from ``{schematic_run}`` for every bench of the first table, "
        f"run on {', '.join(schematic_dates)}, with the hold core, buffer and bias on the schematic.",
        "",
        f"The extracted figures come from ``{extracted_run}`` of {run_date(extracted_path)}, "
        "with the hold core extracted (capacitance only) and the buffer and bias on the "
        "schematic. signoff labels them as schematic, since the buffer and bias are.",
        "",
        "Rows on the hold core",
        "~~~~~~~~~~~~~~~~~~~~~",
        "",
    ]
    text += list_table(["Row", "Parameter", "Unit", "Limit", "Schematic min", "Schematic typ",
                        "Schematic max", "Extracted min", "Extracted typ", "Extracted max"],
                       core_rows, [14, 30, 6, 10, 7, 7, 7, 7, 7, 7])
    text += [
        "Rows on the buffer, bias and layout",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The hold core does not bear on these rows, so they are given once, from the extracted "
        "run above. The buffer and bias are on the schematic there, the area is that of the "
        "drawn core, and the sequencer's rows come from its own benches and flow.",
        "",
    ]
    text += list_table(["Row", "Parameter", "Unit", "Limit", "Min", "Typ", "Max"],
                       single_rows, [14, 40, 6, 12, 8, 8, 8])
    if unbuilt_rows:
        text += [
            "Rows not measured yet",
            "~~~~~~~~~~~~~~~~~~~~~",
            "",
            "The configuration has no bench for these rows yet.",
            "",
        ]
        text += list_table(["Row", "Parameter", "Unit", "Limit"], unbuilt_rows, [20, 50, 8, 16])
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Corner tables of the datasheet.")
    parser.add_argument("--config", default="signoff/sample_hold.toml")
    parser.add_argument("--schematic", default="build/datasheet/schematic",
                        help="folder holding one signoff sim --schematic run a bench")
    parser.add_argument("--extracted", default="build/signoff/sample_hold/spec/values.csv",
                        help="values.csv of a run with the hold core extracted")
    parser.add_argument("--extracted-run", default="signoff run signoff/sample_hold.toml",
                        help="the command that made it, for the text")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    schematic_run = (f"signoff sim {arguments.config} BENCH --schematic "
                     f"--out {arguments.schematic}/BENCH -j 1")
    try:
        configuration = load_configuration(arguments.config)
        text = build(configuration, arguments.schematic, schematic_run, arguments.extracted,
                     arguments.extracted_run)
        with open(arguments.output, "w") as handle:
            handle.write(text)
    except (OSError, TableError) as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
