#!/usr/bin/env python3
# dac10 datasheet table

import argparse
import csv
import fnmatch
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = " sample "

# Benches that simulate no transistors, by name
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "logic_routed": "routed netlist in Icarus",
    "reset_routed": "routed netlist in Icarus",
    "flow": "routed logic, OpenROAD reports",
}


class FiguresError(Exception):
    """An input is missing, unreadable or does not match its configuration."""


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"{path}: {error}") from None


def configuration(path, root):
    """A configuration with its includes, as lists of corners, benches and rows and its own keys."""
    text = load_toml(path)
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in configuration(root / include, root).items():
            if key in merged and isinstance(items, list):
                merged[key] += items
            else:
                merged.setdefault(key, items)
    for key, value in text.items():
        if key in ("corner", "bench", "spec", "cell"):
            merged[key] += value
        elif key != "include":
            merged[key] = value
    return merged


def open_keys(path):
    """Keys of the list of open items, one a line, with comments left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FiguresError(f"{path}: {error}") from None
    return [line.split()[0] for line in lines if line.split() and not line.startswith("#")]


def is_open(keys, design, row):
    """A row is open under NAME:spec:ROW, or under an own key that names the row alone."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(design, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return True
        if key == row:
            return True
    return False


def read_report(path):
    """The verdict of a sign-off run, and its spec check's items and notes."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return report["verdict"], items, list(spec["notes"])
    except OSError as error:
        raise FiguresError(f"{path}: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise FiguresError(f"{path}: not a sign-off report with a spec check ({error})") from None


def read_values(path):
    """Every value that a run printed, as {row: {where: value}}."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise FiguresError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise FiguresError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise FiguresError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        row, where, value = line[:3]
        try:
            values.setdefault(row, {})[where] = float(value)
        except ValueError:
            raise FiguresError(f"{path}:{number}: {value!r} is not a number") from None
    return values


def misses(value, row):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def margin(value, row):
    """Distance inside the nearer bound; negative outside it."""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def worst(values, row):
    """The value with the least margin to the row's bounds."""
    if not values:
        raise FiguresError(f"row {row['name']} has no values to take the worst of")
    return min(values, key=lambda value: margin(value, row))


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise FiguresError(f"row {row['name']} has no limit")


def number(value):
    return f"{value:.4g}"


def row_corners(row, corners, typical):
    """The row's own corners, or the typical corner for a mismatch row, or every corner."""
    chosen = row.get("corners", typical if "samples" in row else corners)
    if not chosen:
        raise FiguresError(f"row {row['name']} samples mismatch, but the configuration has no typical corner")
    return chosen


def corner_cells(row, found, corners, typical):
    """Each corner's cell of a row, and whether the row misses or lacks a value anywhere."""
    cells, missed, lacking = {}, False, False
    for corner in row_corners(row, corners, typical):
        if corner not in corners:
            raise FiguresError(f"row {row['name']} names corner {corner}, which the configuration does not have")
        if "samples" in row:
            samples = [value for where, value in found.items() if where.startswith(corner + SAMPLE)]
            if len(samples) != row["samples"]:
                cells[corner] = f"{len(samples)} of {row['samples']} samples" if samples else "not measured"
                lacking = True
                continue
            value = worst(samples, row)
            cells[corner] = f"{number(value)}, worst of {len(samples)}"
        elif corner in found:
            value = found[corner]
            cells[corner] = number(value)
        else:
            cells[corner] = "not measured"
            lacking = True
            continue
        if misses(value, row):
            cells[corner] += " (missed)"
            missed = True
    return cells, missed, lacking


def extracted(folder, design):
    """Source of the transistor benches: the drawn cells extracted where every one was simulated from its layout."""
    drawn = [cell["name"] for cell in design["cell"] if "layout" in cell]
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise FiguresError(f"{netlists} is missing")
    if drawn and all((netlists / f"{cell}.spice").is_file() for cell in drawn):
        return "drawn cells extracted"
    if all((netlists / f"{cell}.schematic.spice").is_file() for cell in drawn):
        return "schematic"
    raise FiguresError(f"{netlists} holds neither the extracted nor the schematic netlists of {', '.join(drawn)}")


def source(row, design, benches, transistors):
    if design.get("kind") == "analog":
        if design.get("library", {}).get("parasitics") == "rc":
            return "cell alone, RC extraction"
        return "cell alone, extracted"
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench not in benches:
        raise FiguresError(f"row {row['name']}: bench {bench} is not in the configuration")
    if "deck" in benches[bench] or "cell" in benches[bench]:
        return transistors
    raise FiguresError(f"row {row['name']}: no source is known for bench {bench}")


def check_report(row, status, items, notes):
    """The run's own verdict on a row must agree with the values read here."""
    name = row["name"]
    if row.get("stretch"):
        if not any(note.startswith(f"stretch row {name},") for note in notes):
            raise FiguresError(f"the report has no note on stretch row {name}")
        return
    if name not in items:
        raise FiguresError(f"the report has no item for row {name}")
    passed = items[name]["status"] == "pass"
    if passed != (status == "met"):
        raise FiguresError(f"row {name} is {status} in the values but {items[name]['status']} in the report")


def design_rows(config, build, keys, root):
    """Table lines of one configuration, and its name, corners and verdict."""
    design = configuration(config, root)
    name = design.get("name", config.stem)
    folder = build / name
    print(f"figures: reading the run in {folder}", flush=True)
    verdict, items, notes = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    corners = [corner["name"] for corner in design["corner"]]
    typical = [corner["name"] for corner in design["corner"] if corner.get("process") == "tt"]
    benches = {bench["name"]: bench for bench in design["bench"]}
    transistors = extracted(folder, design) if design.get("kind") != "analog" else None
    lines = []
    for row in design["spec"]:
        cells, missed, lacking = corner_cells(row, values.get(row["name"], {}), corners, typical)
        status = "missed" if missed else "not measured" if lacking else "met"
        check_report(row, status, items, notes)
        marks = [status] + ["stretch row"] * bool(row.get("stretch")) + ["open"] * is_open(keys, name, row["name"])
        lines.append({"row": row["name"], "limit": limit(row), "cells": cells, "status": ", ".join(marks),
                      "source": source(row, design, benches, transistors)})
    print(f"figures: {name}: {len(lines)} rows, verdict {verdict}")
    return name, corners, verdict, lines


def render(designs, run):
    """The reStructuredText table of every configuration's rows."""
    corners = []
    for _, found, _, _ in designs:
        corners += [corner for corner in found if corner not in corners]
    header = ["Row", "Limit", *corners, "Status", "Source"]
    out = [f".. Generated by doc/figures.py from the {run}. Do not edit.", "",
           f".. list-table:: Figures of the {run}", "   :header-rows: 1", ""]
    for cells in [header] + [[line["row"], line["limit"], *(line["cells"].get(corner, "") for corner in corners),
                              line["status"], line["source"]] for _, _, _, lines in designs for line in lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    verdicts = ", ".join(f"{name} {verdict}" for name, _, verdict, _ in designs)
    out += ["", f"Sign-off verdicts: {verdicts}."]
    return "\n".join(out) + "\n"


def configurations(root):
    """Every configuration in signoff/, without the files that they include."""
    found = sorted(path for path in (root / "signoff").glob("*.toml")
                   if not path.name.endswith((".limits.toml", ".benches.toml", ".corners.toml")))
    if not found:
        raise FiguresError(f"{root / 'signoff'} holds no configuration")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/figures.py", description="Write the datasheet's table of figures from one sign-off run.")
    parser.add_argument("run", help='the run, as the table names it (for example "CI run of commit abc1234")')
    parser.add_argument("--build", default="build/signoff", help="folder that holds each configuration's run")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    parser.add_argument("--root", default=str(ROOT), help="project root, for signoff/ and its includes")
    options = parser.parse_args(arguments)
    root, build = Path(options.root), Path(options.build)

    try:
        keys = open_keys(root / "signoff/pending")
        designs = []
        for config in configurations(root):
            print(f"figures: reading {config.relative_to(root)}", flush=True)
            designs.append(design_rows(config, build, keys, root))
        text = render(designs, options.run)
    except FiguresError as error:
        sys.exit(f"figures: error: {error}")
    Path(options.out).write_text(text)
    print(f"figures: wrote {options.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
