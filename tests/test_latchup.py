# ==============================================================================
# test_latchup.py    Tests of the latch-up reach check (rule LU.b): cells
#                    drawn here, and every drawn block of the macro
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import latchup

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["input_buffer", "sample_switch", "output_buffer", "clock_buffer", "clock_input", "bias_cell", "track_hold"]

N_PLUS = [latchup.ACTIV]
P_PLUS = [latchup.ACTIV, latchup.PSD]


def write_cell(path, shapes, tops=1):
    """A GDS file of boxes: (layers, (x1, y1, x2, y2) in um), in one top cell
    (or in tops unrelated top cells, each with every box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    for k in range(tops):
        cell = layout.create_cell(f"top{k}")
        for layers, (x1, y1, x2, y2) in shapes:
            for pair in layers:
                cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_finger_with_a_tie_at_one_end_is_found_beyond_the_reach(tmp_path):
    path = write_cell(tmp_path / "finger.gds", [(N_PLUS, (0, 0, 0.5, 50)), (P_PLUS, (-1.5, 0, -0.72, 0.78))])
    parts = latchup.out_of_reach(path)
    assert len(parts) == 1
    x1, y1, x2, y2 = parts[0]
    assert (x1, x2, y2) == (0, 0.5, 50)
    # beyond 20 um of the tie's top corner at (-0.72, 0.78), not of its middle
    assert 20.5 < y1 < 20.8


def test_tie_along_the_finger_leaves_nothing(tmp_path):
    path = write_cell(tmp_path / "strip.gds", [(N_PLUS, (0, 0, 0.5, 50)), (P_PLUS, (-1.5, 0, -0.72, 50))])
    assert latchup.out_of_reach(path) == []


def test_reach_is_a_distance_and_not_a_square(tmp_path):
    tie = (P_PLUS, (0, 0, 1, 1))
    near = write_cell(tmp_path / "near.gds", [tie, (N_PLUS, (14.6, 14.6, 15.1, 15.1))])
    far = write_cell(tmp_path / "far.gds", [tie, (N_PLUS, (14.7, 14.7, 15.2, 15.2))])
    # Far corners 19.94 um and 20.08 um from the tie's corner at (1, 1), both
    # within 20 um in x and in y: only the far box's corner is out of reach
    assert latchup.out_of_reach(near) == []
    (x1, y1, x2, y2), = latchup.out_of_reach(far)
    assert (x2, y2) == (15.2, 15.2)
    assert 15.0 < x1 < 15.2 and 15.0 < y1 < 15.2


def test_p_plus_in_nwell_is_no_substrate_tie(tmp_path):
    path = write_cell(tmp_path / "welltie.gds", [(N_PLUS, (0, 0, 0.5, 0.5)), (P_PLUS, (2, 0, 2.78, 0.78)),
                                                  ([latchup.NWELL], (1.5, -0.5, 3.3, 1.3))])
    assert latchup.out_of_reach(path) == [(0, 0, 0.5, 0.5)]


def test_n_plus_in_nwell_and_p_plus_need_no_tie(tmp_path):
    path = write_cell(tmp_path / "notfet.gds", [(N_PLUS, (0, 0, 0.5, 0.5)), ([latchup.NWELL], (-0.5, -0.5, 1, 1)),
                                                 (P_PLUS, (40, 0, 40.5, 0.5))])
    assert latchup.out_of_reach(path) == []


def test_n_plus_with_no_tie_anywhere_is_found(tmp_path):
    path = write_cell(tmp_path / "untied.gds", [(N_PLUS, (0, 0, 0.5, 0.5))])
    assert latchup.out_of_reach(path) == [(0, 0, 0.5, 0.5)]


def test_a_file_with_no_activ_or_two_top_cells_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no Activ"):
        latchup.out_of_reach(write_cell(tmp_path / "empty.gds", [([latchup.NWELL], (0, 0, 1, 1))]))
    with pytest.raises(ValueError, match="2 top cells"):
        latchup.out_of_reach(write_cell(tmp_path / "two.gds", [(N_PLUS, (0, 0, 1, 1))], tops=2))


def test_command_exits_one_on_a_part_out_of_reach(tmp_path):
    bad = write_cell(tmp_path / "untied.gds", [(N_PLUS, (0, 0, 0.5, 0.5))])
    good = write_cell(tmp_path / "tied.gds", [(N_PLUS, (0, 0, 0.5, 0.5)), (P_PLUS, (1, 0, 1.78, 0.78))])
    command = [sys.executable, ROOT / "scripts" / "latchup.py"]
    assert subprocess.run(command + [good], capture_output=True).returncode == 0
    result = subprocess.run(command + [good, bad], capture_output=True, text=True)
    assert result.returncode == 1
    assert "untied.gds: 1 part(s)" in result.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell_has_every_n_plus_part_near_a_tie(cell):
    # build/layout is written by make layout, which make test runs first
    path = ROOT / "build" / "layout" / f"{cell}.gds"
    assert path.exists(), f"{path} is missing: run make layout"
    assert latchup.out_of_reach(path) == []
