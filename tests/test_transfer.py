# ==============================================================================
# test_transfer.py    Tests of the test-mode line fit and gain error
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
# Called through its module, because pytest would collect a bare testmode_gain
from measure import transfer
from measure.transfer import gain_error_pct, input_offset_mv, line_fit, harmonic_dbc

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


def test_harmonic_of_known_cubic():
    # y = x - c x^3 gives HD3 = (c A^2 / 4) / (1 - 3 c A^2 / 4) for amplitude A
    x = np.linspace(-0.75, 0.75, 301)
    c, amplitude = 0.04, 0.5
    expected = 20 * np.log10((c * amplitude**2 / 4) / (1 - 3 * c * amplitude**2 / 4))
    assert harmonic_dbc(x, x - c * x**3, amplitude, 3) == pytest.approx(expected, abs=0.05)


def test_harmonic_ignores_sign_and_scale_of_gain():
    x = np.linspace(-0.75, 0.75, 301)
    y = 0.6 * (x - 0.04 * x**3)
    assert harmonic_dbc(x, -y, 0.5, 3) == pytest.approx(harmonic_dbc(x, y, 0.5, 3), abs=1e-9)


def test_harmonic_doubles_with_amplitude_squared():
    # Twice the amplitude gives four times the cubic term, 12 dB more
    x = np.linspace(-1.0, 1.0, 2001)
    y = x - 1e-3 * x**3
    assert harmonic_dbc(x, y, 0.5, 3) - harmonic_dbc(x, y, 0.25, 3) == pytest.approx(12.04, abs=0.05)


def test_harmonic_second_order_from_square_term():
    x = np.linspace(-0.75, 0.75, 301)
    assert harmonic_dbc(x, x + 0.02 * x**2, 0.5, 2) == pytest.approx(20 * np.log10(0.02 * 0.5 / 2), abs=0.05)
    assert harmonic_dbc(x, x + 0.02 * x**2, 0.5, 3) < -200


def test_harmonic_refuses_amplitude_beyond_sweep():
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        harmonic_dbc(x, x, 0.75, 3)


def test_harmonic_refuses_garbled_input():
    x = np.linspace(-0.75, 0.75, 101)
    y = x.copy()
    y[10] = np.nan
    with pytest.raises(MeasureError):
        harmonic_dbc(x, y, 0.5, 3)
    with pytest.raises(MeasureError):
        harmonic_dbc(x[::-1], x, 0.5, 3)
