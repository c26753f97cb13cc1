"""Tests of the layout rule measurements"""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def nplus_and_tie(distance):
    """An NMOS-like N+ area and a P+ tie whose nearest edge lies distance um away."""
    return [
        ((1, 0), (0, 0, 2, 2)),
        ((1, 0), (2 + distance, 0, 3 + distance, 2)),
        ((14, 0), (2 + distance - 0.1, -0.1, 3.1 + distance, 2.1)),
    ]


def wide_pair(gap, layer=10, width=0.5, neighbour=0.2, run=5.0):
    return [
        ((layer, 0), (0, 0, width, run)),
        ((layer, 0), (width + gap, 0, width + gap + neighbour, run)),
    ]


# Latch-up tie distance

def test_tie_at_25um_fails(tmp_path):
    print("rules: tie 25 um from the N+ area")
    assert rules.main([write_gds(tmp_path / "far.gds", nplus_and_tie(25.0))]) == 1


def test_tie_at_15um_passes(tmp_path):
    print("rules: tie 15 um from the N+ area")
    assert rules.main([write_gds(tmp_path / "near.gds", nplus_and_tie(15.0))]) == 0


def test_reach_is_measured(tmp_path):
    print("rules: farthest N+ point from a tie")
    layout, top = rules.load(write_gds(tmp_path / "reach.gds", nplus_and_tie(15.0)))
    result = rules.latchup(layout, top)
    assert result["reach_um"] == pytest.approx(17.0, abs=0.15)
    assert not result["far"]


def test_nplus_without_tie_fails(tmp_path):
    print("rules: N+ with no tie")
    assert rules.main([write_gds(tmp_path / "none.gds", [((1, 0), (0, 0, 2, 2))])]) == 1


def test_nplus_in_well_needs_no_tie(tmp_path):
    print("rules: N+ inside an n-well")
    boxes = [((1, 0), (0, 0, 2, 2)), ((31, 0), (-1, -1, 3, 3))]
    assert rules.main([write_gds(tmp_path / "well.gds", boxes)]) == 0


# Wide-metal spacing

def test_metal2_gap_0p2_fails(tmp_path):
    print("rules: 0.2 um beside a wide Metal2 line")
    assert rules.main([write_gds(tmp_path / "m2_tight.gds", wide_pair(0.2))]) == 1


def test_metal2_gap_0p3_passes(tmp_path):
    print("rules: 0.3 um beside a wide Metal2 line")
    assert rules.main([write_gds(tmp_path / "m2_loose.gds", wide_pair(0.3))]) == 0


def test_narrow_metal2_at_0p22_passes(tmp_path):
    print("rules: 0.22 um between narrow Metal2 lines")
    assert rules.main([write_gds(tmp_path / "m2_narrow.gds", wide_pair(0.22, width=0.3))]) == 0


def test_short_run_passes(tmp_path):
    print("rules: 0.22 um beside a wide Metal2 line over a 0.8 um run")
    assert rules.main([write_gds(tmp_path / "m2_short.gds", wide_pair(0.22, run=0.8))]) == 0


def test_metal1_wide_gap(tmp_path):
    print("rules: Metal1 beside a line wider than 0.3 um")
    assert rules.main([write_gds(tmp_path / "m1_tight.gds", wide_pair(0.2, layer=8, width=0.4))]) == 1
    assert rules.main([write_gds(tmp_path / "m1_loose.gds", wide_pair(0.23, layer=8, width=0.4))]) == 0


def test_very_wide_line_needs_0p6(tmp_path):
    print("rules: Metal3 beside a line 12 um wide over 12 um")
    boxes = wide_pair(0.5, layer=30, width=12.0, neighbour=0.3, run=12.0)
    assert rules.main([write_gds(tmp_path / "m3_tight.gds", boxes)]) == 1
    boxes = wide_pair(0.65, layer=30, width=12.0, neighbour=0.3, run=12.0)
    assert rules.main([write_gds(tmp_path / "m3_loose.gds", boxes)]) == 0


def test_topmetal2_needs_5um(tmp_path):
    print("rules: TopMetal2 beside a line 6 um wide over 60 um")
    boxes = wide_pair(4.0, layer=134, width=6.0, neighbour=2.0, run=60.0)
    assert rules.main([write_gds(tmp_path / "tm2_tight.gds", boxes)]) == 1
    boxes = wide_pair(5.5, layer=134, width=6.0, neighbour=2.0, run=60.0)
    assert rules.main([write_gds(tmp_path / "tm2_loose.gds", boxes)]) == 0


# Unreadable input

def test_missing_gds_fails(tmp_path):
    print("rules: missing GDS")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    print("rules: garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout" * 8)
    assert rules.main([str(path)]) == 2


def test_truncated_gds_fails(tmp_path):
    print("rules: truncated GDS")
    whole = write_gds(tmp_path / "whole.gds", wide_pair(0.3))
    data = open(whole, "rb").read()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    assert rules.main([str(path)]) == 2
