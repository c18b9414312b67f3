#!/usr/bin/env python3
"""Bias line settling after start-up"""

import os
import sys
from pathlib import Path

import numpy as np

from wrdata import ParseError, read_table

LINES = ("ib_tia", "ib_rep", "ib_pa", "ib_buf", "ib_alc")
COLUMNS = LINES + ("reference", "startup")
OPERATING_FILE = "startup_op.txt"
ZERO_FILE = "startup_zero.txt"
HELD_FILE = "startup_held.txt"

# Start name, waveform file and the time from which settling counts
STARTS = (
    ("ramp", "startup_ramp.txt", 10e-6),
    ("powered", "startup_powered.txt", 0.0),
)

BAND = 0.02
STARTUP_SHARE = 0.01
OPERATING_SHARE = 0.10
KICK_SHARE = 0.10
AGREEMENT = 0.02
MISS_US = 1000


class InputError(Exception):
    pass


def progress(message):
    print(f"settle: {message}", file=sys.stderr)


def read_columns(path, needed):
    try:
        return read_table(path, needed)
    except ParseError as error:
        raise InputError(str(error)) from None


def read_waveforms(path, origin):
    columns = read_columns(path, ("time",) + COLUMNS)
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise InputError(f"{path} has time running backwards")
    if time[-1] <= origin:
        raise InputError(f"{path} ends at {time[-1] * 1e6:.3g} us, before settling starts at {origin * 1e6:.3g} us")
    return columns


def settle_time(time, current, origin):
    """Return the time after origin from which current stays within the band of its final value."""
    final = current[-1]
    error = np.abs(current - final)
    limit = BAND * abs(final)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0

    # Interpolate the last exit from the band between two samples
    k = outside[-1]
    fraction = (error[k] - limit) / (error[k] - error[k + 1])
    crossing = time[k] + fraction * (time[k + 1] - time[k])
    return max(0.0, crossing - origin)


def check_start(name, waves, operating):
    """Return the reasons why one start fails its end-state conditions."""
    reasons = []

    # Check that the start-up branch has let go
    reference = waves["reference"][-1]
    startup = waves["startup"][-1]
    if reference <= 0:
        reasons.append(f"{name} start: the reference carries no current at the end")
    elif abs(startup) > STARTUP_SHARE * reference:
        reasons.append(f"{name} start: the start-up branch still carries {100 * abs(startup) / reference:.2f}% "
                       f"of the reference current at the end (limit {100 * STARTUP_SHARE:.0f}%)")

    # Check every line against the working point
    for line in LINES:
        final = waves[line][-1]
        expected = operating[line][0]
        if abs(expected) < 1e-9:
            reasons.append(f"{name} start: {line} carries no current in the operating point")
        elif abs(final - expected) > OPERATING_SHARE * abs(expected):
            reasons.append(f"{name} start: {line} ends at {final * 1e6:.2f} uA against {expected * 1e6:.2f} uA "
                           f"in the operating point (limit {100 * OPERATING_SHARE:.0f}%)")
    return reasons


def check_zero_start(zero, operating):
    """Return the line of the operating point from the zero-current state that lands farthest from the working one."""
    shares = {line: abs(zero[line][0] - operating[line][0]) / abs(operating[line][0])
              for line in LINES if abs(operating[line][0]) >= 1e-9}
    if not shares:
        return None, []
    worst = max(shares, key=lambda line: shares[line])
    reasons = []
    if shares[worst] > OPERATING_SHARE:
        reasons.append(f"zero-current start: the operating point lands with {worst} at {zero[worst][0] * 1e6:.2f} uA "
                       f"against {operating[worst][0] * 1e6:.2f} uA, {100 * shares[worst]:.2f}% off "
                       f"(limit {100 * OPERATING_SHARE:.0f}%)")
    return (worst, shares[worst]), reasons


def check_kick(held, operating):
    """Return the start-up branch's current with the reference held off, as a share of the working reference current."""
    reference = operating["reference"][0]
    if reference <= 0:
        return None, ["held start: the reference carries no current in the operating point"]
    share = abs(held["startup"][0]) / reference
    reasons = []
    if share < KICK_SHARE:
        reasons.append(f"held start: with the reference held off the start-up branch drives {abs(held['startup'][0]) * 1e6:.3g} uA, "
                       f"{100 * share:.3g}% of the working reference current (at least {100 * KICK_SHARE:.0f}%)")
    return share, reasons


def check_agreement(ramp, powered):
    """Return the reasons why the two starts end in different states."""
    reasons = []
    for line in LINES + ("reference",):
        first, second = ramp[line][-1], powered[line][-1]
        if abs(first - second) > AGREEMENT * max(abs(first), abs(second)):
            reasons.append(f"both starts: {line} ends at {first * 1e6:.2f} uA after the ramp and "
                           f"{second * 1e6:.2f} uA on a powered supply (limit {100 * AGREEMENT:.0f}%)")
    return reasons


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read every file before judging anything
    try:
        operating = read_columns(folder / OPERATING_FILE, COLUMNS)
        zero = read_columns(folder / ZERO_FILE, COLUMNS)
        held = read_columns(folder / HELD_FILE, COLUMNS)
        waves = {}
        for name, file_name, origin in STARTS:
            waves[name] = read_waveforms(folder / file_name, origin)
            progress(f"read {file_name} with {len(waves[name]['time'])} samples")
    except InputError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 2

    # Judge the operating point from the zero-current state
    worst, zero_reasons = check_zero_start(zero, operating)
    if worst is not None:
        progress(f"zero-current start lands farthest from the working point on {worst[0]}")
        print(f"zero_start_pct = {100 * worst[1]:.4g}")

    # Judge the start-up branch against the reference held off
    kick, kick_reasons = check_kick(held, operating)
    if kick is not None:
        print(f"kick_pct = {100 * kick:.4g}")

    # Judge each start and report its worst line
    agreement = check_agreement(waves["ramp"], waves["powered"])
    for name, file_name, origin in STARTS:
        reasons = check_start(name, waves[name], operating) + agreement + zero_reasons + kick_reasons
        times = {line: settle_time(waves[name]["time"], waves[name][line], origin) for line in LINES}
        slowest = max(LINES, key=lambda line: times[line])
        progress(f"{name} start settles last on {slowest}")
        for reason in reasons:
            print(reason)
        value = MISS_US if reasons else times[slowest] * 1e6
        print(f"settle_us = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
