#!/usr/bin/env python3
"""Datasheet plots from recorded runs"""

import argparse
import io
import math
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import (BAND_EDGE, CORNERS, DELAY_BAND_HZ, GAINS, ROOT, RecordError, delay_spread,  # noqa: E402
                     read_sign_off, read_table, sign_off_figure)

SIZE_LIMIT = 100_000
SUPPLY_CORNERS = CORNERS + ("ff_hot_high",)
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_hot_lowres": "tab:orange", "ss_cold": "tab:purple",
           "ff_cold": "tab:green", "ff_hot_high": "tab:brown"}
GAIN_TITLES = {0: "Specified gain (gain=0)", 1: "High gain (gain=1)"}
GAIN_NAMES = {0: "specified gain", 1: "high gain"}
GAIN_STYLES = {0: "-", 1: "--"}
LIMIT = {"color": "black", "linestyle": ":", "linewidth": 1.2}

# Limits of the specification's rows in each gain, and the architecture's T-coil budget
ZT_MIN_DBOHM = {0: 66, 1: 75}
BANDWIDTH_MIN_HZ = {0: 900e6, 1: 225e6}
COIL_BANDWIDTH_HZ = 1.5e9
NOISE_MAX_A = {0: 250e-9, 1: 70e-9}
NOISE_BAND_HZ = {0: (1e6, 1e9), 1: (1e6, 225e6)}
FUNCTION_MIN_DBOHM = {0: 64, 1: 73}
RETURN_A = 10e-6
OVERLOAD_END_NS = 110.4
RECOVERY_MAX_NS = 10

# Supply rejection rows of each gain, least dB over each band
PSRR_LIMITS = {0: ((15, 1e6, 100e6, "supply_rejection_band"), (6, 100e6, 3e9, "supply_rejection_high")),
               1: ((10, 1e6, 100e6, "high_gain_supply_rejection_band"), (6, 100e6, 3e9, "high_gain_supply_rejection_high"))}

# Ambient step, power-up and gain switching waveforms, in us and mV
BAND_MV = 20
STEP_EDGES_US = (1.0002, 6.0002)
STEP_BASELINES_US = ((0.5, 1), (5.5, 6))
STEP_ENDS_US = (6, 11)
RECOVERY_MAX_US = {0: 1, 1: 2}
RAMP_END_US = 10
READY_LEVEL_US = (17, 18)
READY_MAX_US = 5
SWITCH_EDGES_US = (1, 8)
SWITCH_BASELINES_US = ((0.8, 1), (6.5, 7))
SWITCH_ENDS_US = (7, 14)
SWITCH_MAX_US = 5

# References where the specification sets no limit
SNR_REFERENCE = 1
RETURN_EDGE_PS = 200

# Scale the group delay axis from 10 MHz up, because the cancellation loop's high-pass corner puts tens of ns of
# delay at 1 MHz
DELAY_VIEW_HZ = (3e6, 1e10)
DELAY_SCALE_FROM_HZ = 10e6


def figure_at(values, quantity, corner, gain, many=None):
    """Return a sign-off figure, from the high_gain_ row in the high gain."""
    row = quantity if gain == 0 else f"high_gain_{quantity}"
    return sign_off_figure(values, row, corner, gain, many)


def by_corner(rows, key, corners=CORNERS):
    """Split rows by corner, in the usual corner order, and fail on a corner that is missing or not plotted."""
    found = {}
    for row in rows:
        found.setdefault(row["corner"], []).append(row)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise RecordError(f"{key}: no rows at {', '.join(missing)}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise RecordError(f"{key}: rows at {', '.join(extra)}, which no plot shows")
    return {corner: found[corner] for corner in corners}


def split_gains(rows, key, gains=GAINS):
    """Split rows by gain, and fail on a gain that is missing or not plotted."""
    found = {}
    for row in rows:
        found.setdefault(row["gain"], []).append(row)
    missing = [gain for gain in gains if gain not in found]
    if missing:
        raise RecordError(f"{key}: no rows in gain {', '.join(map(str, missing))}")
    extra = sorted(set(found) - set(gains))
    if extra:
        raise RecordError(f"{key}: rows in gain {', '.join(f'{gain:g}' for gain in extra)}, which no plot shows")
    return {gain: found[gain] for gain in gains}


def by_gain(rows, key, corners=CORNERS, gains=GAINS):
    """Split rows into {gain: {corner: points}}, and fail on any gain or corner that is missing."""
    return {gain: by_corner(points, f"{key}, gain {gain}", corners)
            for gain, points in split_gains(rows, key, gains).items()}


def read_curves(path, columns, corners=CORNERS, gains=GAINS):
    """Read a curve file with a gain column into {gain: {corner: points}}."""
    return by_gain(read_table(path, ("gain",) + columns, ("corner",)), Path(path).name, corners, gains)


def column(points, name):
    return [point[name] for point in points]


def gain_panels():
    figure, axes = plt.subplots(len(GAINS), 1, figsize=(6.4, 7), sharex=True)
    return figure, dict(zip(GAINS, axes))


def save(figure, panels, labels, path, title):
    """Label, write and size-check one plot of one or more panels."""
    for axes in panels:
        axes.set_ylabel(labels[1])
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6.5)
    panels[-1].set_xlabel(labels[0])
    if len(panels) == 1:
        panels[0].set_title(title, fontsize=10)
    else:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()

    # Write a 256-colour palette image, because the antialiased traces of two panels pass 100 kB in full colour
    image = io.BytesIO()
    figure.savefig(image, dpi=90)
    plt.close(figure)
    Image.open(image).convert("RGB").quantize(colors=256).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise RecordError(f"{path}: {size} bytes, over the {SIZE_LIMIT} byte limit")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)


def gain_plot(curves, axes_names, legend, labels, target, title, limits, view=None, logarithmic=True, extra=None,
              corners=CORNERS):
    """Plot one panel a gain and one trace a corner, labelled by legend(corner, gain).

    limits(gain) gives (axis, value, label) dotted lines, and extra(axes, gain) draws more.
    """
    rows = read_curves(curves, axes_names, corners)
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        draw = axes.semilogx if logarithmic else axes.plot
        for corner, points in rows[gain].items():
            draw(column(points, axes_names[0]), column(points, axes_names[1]), color=COLOURS[corner],
                 label=legend(corner, gain))
        for axis, value, label in limits(gain):
            (axes.axhline if axis == "y" else axes.axvline)(value, **LIMIT, label=label)
        if view:
            axes.set(**view(gain))
        if extra:
            extra(axes, gain)
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), labels, target, title)


def plot_transimpedance(curves, values, out):
    def legend(corner, gain):
        return (f"{corner}: {figure_at(values, 'transimpedance', corner, gain):.1f} dBohm, "
                f"{figure_at(values, 'bandwidth', corner, gain):.0f} MHz")

    def limits(gain):
        least = ZT_MIN_DBOHM[gain]
        return [("y", least, f"{least} dBohm, least transimpedance"),
                ("x", BANDWIDTH_MIN_HZ[gain], f"{BANDWIDTH_MIN_HZ[gain] / 1e6:.0f} MHz, least bandwidth")]

    def mark(axes, gain):
        for corner in CORNERS:
            edge = figure_at(values, "transimpedance", corner, gain) - 3
            axes.plot(figure_at(values, "bandwidth", corner, gain) * 1e6, edge, "o", color=COLOURS[corner],
                      markersize=4)

    gain_plot(curves / "transimpedance.csv", ("freq_hz", "zt_dbohm"), legend,
              ("Frequency (Hz)", "Transimpedance (dBohm)"), out / "transimpedance.png",
              "Transimpedance, extracted core (dots: sign-off -3 dB points)", limits,
              lambda gain: {"ylim": (ZT_MIN_DBOHM[gain] - 20, None)}, extra=mark)


def plot_coil(curves, out):
    rows = by_corner(read_table(curves / "coil_comparison.csv", ("freq_hz", "conventional_dbohm", "coil_dbohm"),
                                ("corner",)), "coil_comparison.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner, points in rows.items():
        frequency = column(points, "freq_hz")
        axes.semilogx(frequency, column(points, "coil_dbohm"), color=COLOURS[corner], label=f"{corner}, T-coil")
        axes.semilogx(frequency, column(points, "conventional_dbohm"), color=COLOURS[corner], linestyle="--",
                      linewidth=0.9, label=f"{corner}, conventional")
    axes.axvline(COIL_BANDWIDTH_HZ, **LIMIT, label="1.5 GHz, T-coil TIA budget")
    axes.set_ylim(40, None)
    save(figure, [axes], ("Frequency (Hz)", "TIA transimpedance (dBohm)"), out / "coil_comparison.png",
         "TIA with its T-coil (solid) against the conventional TIA (dashed), specified gain")


def plot_noise(curves, values, out):
    def legend(corner, gain):
        stop = NOISE_BAND_HZ[gain][1]
        return f"{corner}: {figure_at(values, 'noise', corner, gain):.0f} nA rms to {stop / 1e6:.0f} MHz"

    def limits(gain):
        start, stop = NOISE_BAND_HZ[gain]
        flat = NOISE_MAX_A[gain] / math.sqrt(stop - start) * 1e12
        return [("y", flat, f"{flat:.1f} pA/rtHz, {NOISE_MAX_A[gain] * 1e9:.0f} nA if flat to {stop / 1e6:.0f} MHz")]

    gain_plot(curves / "noise_density.csv", ("freq_hz", "in_pa_per_rthz"), legend,
              ("Frequency (Hz)", "Input noise density (pA/rtHz)"), out / "noise_density.png",
              "Input-referred noise density, extracted core", limits, lambda gain: {"ylim": (0, None)})


def plot_group_delay(curves, out):
    rows = read_curves(curves / "group_delay.csv", ("freq_hz", "delay_ps"))
    start, stop = DELAY_BAND_HZ
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        shown = []
        for corner, points in rows[gain].items():
            frequency, delay = column(points, "freq_hz"), column(points, "delay_ps")
            spread = delay_spread(frequency, delay)
            axes.semilogx(frequency, delay, color=COLOURS[corner],
                          label=f"{corner}: {spread:.0f} ps spread")
            shown += [value for f, value in zip(frequency, delay) if f >= DELAY_SCALE_FROM_HZ * (1 - 1e-5)]
        if not shown:
            raise RecordError(f"group_delay.csv: no points above {DELAY_SCALE_FROM_HZ:g} Hz in gain {gain}")
        axes.axvspan(start, stop, color="0.9", zorder=0, label="10 MHz to 1 GHz, where the spread is read")
        margin = 0.08 * (max(shown) - min(shown))
        axes.set(xlim=DELAY_VIEW_HZ, ylim=(min(0, min(shown)) - margin, max(shown) + margin))
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Frequency (Hz)", "Group delay (ps)"), out / "group_delay.png",
         "Group delay of the differential output, extracted core")


def plot_return(curves, values, out):
    rows = read_curves(curves / "return_small.csv", ("time_ns", "vdiff_mv"))
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        for corner, points in rows[gain].items():
            before = [p["vdiff_mv"] for p in points if 3 <= p["time_ns"] <= 5]
            if not before:
                raise RecordError(f"return_small.csv: no points before the return at {corner} in gain {gain}")
            baseline = sum(before) / len(before)
            # quote the lower of the power-up bench's returns, each of which the row judges
            zt = figure_at(values, "function", corner, gain, min)
            axes.plot(column(points, "time_ns"), [p["vdiff_mv"] - baseline for p in points], color=COLOURS[corner],
                      label=f"{corner} (power-up bench, lower return: {zt:.1f} dBohm)")
        least = FUNCTION_MIN_DBOHM[gain]
        step = RETURN_A * 10 ** (least / 20) * 1e3
        axes.axhline(step, **LIMIT, label=f"{step:.1f} mV, {least} dBohm for 10 uA")
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Time (ns)", "Output step (mV)"), out / "return_small.png",
         "10 uA, 5 ns return on 100 uA of ambient light, extracted core")


def plot_overload(curves, values, out):
    gain_plot(curves / "overload.csv", ("time_ns", "vdiff_mv"),
              lambda corner, gain: f"{corner}: recovered in {figure_at(values, 'overload_recovery', corner, gain):.1f} ns",
              ("Time (ns)", "Differential output (mV)"), out / "overload.png", "1 mA, 10 ns overload, extracted core",
              lambda gain: [("x", OVERLOAD_END_NS + RECOVERY_MAX_NS, "10 ns after the pulse, stretch limit")],
              lambda gain: {"xlim": (80, 250)}, logarithmic=False)


def least_in_band(points, start, stop, key):
    """Return the least rejection of a curve from start to stop, ends included."""
    inside = [p["psrr_db"] for p in points if start * (1 - BAND_EDGE) <= p["freq_hz"] <= stop * (1 + BAND_EDGE)]
    if not inside:
        raise RecordError(f"{key}: no points from {start:g} to {stop:g} Hz")
    return min(inside)


def plot_supply(path, out):
    rows = read_curves(path, ("freq_hz", "psrr_db"), SUPPLY_CORNERS)
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        for corner, points in rows[gain].items():
            key = f"{Path(path).name}, {corner} in gain {gain}"
            least = [least_in_band(points, start, stop, key) for _, start, stop, _ in PSRR_LIMITS[gain]]
            axes.semilogx(column(points, "freq_hz"), column(points, "psrr_db"), color=COLOURS[corner],
                          label=f"{corner}: at least {least[0]:.1f} dB to 100 MHz, {least[1]:.1f} dB above")

        # Draw each row's limit over its own band only
        for value, start, stop, row in PSRR_LIMITS[gain]:
            axes.plot([start, stop], [value, value], **LIMIT, label=f"{value} dB, {row}")
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Frequency (Hz)", "Supply rejection (dB)"), out / "supply_rejection.png",
         "Supply to differential output rejection, extracted core")


def mean_between(points, name, start, stop, key):
    values = [p[name] for p in points if start <= p["time_us"] <= stop]
    if not values:
        raise RecordError(f"{key}: no points from {start:g} to {stop:g} us")
    return sum(values) / len(values)


def settling(points, name, level, start, stop, band=BAND_MV):
    """Return the time in us from start until the trace stays within band of level up to stop.

    The time is the last crossing out of the band, interpolated between the samples, and 0 where the trace is
    inside the band from start on.
    """
    window = [p for p in points if start <= p["time_us"] <= stop]
    last = None
    for index, point in enumerate(window):
        if abs(point[name] - level) > band:
            last = index
    if last is None:
        return 0
    if last == len(window) - 1:
        return math.inf
    outside, inside = window[last], window[last + 1]
    excess = abs(outside[name] - level) - band
    fraction = excess / (excess + band - abs(inside[name] - level))
    crossing = outside["time_us"] + fraction * (inside["time_us"] - outside["time_us"])
    return crossing - start


def duration(value, window):
    """Format a settling time in us, or say that the trace left the band at the end of its window."""
    return f"{value:.2f} us" if math.isfinite(value) else f"over {window:g} us"


def band_lines(axes, centre=0):
    axes.axhline(centre + BAND_MV, **LIMIT, label=f"{BAND_MV} mV band")
    axes.axhline(centre - BAND_MV, **LIMIT)


def step_recoveries(points, key):
    """Return the recovery in us after the ambient step up and down, as the ambient step bench reads it."""
    recoveries = []
    for edge, (start, stop), end in zip(STEP_EDGES_US, STEP_BASELINES_US, STEP_ENDS_US):
        base = mean_between(points, "vdiff_mv", start, stop, key)
        recoveries.append(settling(points, "vdiff_mv", base, edge, end))
    return recoveries


def plot_ambient_step(curves, out):
    rows = read_curves(curves / "ambient_step.csv", ("time_us", "vdiff_mv"))
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        for corner, points in rows[gain].items():
            up, down = step_recoveries(points, f"ambient_step.csv, {corner} in gain {gain}")
            window = STEP_ENDS_US[0] - STEP_EDGES_US[0]
            axes.plot(column(points, "time_us"), column(points, "vdiff_mv"), color=COLOURS[corner],
                      label=f"{corner}: recovers in {duration(up, window)} up, {duration(down, window)} down")
        band_lines(axes)
        for edge in STEP_EDGES_US:
            limit = edge + RECOVERY_MAX_US[gain]
            axes.axvline(limit, **LIMIT, label=f"{RECOVERY_MAX_US[gain]} us after each step, recovery limit"
                         if edge == STEP_EDGES_US[0] else None)
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Time (us)", "Differential output (mV)"), out / "ambient_step.png",
         "100 uA ambient step on at 1 us and off at 6 us, extracted core")


def ready_times(points, key):
    """Return the time in us from the ramp's start until each run stays within the band of its settled level."""
    times = {}
    for name in ("light_mv", "dark_mv"):
        level = mean_between(points, name, *READY_LEVEL_US, key)
        times[name] = settling(points, name, level, 0, READY_LEVEL_US[1])
    return times


def plot_ready(curves, out):
    rows = read_curves(curves / "ready.csv", ("time_us", "light_mv", "dark_mv"))
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        settled = {corner: max(ready_times(points, f"ready.csv, {corner} in gain {gain}").values())
                   for corner, points in rows[gain].items()}
        slowest = max(settled, key=settled.get)
        for corner, points in rows[gain].items():
            ready = max(settled[corner] - RAMP_END_US, 0)
            if math.isfinite(ready):
                label = f"{corner}: within 20 mV from {settled[corner]:.2f} us, ready {ready:.2f} us after the ramp"
            else:
                label = f"{corner}: not within 20 mV by {READY_LEVEL_US[1]:g} us"

            # Draw the slowest corner wide and on top, because the datasheet quotes it
            wide = {"linewidth": 2.2, "zorder": 3} if corner == slowest else {"linewidth": 1}
            axes.plot(column(points, "time_us"), column(points, "light_mv"), color=COLOURS[corner],
                      label=label + (", slowest" if corner == slowest else ""), **wide)
            axes.plot(column(points, "time_us"), column(points, "dark_mv"), color=COLOURS[corner], linestyle="--",
                      **wide)
        band_lines(axes)
        axes.axvline(RAMP_END_US + READY_MAX_US, **LIMIT, label=f"{READY_MAX_US} us after the ramp, ready limit")
        axes.axvspan(0, RAMP_END_US, color="0.9", zorder=0, label="supply ramp from 0 V")

        # Leave room above the traces for the legend, because they fill the middle of the panel
        low, high = axes.get_ylim()
        axes.set_ylim(low, high + 0.9 * (high - low))
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Time (us)", "Differential output (mV)"), out / "ready.png",
         "Power-up with 100 uA of light (solid) and none (dashed), extracted core")


def switch_glitches(points, key):
    """Return the peak excursion in mV after each edge of the pin, from the baseline before that edge."""
    glitches = []
    for (start, stop), edge, end in zip(SWITCH_BASELINES_US, SWITCH_EDGES_US, SWITCH_ENDS_US):
        base = mean_between(points, "vdiff_mv", start, stop, key)
        after = [abs(p["vdiff_mv"] - base) for p in points if edge <= p["time_us"] <= end]
        glitches.append(max(after))
    return glitches


def plot_gain_switch(curves, out):
    rows = read_curves(curves / "gain_switch.csv", ("time_us", "vdiff_mv"), gains=(0,))
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner, points in rows[0].items():
        up, down = switch_glitches(points, f"gain_switch.csv, {corner}")
        axes.plot(column(points, "time_us"), column(points, "vdiff_mv"), color=COLOURS[corner],
                  label=f"{corner}: {up:.0f} mV glitch to the high gain, {down:.0f} mV back")
    band_lines(axes)
    for edge in SWITCH_EDGES_US:
        axes.axvline(edge + SWITCH_MAX_US, **LIMIT, label=f"{SWITCH_MAX_US} us after each edge, settling limit"
                     if edge == SWITCH_EDGES_US[0] else None)
    save(figure, [axes], ("Time (us)", "Differential output (mV)"), out / "gain_switch.png",
         "Gain pin to the high gain at 1 us and back at 8 us, 100 uA of light, extracted core")


def lidar_sets(path):
    """Read the lidar sweep into {gain: {ambient: points}}, each set in order of amplitude."""
    rows = read_table(path, ("gain", "ambient_ua", "amplitude_ua", "returns", "snr", "detected",
                             "jitter_fixed_ps", "jitter_cfd_ps", "walk_ps"),
                      allow_nan=("jitter_fixed_ps", "jitter_cfd_ps", "walk_ps"))
    sets = {}
    for gain, points in split_gains(rows, Path(path).name).items():
        sets[gain] = {}
        for row in sorted(points, key=lambda row: row["amplitude_ua"]):
            sets[gain].setdefault(row["ambient_ua"], []).append(row)
    ambients = {gain: sorted(found) for gain, found in sets.items()}
    if len({tuple(found) for found in ambients.values()}) != 1:
        raise RecordError(f"{Path(path).name}: the gains have different ambients, "
                          + "; ".join(f"gain {gain}: {', '.join(f'{a:g}' for a in found)} uA"
                                      for gain, found in ambients.items()))
    return sets


def plot_lidar(path, out):
    sets = lidar_sets(path)
    ambients = sorted(sets[GAINS[0]])
    colours = dict(zip(ambients, plt.cm.viridis([n / max(len(ambients) - 1, 1) for n in range(len(ambients))])))

    # plot SNR against amplitude
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for gain in GAINS:
        for ambient in ambients:
            points = sets[gain][ambient]
            axes.loglog(column(points, "amplitude_ua"), column(points, "snr"), "o", linestyle=GAIN_STYLES[gain],
                        color=colours[ambient], markersize=3, label=f"{GAIN_NAMES[gain]}, {ambient:g} uA ambient")
    axes.axhline(SNR_REFERENCE, **LIMIT, label="SNR 1, no limit specified")
    save(figure, [axes], ("Return amplitude (uA)", "SNR"), out / "lidar_snr.png",
         "SNR against return amplitude, behavioural model")

    # plot jitter against amplitude, one panel a gain
    figure, panels = gain_panels()
    for gain, axes in panels.items():
        for ambient in ambients:
            points = sets[gain][ambient]
            fixed = [p for p in points if math.isfinite(p["jitter_fixed_ps"])]
            fraction = [p for p in points if math.isfinite(p["jitter_cfd_ps"])]
            axes.loglog(column(fixed, "amplitude_ua"), column(fixed, "jitter_fixed_ps"), "o-", color=colours[ambient],
                        markersize=3, label=f"{ambient:g} uA, fixed threshold")
            axes.loglog(column(fraction, "amplitude_ua"), column(fraction, "jitter_cfd_ps"), "s--",
                        color=colours[ambient], markersize=3, label=f"{ambient:g} uA, constant fraction")
        axes.axhline(RETURN_EDGE_PS, **LIMIT, label="200 ps return edge, no limit specified")
        axes.set_title(GAIN_TITLES[gain], fontsize=9)
    save(figure, list(panels.values()), ("Return amplitude (uA)", "Timing jitter (ps rms)"), out / "lidar_jitter.png",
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
        values = read_sign_off(arguments.values)
        plot_transimpedance(arguments.curves, values, arguments.plots)
        plot_coil(arguments.curves, arguments.plots)
        plot_noise(arguments.curves, values, arguments.plots)
        plot_group_delay(arguments.curves, arguments.plots)
        plot_return(arguments.curves, values, arguments.plots)
        plot_overload(arguments.curves, values, arguments.plots)
        plot_supply(arguments.supply, arguments.plots)
        plot_ambient_step(arguments.curves, arguments.plots)
        plot_ready(arguments.curves, arguments.plots)
        plot_gain_switch(arguments.curves, arguments.plots)
        plot_lidar(arguments.lidar, arguments.plots)
    except RecordError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
