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


# Detection amplitudes

def sweep_rows(name="sweep.csv"):
    return lidar.read_record(CASES / name)


def points(rows, gain, ambient):
    chosen = [row for row in rows if (row["gain"], row["ambient_ua"]) == (gain, ambient)]
    return [row["amplitude_ua"] for row in chosen], [row["detected"] for row in chosen]


@pytest.mark.parametrize("gain, ambient, level, expected, bound", [
    (0, 0, 0.5, 2 ** 0.5, ""),
    (0, 0, 0.99, 2 * 2 ** (0.19 / 0.195), ""),
    (0, 100, 0.5, 2 ** (0.4 / 0.89), ""),
    (0, 100, 0.99, 2.0, ""),
    (1, 0, 0.5, 0.2, "below"),
    (1, 100, 0.5, 0.8 * 2 ** (1 / 6), ""),
    (1, 100, 0.99, 0.8 * 2 ** (0.59 / 0.6), ""),
])
def test_detection_amplitude_known(gain, ambient, level, expected, bound):
    print(f"lidar: {level:.0%} detection in gain {gain} at {ambient} uA, expected {expected:.5g} uA {bound}")
    amplitudes, shares = points(sweep_rows(), gain, ambient)
    for order in (1, -1):
        amplitude, where = lidar.detection_amplitude(amplitudes[::order], shares[::order], level)
        assert amplitude == pytest.approx(expected, rel=1e-9)
        assert where == bound


def test_detection_above_the_sweep():
    print("lidar: a sweep that never reaches 99% gives its highest amplitude, marked above")
    assert lidar.detection_amplitude([1, 2, 4], [0.1, 0.5, 0.9], 0.99) == (4.0, "above")
    assert lidar.detection_amplitude([4, 2, 1], [0.9, 0.5, 0.1], 0.99) == (4.0, "above")


def test_detection_lines_name_each_gain_and_ambient():
    print("lidar: one line for each gain and ambient of the record")
    lines = lidar.detection_lines(sweep_rows())
    for line in lines:
        print(f"lidar: {line}")
    assert len(lines) == 4
    assert lines[0] == "gain 0 (specified), 0 uA of ambient light: 50% at 1.41 uA, 99% at 3.93 uA"
    assert lines[2] == "gain 1 (high), 0 uA of ambient light: 50% at or below 0.2 uA, 99% at or below 0.2 uA"


@pytest.mark.parametrize("amplitudes, shares, reason", [
    ([1, 2, 4], [0.1, float("nan"), 1.0], "share"),
    ([1, float("nan"), 4], [0.1, 0.5, 1.0], "amplitude"),
    ([1, 2, 2], [0.1, 0.5, 1.0], "twice"),
    ([0, 2, 4], [0.1, 0.5, 1.0], "amplitude"),
    ([1, 2, 4], [0.1, 1.5, 1.0], "share"),
    ([1], [0.5], "two or more"),
    ([1, 2, 4], [0.1, 0.5], "two or more"),
])
def test_bad_detection_input_fails(amplitudes, shares, reason):
    print(f"lidar: detection from {amplitudes} and {shares} must fail")
    with pytest.raises(lidar.InputError, match=reason):
        lidar.detection_amplitude(amplitudes, shares, 0.5)


@pytest.mark.parametrize("case, reason", [("sweep_nan.csv", "share"), ("sweep_garbled.csv", "not a number"),
                                          ("sweep_no_gain.csv", "lacks the columns gain"),
                                          ("sweep_short_row.csv", "fields"), ("absent.csv", "missing")])
def test_bad_record_fails(case, reason):
    print(f"lidar: detection from {case} must fail")
    with pytest.raises(lidar.InputError, match=reason):
        lidar.detection_lines(lidar.read_record(CASES / case))


# Shot noise of the ambient

def flat_spectrum(model_scale):
    frequency = np.logspace(6, np.log10(5e9), 301)
    inoise = np.full_like(frequency, 3e-12)
    spectrum = {"frequency": frequency, "inoise_spectrum": inoise, "onoise_spectrum": inoise * 1e4}
    transfer = {"frequency": frequency, "magnitude": np.full_like(frequency, 1e4 * model_scale)}
    return spectrum, transfer


@pytest.mark.parametrize("model_scale", [1, 2])
def test_ambient_shot_noise_is_injected(model_scale):
    print(f"lidar: 100 uA of ambient adds 2qI, 89.5 nA in 250 MHz, with the model's gain {model_scale} times the "
          "transistor's")
    spectrum, transfer = flat_spectrum(model_scale)
    frequency, lit, _ = lidar.injected_density(spectrum, transfer, 100)
    _, dark, _ = lidar.injected_density(spectrum, transfer, 0)
    assert dark == pytest.approx(9e-24 / model_scale ** 2, rel=1e-9)
    excess = (lit - dark) * model_scale ** 2
    assert excess == pytest.approx(2 * lidar.CHARGE * 100e-6, rel=1e-9)
    band = frequency <= 250e6
    in_band = lidar.integrated_rms(frequency[band], excess[band])
    width = frequency[band][-1] - frequency[band][0]
    print(f"lidar: {in_band * 1e9:.1f} nA over {width / 1e6:.1f} MHz")
    assert in_band == pytest.approx(np.sqrt(2 * lidar.CHARGE * 100e-6 * width), rel=1e-6)
    assert 87e-9 < in_band < 90e-9


# Model cards

def test_card_gain_is_checked(tmp_path):
    print("lidar: a card must say the gain it was fitted in")
    card = tmp_path / "card.spice"
    card.write_text("* berlux_model at tt, gain=1 (high gain), fitted by model/fit.py\n"
                    ".model berlux_model berlux\n+ z_tia=3800\n")
    assert lidar.card_text(card, 1) == ".model berlux_model berlux z_tia=3800"
    with pytest.raises(lidar.InputError, match="not in gain 0"):
        lidar.card_text(card, 0)
    card.write_text("* berlux_model at tt\n.model berlux_model berlux\n+ z_tia=1250\n")
    with pytest.raises(lidar.InputError, match="gain none"):
        lidar.card_text(card, 0)


@pytest.mark.parametrize("name, gain", [("berlux_tt.spice", 0), ("berlux_tt_high.spice", 1)])
def test_project_cards_state_their_gain(name, gain):
    print(f"lidar: model/cards/{name} is the card of gain {gain}")
    assert lidar.card_text(ROOT / "model" / "cards" / name, gain).startswith(".model berlux_model berlux")
