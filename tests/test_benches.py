# ==============================================================================
# test_benches.py    Tests of the bench figure helpers
# ==============================================================================

import pytest

from measure import MeasureError
from measure.benches import analysis_temperature, figure_from_log

LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
track_gain = 0.571
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
c_hold_ff = 1158.7
"""


def test_temperature_read_from_every_analysis():
    assert analysis_temperature(LOG) == 85.0


def test_temperatures_that_disagree_fail():
    with pytest.raises(MeasureError):
        analysis_temperature(LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_missing_temperature_fails():
    with pytest.raises(MeasureError):
        analysis_temperature("track_gain = 0.571\n")


def test_figure_read_by_exact_name():
    assert figure_from_log(LOG, "track_gain") == pytest.approx(0.571)
    assert figure_from_log(LOG, "c_hold_ff") == pytest.approx(1158.7)


def test_figure_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        figure_from_log(LOG, "track")
    with pytest.raises(MeasureError):
        figure_from_log(LOG + "track_gain = 0.6\n", "track_gain")
    with pytest.raises(MeasureError):
        figure_from_log("track_gain = nan-ish\n", "track_gain")
