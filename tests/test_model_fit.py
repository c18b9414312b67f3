"""Receiver model fitting"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fit  # noqa: E402
import fit_shapes as model_fit  # noqa: E402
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


# Overdamped TIA, as in the high gain

def pair_poles(frequency, quality):
    """Return the two poles of a pair in Hz, real for a quality factor under 0.5."""
    return np.roots([1 / (2 * np.pi * frequency) ** 2, 1 / (2 * np.pi * frequency * quality), 1]) / (2 * np.pi)


def all_poles(sections):
    poles = np.concatenate([pair_poles(sections["f_tia"], sections["q_tia"]),
                            pair_poles(sections["f_tia2"], sections["q_tia2"])])
    return np.sort_complex(poles)


def test_real_pole_pair_recovered():
    known = dict(z_tia=3800, f_tia=1.25e9, q_tia=0.24, f_tia2=1.6e9, q_tia2=1.9, f_notch=3.5e9, q_notch=50)
    print(f"model fit: TIA with a real pole pair, poles at {np.sort(pair_poles(1.25e9, 0.24).real) / 1e6} MHz")
    response = model_fit.tia_shape(2j * np.pi * FREQUENCY, **known)
    fitted, rms_db = model_fit.fit_tia(FREQUENCY, response)
    print(f"model fit: recovered {fitted}, {rms_db:.2g} dB rms")
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.02)
    assert fitted["q_tia"] < 0.5
    assert np.all(np.abs(pair_poles(fitted["f_tia"], fitted["q_tia"]).imag) == 0)


def test_two_real_pairs_give_their_poles():
    known = dict(z_tia=3800, f_tia=1.0e9, q_tia=0.25, f_tia2=1.6e9, q_tia2=0.4, f_notch=3.5e9, q_notch=50)
    print("model fit: two real pole pairs, which the fit may pair up either way, so the poles are compared")
    response = model_fit.tia_shape(2j * np.pi * FREQUENCY, **known)
    fitted, _ = model_fit.fit_tia(FREQUENCY, response)
    expected = all_poles(known)
    print(f"model fit: poles {expected.real / 1e6} MHz, fitted {all_poles(fitted).real / 1e6} MHz")
    assert np.all(expected.imag == 0)
    assert all_poles(fitted).real == pytest.approx(expected.real, rel=0.01)
    assert fitted["z_tia"] == pytest.approx(3800, rel=0.01)


def test_tia_fit_holds_its_first_point():
    print("model fit: a slow 0.04 dB lift that the sections cannot follow, which moves an even fit's first point "
          "by 0.023 dB")
    known = dict(z_tia=1250, f_tia=1.4e9, q_tia=1.4, f_tia2=2.2e9, q_tia2=0.4, f_notch=3.5e9, q_notch=50)
    s = 2j * np.pi * FREQUENCY
    lift = 0.995 + 0.005 / (1 + s / (2 * np.pi * 30e6))
    response = model_fit.tia_shape(s, **known) / lift
    fitted, _ = model_fit.fit_tia(FREQUENCY, response)
    first = model_fit.tia_shape(s[:1], **fitted)[0] / response[0]
    print(f"model fit: first point off by {20 * np.log10(abs(first)):.4f} dB")
    assert abs(20 * np.log10(abs(first))) < 0.015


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


# Gain setting and cards

@pytest.mark.parametrize("text, gain", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_gain_read(text, gain):
    print(f"model fit: SIGNOFF_GAIN={text}")
    assert fit.gain_setting(text) == gain


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "high", ""])
def test_bad_gain_fails(text):
    print(f"model fit: SIGNOFF_GAIN='{text}' must fail")
    with pytest.raises(fit.SetupError):
        fit.gain_setting(text)


@pytest.mark.parametrize("corner, gain, name", [("tt", 0, "berlux_tt.spice"), ("tt", 1, "berlux_tt_high.spice"),
                                                ("ss_hot_lowres", 1, "berlux_ss_hot_lowres_high.spice")])
def test_card_names(corner, gain, name):
    print(f"model fit: card of {corner} in gain {gain}")
    assert fit.card_name(corner, gain) == name


# Decks against the benches

def copy_tree(tmp_path):
    decks, benches = tmp_path / "decks", tmp_path / "benches"
    shutil.copytree(fit.DECKS, decks)
    shutil.copytree(fit.BENCHES, benches, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    return decks, benches


def test_decks_match_the_benches():
    print("model fit: the fit's decks copy the benches' receiver, load and measures")
    assert fit.deck_mismatches() == []


@pytest.mark.parametrize("folder, name, old, new, reason", [
    ("benches", "receiver.spice", "Rload outp outn 100", "Rload outp outn 50", "lacks the line"),
    ("decks", "buffer.sp", "Cw_outp outp 0 30f", "Cw_outp outp 0 20f", "lacks the load or wire load"),
    ("decks", "alc.sp", "Xalc outp outn sink vdd 0 ib_alc high alc", "Xalc outn outp sink vdd 0 ib_alc high alc",
     "lacks the top level's line"),
    ("benches", "ac.sp", "meas ac zt_dbohm find zt at=10e6", "meas ac zt_dbohm find zt at=20e6", "measures"),
    ("decks", "model_noise.sp", "dec 50 1e6", "dec 20 1e6", "measures"),
    ("benches", "photodiode.spice", "Rseries junction pd 20", "Rseries junction pd 10", "photodiode_quiet"),
])
def test_drifted_deck_fails(tmp_path, folder, name, old, new, reason):
    print(f"model fit: {name} in {folder} changed from '{old}' to '{new}' must be reported")
    decks, benches = copy_tree(tmp_path)
    path = (decks if folder == "decks" else benches) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    problems = fit.deck_mismatches(decks, benches)
    print(f"model fit: {problems}")
    assert any(reason in problem for problem in problems)
