# ==============================================================================
# test_model_terms.py    Tests of the error model's terms
# ==============================================================================

import numpy as np
import pytest

from model import ModelError
from model.terms import fit_polynomial, follow, phase_delay, single_pole, sndr_db

# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------


def test_fit_recovers_a_polynomial():
    x = np.linspace(-0.6, 0.6, 61)
    assert fit_polynomial(x, 2.9 + 0.3 * x - 0.01 * x ** 3, 3) == pytest.approx([2.9, 0.3, 0, -0.01], abs=1e-12)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1, 2]), ([0, 1, np.nan], [0, 1, 2]), ([], []), ([1, 1, 1], [0, 1, 2])])
def test_fit_refuses_bad_input(x, y):
    with pytest.raises(ModelError):
        fit_polynomial(x, y, 1)


# ------------------------------------------------------------------------------
# Track-mode delay and poles
# ------------------------------------------------------------------------------


def test_single_pole_has_textbook_phase():
    tau = 100e-12
    corner = 1 / (2 * np.pi * tau)
    assert np.degrees(np.angle(single_pole(corner, tau))) == pytest.approx(-45, abs=1e-9)
    assert abs(single_pole(corner, tau)) == pytest.approx(1 / np.sqrt(2), abs=1e-12)


@pytest.mark.parametrize("delay", [13e-12, -8.6e-12])
def test_phase_delay_inverts_a_lag_and_a_lead(delay):
    ratio = 0.31 * np.exp(-2j * np.pi * 484.375e6 * delay)
    assert phase_delay(484.375e6, ratio) == pytest.approx(delay, rel=1e-9)


@pytest.mark.parametrize("ratio", [1j, -1j, -1e-3 + 1j, -1e-3 - 1j, -1, 0, complex(np.nan, 0), complex(np.inf, 0)])
def test_phase_delay_refuses_a_quarter_period_or_no_transfer(ratio):
    with pytest.raises(ModelError, match="Hz is no delay"):
        phase_delay(484.375e6, ratio)


@pytest.mark.parametrize("frequency", [0, -484.375e6, np.nan])
def test_phase_delay_refuses_a_bad_frequency(frequency):
    with pytest.raises(ModelError, match="bad frequency"):
        phase_delay(frequency, 1 + 0.1j)


def test_follow_is_exact_for_a_ramp():
    tau, step = 50e-12, 10e-12
    # x(0) = 0 with u = t/ns: x(t) = t - tau (1 - exp(-t/tau)), in volts per nanosecond
    state = 0.0
    for index in range(20):
        state = follow(state, index * step * 1e9, (index + 1) * step * 1e9, tau, step)
    time = 20 * step
    assert state == pytest.approx((time - tau * (1 - np.exp(-time / tau))) * 1e9, rel=1e-12)


def test_follow_settles_to_a_step():
    assert follow(0.0, 1.0, 1.0, 100e-12, 100e-12) == pytest.approx(1 - np.exp(-1), rel=1e-12)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

INSTANTS = np.arange(64)


def tone(bin_, amplitude):
    return amplitude * np.cos(2 * np.pi * bin_ * INSTANTS / 64 + 0.3)


def test_sndr_adds_distortion_and_noise():
    samples = tone(31, 0.3) + tone(29, 0.3e-3)
    noise = 0.3e-3 / np.sqrt(2)
    assert sndr_db(samples, 31, 0.0) == pytest.approx(60, abs=1e-9)
    assert sndr_db(samples, 31, noise) == pytest.approx(60 - 10 * np.log10(2), abs=1e-9)
    assert sndr_db(tone(31, 0.3), 31, noise) == pytest.approx(60, abs=1e-9)


@pytest.mark.parametrize("noise", [-1e-3, np.nan])
def test_sndr_refuses_bad_noise(noise):
    with pytest.raises(ModelError):
        sndr_db(tone(31, 0.3) + tone(29, 0.3e-3), 31, noise)


def test_sndr_counts_a_nyquist_spur_whole():
    samples = tone(31, 0.3) + 0.3e-3 * np.cos(np.pi * INSTANTS)
    assert sndr_db(samples, 31, 0.0) == pytest.approx(60 - 10 * np.log10(2), abs=1e-9)
