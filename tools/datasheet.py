#!/usr/bin/env python3
"""Datasheet plots from recorded runs"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import CORNERS, ROOT, RecordError, read_table, read_values  # noqa: E402

SIZE_LIMIT = 100_000
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_hot_lowres": "tab:orange", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
LIMIT = {"color": "black", "linestyle": ":", "linewidth": 1.2}

# Limits of the specification's rows, and the architecture's T-coil budget
ZT_MIN_DBOHM = 66
BANDWIDTH_MIN_HZ = 900e6
COIL_BANDWIDTH_HZ = 1.5e9
NOISE_MAX_A = 250e-9
NOISE_BAND_HZ = (1e6, 1e9)
FUNCTION_MIN_DBOHM = 64
RETURN_A = 10e-6
OVERLOAD_END_NS = 110.4
RECOVERY_MAX_NS = 10

# References where the specification sets no limit
PSRR_REFERENCE_DB = 0
SNR_REFERENCE = 1
RETURN_EDGE_PS = 200


def by_corner(rows, key):
    """Split rows by corner, in the usual corner order, and fail on a corner that is missing."""
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise RecordError(f"{key}: no rows at {', '.join(missing)}")
    return {corner: corners[corner] for corner in CORNERS}


def figure_at(values, row, corner):
    found = values.get((row, corner))
    if not found:
        raise RecordError(f"sign-off values: no {row} row at {corner}")
    return found[0]


def start(path, columns):
    """Read a curve file by corner and open a plot for it."""
    rows = by_corner(read_table(path, columns, ("corner",)), Path(path).name)
    figure, axes = plt.subplots(figsize=(6.4, 4))
    return rows, figure, axes


def column(points, name):
    return [point[name] for point in points]


def save(figure, axes, labels, path, title):
    """Label, write and size-check one plot."""
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise RecordError(f"{path}: {size} bytes, over the {SIZE_LIMIT} byte limit")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)


def corner_plot(path, axes_names, legend, labels, target, title, limits, view=None, logarithmic=True, extra=None):
    """Plot one trace a corner, labelled by legend(corner), with limits as (axis, value, label) dotted lines."""
    rows, figure, axes = start(path, axes_names)
    draw = axes.semilogx if logarithmic else axes.plot
    for corner, points in rows.items():
        draw(column(points, axes_names[0]), column(points, axes_names[1]), color=COLOURS[corner], label=legend(corner))
    for axis, value, label in limits:
        (axes.axhline if axis == "y" else axes.axvline)(value, **LIMIT, label=label)
    if view:
        axes.set(**view)
    if extra:
        extra(axes)
    save(figure, axes, labels, target, title)


def plot_transimpedance(curves, values, out):
    def legend(corner):
        return (f"{corner}: {figure_at(values, 'transimpedance', corner):.1f} dBohm, "
                f"{figure_at(values, 'bandwidth', corner):.0f} MHz")

    def mark(axes):
        for corner in CORNERS:
            edge = figure_at(values, "transimpedance", corner) - 3
            axes.plot(figure_at(values, "bandwidth", corner) * 1e6, edge, "o", color=COLOURS[corner], markersize=4)
        axes.text(BANDWIDTH_MIN_HZ * 0.95, ZT_MIN_DBOHM - 14, "900 MHz", rotation=90, ha="right", fontsize=7)

    corner_plot(curves / "transimpedance.csv", ("freq_hz", "zt_dbohm"), legend,
                ("Frequency (Hz)", "Transimpedance (dBohm)"), out / "transimpedance.png",
                "Transimpedance, extracted core (dots: sign-off -3 dB points)",
                [("y", ZT_MIN_DBOHM, f"{ZT_MIN_DBOHM} dBohm, least transimpedance"), ("x", BANDWIDTH_MIN_HZ, None)],
                {"ylim": (ZT_MIN_DBOHM - 20, None)}, extra=mark)


def plot_coil(curves, out):
    rows, figure, axes = start(curves / "coil_comparison.csv", ("freq_hz", "conventional_dbohm", "coil_dbohm"))
    for corner, points in rows.items():
        frequency = column(points, "freq_hz")
        axes.semilogx(frequency, column(points, "coil_dbohm"), color=COLOURS[corner], label=f"{corner}, T-coil")
        axes.semilogx(frequency, column(points, "conventional_dbohm"), color=COLOURS[corner], linestyle="--",
                      linewidth=0.9, label=f"{corner}, conventional")
    axes.axvline(COIL_BANDWIDTH_HZ, **LIMIT, label="1.5 GHz, T-coil TIA budget")
    axes.set_ylim(40, None)
    save(figure, axes, ("Frequency (Hz)", "TIA transimpedance (dBohm)"), out / "coil_comparison.png",
         "TIA with its T-coil (solid) against the conventional TIA (dashed)")


def plot_noise(curves, values, out):
    flat = NOISE_MAX_A / math.sqrt(NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]) * 1e12
    corner_plot(curves / "noise_density.csv", ("freq_hz", "in_pa_per_rthz"),
                lambda corner: f"{corner}: {figure_at(values, 'noise', corner):.0f} nA rms",
                ("Frequency (Hz)", "Input noise density (pA/rtHz)"), out / "noise_density.png",
                "Input-referred noise density, extracted core",
                [("y", flat, f"{flat:.1f} pA/rtHz, 250 nA if flat to 1 GHz")], {"ylim": (0, None)})


def plot_return(curves, values, out):
    rows, figure, axes = start(curves / "return_small.csv", ("time_ns", "vdiff_mv"))
    for corner, points in rows.items():
        before = [p["vdiff_mv"] for p in points if 3 <= p["time_ns"] <= 5]
        if not before:
            raise RecordError(f"return_small.csv: no points before the return at {corner}")
        baseline = sum(before) / len(before)
        zt = figure_at(values, "function", corner)
        axes.plot(column(points, "time_ns"), [p["vdiff_mv"] - baseline for p in points], color=COLOURS[corner],
                  label=f"{corner} (power-up bench: {zt:.1f} dBohm)")
    step = RETURN_A * 10 ** (FUNCTION_MIN_DBOHM / 20) * 1e3
    axes.axhline(step, **LIMIT, label=f"{step:.1f} mV, {FUNCTION_MIN_DBOHM} dBohm for 10 uA")
    save(figure, axes, ("Time (ns)", "Output step (mV)"), out / "return_small.png",
         "10 uA, 5 ns return on 100 uA of ambient light, extracted core")


def plot_overload(curves, values, out):
    corner_plot(curves / "overload.csv", ("time_ns", "vdiff_mv"),
                lambda corner: f"{corner}: recovered in {figure_at(values, 'overload_recovery', corner):.1f} ns",
                ("Time (ns)", "Differential output (mV)"), out / "overload.png", "1 mA, 10 ns overload, extracted core",
                [("x", OVERLOAD_END_NS + RECOVERY_MAX_NS, "10 ns after the pulse, stretch limit")],
                {"xlim": (80, 250)}, logarithmic=False)


def plot_supply(path, out):
    corner_plot(path, ("freq_hz", "psrr_db"), str, ("Frequency (Hz)", "Supply rejection (dB)"),
                out / "supply_rejection.png", "Supply to differential output rejection",
                [("y", PSRR_REFERENCE_DB, "0 dB, no limit specified")])


def lidar_sets(path):
    rows = read_table(path, ("ambient_ua", "amplitude_ua", "returns", "snr", "detected",
                             "jitter_fixed_ps", "jitter_cfd_ps", "walk_ps"), allow_nan=("jitter_fixed_ps", "jitter_cfd_ps", "walk_ps"))
    sets = {}
    for row in sorted(rows, key=lambda row: row["amplitude_ua"]):
        sets.setdefault(row["ambient_ua"], []).append(row)
    return sets


def plot_lidar(path, out):
    sets = lidar_sets(path)
    colours = plt.cm.viridis([n / max(len(sets) - 1, 1) for n in range(len(sets))])

    # SNR against amplitude
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for colour, (ambient, points) in zip(colours, sorted(sets.items())):
        axes.loglog(column(points, "amplitude_ua"), column(points, "snr"), "o-", color=colour,
                    markersize=3, label=f"{ambient:g} uA ambient")
    axes.axhline(SNR_REFERENCE, **LIMIT, label="SNR 1, no limit specified")
    save(figure, axes, ("Return amplitude (uA)", "SNR"), out / "lidar_snr.png",
         "SNR against return amplitude, behavioural model")

    # jitter against amplitude
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for colour, (ambient, points) in zip(colours, sorted(sets.items())):
        fixed = [p for p in points if math.isfinite(p["jitter_fixed_ps"])]
        fraction = [p for p in points if math.isfinite(p["jitter_cfd_ps"])]
        axes.loglog(column(fixed, "amplitude_ua"), column(fixed, "jitter_fixed_ps"), "o-", color=colour,
                    markersize=3, label=f"{ambient:g} uA, fixed threshold")
        axes.loglog(column(fraction, "amplitude_ua"), column(fraction, "jitter_cfd_ps"), "s--", color=colour,
                    markersize=3, label=f"{ambient:g} uA, constant fraction")
    axes.axhline(RETURN_EDGE_PS, **LIMIT, label="200 ps return edge, no limit specified")
    save(figure, axes, ("Return amplitude (uA)", "Timing jitter (ps rms)"), out / "lidar_jitter.png",
         "Timing jitter against return amplitude, behavioural model")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    records = ROOT / "doc/records"
    parser.add_argument("--curves", type=Path, default=records / "curves")
    parser.add_argument("--values", type=Path, default=records / "signoff_values.csv")
    parser.add_argument("--supply", type=Path, default=records / "supply_rejection.csv")
    parser.add_argument("--lidar", type=Path, default=records / "lidar.csv")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()

    try:
        arguments.plots.mkdir(parents=True, exist_ok=True)
        values = read_values(arguments.values)
        plot_transimpedance(arguments.curves, values, arguments.plots)
        plot_coil(arguments.curves, arguments.plots)
        plot_noise(arguments.curves, values, arguments.plots)
        plot_return(arguments.curves, values, arguments.plots)
        plot_overload(arguments.curves, values, arguments.plots)
        plot_supply(arguments.supply, arguments.plots)
        plot_lidar(arguments.lidar, arguments.plots)
    except RecordError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
