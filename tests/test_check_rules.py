"""Tests of the latch-up and wide-metal spacing check."""

import sys
from pathlib import Path

import pytest

kdb = pytest.importorskip("klayout.db")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import check_rules  # noqa: E402


def write(path, shapes):
    """Write a one-cell GDS; shapes maps (layer, datatype) to boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for left, bottom, right, top_edge in boxes:
            top.shapes(index).insert(kdb.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def cell(nplus_at, metal=()):
    """An NMOS-like N+ area nplus_at um right of a contacted substrate tie, and optional Metal2 boxes."""
    return {
        check_rules.ACTIV: [(0, 0, 1, 1), (nplus_at, 0, nplus_at + 1, 1)],
        check_rules.PSD: [(-0.5, -0.5, 1.5, 1.5)],
        check_rules.CONT: [(0.4, 0.4, 0.56, 0.56)],
        (8, 0): [(0, 0, 1, 1)],
        (10, 0): list(metal),
    }


def test_tie_reach_known_distance(tmp_path):
    layout, top = check_rules.load(write(tmp_path / "a.gds", cell(12)))
    reach, count = check_rules.tie_reach(layout, top)
    assert count == 1
    # The far edge of the N+ area is 12 um from the tie's right edge
    assert reach == pytest.approx(12.0, abs=0.1)


def test_tie_beyond_limit_fails(tmp_path):
    path = write(tmp_path / "b.gds", cell(22))
    assert check_rules.main([str(path)]) == 1


def test_tie_within_limit_passes(tmp_path):
    path = write(tmp_path / "c.gds", cell(15))
    assert check_rules.main([str(path)]) == 0


def test_nplus_inside_well_is_not_counted(tmp_path):
    shapes = cell(30)
    shapes[check_rules.NWELL] = [(29, -1, 32, 2)]
    path = write(tmp_path / "d.gds", shapes)
    assert check_rules.main([str(path)]) == 0


def test_wide_metal_space(tmp_path):
    # Two 1 um wide Metal2 lines with a 5 um run, 0.2 um apart: below 0.24 um
    close = write(tmp_path / "e.gds", cell(5, [(0, 0, 1, 5), (1.2, 0, 2.2, 5)]))
    layout, top = check_rules.load(close)
    smallest, violations = check_rules.wide_spaces(layout, top, (10, 0), 0.39, 1.0, 0.24)
    assert smallest == pytest.approx(0.2, abs=0.01)
    assert violations == 1
    assert check_rules.main([str(close)]) == 1

    # 0.3 um apart is legal
    apart = write(tmp_path / "f.gds", cell(5, [(0, 0, 1, 5), (1.3, 0, 2.3, 5)]))
    assert check_rules.main([str(apart)]) == 0


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    # Narrow lines 0.2 um apart
    narrow = write(tmp_path / "g.gds", cell(5, [(0, 0, 0.3, 5), (0.5, 0, 0.8, 5)]))
    assert check_rules.main([str(narrow)]) == 0

    # Wide lines 0.2 um apart over a run of only 0.8 um
    short = write(tmp_path / "h.gds", cell(5, [(0, 0, 1, 0.8), (1.2, 0, 2.2, 0.8)]))
    assert check_rules.main([str(short)]) == 0


def test_either_order_of_wide_and_narrow(tmp_path):
    # A wide line beside a narrow one fails whichever side it is on
    left = write(tmp_path / "i.gds", cell(5, [(0, 0, 1, 5), (1.2, 0, 1.4, 5)]))
    right = write(tmp_path / "j.gds", cell(5, [(0, 0, 0.2, 5), (0.4, 0, 1.4, 5)]))
    assert check_rules.main([str(left)]) == 1
    assert check_rules.main([str(right)]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    assert check_rules.main([str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert check_rules.main([str(garbled)]) == 2


def test_layout_without_ties_fails(tmp_path):
    shapes = cell(5)
    del shapes[check_rules.CONT]
    path = write(tmp_path / "k.gds", shapes)
    assert check_rules.main([str(path)]) == 2
