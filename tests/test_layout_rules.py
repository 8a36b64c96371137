"""Tests of layout/rules.py on small cells drawn here: the substrate ties' reach (LU.b) and the
space beside wide lines, each with a case that passes and one that breaks it by a known amount;
where a worst is picked, the unequal cases in both orders; a missing or garbled file fails."""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def nplus(layout, cell, x0, y0, x1, y1):
    box(layout, cell, ACTIV, x0, y0, x1, y1)


def tie(layout, cell, x0, y0, size=1.0):
    box(layout, cell, ACTIV, x0, y0, x0 + size, y0 + size)
    box(layout, cell, PSD, x0 - 0.03, y0 - 0.03, x0 + size + 0.03, y0 + size + 0.03)


# --- substrate ties' reach ---

def test_reach_known_corner():
    layout, cell = new_cell()
    nplus(layout, cell, 0, 0, 2, 2)
    tie(layout, cell, 10, 0)
    reach = rules.tie_reach(layout, cell)
    # farthest part is the corner (0, 2): 10 um across, 1 um above the tie's top edge
    assert reach.worst_um == pytest.approx(math.hypot(10, 1), abs=0.02)
    messages, _ = rules.check(layout, cell)
    assert messages == []


def test_reach_broken_by_known_amount():
    layout, cell = new_cell()
    nplus(layout, cell, 0, 0, 2, 1)
    tie(layout, cell, 25, 0)
    reach = rules.tie_reach(layout, cell)
    assert reach.worst_um == pytest.approx(25.0, abs=0.01)
    assert reach.where[0] < 2
    messages, _ = rules.check(layout, cell)
    assert len(messages) == 1 and messages[0].startswith("LU.b")
    assert "25.00" in messages[0]


@pytest.mark.parametrize("far_first", [True, False])
def test_reach_picks_the_farther_area_in_either_order(far_first):
    layout, cell = new_cell()
    tie(layout, cell, 0, 0)
    areas = [(-27.0, 0.0, -26.0, 1.0), (24.0, 0.0, 25.0, 1.0)]
    for area in (areas if far_first else areas[::-1]):
        nplus(layout, cell, *area)
    reach = rules.tie_reach(layout, cell)
    assert reach.worst_um == pytest.approx(27.0, abs=0.01)
    assert reach.where[0] < 0


def test_reach_ignores_wells_and_well_taps():
    layout, cell = new_cell()
    tie(layout, cell, 0, 0)
    nplus(layout, cell, 50, 0, 52, 2)
    box(layout, cell, NWELL, 49, -1, 53, 3)
    # P+ inside a well is no substrate tie
    nplus(layout, cell, 5, 0, 6, 1)
    tie(layout, cell, 30, 0)
    box(layout, cell, NWELL, 29, -1, 32, 2)
    reach = rules.tie_reach(layout, cell)
    assert reach.worst_um == pytest.approx(5.0, abs=0.01)


def test_reach_without_ties_fails():
    layout, cell = new_cell()
    nplus(layout, cell, 0, 0, 1, 1)
    messages, reach = rules.check(layout, cell)
    assert math.isinf(reach.worst_um)
    assert "no substrate tie" in messages[0]


def test_reach_without_nplus_is_none():
    layout, cell = new_cell()
    tie(layout, cell, 0, 0)
    assert rules.tie_reach(layout, cell) is None


# --- space beside wide lines ---

def test_metal1_wide_space_broken_by_known_amount():
    layout, cell = new_cell()
    box(layout, cell, METAL1, 0, 0, 3, 0.5)
    box(layout, cell, METAL1, 0.5, 0.7, 2.5, 0.86)
    found = rules.wide_spaces(layout, cell)
    assert [(space.rule, space.layer) for space in found] == [("M1.e", "Metal1")]
    assert found[0].space_um == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("gap, run, width, broken", [
    (0.22, 2.0, 0.5, False),   # at the least space
    (0.20, 0.9, 0.5, False),   # run not above 1 um
    (0.20, 2.0, 0.3, False),   # a 0.3 um line is not wider than 0.3 um
    (0.20, 2.0, 0.31, True),
])
def test_metal1_wide_space_limits(gap, run, width, broken):
    layout, cell = new_cell()
    box(layout, cell, METAL1, 0, 0, 3, width)
    box(layout, cell, METAL1, 0.5, width + gap, 0.5 + run, width + gap + 0.16)
    assert bool(rules.wide_spaces(layout, cell)) == broken


@pytest.mark.parametrize("near_first", [True, False])
def test_wide_space_picks_the_closer_line_in_either_order(near_first):
    layout, cell = new_cell()
    lines = [(0.5, -0.18 - 0.16, 2.5, -0.18), (0.5, 0.6 + 0.20, 2.5, 0.6 + 0.36)]
    box(layout, cell, METAL1, 0, 0, 3, 0.6)
    for line in (lines if near_first else lines[::-1]):
        box(layout, cell, METAL1, *line)
    found = rules.wide_spaces(layout, cell)
    assert len(found) == 1
    assert found[0].space_um == pytest.approx(0.18, abs=1e-6)
    assert found[0].where[1] < 0


@pytest.mark.parametrize("gap, broken", [(0.22, True), (0.24, False)])
def test_metal2_wide_space(gap, broken):
    layout, cell = new_cell()
    box(layout, cell, METAL2, 0, 0, 4, 0.4)
    box(layout, cell, METAL2, 0, 0.4 + gap, 4, 0.6 + gap)
    found = rules.wide_spaces(layout, cell)
    assert bool(found) == broken
    if broken:
        assert found[0].rule == "Mn.e" and found[0].space_um == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("run, rules_broken", [(11.0, ["Mn.f"]), (9.0, [])])
def test_metal3_plate_space(run, rules_broken):
    layout, cell = new_cell()
    box(layout, cell, METAL3, 0, 0, 12, 12)
    box(layout, cell, METAL3, 0, 12.5, run, 12.7)
    found = rules.wide_spaces(layout, cell)
    assert [space.rule for space in found] == rules_broken
    if found:
        assert found[0].space_um == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("gap, run, broken", [(4.0, 60.0, True), (5.0, 60.0, False),
                                              (4.0, 40.0, False)])
def test_topmetal2_space(gap, run, broken):
    layout, cell = new_cell()
    box(layout, cell, TOPMETAL2, 0, 0, 70, 6)
    box(layout, cell, TOPMETAL2, 0, 6 + gap, run, 8 + gap)
    found = rules.wide_spaces(layout, cell)
    assert bool(found) == broken
    if broken:
        assert found[0].rule == "TM2.bR" and found[0].space_um == pytest.approx(4.0, abs=1e-6)


def test_lone_wide_line_passes():
    layout, cell = new_cell()
    box(layout, cell, METAL1, 0, 0, 20, 20)
    box(layout, cell, METAL2, 0, 0, 20, 20)
    assert rules.wide_spaces(layout, cell) == []


# --- command line ---

def run_cli(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_reads_a_file_and_fails_a_broken_one(tmp_path):
    layout, cell = new_cell()
    nplus(layout, cell, 0, 0, 2, 1)
    tie(layout, cell, 25, 0)
    path = str(tmp_path / "far.gds")
    layout.write(path)
    result = run_cli(path)
    assert result.returncode == 1
    assert "tie_reach_um = 25.0" in result.stdout and "LU.b" in result.stdout

    layout, cell = new_cell()
    nplus(layout, cell, 0, 0, 2, 1)
    tie(layout, cell, 5, 0)
    path = str(tmp_path / "near.gds")
    layout.write(path)
    result = run_cli(path, "case")
    assert result.returncode == 0, result.stdout + result.stderr


def test_cli_missing_and_garbled_files_fail(tmp_path):
    assert run_cli(str(tmp_path / "none.gds")).returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    assert run_cli(str(garbled)).returncode == 1
