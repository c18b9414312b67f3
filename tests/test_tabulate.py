"""Tests of the table of figures by corner"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tabulate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tabulate"


def run(case, corners, *options):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "tabulate.py"), str(CASES / case), "--corners", corners,
                           *options], capture_output=True, text=True)


def test_columns_follow_the_corners_asked_for():
    print("tabulate: two corners in both orders")
    forward = run("two_corners.csv", "slow,fast").stdout.splitlines()
    backward = run("two_corners.csv", "fast,slow").stdout.splitlines()
    assert forward[2] == "| bandwidth | MHz | extracted | 950.2 | 1200 |"
    assert backward[2] == "| bandwidth | MHz | extracted | 1200 | 950.2 |"


def test_two_values_at_one_corner_give_their_span():
    print("tabulate: mean less and plus 3 sigma at one corner")
    lines = run("two_corners.csv", "slow,fast").stdout.splitlines()
    assert lines[3] == "| offset | mV | extracted | -4.5 to 6.25 |  |"


def test_rows_can_be_kept_by_prefix():
    print("tabulate: only the rows that begin with off")
    lines = run("two_corners.csv", "slow", "--rows", "off").stdout.splitlines()
    assert lines[2:] == ["| offset | mV | extracted | -4.5 to 6.25 |"]


def test_rows_can_be_left_out_by_expression():
    print("tabulate: every row but those that begin with off")
    lines = run("two_corners.csv", "slow,fast", "--rows", "(?!off)").stdout.splitlines()
    assert lines[2:] == ["| bandwidth | MHz | extracted | 950.2 | 1200 |"]


def test_a_table_can_be_continued_without_its_header():
    print("tabulate: rows alone, to continue a table")
    lines = run("two_corners.csv", "slow", "--rows", "off", "--no-header").stdout.splitlines()
    assert lines == ["| offset | mV | extracted | -4.5 to 6.25 |"]


def test_a_prefix_that_no_row_has_fails():
    print("tabulate: a row prefix that matches nothing")
    done = run("two_corners.csv", "slow,fast", "--rows", "high_gain_")
    assert done.returncode != 0
    assert "high_gain_" in done.stderr


def test_a_corner_without_figures_fails():
    print("tabulate: a corner that the run did not reach")
    done = run("two_corners.csv", "slow,nokit")
    assert done.returncode != 0
    assert "nokit" in done.stderr


@pytest.mark.parametrize("case", ["garbled.csv", "not_a_number.csv", "absent.csv"])
def test_a_bad_file_fails(case):
    print(f"tabulate: {case} must fail")
    assert run(case, "fast").returncode != 0
    with pytest.raises((ValueError, OSError)):
        tabulate.read_values(CASES / case)
