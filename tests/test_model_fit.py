"""Receiver model fitting"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
import wrdata  # noqa: E402

FREQUENCY = np.logspace(7, np.log10(3e9), 120)


# Responses with known sections

WIDE = np.logspace(7, np.log10(30e9), 120)
LOW = np.logspace(5, 7, 60)


@pytest.mark.parametrize("fit, shape, frequency, known", [
    ("fit_postamp", "postamp_shape", FREQUENCY, dict(a_pa=3.9, f_pa=2.7e9, f_pa2=3.9e9)),
    ("fit_tia", "tia_shape", FREQUENCY,
     dict(z_tia=1250, f_tia=1.4e9, q_tia=1.4, f_tia2=2.2e9, q_tia2=0.4, f_notch=3.5e9, q_notch=50)),
    ("fit_drive", "drive_shape", WIDE, dict(gm_buf=0.035, f_buf=40e9)),
    ("fit_loop", "loop_shape", LOW, dict(f_loop=450e3, f_sense=4e6)),
])
def test_known_sections_recovered(fit, shape, frequency, known):
    print(f"model fit: {fit} on {known}")
    response = getattr(model_fit, shape)(2j * np.pi * frequency, **known)
    fitted, rms_db = getattr(model_fit, fit)(frequency, response)
    print(f"model fit: recovered {fitted}, {rms_db:.2g} dB rms")
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.02)


def test_noise_recovered():
    frequency = np.logspace(6, np.log10(3e9), 100)
    known = dict(s_white=2.1e-23, s_f2=1.2e-41)
    print(f"model fit: noise from {known}")
    fitted, _ = model_fit.fit_noise(frequency, known["s_white"] + known["s_f2"] * frequency ** 2)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.02)


# First crossing among several

def stepped_gain(levels):
    """Return a response whose gain in dB holds each level for ten points."""
    gain_db = np.repeat(levels, 10).astype(float)
    frequency = np.logspace(6, 10, len(gain_db))
    return frequency, 10 ** (gain_db / 20)


@pytest.mark.parametrize("case, levels", [
    ("shallow dip before the deep roll-off", [0, 0, -3.5, -1, -20]),
    ("deep dip before a shallow edge", [0, 0, -20, -1, -3.5]),
])
def test_first_crossing_taken(case, levels):
    print(f"model fit: {case}")
    frequency, response = stepped_gain(levels)
    edge = model_fit.bandwidth(frequency, response, frequency[0])
    assert frequency[19] < edge < frequency[20]


@pytest.mark.parametrize("ends", [(-0.21, 0.19), (-0.19, 0.21)])
def test_swing_limit_takes_both_ends(ends):
    print(f"model fit: swing ending at {ends}")
    drive = np.linspace(-0.5, 0.5, 101)
    swing = np.where(drive < 0, -ends[0], ends[1]) * np.tanh(drive / 0.05)
    assert model_fit.swing_limit(drive, swing, 0.1) == pytest.approx(0.2, rel=1e-6)


def test_swing_still_rising_fails():
    print("model fit: a sweep that has not flattened must fail")
    drive = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(model_fit.FitError, match="still rises"):
        model_fit.swing_limit(drive, 0.2 * np.tanh(drive / 0.5), 0.1)


# Simulator output

def test_complex_columns_read():
    print("model fit: a wrdata table with a complex and a real vector")
    columns = wrdata.read_table(CASES / "complex.txt", ("frequency", "v(tia_out)", "v(pd)"))
    assert columns["v(tia_out)"][1] == 1240 - 50j
    assert columns["v(pd)"][0] == 0.64


@pytest.mark.parametrize("case, reason", [
    ("short_row.txt", "rows of unequal length"),
    ("not_a_number.txt", "not a number"),
    ("not_finite.txt", "not finite"),
    ("missing.txt", "is missing"),
])
def test_garbled_table_fails(case, reason):
    print(f"model fit: {case} must fail")
    with pytest.raises(wrdata.ParseError, match=reason):
        wrdata.read_table(CASES / case, ("frequency", "v(tia_out)"))


def test_missing_column_fails():
    print("model fit: a table without the asked vector must fail")
    with pytest.raises(wrdata.ParseError, match="lacks the columns v\\(reference\\)"):
        wrdata.read_table(CASES / "complex.txt", ("frequency", "v(reference)"))


@pytest.mark.parametrize("case, reason", [
    ("garbled_log.txt", "bw_mhz is printed as '1.3065O90000e\\+03'"),
    ("twice_log.txt", "bw_mhz is printed twice"),
])
def test_garbled_log_fails(case, reason):
    print(f"model fit: {case} must fail")
    with pytest.raises(model_fit.ParseError, match=reason):
        model_fit.read_figures((CASES / case).read_text(), ("zt_dbohm", "bw_mhz"))
