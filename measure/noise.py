# ==============================================================================
# noise.py    Output noise integration and sampled kT/C
# ==============================================================================

import numpy as np

from measure import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


def integrate_density(frequency, density, fmax):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("frequency and density must be equal-length records of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("non-finite value in the noise density")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not frequency[0] < fmax <= frequency[-1]:
        raise MeasureError(f"noise data {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not reach {fmax:.4g} Hz")

    # Power density is integrated, with the last interval cut at fmax
    power = density ** 2
    inside = frequency < fmax
    points = np.append(frequency[inside], fmax)
    values = np.append(power[inside], np.interp(fmax, frequency, power))
    return float(np.sqrt(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)))


def sampled_noise_v2(c_hold, temp_c):
    if not c_hold > 0 or not temp_c + KELVIN > 0:
        raise MeasureError(f"bad hold capacitance {c_hold} or temperature {temp_c}")
    return 2 * BOLTZMANN * (temp_c + KELVIN) / c_hold


def hold_noise_uv(track_rms_v, c_hold, temp_c, hold_rms_v):
    return float(np.sqrt(track_rms_v ** 2 + sampled_noise_v2(c_hold, temp_c) + hold_rms_v ** 2) * 1e6)
