"""Tests of the loop-margin measure"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"
FREQUENCY = np.logspace(3, 11, 801)


def forward(gm, poles, sign=1.0):
    """Transconductance from node b into node a, with real poles in Hz."""
    def gain(s):
        value = sign * gm * np.ones_like(s)
        for pole in poles:
            value = value / (1 + s / (2 * math.pi * pole))
        return value
    return gain


def impedance(resistance, capacitance):
    return lambda s: resistance / (1 + s * resistance * capacitance)


def probe_runs(gain, za, zb, frequency=FREQUENCY):
    """The two runs that ngspice would write for Vprobe b a and Iprobe 0 a."""
    s = 2j * math.pi * frequency
    g, a, b = gain(s), za(s), zb(s)
    x = a * (g + 1 / b)
    va, vb = -x / (1 + x), 1 / (1 + x)
    voltage = (frequency, va, vb, -vb / b)
    node = 1 / (g + 1 / a + 1 / b)
    current = (frequency, node, node, -node / b)
    return voltage, current, g * a * b / (a + b)


def write_run(path, run):
    frequency = run[0]
    columns = []
    for value in run[1:]:
        columns += [frequency, value.real, value.imag]
    np.savetxt(path, np.column_stack(columns))


def analytic_margin(gain, za, zb):
    def log_magnitude(log_f):
        s = 2j * math.pi * 10 ** log_f
        return np.log(abs(gain(s) * za(s) * zb(s) / (za(s) + zb(s))))
    log_f = brentq(log_magnitude, 3, 11)
    s = 2j * math.pi * 10 ** log_f
    ratio = gain(s) * za(s) * zb(s) / (za(s) + zb(s))
    return 10 ** log_f, 180 - abs(math.degrees(np.angle(ratio)))


def test_return_ratio_matches_model():
    print("check: Tian's formula against gm (Za || Zb)")
    gain, za, zb = forward(10e-3, [2e9]), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12)
    voltage, current, expected = probe_runs(gain, za, zb)
    frequency, ratio = loopgain.return_ratio(voltage, current)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert abs(ratio[0].real - 10e-3 * 2e3 / 3) < 1e-6


def test_margin_of_two_pole_loop():
    print("check: phase margin of a two-pole loop")
    gain, za, zb = forward(10e-3, [1e9]), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12)
    voltage, current, _ = probe_runs(gain, za, zb)
    frequency, ratio = loopgain.return_ratio(voltage, current)
    crossings = loopgain.unity_crossings(frequency, ratio)
    at, margin = analytic_margin(gain, za, zb)
    assert len(crossings) == 1
    assert abs(crossings[0][0] / at - 1) < 0.01
    assert abs(crossings[0][1] - margin) < 0.3
    assert loopgain.encirclements(ratio) == 0
    # A loop gain twice as high must read a clearly lower margin
    doubled = loopgain.unity_crossings(frequency, 2 * ratio)
    assert crossings[0][1] - doubled[0][1] > 5


def test_wrapped_margin_at_each_crossing():
    print("check: margin is 180 less the wrapped angle")
    frequency = np.array([1e9, 1.1e9])
    for angle, expected in ((-248, 68), (-190, 10), (-100, 80), (-60, 120)):
        phasor = np.exp(1j * math.radians(angle))
        ratio = np.array([1.01 * phasor, 0.99 * phasor])
        (_, margin), = loopgain.unity_crossings(frequency, ratio)
        assert abs(margin - expected) < 0.01, (angle, margin)


def test_three_crossings_stable():
    print("check: a peaked loop with three unity crossings and no encirclement")
    s = 2j * math.pi * FREQUENCY
    w0 = 2 * math.pi * 2e9
    ratio = 8 / (1 + s / (2 * math.pi * 150e6)) * (s**2 + 0.3 * w0 * s + w0**2) / (s**2 + 0.04 * w0 * s + w0**2)
    ratio = ratio / (1 + s / (2 * math.pi * 20e9))
    crossings = loopgain.unity_crossings(FREQUENCY, ratio)
    assert len(crossings) == 3
    assert loopgain.encirclements(ratio) == 0
    for at, margin in crossings:
        angle = math.degrees(np.angle(np.interp(at, FREQUENCY, ratio.real) + 1j * np.interp(at, FREQUENCY, ratio.imag)))
        assert abs(margin - (180 - abs(angle))) < 1.5


def test_wrong_sign_is_encircled():
    print("check: positive feedback encircles -1")
    gain, za, zb = forward(10e-3, [1e9], sign=-1), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12)
    voltage, current, _ = probe_runs(gain, za, zb)
    _, ratio = loopgain.return_ratio(voltage, current)
    assert loopgain.encirclements(ratio) != 0


def test_integrator_of_wrong_sign(tmp_path, capsys):
    print("check: an integrator of the wrong sign fails although its margin reads 90 degrees")
    frequency = np.logspace(-1, 9, 501)
    for sign, expected in ((1, "pm_deg = "), (-1, "pm_deg = failed")):
        # One dominant pole at 1 kHz, unity near 200 kHz, a far pole at 100 MHz
        gain = forward(sign * 200e-3, [1e3, 100e6])
        voltage, current, _ = probe_runs(gain, impedance(1e3, 0), impedance(1e3, 0), frequency)
        write_run(tmp_path / "v.txt", voltage)
        write_run(tmp_path / "i.txt", current)
        assert loopgain.main([f"alc:{tmp_path / 'v.txt'}:{tmp_path / 'i.txt'}"]) == 0
        printed = capsys.readouterr().out
        assert expected in printed
        if sign > 0:
            value = float(printed.split("pm_deg = ")[1].split()[0])
            assert 90.3 < value < 90.8


def test_least_margin_in_either_order(tmp_path, capsys):
    print("check: the least margin of two loops, in both orders")
    files = {}
    for name, pole in (("fast", 5e9), ("slow", 0.6e9)):
        voltage, current, _ = probe_runs(forward(10e-3, [pole]), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12))
        write_run(tmp_path / f"{name}_v.txt", voltage)
        write_run(tmp_path / f"{name}_i.txt", current)
        files[name] = f"{name}:{tmp_path / (name + '_v.txt')}:{tmp_path / (name + '_i.txt')}"
    values = []
    for order in (("fast", "slow"), ("slow", "fast")):
        assert loopgain.main([files[name] for name in order]) == 0
        values.append(float(capsys.readouterr().out.split("pm_deg = ")[1].split()[0]))
    slow = analytic_margin(forward(10e-3, [0.6e9]), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12))[1]
    assert values[0] == values[1]
    assert abs(values[0] - slow) < 0.3


def test_missing_and_garbled_files(tmp_path):
    print("check: a missing or garbled run fails")
    assert loopgain.main([f"main:{tmp_path / 'none_v.txt'}:{tmp_path / 'none_i.txt'}"]) == 2
    (tmp_path / "bad_v.txt").write_text("1e6 0.5 0.1\nnot a number\n")
    (tmp_path / "bad_i.txt").write_text("")
    assert loopgain.main([f"main:{tmp_path / 'bad_v.txt'}:{tmp_path / 'bad_i.txt'}"]) == 2
    assert loopgain.main(["main-without-files"]) == 2


def test_sweep_that_stops_too_early():
    print("check: a sweep must end below unity gain and start where T is real")
    gain, za, zb = forward(10e-3, [1e9]), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12)
    voltage, current, _ = probe_runs(gain, za, zb, np.logspace(3, 8.5, 100))
    _, ratio = loopgain.return_ratio(voltage, current)
    with pytest.raises(loopgain.LoopError):
        loopgain.encirclements(ratio)
    voltage, current, _ = probe_runs(gain, za, zb, np.logspace(8.5, 11, 100))
    _, ratio = loopgain.return_ratio(voltage, current)
    with pytest.raises(loopgain.LoopError):
        loopgain.encirclements(ratio)


def test_loop_that_vanishes_at_low_frequency():
    print("check: a return ratio held to zero at DC by another loop starts small, and is accepted")
    s = 2j * math.pi * FREQUENCY
    ratio = 8 * (s / (2 * math.pi * 20e3)) / (1 + s / (2 * math.pi * 20e3)) / (1 + s / (2 * math.pi * 300e6)) / (1 + s / (2 * math.pi * 20e9))
    assert abs(ratio[0]) < 0.5
    assert loopgain.encirclements(ratio) == 0
    crossings = loopgain.unity_crossings(FREQUENCY, ratio)
    assert len(crossings) == 2
    # The rising crossing near 2.5 kHz sits at about +83 degrees, a margin of about 97
    assert abs(crossings[0][1] - (180 - math.degrees(math.atan2(20e3, crossings[0][0])) - 0.0)) < 1.5
    with pytest.raises(loopgain.LoopError):
        loopgain.encirclements(ratio[np.argmin(abs(FREQUENCY - 20e3)):])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")
def test_probe_in_ngspice(tmp_path):
    print("check: the probe's signs in ngspice, on a loop with a known return ratio")
    shutil.copy(CASES / "gm_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "gm_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, ratio = loopgain.return_ratio(loopgain.read_run(tmp_path / "v.txt"), loopgain.read_run(tmp_path / "i.txt"))
    _, _, expected = probe_runs(forward(10e-3, []), impedance(1e3, 1e-12), impedance(2e3, 0.5e-12), frequency)
    assert np.allclose(ratio, expected, rtol=1e-4)
