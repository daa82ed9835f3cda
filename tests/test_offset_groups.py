# ==============================================================================
# test_offset_groups.py    Tests of the offset study by device group: devices
#                          found and grouped, mismatch switched off, deck
#                          edited, failed runs counted
# ==============================================================================

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_groups", ROOT / "scripts" / "offset_groups.py")
offset_groups = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_groups)

CELLS = (ROOT / "tests" / "cases" / "offset_groups_cells.spice").read_text().splitlines()

DECK = """* run at tt
.option seed=2 reltol=1e-4
.control
set wr_singlescale
dc vsp -0.25 0.25 0.005
wrdata offset_dc.dat all
tran 0.1n 20n
wrdata offset_tran.dat all
.endc
.end
"""


def by_name(devices):
    return {(d.cell, d.name): d for d in devices}


def test_every_kit_device_is_found_and_nothing_else():
    devices = offset_groups.devices_of(CELLS)
    assert len(devices) == 21
    assert ("input_buffer", "Cw179") not in by_name(devices)
    assert by_name(devices)[("sample_switch", "X1")].kind == "cap"


@pytest.mark.parametrize("cell, name, group", [
    ("input_buffer", "XQB1", "doublet units"),
    ("input_buffer", "XQCN", "input cascodes"),
    ("input_buffer", "X1", "half-tail sinks"),
    ("input_buffer", "X10", "sink resistors"),
    ("input_buffer", "X0", "unit ballasts"),
    ("input_buffer", "X3", "degeneration resistors"),
    ("input_buffer", "X5", "loads"),
    ("input_buffer", "X6", "bleeds"),
    ("input_buffer", "X32", "input buffer, other"),
    ("sample_switch", "X53", "SEF halves"),
    ("sample_switch", "X48", "C_ff dummies"),
    ("sample_switch", "X0", "switch tails"),
    ("sample_switch", "X11", "tail resistors"),
    ("sample_switch", "X20", "switch, other"),
    ("sample_switch", "XQTP", "switch, other"),
    ("output_buffer", "XQFP1", "output followers"),
    ("output_buffer", "XQCP", "output cascodes"),
    ("output_buffer", "XMSP", "output sinks and resistors"),
    ("bias_cell", "XRIN", "bias cell"),
])
def test_groups(cell, name, group):
    device = by_name(offset_groups.devices_of(CELLS))[(cell, name)]
    assert offset_groups.group_of(device) == group


def test_mismatch_is_switched_off_outside_the_group():
    devices = offset_groups.devices_of(CELLS)
    groups = offset_groups.groups_of(devices)
    on = {d.key for d in groups["loads"]}
    text = offset_groups.with_mismatch(CELLS, devices, on).splitlines()
    assert text[len(CELLS) - 1] == CELLS[-1]
    switched = [line for line in text if line.endswith(" mm_ok=0")]
    assert len(switched) == len(devices) - 1
    assert "X5 vcc outn vss rppd l=8.02u w=8u b=0" in text
    assert not any(line.startswith("Cw179") and "mm_ok" in line for line in text)


def test_a_device_outside_a_subcircuit_is_refused():
    with pytest.raises(offset_groups.SweepError, match="outside a subcircuit"):
        offset_groups.devices_of(["X9 a b vss rppd w=1u l=2u"])


def test_a_device_on_two_lines_is_refused():
    with pytest.raises(offset_groups.SweepError, match="another line"):
        offset_groups.devices_of([".subckt c a b", "X9 a b vss rppd w=1u", "+ l=2u", ".ends c"])


def test_deck_keeps_its_sweep_and_drops_its_transient():
    deck = offset_groups.dc_deck(DECK)
    assert "dc vsp -0.25 0.25 0.005\nwrdata offset_dc.dat all\n" in deck
    assert "tran" not in deck and "offset_tran" not in deck
    assert ".control\nset num_threads=1\n" in deck


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.replace("tran 0.1n 20n\n", ""), "transient"),
    (lambda d: d.replace("dc vsp", "dc vxx"), "dc vsp"),
    (lambda d: d.replace(".option seed=2", ".option"), "seed"),
])
def test_a_deck_of_another_shape_is_refused(edit, message):
    with pytest.raises(offset_groups.SweepError, match=message):
        offset_groups.dc_deck(edit(DECK))


def test_failed_runs_are_counted_and_not_averaged():
    row = offset_groups.summary("loads", 2, [3.0, None, -4.0])
    assert row["failed"] == "1" and row["seeds"] == "3"
    assert float(row["rms_mv"]) == pytest.approx((12.5) ** 0.5, abs=1e-3)
    assert float(row["largest_mv"]) == 4.0
    empty = offset_groups.summary("loads", 2, [None, None])
    assert empty["failed"] == "2" and empty["rms_mv"] == ""


def test_root_sum_needs_every_group():
    rows = [offset_groups.summary(offset_groups.ALL, 9, [5.0]), offset_groups.summary("a", 1, [3.0]),
            offset_groups.summary("b", 1, [4.0])]
    assert offset_groups.root_sum(rows) == "5.000"
    rows.append(offset_groups.summary("c", 1, [None]))
    assert offset_groups.root_sum(rows) == ""


def test_a_run_without_data_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0))
    assert offset_groups.run(tmp_path / "r", offset_groups.dc_deck(DECK), "\n".join(CELLS), 3, "") is None
    assert ".option seed=3 " in (tmp_path / "r" / "run.sp").read_text()


def test_a_run_that_ngspice_fails_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 1))
    assert offset_groups.run(tmp_path / "r", offset_groups.dc_deck(DECK), "\n".join(CELLS), 3, "") is None
