# ==============================================================================
# test_transfer.py    Tests of the test-mode line fit and gain error
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
# Called through its module, because pytest would collect a bare testmode_gain
from measure import transfer
from measure.transfer import gain_error_pct, input_offset_mv, line_fit

SWEEP = np.linspace(-1.0, 1.0, 201)


def clipped_line(vin):
    # Linear inside the test-mode span, clipped well outside it
    return np.where(np.abs(vin) <= 0.6, 0.9 * (vin + 0.004), 0.9 * np.sign(vin) * 0.604)


def test_line_fit_uses_only_the_span():
    slope, intercept = line_fit(SWEEP, clipped_line(SWEEP), -0.5, 0.5)
    assert slope == pytest.approx(0.9, rel=1e-9)
    assert intercept == pytest.approx(0.0036, abs=1e-12)


def test_testmode_gain_and_offset_sign():
    assert transfer.testmode_gain(SWEEP, clipped_line(SWEEP)) == pytest.approx(0.9, rel=1e-9)
    assert input_offset_mv(SWEEP, clipped_line(SWEEP)) == pytest.approx(-4.0, abs=1e-9)
    assert input_offset_mv(SWEEP, -clipped_line(-SWEEP)) == pytest.approx(4.0, abs=1e-9)


def test_line_fit_with_two_points_in_span_raises():
    with pytest.raises(MeasureError, match="fewer than three"):
        line_fit([-1.0, -0.2, 0.2, 1.0], [0, 1, 2, 3], -0.5, 0.5)


@pytest.mark.parametrize("testmode", [1.03, 0.97])
def test_gain_error_is_absolute(testmode):
    assert gain_error_pct(testmode, 1.00) == pytest.approx(3.0, abs=1e-9)


def test_gain_error_against_zero_sampled_gain_raises():
    with pytest.raises(MeasureError):
        gain_error_pct(1.0, 0.0)
