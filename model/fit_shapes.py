"""Receiver model shapes and fits"""

import math
import re

import numpy as np
from scipy import optimize

from wrdata import ParseError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Weight of the TIA's first point, the level that its bandwidth is taken from
ANCHOR = 10


class FitError(Exception):
    pass


# Simulator output

def read_figures(text, needed):
    """Return the 'name = number' lines of a simulator log for the needed names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in needed:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ParseError(f"{name} is printed as '{word}', which is not a number") from None
        if not math.isfinite(value):
            raise ParseError(f"{name} is printed as {word}")
        if name in found and found[name] != value:
            raise ParseError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise ParseError(f"no line gives {' '.join(missing)}")
    return found


# Crossings

def first_fall(frequency, values, level):
    """Return the first frequency at which values fall through level, interpolated on log axes."""
    values = np.asarray(values, dtype=float)
    for i in range(len(values) - 1):
        if values[i] >= level > values[i + 1]:
            share = (values[i] - level) / (values[i] - values[i + 1])
            return math.exp(math.log(frequency[i]) + share * math.log(frequency[i + 1] / frequency[i]))
    return None


def bandwidth(frequency, response, start):
    """Return the first -3 dB point above start, relative to the gain at start."""
    gain = 20 * np.log10(np.abs(response))
    above = frequency >= start
    if not np.any(above):
        raise FitError(f"the response ends below {start:g} Hz")
    edge = first_fall(frequency[above], gain[above], gain[above][0] - 3)
    if edge is None:
        raise FitError(f"the response never falls 3 dB below its level at {start:g} Hz")
    return edge


# Sections of the model

def pole_pair(s, frequency, quality):
    w = 2 * math.pi * frequency
    return 1 / (1 + s / (w * quality) + (s / w) ** 2)


def real_pole(s, frequency):
    return 1 / (1 + s / (2 * math.pi * frequency))


def tia_shape(s, z_tia, f_tia, q_tia, f_tia2, q_tia2, f_notch, q_notch):
    return z_tia * pole_pair(s, f_tia, q_tia) * pole_pair(s, f_tia2, q_tia2) / pole_pair(s, f_notch, q_notch)


def loop_shape(s, f_loop, f_sense):
    return 2 * math.pi * f_loop / s * real_pole(s, f_sense)


def postamp_shape(s, a_pa, f_pa, f_pa2):
    return a_pa * real_pole(s, f_pa) * real_pole(s, f_pa2)


def drive_shape(s, gm_buf, f_buf):
    return gm_buf * real_pole(s, f_buf)


# Least squares on the complex logarithm

def fit_shape(frequency, response, shape, starts, lower, upper, weights=None):
    """Fit positive parameters of shape to response, from each start, and keep the best.

    The residual is the complex log of the ratio, so gain in nepers and phase in radians weigh alike.
    weights scale each point's residual. Returns the parameters and the unweighted rms error in dB.
    """
    s = 2j * math.pi * np.asarray(frequency)
    response = np.asarray(response)
    low, high = np.log(lower), np.log(upper)
    scale = np.ones(len(s)) if weights is None else np.asarray(weights, dtype=float)

    def residual(x, weighted=True):
        ratio = shape(s, *np.exp(x)) / response
        error = np.log(ratio) * (scale if weighted else 1.0)
        return np.concatenate([error.real, error.imag])

    best = None
    for start in starts:
        x0 = np.clip(np.log(start), low + 1e-9, high - 1e-9)
        solution = optimize.least_squares(residual, x0, bounds=(low, high), xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if best is None or solution.cost < best.cost:
            best = solution
    if best is None or not np.all(np.isfinite(best.x)):
        raise FitError("the fit found no solution")
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(residual(best.x, weighted=False)[: len(s)] ** 2))
    return np.exp(best.x), rms_db


def fit_tia(frequency, response, closed=1.0):
    """Fit gain, two pole pairs and a zero pair to a transimpedance of positive sign.

    closed is the factor of the loops around the TIA that the model holds apart, 1 / (1 + loop gain).
    Each point weighs by its level against the first, so that the deep roll-off beyond the bandwidth, where the
    coil's sections fit worst, pulls the fit less. The first point weighs ANCHOR times more, since the bandwidth
    is taken from its level.
    """
    z0 = abs(response[0])
    edge = bandwidth(frequency, response, frequency[0])
    starts = [(z0, f1 * edge, 0.5, f2 * edge, 1.0, fz * edge, 10.0)
              for f1 in (1.0, 1.5) for f2 in (1.3, 2.0) for fz in (2.5, 4.0)]
    lower = (z0 / 2, edge / 10, 0.05, edge / 10, 0.05, edge / 2, 0.1)
    upper = (z0 * 2, edge * 20, 20, edge * 20, 20, edge * 50, 1e3)
    weights = np.abs(response) / z0
    weights[0] = ANCHOR
    values, rms_db = fit_shape(frequency, response, lambda s, *p: tia_shape(s, *p) * closed, starts, lower, upper,
                               weights)
    z_tia, f1, q1, f2, q2, fz, qz = values
    if f2 < f1:
        f1, q1, f2, q2 = f2, q2, f1, q1
    return dict(z_tia=z_tia, f_tia=f1, q_tia=q1, f_tia2=f2, q_tia2=q2, f_notch=fz, q_notch=qz), rms_db


def fit_postamp(frequency, response, weights=None):
    """Fit gain and two real poles to a gain of positive sign, each point weighed as given."""
    a0 = abs(response[0])
    try:
        edge = bandwidth(frequency, response, frequency[0])
    except FitError:
        edge = frequency[-1]
    starts = [(a0, f1 * edge, f2 * edge) for f1 in (1.0, 1.5) for f2 in (1.5, 3.0)]
    lower = (a0 / 2, edge / 20, edge / 20)
    upper = (a0 * 2, edge * 100, edge * 100)
    values, rms_db = fit_shape(frequency, response, postamp_shape, starts, lower, upper, weights)
    a_pa, f1, f2 = values
    return dict(a_pa=a_pa, f_pa=min(f1, f2), f_pa2=max(f1, f2)), rms_db


def fit_loop(frequency, loop):
    """Fit an integrator with one real pole beyond its unity-gain frequency to a loop gain."""
    unity = first_fall(frequency, np.abs(loop), 1.0)
    if unity is None:
        raise FitError("the loop gain never crosses unity")
    starts = [(unity, 10 * unity), (unity, 30 * unity)]
    values, rms_db = fit_shape(frequency, loop, loop_shape, starts, (unity / 10, unity), (unity * 10, unity * 1e3))
    return dict(f_loop=values[0], f_sense=values[1]), rms_db


def fit_drive(frequency, transconductance):
    """Fit a transconductance with one real pole."""
    g0 = abs(transconductance[0])
    top = frequency[-1]
    starts = [(g0, top), (g0, 3 * top)]
    values, rms_db = fit_shape(frequency, transconductance, drive_shape, starts, (g0 / 2, top / 100), (g0 * 2, top * 1e3))
    return dict(gm_buf=values[0], f_buf=values[1]), rms_db


def swing_limit(drive, swing, flat):
    """Return the mean output swing at the two ends of a sweep, which must have flattened there.

    Each end's slope must be below flat times the steepest slope of the sweep.
    """
    drive = np.asarray(drive, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if len(drive) < 5 or drive[0] >= 0 or drive[-1] <= 0:
        raise FitError("the sweep does not run from negative to positive drive")
    slope = np.abs(np.gradient(swing, drive))
    for end in (0, -1):
        if slope[end] > flat * slope.max():
            raise FitError(f"the output still rises {slope[end]:.3g} V/V at {drive[end]:+g} V of drive, "
                           f"{100 * slope[end] / slope.max():.0f}% of its steepest")
    if swing[0] >= 0 or swing[-1] <= 0:
        raise FitError("the swept output does not change sign with the drive")
    return (swing[-1] - swing[0]) / 2


def fit_noise(frequency, density):
    """Fit s_white + s_f2 * f^2 to a power density by least squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise FitError("the noise density is not positive everywhere")
    basis = np.vstack([np.ones_like(frequency), frequency ** 2]).T / density[:, None]
    (s_white, s_f2), _ = optimize.nnls(basis, np.ones_like(frequency))
    fitted = s_white + s_f2 * frequency ** 2
    rms_db = 10 * math.sqrt(np.mean(np.log10(fitted / density) ** 2))
    return dict(s_white=s_white, s_f2=s_f2), rms_db


def rms_current(frequency, density, start, stop):
    """Integrate a power density from start to stop by the trapezoid rule."""
    inside = (frequency >= start) & (frequency <= stop)
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))
