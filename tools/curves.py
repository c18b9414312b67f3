#!/usr/bin/env python3
"""Datasheet curves from the curve benches' runs"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import (BAND_EDGE, CORNERS, DELAY_BAND_HZ, GAINS, RecordError, provenance,  # noqa: E402
                     read_columns, write_table)
from tables import read_figures  # noqa: E402

# Keep every third point of the 50 a decade sweeps, near 17 a decade
SWEEP_STRIDE = 3

EXTRACTED = "core: extracted, with tcoil, buffer, alc, decoder and bias as schematics"
SCHEMATIC_TIA = "core: none, the schematic tia subcircuit alone with the schematic bias block"
GAIN_NOTE = "gain 0 is the specified gain and gain 1 the high gain, set by .param gain through --at"
SWITCH_NOTE = ("gain 0 only, the toggle run that starts in the specified gain, moves the pin to the high gain at 1 us "
               "and back at 8 us")
READY_NOTE = GAIN_NOTE + "; light_mv with 100 uA of light and dark_mv with none, from a 10 us supply ramp"

# Thin the 1 ns and 2 ns grids of the ambient step and power-up to 25 and 50 ns, and keep every point just after
# each step
STEP_STRIDE = 25
READY_STRIDE = 25
STEP_EDGES = ((1e-6, 1.05e-6), (6e-6, 6.05e-6))

# Thin the gain switching run's own time points, at most 5 ns apart, to every tenth, and keep every point just after
# each edge of the pin and through each 20 ns return
SWITCH_STRIDE = 10
SWITCH_EDGES = ((0.4e-6, 0.43e-6), (1e-6, 1.2e-6), (7.2e-6, 7.23e-6), (8e-6, 8.2e-6), (14.2e-6, 14.23e-6))

# Accept the bench's spread within rounding of the ps figures
SPREAD_TOLERANCE_PS = 0.5


@dataclass(frozen=True)
class Curve:
    """One thin CSV from one wrdata file of one bench."""

    filename: str
    bench: str
    name: str
    vectors: int
    columns: tuple
    scale_factor: float = 1
    factor: float = 1
    stride: int = 1
    core: str = EXTRACTED
    gains: tuple = GAINS
    dense: tuple = ()
    note: str = GAIN_NOTE


# Keep the group delay whole, so its spread can be read from the record
CURVES = (
    Curve("transimpedance.csv", "receiver_curves", "transimpedance.txt", 1, ("freq_hz", "zt_dbohm"),
          stride=SWEEP_STRIDE),
    Curve("noise_density.csv", "receiver_curves", "noise_density.txt", 1, ("freq_hz", "in_pa_per_rthz"),
          factor=1e12, stride=SWEEP_STRIDE),
    Curve("group_delay.csv", "receiver_curves", "group_delay.txt", 1, ("freq_hz", "delay_ps"), factor=1e12),
    Curve("coil_comparison.csv", "coil_comparison", "coil_comparison.txt", 2,
          ("freq_hz", "conventional_dbohm", "coil_dbohm"), stride=SWEEP_STRIDE, core=SCHEMATIC_TIA, gains=None),
    Curve("return_small.csv", "return_small", "return_small.txt", 1, ("time_ns", "vdiff_mv"), 1e9, 1e3),
    Curve("overload.csv", "overload_curve", "overload.txt", 1, ("time_ns", "vdiff_mv"), 1e9, 1e3),
    Curve("ambient_step.csv", "ambient_step_curve", "ambient_step.txt", 1, ("time_us", "vdiff_mv"), 1e6, 1e3,
          stride=STEP_STRIDE, dense=STEP_EDGES),
    Curve("ready.csv", "ready_curve", "ready.txt", 2, ("time_us", "light_mv", "dark_mv"), 1e6, 1e3,
          stride=READY_STRIDE, note=READY_NOTE),
    Curve("gain_switch.csv", "gain_switch_curve", "gain_switch.txt", 1, ("time_us", "vdiff_mv"), 1e6, 1e3,
          stride=SWITCH_STRIDE, gains=(0,), dense=SWITCH_EDGES, note=SWITCH_NOTE),
)


def run_folder(runs, bench, corner, gain=None):
    """Return the folder of one run, named as signoff sim names it with and without --at."""
    name = corner if gain is None else f"{corner}_gain_{float(gain):.1f}"
    return Path(runs) / "spec" / bench / name


def thin(scale, data, stride, scale_factor, factor, dense=()):
    """Keep every stride-th point, every point within a dense (start, stop) window of the scale, and the last."""
    keep = [index for index, value in enumerate(scale)
            if index % stride == 0 or any(start <= value <= stop for start, stop in dense)]
    if keep[-1] != len(scale) - 1:
        keep.append(len(scale) - 1)
    return [[f"{scale[index] * scale_factor:.6g}"] + [f"{vector[index] * factor:.6g}" for vector in data]
            for index in keep]


def collect(runs, bench, name, vectors, scale_factor, factor, stride, gains=GAINS, dense=()):
    """Read one curve at every corner, in each gain unless gains is None, and thin it."""
    rows = []
    for corner in CORNERS:
        for gain in gains or (None,):
            scale, data = read_columns(run_folder(runs, bench, corner, gain) / name, vectors)
            points = thin(scale, data, stride, scale_factor, factor, dense)
            key = [corner] if gain is None else [corner, str(gain)]
            rows += [key + point for point in points]
            where = corner if gain is None else f"{corner} gain {gain}"
            print(f"curves: {bench} {where}: {len(points)} of {len(scale)} points", flush=True)
    return rows


def band_spreads(frequency, delay):
    """Return the spread over the whole band, and over it with either or both end points left out.

    The sweep's frequencies at 10 MHz and 1 GHz can round above or below the band's ends, so ngspice's measure can
    leave out an end point that the record keeps.
    """
    start, stop = DELAY_BAND_HZ
    inside = [(f, value) for f, value in zip(frequency, delay) if start * (1 - BAND_EDGE) <= f <= stop * (1 + BAND_EDGE)]
    if len(inside) < 4:
        raise RecordError(f"fewer than four group delay points from {start:g} to {stop:g} Hz")
    spreads = {}
    for name, points in (("whole", inside), ("without 10 MHz", inside[1:]), ("without 1 GHz", inside[:-1]),
                         ("without both ends", inside[1:-1])):
        values = [value for _, value in points]
        spreads[name] = max(values) - min(values)
    return spreads


def check_delay(runs):
    """Print each run's bandwidth and delay spreads, and fail where the bench's spread is none of the curve's."""
    for corner in CORNERS:
        for gain in GAINS:
            folder = run_folder(runs, "receiver_curves", corner, gain)
            figures = read_figures(folder / "run.log")
            absent = [name for name in ("bw_mhz", "delay_spread_ps", "delay_band_spread_ps") if name not in figures]
            if absent:
                raise RecordError(f"{folder}: no figure {', '.join(absent)} in its run.log")
            scale, (delay,) = read_columns(folder / "group_delay.txt", 1)
            spreads = band_spreads(scale, [value * 1e12 for value in delay])
            matched = [name for name, spread in spreads.items()
                       if abs(spread - figures["delay_spread_ps"]) <= SPREAD_TOLERANCE_PS]
            print(f"curves: receiver_curves {corner} gain {gain}: bw_mhz {figures['bw_mhz']:.1f}, "
                  f"curve spread {spreads['whole']:.1f} ps from 10 MHz to 1 GHz, bench delay_spread_ps "
                  f"{figures['delay_spread_ps']:.1f} ({matched[0] if matched else 'unmatched'}), "
                  f"delay_band_spread_ps {figures['delay_band_spread_ps']:.1f}", flush=True)
            if not matched:
                raise RecordError(f"{folder}: the bench printed delay_spread_ps {figures['delay_spread_ps']:.2f}, "
                                  "and group_delay.txt spreads "
                                  + ", ".join(f"{spread:.2f} ps {name}" for name, spread in spreads.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of signoff sim on signoff/curves.toml with --at gain=0,1")
    parser.add_argument("records", help="folder for the thin CSVs")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the header")
    parser.add_argument("--coil-runs", required=True, help="the --out folder of the coil comparison, without --at")
    parser.add_argument("--coil-command", required=True, help="the command that made the coil comparison")
    arguments = parser.parse_args()

    try:
        check_delay(arguments.runs)
        for curve in CURVES:
            if curve.gains:
                runs, command, notes, key = arguments.runs, arguments.command, (curve.core, curve.note), ("corner", "gain")
            else:
                runs, command, notes, key = arguments.coil_runs, arguments.coil_command, (curve.core,), ("corner",)
            rows = collect(runs, curve.bench, curve.name, curve.vectors, curve.scale_factor, curve.factor,
                           curve.stride, curve.gains, curve.dense)
            write_table(Path(arguments.records) / curve.filename, provenance(command, *notes), key + curve.columns,
                        rows)
    except RecordError as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
