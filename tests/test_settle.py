"""Start-up settling measure"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "settle.py"
CASES = ROOT / "tests" / "cases" / "settle"
LOG50 = math.log(50)
MISS = 1000


def figures_named(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def measure(folder):
    """Run the post script on one folder and return its exit code, figures and text."""
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout + done.stderr)
    return done.returncode, figures_named(done.stdout, "settle_us"), done.stdout + done.stderr


# Settling with a known answer

@pytest.mark.parametrize("case, ramp_us, powered_us", [
    ("exponential", 0.5 * LOG50, 1.0 * LOG50),
    ("overshoot", 0.25 * LOG50, 3.6),
    ("slow_first", 1.0 * LOG50, 2.0 * LOG50),
    ("slow_last", 1.0 * LOG50, 2.0 * LOG50),
])
def test_known_settling(case, ramp_us, powered_us):
    code, figures, _ = measure(CASES / case)
    assert code == 0
    assert figures == pytest.approx([ramp_us, powered_us], abs=0.01)


# End states that must fail

@pytest.mark.parametrize("case, reason", [
    ("startup_on", "start-up branch still carries 20.00%"),
    ("stuck", "ib_tia ends at 27.50 uA against 50.00 uA"),
    ("line_low", "ib_pa ends at 40.00 uA"),
    ("starts_apart", "ib_tia ends at 49.00 uA after the ramp and 51.00 uA"),
])
def test_failing_end_state(case, reason):
    code, figures, text = measure(CASES / case)
    assert code == 0
    assert figures == [MISS, MISS]
    assert reason in text


# Operating point from the zero-current state

def test_zero_start_near():
    code, figures, text = measure(CASES / "zero_near")
    assert code == 0
    assert figures_named(text, "zero_start_pct") == pytest.approx([8.0], abs=0.01)
    # Both starts rise with 0.2 us on 1 us samples, so the band exit is interpolated within the first step
    residue = math.exp(-1 / 0.2)
    assert figures == pytest.approx([(1 - 0.02) / (1 - residue)] * 2, abs=0.001)
    assert "% off" not in text


@pytest.mark.parametrize("case, share, reason", [
    ("zero_stuck", 99.8, "lands with ib_tia at 0.10 uA against 50.00 uA, 99.80% off"),
    ("zero_worst_first", 40.0, "lands with ib_tia at 30.00 uA against 50.00 uA, 40.00% off"),
    ("zero_worst_last", 40.0, "lands with ib_alc at 70.00 uA against 50.00 uA, 40.00% off"),
])
def test_zero_start_misses(case, share, reason):
    code, figures, text = measure(CASES / case)
    assert code == 0
    assert figures == [MISS, MISS]
    assert figures_named(text, "zero_start_pct") == pytest.approx([share], abs=0.01)
    assert reason in text


def test_zero_start_garbled():
    code, figures, text = measure(CASES / "zero_garbled")
    assert code != 0
    assert figures == []
    assert figures_named(text, "zero_start_pct") == []
    assert "startup_zero.txt holds a value that is not a number" in text


# Start-up branch with the reference held off

def test_kick_known():
    print("settle: a branch that drives four times the reference current")
    code, figures, text = measure(CASES / "exponential")
    assert code == 0
    assert figures_named(text, "kick_pct") == pytest.approx([400.0], abs=0.01)


@pytest.mark.parametrize("case, share, reason", [
    ("kick_weak", 5.0, "drives 2.5 uA, 5% of the working reference current"),
    ("kick_none", 1e-6, "of the working reference current (at least 10%)"),
])
def test_kick_misses(case, share, reason):
    print(f"settle: {case} must fail")
    code, figures, text = measure(CASES / case)
    assert code == 0
    assert figures == [MISS, MISS]
    assert figures_named(text, "kick_pct") == pytest.approx([share], rel=1e-3)
    assert reason in text


def test_kick_garbled():
    print("settle: a garbled held point must fail")
    code, figures, text = measure(CASES / "kick_garbled")
    assert code != 0
    assert figures == []
    assert "startup_held.txt holds a value that is not a number" in text


# Inputs that cannot be judged

def test_garbled_rows():
    code, figures, text = measure(CASES / "garbled")
    assert code != 0
    assert figures == []
    assert "unequal length" in text


@pytest.mark.parametrize("file_name", ["startup_op.txt", "startup_zero.txt", "startup_held.txt", "startup_ramp.txt",
                                       "startup_powered.txt"])
def test_missing_file(tmp_path, file_name):
    shutil.copytree(CASES / "exponential", tmp_path, dirs_exist_ok=True)
    (tmp_path / file_name).unlink()
    code, figures, text = measure(tmp_path)
    assert code != 0
    assert figures == []
    assert "missing" in text


@pytest.mark.parametrize("old, new, message", [
    (" 5e-05 ", " 5e-O5 ", "not a number"),
    (" 5e-05 ", " nan ", "not finite"),
    ("ib_alc", "ib_other", "lacks the columns ib_alc"),
])
def test_damaged_file(tmp_path, old, new, message):
    shutil.copytree(CASES / "exponential", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "startup_powered.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    code, figures, text = measure(tmp_path)
    assert code != 0
    assert figures == []
    assert message in text


def test_ramp_ends_early(tmp_path):
    shutil.copytree(CASES / "exponential", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "startup_ramp.txt"
    rows = path.read_text().splitlines()
    kept = [row for row in rows if row.startswith(("#", "time")) or float(row.split()[0]) < 9e-6]
    path.write_text("\n".join(kept) + "\n")
    code, figures, text = measure(tmp_path)
    assert code != 0
    assert "before settling starts" in text
