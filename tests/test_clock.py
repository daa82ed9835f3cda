# ==============================================================================
# test_clock.py    Tests of the clock-line thresholds and margins
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import clock_window
from measure.clock import crossing, falling, rising, smallest_where, value_at

SWEEP = np.linspace(-0.2, 0.2, 401)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_crossing_of_a_line_either_way():
    assert crossing(SWEEP, SWEEP - 0.03) == pytest.approx(0.03, abs=1e-9)
    assert crossing(SWEEP[::-1], 0.03 - SWEEP[::-1]) == pytest.approx(0.03, abs=1e-9)


def test_crossing_of_a_jump_lies_between_its_points():
    lines = np.where(SWEEP > 0.0405, 0.35, -0.35)
    assert 0.040 <= crossing(SWEEP, lines) <= 0.041


def test_no_crossing_or_two_crossings_fail():
    with pytest.raises(MeasureError, match="0 times"):
        crossing(SWEEP, SWEEP + 1)
    with pytest.raises(MeasureError, match="2 times"):
        crossing(SWEEP, np.abs(SWEEP) - 0.1)
    with pytest.raises(MeasureError):
        crossing(SWEEP, SWEEP[:-1])


def test_value_at_reads_an_unsorted_sweep():
    assert value_at(SWEEP[::-1], 2 * SWEEP[::-1] - 0.3, 0.0) == pytest.approx(-0.3)
    with pytest.raises(MeasureError, match="outside"):
        value_at(SWEEP, SWEEP, 0.5)


@pytest.mark.parametrize("values", [[0.3, 0.1, 0.5], [0.5, 0.1, 0.3]])
def test_smallest_where_either_order(values):
    assert smallest_where(values, [True, True, False], "here") == pytest.approx(0.1)
    assert smallest_where(values, [False, False, True], "here") == pytest.approx(values[2])


def test_smallest_where_of_nothing_fails():
    with pytest.raises(MeasureError, match="at TM"):
        smallest_where([0.3, 0.4], [False, False], "at TM above VIH")


def test_directions_of_a_triangle():
    stimulus = np.concatenate([np.linspace(0, 1, 11), np.linspace(0.9, 0, 10)])
    assert rising(stimulus).sum() == 11
    assert falling(stimulus).sum() == 10
    assert not (rising(stimulus) & falling(stimulus)).any()


def test_rounding_noise_is_no_direction():
    stimulus = np.array([0, 1e-17, 0, 0.5, 1.0])
    assert rising(stimulus).tolist() == [False, False, False, True, True]
    with pytest.raises(MeasureError, match="never falls"):
        falling(stimulus)


# ------------------------------------------------------------------------------
# Window bench
# ------------------------------------------------------------------------------

CELLS = """* stand-in clock buffer with one HBT
.subckt clock_buffer vcc vss clkp clkn tm ck_track ck_hold vbn
XQ1 n1 clkp e1 vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends clock_buffer
"""


def window_record(folder, cases):
    # Track-to-hold edges at whole nanoseconds, lines late by the case's delay
    time = np.arange(0, 8e-9, 1e-12)
    phase = np.mod(time, 1e-9)
    columns = {"time": time}
    for case, (delay, swing, vce) in enumerate(cases, start=1):
        pins = np.where((phase > 0.5e-9) & (phase < 1e-9), 0.2, -0.2)
        late = np.mod(time - delay, 1e-9)
        lines = np.where((late > 0.5e-9) & (late < 1e-9), swing, -swing)
        columns[f"clkp{case}"] = 2.9 + pins / 2
        columns[f"clkn{case}"] = 2.9 - pins / 2
        columns[f"ckt{case}"] = 1.7 + lines / 2
        columns[f"ckh{case}"] = 1.7 - lines / 2
        columns[f"v(xcase{case}.n1)"] = np.full(len(time), 3.2)
        columns[f"v(xcase{case}.e1)"] = np.where(np.abs(time - 3e-9) < 1e-12, 3.2 - vce, 2.0)
    names = list(columns)
    np.savetxt(folder / "clock_window.dat", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")
    (folder / "cells.spice").write_text(CELLS)


@pytest.mark.parametrize("cases", [[(20e-12, 0.35, 1.3), (25e-12, 0.38, 1.1)],
                                   [(25e-12, 0.38, 1.1), (20e-12, 0.35, 1.3)]])
def test_window_figures_either_order(tmp_path, cases):
    window_record(tmp_path, cases)
    figures = clock_window(tmp_path)
    assert figures["swing_min_v"] == pytest.approx(0.35)
    assert figures["delay_min_ps"] == pytest.approx(20, abs=1.5)
    assert figures["delay_max_ps"] == pytest.approx(25, abs=1.5)
    assert figures["vce_max_v"] == pytest.approx(1.3)


def test_window_without_cases_or_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        clock_window(tmp_path)
    (tmp_path / "clock_window.dat").write_text("time v(other)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="no case"):
        clock_window(tmp_path)
