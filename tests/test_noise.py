# ==============================================================================
# test_noise.py    Tests of noise integration and kT/C
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import hold_noise_uv, integrate_density, sampled_noise_v2


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.logspace(0, 10, 201)
    rms = integrate_density(frequency, np.full_like(frequency, 10e-9), 1e9)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e9), rel=0.01)


def test_last_interval_is_cut_at_fmax():
    frequency = np.linspace(0.0, 2e9, 5)
    density = np.sqrt(frequency) * 1e-12
    # Power density rising as f integrates to f^2/2, which the trapezoid takes exactly
    rms = integrate_density(frequency, density, 1.3e9)
    assert rms == pytest.approx(1e-12 * np.sqrt(1.3e9 ** 2 / 2), rel=1e-9)


@pytest.mark.parametrize("frequency, fmax", [
    ([1.0, 10.0, 100.0], 1e3),
    ([1.0, 10.0, 100.0], 0.5),
    ([1.0, 100.0, 10.0], 5.0),
    ([1.0, 1.0, 10.0], 5.0),
])
def test_bad_frequency_axis_raises(frequency, fmax):
    with pytest.raises(MeasureError):
        integrate_density(frequency, [1e-9, 1e-9, 1e-9], fmax)


def test_sampled_noise_is_kt_over_c_of_both_capacitors():
    assert sampled_noise_v2(1e-12, 27.0) == pytest.approx(2 * 1.380649e-23 * 300.15 / 1e-12, rel=1e-12)
    assert np.sqrt(sampled_noise_v2(1e-12, 85.0)) * 1e6 == pytest.approx(99.45, abs=0.01)


def test_hold_noise_counts_sampling_once():
    sampled = sampled_noise_v2(500e-15, 85.0)
    expected = np.sqrt(100e-6 ** 2 + sampled + 50e-6 ** 2) * 1e6
    assert hold_noise_uv(100e-6, 500e-15, 85.0, 50e-6) == pytest.approx(expected, rel=1e-12)
    assert hold_noise_uv(0.0, 500e-15, 85.0, 0.0) == pytest.approx(np.sqrt(sampled) * 1e6, rel=1e-12)
