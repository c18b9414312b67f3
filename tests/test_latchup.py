"""Tests of the measured distance from NMOS diffusion to a substrate tie (layout/latchup.py)"""

import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402


def write(path, diffusions, ties, wells=()):
    """A one-cell GDS: N+ diffusion boxes (Activ), tie boxes (Activ under pSD) and NWell boxes."""
    cell = gdstk.Cell("test")
    for x0, y0, x1, y1 in diffusions:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=1))
    for x0, y0, x1, y1 in ties:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=1))
        cell.add(gdstk.rectangle((x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2), layer=14))
    for x0, y0, x1, y1 in wells:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=31))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_a_row_is_measured_from_its_far_end_with_the_tie_on_either_side(tmp_path):
    print("latchup: a 30 um row 2 um from a tie, tie left and then right")
    left = write(tmp_path / "left.gds", [(0, 0, 30, 2)], [(-3, 0, -2, 2)])
    right = write(tmp_path / "right.gds", [(0, 0, 30, 2)], [(32, 0, 33, 2)])
    for path, far_x in ((left, 30), (right, 0)):
        distance, (x, _) = latchup.farthest(path)
        assert distance == pytest.approx(32.0, abs=0.01)
        assert x == pytest.approx(far_x, abs=0.1)


def test_the_reach_is_round_at_a_tie_corner(tmp_path):
    print("latchup: diffusion diagonal from a tie's corner")
    path = write(tmp_path / "corner.gds", [(11, 11, 12, 12)], [(0, 0, 1, 1)])
    distance, _ = latchup.farthest(path)
    assert distance == pytest.approx(11 * math.sqrt(2), abs=0.01)


def test_the_farthest_of_two_rows_in_both_orders(tmp_path):
    print("latchup: rows reaching 12 and 27 um, written in both orders")
    near, far = (0, 0, 10, 2), (0, 10, 25, 12)
    for order in ((near, far), (far, near)):
        path = write(tmp_path / "rows.gds", list(order), [(-3, 0, -2, 12)])
        distance, (x, y) = latchup.farthest(path)
        assert distance == pytest.approx(27.0, abs=0.01)
        assert (x, y) == pytest.approx((25, 11), abs=0.1)


def test_diffusion_in_an_nwell_is_not_measured(tmp_path):
    print("latchup: a far row inside an n-well")
    path = write(tmp_path / "well.gds", [(0, 0, 10, 2), (0, 10, 40, 12)], [(-3, 0, -2, 2)], wells=[(-1, 9, 41, 13)])
    distance, _ = latchup.farthest(path)
    assert distance == pytest.approx(12.0, abs=0.01)


def test_the_verdict_follows_the_rule(tmp_path, capsys):
    print("latchup: 15.6 um passes and 32 um fails")
    assert latchup.main([str(write(tmp_path / "pass.gds", [(11, 11, 12, 12)], [(0, 0, 1, 1)]))]) == 0
    assert "PASS" in capsys.readouterr().out
    assert latchup.main([str(write(tmp_path / "fail.gds", [(0, 0, 30, 2)], [(-3, 0, -2, 2)]))]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_an_input_that_cannot_be_measured_fails(tmp_path, capsys):
    print("latchup: a missing file, a garbled file, a cell with no tie and one with no diffusion")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    cases = [tmp_path / "missing.gds", garbled,
             write(tmp_path / "untied.gds", [(0, 0, 5, 2)], []),
             write(tmp_path / "bare.gds", [], [(0, 0, 1, 1)])]
    for path in cases:
        assert latchup.main([str(path)]) == 1
        assert "FAIL" in capsys.readouterr().out
