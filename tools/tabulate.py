#!/usr/bin/env python3
"""Table of a signoff run's figures by corner"""

import argparse
import csv
import re
import sys
from pathlib import Path


def read_values(path):
    """Read signoff's values.csv into {row: {corner: [values, unit, netlists]}}."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            corner = record["where"].split(",")[0].split(" ")[0]
            cell = table.setdefault(record["row"], {}).setdefault(corner, [[], record["unit"], set()])
            cell[0].append(float(record["value"]))
            cell[2].add(record["netlist"])
    if not table:
        raise ValueError(f"{path}: no figures")
    return table


def figure(values):
    """Give one value as it is, and several (two starts, or mean less and plus 3 sigma) as their span."""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def render(table, corners, header=True):
    """Render rows against corners as a Markdown table, with an empty cell where a row has no figure."""
    lines = []
    if header:
        lines = ["| Row | Unit | Netlist | " + " | ".join(corners) + " |",
                 "|---|---|---|" + "---|" * len(corners)]
    for row, cells in table.items():
        unit = next(iter(cells.values()))[1]
        netlists = sorted(set().union(*(cell[2] for cell in cells.values())))
        figures = [figure(cells[corner][0]) if corner in cells else "" for corner in corners]
        lines.append(f"| {row} | {unit} | {', '.join(netlists)} | " + " | ".join(figures) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv that signoff sim or signoff run left")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them, in column order")
    parser.add_argument("--no-header", action="store_true", help="leave out the header, to continue a table")
    parser.add_argument("--rows", default="", help="keep only the rows whose names this regular expression matches from their start")
    arguments = parser.parse_args()

    # read, keep the rows asked for, and check that every corner asked for has a figure
    table = {row: cells for row, cells in read_values(arguments.values).items() if re.match(arguments.rows, row)}
    if not table:
        sys.exit(f"tabulate: no row matches '{arguments.rows}' in {arguments.values}")
    corners = arguments.corners.split(",")
    absent = [corner for corner in corners if not any(corner in cells for cells in table.values())]
    if absent:
        sys.exit(f"tabulate: no figure at {', '.join(absent)} in {arguments.values}")
    print(render(table, corners, header=not arguments.no_header))


if __name__ == "__main__":
    main()
