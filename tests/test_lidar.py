"""Tests of the lidar pick-off and noise"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import lidar  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lidar"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

PICOSECOND = 1e-12

# Write the 10 ps pulse cases for each run, so that no waveform is kept in the tree
@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lidar_pulses")
    make_cases.main(folder)
    return folder


def wave(case, folder=CASES):
    columns = lidar.read_table(folder / case, ("time", "vd"))
    return columns["time"], columns["vd"]


# Fixed threshold

def test_ramp_crosses_at_its_known_time():
    print("lidar: 5 mV on a 10 mV/ns ramp from 1 ns")
    time, values = wave("ramp.txt")
    assert lidar.rising_crossing(time, values, 5e-3, 0, 5e-9) == pytest.approx(1.5e-9, abs=0.01 * PICOSECOND)
    assert lidar.rising_crossing(time, values, 2.5e-3, 0, 5e-9) == pytest.approx(1.25e-9, abs=0.01 * PICOSECOND)


@pytest.mark.parametrize("case", ["falling.txt", "negative.txt"])
def test_falling_or_negative_edge_never_crosses(case):
    print(f"lidar: no upward crossing in {case}")
    time, values = wave(case)
    assert lidar.rising_crossing(time, values, 5e-3, 0, 5e-9) is None


def test_crossing_outside_the_window_is_missed():
    print("lidar: a window that ends before the ramp")
    time, values = wave("ramp.txt")
    assert lidar.rising_crossing(time, values, 5e-3, 0, 1.4e-9) is None


# Constant fraction

@pytest.mark.parametrize("case, fixed", [("trapezoid_small.txt", 1.25e-9), ("trapezoid_large.txt", 1.025e-9)])
def test_constant_fraction_time_of_a_known_pulse(case, fixed, pulses):
    print(f"lidar: fraction 0.3 and 0.5 ns of delay on {case}, a 1 ns ramp from 1 ns")
    time, values = wave(case, pulses)
    expected = 1e-9 + 0.5e-9 / (1 - 0.3)
    assert lidar.cfd_crossing(time, values, 0, 12e-9, 0.3, 0.5e-9) == pytest.approx(expected, abs=0.1 * PICOSECOND)
    _, fixed_times, cfd_times = lidar.pick_returns(time, values, np.array([1e-9]))
    assert fixed_times == pytest.approx([fixed], abs=0.01 * PICOSECOND)
    assert cfd_times == pytest.approx([expected], abs=0.1 * PICOSECOND)


def test_constant_fraction_needs_a_pulse(pulses):
    print("lidar: no constant-fraction time before the pulse")
    time, values = wave("trapezoid_small.txt", pulses)
    assert lidar.cfd_crossing(time, values, 0, 0.9e-9, 0.3, 0.5e-9) is None


# Unequal pulses in both orders

@pytest.mark.parametrize("case, fixed, large", [("small_first.txt", 1.625e-9, 5e-9), ("large_first.txt", 1.125e-9, 1e-9)])
def test_first_crossing_and_largest_pulse_in_both_orders(case, fixed, large, pulses):
    print(f"lidar: pulses of 8 and 40 mV in one window, {case}")
    time, values = wave(case, pulses)
    peaks, fixed_times, cfd_times = lidar.pick_returns(time, values, np.array([1e-9]))
    assert peaks == pytest.approx([40e-3], abs=1e-9)
    assert fixed_times == pytest.approx([fixed], abs=0.01 * PICOSECOND)
    assert cfd_times == pytest.approx([large + 0.5e-9 / 0.7], abs=0.1 * PICOSECOND)


def test_missed_returns_are_counted(pulses):
    print("lidar: pulses below the threshold are missed, not dropped")
    time, values = wave("small_first.txt", pulses)
    _, fixed_times, _ = lidar.pick_returns(time, values * 0.5, np.array([1e-9]))
    assert fixed_times == pytest.approx([5.25e-9], abs=0.01 * PICOSECOND)
    peaks, fixed_times, cfd_times = lidar.pick_returns(time, values * 0.1, np.array([1e-9]))
    assert peaks == pytest.approx([4e-3], abs=1e-9)
    assert np.isnan(fixed_times).tolist() == [True]
    assert np.isnan(cfd_times).tolist() == [True]
    assert np.isnan(lidar.spread(fixed_times)) and np.isnan(lidar.mean(fixed_times))


# Returns and noise

def test_return_is_three_nanoseconds_at_half_height():
    print("lidar: return corners")
    times, currents = lidar.return_points(np.array([10e-9]), 1e-6)
    fine = np.arange(0, 20e-9, 1e-12)
    pulse = np.interp(fine, times, currents)
    above = fine[pulse >= 0.5e-6]
    assert above[-1] - above[0] == pytest.approx(3e-9, abs=2e-12)
    rising = fine[(pulse >= 0.1e-6) & (pulse <= 0.9e-6) & (fine < 12e-9)]
    assert rising[-1] - rising[0] == pytest.approx(0.8e-9, abs=2e-12)


def test_shaped_noise_has_the_density_asked_for():
    print("lidar: seeded noise of 1e-22 A^2/Hz from 1 MHz to 5 GHz")
    count, step = 2 ** 18, 50e-12
    frequency = np.array([1e6, 5e9])
    density = np.array([1e-22, 1e-22])
    noise = lidar.shaped_noise(frequency, density, count, step, 7)
    bins = np.fft.rfftfreq(count, step)
    periodogram = 2 * step / count * np.abs(np.fft.rfft(noise)) ** 2
    band = (bins > 10e6) & (bins < 500e6)
    assert np.mean(periodogram[band]) == pytest.approx(1e-22, rel=0.05)
    assert np.mean(periodogram[bins > 6e9]) < 1e-30
    assert np.array_equal(noise, lidar.shaped_noise(frequency, density, count, step, 7))
    assert not np.array_equal(noise, lidar.shaped_noise(frequency, density, count, step, 8))


# Simulator output that must fail

@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt", "empty.txt", "other_column.txt", "not_finite.txt",
                                  "absent.txt"])
def test_bad_waveform_fails(case):
    print(f"lidar: {case} must fail")
    with pytest.raises(lidar.InputError):
        lidar.read_table(CASES / case, ("time", "vd"))


def test_figure_is_read_from_the_log():
    print("lidar: in_rms_na from a log")
    assert lidar.read_figures(CASES / "noise.log", ("in_rms_na",)) == {"in_rms_na": pytest.approx(168.27926631)}


@pytest.mark.parametrize("case, name", [("noise_garbled.log", "in_rms_na"), ("noise_twice.log", "in_rms_na"),
                                        ("noise.log", "vos_mv")])
def test_bad_figure_fails(case, name):
    print(f"lidar: {name} in {case} must fail")
    with pytest.raises(lidar.InputError):
        lidar.read_figures(CASES / case, (name,))
