# ==============================================================================
# sampling.py    Held-sample reading, SFDR and sine fit
# ==============================================================================

import numpy as np

from measure import MeasureError


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite value")
    return values


def held_samples(time, value, first_edge, period, delay, count):
    time = _finite("time", time)
    value = _finite("value", value)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value must be equal-length records of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if period <= 0 or count < 1:
        raise MeasureError(f"bad sampling grid: period {period}, count {count}")

    instants = first_edge + np.arange(count) * period + delay
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"sample instants {instants[0]:.4g} s to {instants[-1]:.4g} s "
            f"fall outside the record {time[0]:.4g} s to {time[-1]:.4g} s")
    return np.interp(instants, time, value)


def amplitude_spectrum(samples, signal_bin, length):
    samples = _finite("samples", samples)
    if len(samples) != length:
        raise MeasureError(f"{len(samples)} samples, expected {length}")
    if not 1 <= signal_bin <= length // 2 - 1:
        raise MeasureError(f"signal bin {signal_bin} outside 1 to {length // 2 - 1}")

    # Bins below Nyquist are doubled to one-sided amplitude and the Nyquist bin
    # is not, so a spur there reads at its true size.
    spectrum = np.abs(np.fft.rfft(samples)) / length
    spectrum[1:length // 2] *= 2
    return spectrum


def sfdr_db(samples, signal_bin, length):
    spectrum = amplitude_spectrum(samples, signal_bin, length)
    fundamental = spectrum[signal_bin]
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    spur = spurs.max()
    if fundamental == 0 or spur == 0:
        raise MeasureError(f"no signal or no spur (fundamental {fundamental:.3g}, spur {spur:.3g})")
    return float(20 * np.log10(fundamental / spur))


def coherent_bin(frequency, period, length):
    """Bin of a tone that falls on an odd bin of length samples below Nyquist."""
    cycles = frequency * length * period
    signal_bin = round(cycles) if np.isfinite(cycles) else 0
    if abs(cycles - signal_bin) > 1e-9 or signal_bin % 2 == 0 or not 1 <= signal_bin <= length // 2 - 1:
        raise MeasureError(f"tone {frequency:.6g} Hz is not an odd coherent bin of {length} samples")
    return signal_bin


def folded_bin(order, signal_bin, length):
    """Bin of the order-th harmonic of signal_bin, folded into 0 to length / 2."""
    if order < 1 or length < 2:
        raise MeasureError(f"bad harmonic order {order} or record length {length}")
    remainder = (order * signal_bin) % length
    return length - remainder if remainder > length // 2 else remainder


def harmonic_fold(order, signal_bin, length):
    """What the order-th harmonic folds onto that hides it: "DC", "fundamental" or None."""
    bin_number = folded_bin(order, signal_bin, length)
    if bin_number == 0:
        return "DC"
    if order > 1 and bin_number == signal_bin:
        return "fundamental"
    return None


def held_harmonic_dbc(samples, signal_bin, length, order):
    """Level of the order-th harmonic at its folded bin, in dB below the fundamental."""
    if order < 2:
        raise MeasureError(f"order {order} is not a harmonic")
    spectrum = amplitude_spectrum(samples, signal_bin, length)
    hidden = harmonic_fold(order, signal_bin, length)
    if hidden:
        raise MeasureError(f"harmonic {order} of bin {signal_bin} folds onto {hidden}")
    fundamental = spectrum[signal_bin]
    harmonic = spectrum[folded_bin(order, signal_bin, length)]
    if fundamental == 0 or harmonic == 0:
        raise MeasureError(f"no signal or no harmonic {order} (fundamental {fundamental:.3g}, "
                           f"harmonic {harmonic:.3g})")
    return float(20 * np.log10(harmonic / fundamental))


def largest_spur_bin(samples, signal_bin, length):
    """Bin of the largest spur that sfdr_db reads, DC and the fundamental left out."""
    spectrum = amplitude_spectrum(samples, signal_bin, length)
    spurs = spectrum.copy()
    spurs[[0, signal_bin]] = 0
    if spurs.max() == 0:
        raise MeasureError("no spur")
    return int(np.argmax(spurs))


def fit_sine(times, samples, frequency):
    times = _finite("times", times)
    samples = _finite("samples", samples)
    if len(times) != len(samples) or len(times) < 3:
        raise MeasureError("a sine fit needs at least three samples with equal-length times")
    if not frequency > 0:
        raise MeasureError(f"bad fit frequency {frequency}")

    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residuals = samples - basis @ np.array([a, b, offset])
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset), residuals


def sample_error_pct(times, samples, frequency):
    amplitude, _, _, residuals = fit_sine(times, samples, frequency)

    # Rounding leaves a flat record a tiny amplitude, so zero is judged against the samples
    if not (np.isfinite(amplitude) and amplitude > 1e-9 * np.max(np.abs(samples))):
        raise MeasureError(f"fitted amplitude {amplitude} cannot set the full scale")
    return float(100 * np.max(np.abs(residuals)) / (2 * amplitude))


def read_spread_db(time, value, first_edge, period, early, late, count, signal_bin):
    """SFDR of the same holds read early and late, and its change between the reads."""
    if not early < late:
        raise MeasureError(f"early reading {early} must come before late reading {late}")
    first = sfdr_db(held_samples(time, value, first_edge, period, early, count), signal_bin, count)
    second = sfdr_db(held_samples(time, value, first_edge, period, late, count), signal_bin, count)
    return first, second, abs(second - first)


def hold_change_pct(time, value, first_edge, period, early, late, count, full_scale):
    if not early < late:
        raise MeasureError(f"early reading {early} must come before late reading {late}")
    if not full_scale > 0:
        raise MeasureError(f"bad full scale {full_scale}")
    first = held_samples(time, value, first_edge, period, early, count)
    second = held_samples(time, value, first_edge, period, late, count)
    return float(100 * np.max(np.abs(second - first)) / full_scale)
