#!/usr/bin/env python3
"""Loop margins from a Tian probe"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# A sweep must start where the return ratio is real to within this angle, or where it is this small
START_ANGLE_DEG = 10.0
START_MAGNITUDE = 0.5


class LoopError(Exception):
    """The sweep cannot give a margin."""


def read_run(path):
    """Read one wrdata file of v(a), v(b) and i(vprobe) from an .ac run."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 9:
        raise LoopError(f"{path} needs frequency, real and imaginary columns for v(a), v(b) and i(vprobe), found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or not np.allclose(frequency, data[:, 3]) or not np.allclose(frequency, data[:, 6]):
        raise LoopError(f"{path} has frequencies that do not rise or do not agree between columns")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def return_ratio(voltage_run, current_run):
    """Tian's double injection. Node a is the return side and b drives the loop; the probe is Vprobe b a and Iprobe 0 a."""
    frequency, va, vb, _ = voltage_run
    other, _, _, iprobe = current_run
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise LoopError("the voltage and current runs have different frequencies")
    # ngspice's i(vprobe) flows from b to a inside the source
    through = -iprobe
    if np.any(vb == 0) or np.any(through == 0):
        raise LoopError("a probe reading is exactly zero, so the probe is not in the loop")
    voltage_ratio = -va / vb
    current_ratio = (1 - through) / through
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def wrapped_angle(value):
    """Angle in degrees, wrapped into (-180, 180]."""
    angle = math.degrees(np.angle(value))
    return 180.0 if angle <= -180.0 else angle


def unity_crossings(frequency, ratio):
    """(frequency, margin in degrees) at every crossing of |T| = 1, interpolated on log frequency."""
    magnitude = np.log(np.abs(ratio))
    found = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
        # Interpolate the unit phasor, so that a wrap between the points does not matter
        phasor = (1 - share) * ratio[k] / abs(ratio[k]) + share * ratio[k + 1] / abs(ratio[k + 1])
        found.append((at, 180.0 - abs(wrapped_angle(phasor))))
    return found


def phase_crossings(frequency, ratio):
    """(frequency, gain margin in dB) wherever T crosses the negative real axis."""
    found = []
    for k in np.nonzero((np.sign(ratio.imag[:-1]) != np.sign(ratio.imag[1:])))[0]:
        share = ratio.imag[k] / (ratio.imag[k] - ratio.imag[k + 1])
        point = ratio[k] + share * (ratio[k + 1] - ratio[k])
        if point.real < 0:
            at = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
            found.append((at, -20 * math.log10(abs(point.real))))
    return found


def encirclements(ratio):
    """Net encirclements of -1 by the Nyquist contour: the sweep, its mirror image, and straight closures at both ends."""
    if abs(ratio[-1]) >= 1:
        raise LoopError(f"the sweep ends with |T| = {abs(ratio[-1]):.3g}, before the loop gain falls below unity")
    # The closure below the sweep is straight, so T must start real, or too small to pass left of -1
    start = abs(wrapped_angle(ratio[0]))
    if min(start, 180 - start) > START_ANGLE_DEG and abs(ratio[0]) >= START_MAGNITUDE:
        raise LoopError(f"the sweep starts where T is {abs(ratio[0]):.3g} at {wrapped_angle(ratio[0]):.1f} degrees, neither real nor small")
    contour = np.concatenate([np.conj(ratio[::-1]), ratio, [np.conj(ratio[-1])]])
    # Close the low end through the real axis: a return ratio that is negative there crosses left of -1
    shifted = contour + 1
    steps = np.angle(shifted[1:] / shifted[:-1])
    return int(round(steps.sum() / (2 * math.pi)))


def analyse(name, voltage_file, current_file):
    """Print one loop's crossings and return (least margin, encirclements)."""
    frequency, ratio = return_ratio(read_run(voltage_file), read_run(current_file))
    crossings = unity_crossings(frequency, ratio)
    if not crossings:
        raise LoopError(f"loop {name} never crosses unity gain between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    turns = encirclements(ratio)
    print(f"loop {name}: low-frequency return ratio {ratio[0].real:.4g} {ratio[0].imag:+.4g}j")
    for at, margin in crossings:
        print(f"loop {name}: unity gain at {at / 1e6:.4g} MHz, phase margin {margin:.2f} deg")
    for at, margin in phase_crossings(frequency, ratio):
        print(f"loop {name}: -180 deg at {at / 1e6:.4g} MHz, gain margin {margin:.2f} dB")
    print(f"loop {name}: {turns} encirclements of -1")
    return min(margin for _, margin in crossings), turns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="+", metavar="NAME:VOLTAGE_FILE:CURRENT_FILE",
                        help="a loop's name and its two wrdata files, relative to the run folder")
    parser.add_argument("--figure", default="pm_deg")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    least, turns = math.inf, 0
    try:
        for loop in args.loops:
            parts = loop.split(":")
            if len(parts) != 3:
                raise LoopError(f"'{loop}' is not NAME:VOLTAGE_FILE:CURRENT_FILE")
            margin, count = analyse(parts[0], folder / parts[1], folder / parts[2])
            least, turns = min(least, margin), turns + abs(count)
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2
    if turns:
        # An encircled -1 is unstable whatever the margins read
        print(f"loopgain: -1 is encircled, so the margin is not valid")
        print(f"{args.figure} = failed")
    else:
        print(f"{args.figure} = {least:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
