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


def measure(folder):
    """Run the post script on one folder and return its exit code, figures and text."""
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, cwd=ROOT)
    figures = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("settle_us =")]
    print(done.stdout + done.stderr)
    return done.returncode, figures, done.stdout + done.stderr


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


# Inputs that cannot be judged

def test_garbled_rows():
    code, figures, text = measure(CASES / "garbled")
    assert code != 0
    assert figures == []
    assert "unequal length" in text


@pytest.mark.parametrize("file_name", ["startup_op.txt", "startup_ramp.txt", "startup_powered.txt"])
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
