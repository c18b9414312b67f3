#!/usr/bin/env python3
"""Datasheet curves from the curve benches' runs"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import CORNERS, RecordError, provenance, read_columns, write_table  # noqa: E402

# Keep every third point of the 50 a decade sweeps, near 17 a decade
SWEEP_STRIDE = 3

EXTRACTED = "core: extracted, with tcoil, buffer, alc and bias as schematics"
SCHEMATIC_TIA = "core: none, the schematic tia subcircuit alone with the schematic bias block"

# file, bench, wrdata file, vectors, columns, scale factor, vector factor, stride, core
CURVES = (
    ("transimpedance.csv", "receiver_curves", "transimpedance.txt", 1,
     ("freq_hz", "zt_dbohm"), 1, 1, SWEEP_STRIDE, EXTRACTED),
    ("noise_density.csv", "receiver_curves", "noise_density.txt", 1,
     ("freq_hz", "in_pa_per_rthz"), 1, 1e12, SWEEP_STRIDE, EXTRACTED),
    ("coil_comparison.csv", "coil_comparison", "coil_comparison.txt", 2,
     ("freq_hz", "conventional_dbohm", "coil_dbohm"), 1, 1, SWEEP_STRIDE, SCHEMATIC_TIA),
    ("return_small.csv", "return_small", "return_small.txt", 1,
     ("time_ns", "vdiff_mv"), 1e9, 1e3, 1, EXTRACTED),
    ("overload.csv", "overload_curve", "overload.txt", 1,
     ("time_ns", "vdiff_mv"), 1e9, 1e3, 1, EXTRACTED),
)


def collect(runs, bench, name, vectors, scale_factor, factor, stride):
    """Read one curve at every corner and thin it."""
    rows = []
    for corner in CORNERS:
        scale, data = read_columns(Path(runs) / "spec" / bench / corner / name, vectors)
        keep = list(range(0, len(scale), stride))
        if keep[-1] != len(scale) - 1:
            keep.append(len(scale) - 1)
        for index in keep:
            rows.append([corner, f"{scale[index] * scale_factor:.6g}"]
                        + [f"{vector[index] * factor:.6g}" for vector in data])
        print(f"curves: {bench} {corner}: {len(keep)} of {len(scale)} points", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of signoff sim on signoff/curves.toml")
    parser.add_argument("records", help="folder for the thin CSVs")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the header")
    arguments = parser.parse_args()

    try:
        for filename, bench, name, vectors, columns, scale_factor, factor, stride, core in CURVES:
            rows = collect(arguments.runs, bench, name, vectors, scale_factor, factor, stride)
            write_table(Path(arguments.records) / filename, provenance(arguments.command, core),
                        ("corner",) + columns, rows)
    except RecordError as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
