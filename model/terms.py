# ==============================================================================
# terms.py    Error terms of the track-and-hold model
# ==============================================================================

from math import exp

import numpy as np

from measure.sampling import amplitude_spectrum
from model import ModelError


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or holds a non-finite value")
    return values


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def fit_polynomial(x, y, degree):
    """Coefficients in rising order of a least-squares polynomial y(x)."""
    x = _finite("x", x)
    y = _finite("y", y)
    if len(x) != len(y):
        raise ModelError(f"{len(x)} inputs against {len(y)} outputs")
    if degree < 0 or len(np.unique(x)) <= degree:
        raise ModelError(f"{len(np.unique(x))} distinct points cannot set a polynomial of degree {degree}")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def evaluate(coefficients, x):
    return np.polynomial.polynomial.polyval(x, _finite("coefficients", coefficients))


# ------------------------------------------------------------------------------
# Track-mode delay and poles
# ------------------------------------------------------------------------------

def single_pole(frequency, tau):
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * tau)


def phase_delay(frequency, ratio):
    """Delay of a transfer from its phase at one frequency, negative for a lead."""
    if not frequency > 0:
        raise ModelError(f"bad frequency {frequency}")
    ratio = complex(ratio)
    phase = np.angle(ratio)
    if not np.isfinite(ratio) or ratio == 0 or not -np.pi / 2 < phase < np.pi / 2:
        raise ModelError(f"transfer {ratio:.4g} at {frequency:.4g} Hz is no delay within a quarter period")
    return float(-phase / (2 * np.pi * frequency))


def follow(state, start, end, tau, step):
    """One exact step of dx/dt = (u - x)/tau, with u moving linearly from start to end."""
    slope = (end - start) / step
    decay = exp(-step / tau)
    return end - slope * tau + (state - start + slope * tau) * decay


# ------------------------------------------------------------------------------
# Spectrum of the held samples
# ------------------------------------------------------------------------------

def sndr_db(samples, signal_bin, noise_rms):
    """Signal over every other non-DC bin and the held noise, by power."""
    if not noise_rms >= 0:
        raise ModelError(f"bad noise {noise_rms}")
    amplitudes = amplitude_spectrum(samples, signal_bin, len(samples))
    signal = amplitudes[signal_bin]
    if signal == 0:
        raise ModelError("no signal in the held samples")

    # A Nyquist bin is not doubled, so its power is its amplitude squared
    power = amplitudes ** 2 / 2
    power[-1] *= 2
    distortion = power[1:].sum() - power[signal_bin]
    if distortion + noise_rms ** 2 == 0:
        raise ModelError("neither distortion nor noise in the held samples")
    return float(10 * np.log10(signal ** 2 / 2 / (distortion + noise_rms ** 2)))
