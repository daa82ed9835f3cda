# ==============================================================================
# test_sampling.py    Tests of held samples, SFDR and sine fit
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.sampling import (fit_sine, folded_bin, harmonic_fold, held_harmonic_dbc, held_samples,
                               hold_change_pct, largest_spur_bin, read_spread_db, sample_error_pct, sfdr_db)

# ------------------------------------------------------------------------------
# Coherent record
# ------------------------------------------------------------------------------

LENGTH     = 64
SIGNAL_BIN = 31
PERIOD     = 1e-9
INDEX      = np.arange(LENGTH)


def tone(bin_number, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_number * INDEX / LENGTH + phase)


def dbc(level):
    return 10 ** (level / 20)


def track_and_hold(time, signal, first_edge, period):
    phase = (time - first_edge) % period
    holding = (phase < period / 2) & (time >= first_edge)
    return np.where(holding, signal(time - phase), signal(time))


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def test_held_samples_read_at_edge_plus_delay():
    time = np.linspace(0, 20e-9, 2001)
    samples = held_samples(time, time, 2e-9, PERIOD, 0.3e-9, 5)
    assert samples == pytest.approx([2.3e-9, 3.3e-9, 4.3e-9, 5.3e-9, 6.3e-9], abs=1e-15)


def test_held_samples_interpolate_between_points():
    samples = held_samples([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 0.25, 1.0, 0.0, 2)
    assert samples.tolist() == [2.5, 15.0]


@pytest.mark.parametrize("first_edge, count", [(-0.1e-9, 3), (2e-9, 19)])
def test_held_samples_outside_record_raise(first_edge, count):
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError, match="outside the record"):
        held_samples(time, time, first_edge, PERIOD, 0.0, count)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

def test_sfdr_of_folded_third_harmonic():
    samples = tone(SIGNAL_BIN, 0.5, 0.2) + tone(3 * SIGNAL_BIN % LENGTH, 0.5 * dbc(-60), 1.1) + 0.3
    assert sfdr_db(samples, SIGNAL_BIN, LENGTH) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("harmonic, other", [(-55, -62), (-62, -55)])
def test_sfdr_picks_largest_spur_either_order(harmonic, other):
    samples = tone(SIGNAL_BIN, 0.5) + tone(29, 0.5 * dbc(harmonic)) + tone(5, 0.5 * dbc(other), 0.7)
    assert sfdr_db(samples, SIGNAL_BIN, LENGTH) == pytest.approx(55.0, abs=0.1)


def test_sfdr_reads_nyquist_spur_at_its_amplitude():
    samples = tone(SIGNAL_BIN, 0.5) + 0.5 * dbc(-60) * (-1.0) ** INDEX
    assert sfdr_db(samples, SIGNAL_BIN, LENGTH) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("signal_bin, length, samples", [
    (0, LENGTH, LENGTH),
    (32, LENGTH, LENGTH),
    (-1, LENGTH, LENGTH),
    (SIGNAL_BIN, LENGTH, LENGTH - 1),
])
def test_sfdr_bad_bin_or_length_raises(signal_bin, length, samples):
    with pytest.raises(MeasureError):
        sfdr_db(tone(SIGNAL_BIN, 0.5)[:samples], signal_bin, length)


def test_sfdr_non_finite_sample_raises():
    samples = tone(SIGNAL_BIN, 0.5)
    samples[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        sfdr_db(samples, SIGNAL_BIN, LENGTH)


# ------------------------------------------------------------------------------
# Harmonics at their folded bins
# ------------------------------------------------------------------------------

# Bins of the second, third and fifth harmonics of each swept tone, worked by hand
@pytest.mark.parametrize("signal_bin, bins", [
    (3, (6, 9, 15)),
    (7, (14, 21, 29)),
    (13, (26, 25, 1)),
    (19, (26, 7, 31)),
    (25, (14, 11, 3)),
    (31, (2, 29, 27)),
])
def test_harmonics_fold_to_their_bins(signal_bin, bins):
    assert tuple(folded_bin(order, signal_bin, LENGTH) for order in (2, 3, 5)) == bins
    assert all(harmonic_fold(order, signal_bin, LENGTH) is None for order in (2, 3, 5))


def test_harmonic_onto_dc_or_fundamental_is_named():
    assert folded_bin(2, 16, LENGTH) == 32
    assert harmonic_fold(4, 16, LENGTH) == "DC"
    assert harmonic_fold(65, 1, LENGTH) == "fundamental"
    assert harmonic_fold(63, 1, LENGTH) == "fundamental"
    assert harmonic_fold(1, 1, LENGTH) is None
    with pytest.raises(MeasureError, match="folds onto DC"):
        held_harmonic_dbc(tone(16, 0.5), 16, LENGTH, 4)
    with pytest.raises(MeasureError, match="folds onto fundamental"):
        held_harmonic_dbc(tone(1, 0.5), 1, LENGTH, 65)
    with pytest.raises(MeasureError, match="not a harmonic"):
        held_harmonic_dbc(tone(1, 0.5), 1, LENGTH, 1)


def cubic_record(signal_bin, amplitude, a1, a3):
    held = tone(signal_bin, amplitude, 0.4)
    return a1 * held + a3 * held ** 3


def test_third_harmonic_of_a_cubic():
    # a3 x^3 of A sin puts a3 A^3 / 4 at 3f and a1 A + 3 a3 A^3 / 4 at f, folded here from bin 39 to 25
    amplitude, a1, a3 = 0.5, 1.0, -0.02
    expected = 20 * np.log10(abs(a3) * amplitude ** 2 / abs(4 * a1 + 3 * a3 * amplitude ** 2))
    samples = cubic_record(13, amplitude, a1, a3)
    assert held_harmonic_dbc(samples, 13, LENGTH, 3) == pytest.approx(expected, abs=1e-9)
    assert largest_spur_bin(samples, 13, LENGTH) == 25
    assert sfdr_db(samples, 13, LENGTH) == pytest.approx(-expected, abs=1e-9)


@pytest.mark.parametrize("signal_bin", [3, 7, 13, 19, 25, 31])
def test_known_harmonics_read_at_their_folded_bins(signal_bin):
    levels = {2: -63.0, 3: -57.0, 5: -71.0}
    samples = tone(signal_bin, 0.5, 0.3) + 0.01
    for order, level in levels.items():
        samples = samples + tone(folded_bin(order, signal_bin, LENGTH), 0.5 * dbc(level), 0.2 * order)
    for order, level in levels.items():
        assert held_harmonic_dbc(samples, signal_bin, LENGTH, order) == pytest.approx(level, abs=1e-6)
    assert largest_spur_bin(samples, signal_bin, LENGTH) == folded_bin(3, signal_bin, LENGTH)
    assert sfdr_db(samples, signal_bin, LENGTH) == pytest.approx(57.0, abs=1e-6)


def test_harmonic_at_nyquist_is_not_doubled():
    # Bin 1 of 64 has its 32nd harmonic at the Nyquist bin, read at its true size
    samples = tone(1, 0.5) + 0.5 * dbc(-60) * (-1.0) ** INDEX
    assert held_harmonic_dbc(samples, 1, LENGTH, 32) == pytest.approx(-60.0, abs=1e-6)
    assert largest_spur_bin(samples, 1, LENGTH) == 32


@pytest.mark.parametrize("second, third", [(-55.0, -62.0), (-62.0, -55.0)])
def test_largest_spur_bin_either_order(second, third):
    samples = tone(7, 0.5) + tone(14, 0.5 * dbc(second)) + tone(21, 0.5 * dbc(third), 0.7)
    assert largest_spur_bin(samples, 7, LENGTH) == (14 if second > third else 21)


def test_harmonics_of_a_clean_tone_or_a_bad_record_raise():
    with pytest.raises(MeasureError, match="no spur"):
        largest_spur_bin(np.zeros(LENGTH), 7, LENGTH)
    with pytest.raises(MeasureError, match="no signal"):
        held_harmonic_dbc(np.zeros(LENGTH), 7, LENGTH, 3)
    samples = tone(7, 0.5)
    samples[5] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        held_harmonic_dbc(samples, 7, LENGTH, 3)
    with pytest.raises(MeasureError):
        held_harmonic_dbc(tone(7, 0.5)[:63], 7, LENGTH, 3)


# ------------------------------------------------------------------------------
# Sine fit and sample error
# ------------------------------------------------------------------------------

FREQUENCY = 15.625e6
TIMES     = INDEX * PERIOD


def test_fit_sine_recovers_amplitude_phase_offset():
    samples = 0.4 * np.sin(2 * np.pi * FREQUENCY * TIMES + 0.3) - 0.05
    amplitude, phase, offset, residuals = fit_sine(TIMES, samples, FREQUENCY)
    assert amplitude == pytest.approx(0.4, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(-0.05, abs=1e-12)
    assert np.max(np.abs(residuals)) < 1e-12


def test_sample_error_of_one_bad_sample():
    samples = 0.5 * np.sin(2 * np.pi * FREQUENCY * TIMES + 0.3)
    samples[17] += 0.01
    # The fit takes up 3/N of a lone error, and full scale is 1 V peak-to-peak
    expected = 100 * 0.01 * (1 - 3 / LENGTH) / 1.0
    assert sample_error_pct(TIMES, samples, FREQUENCY) == pytest.approx(expected, rel=2e-3)


def test_sample_error_of_flat_samples_raises():
    with pytest.raises(MeasureError, match="amplitude"):
        sample_error_pct(TIMES, np.full(LENGTH, 0.2), FREQUENCY)


def test_fit_sine_too_few_samples_raises():
    with pytest.raises(MeasureError):
        fit_sine(TIMES[:2], TIMES[:2], FREQUENCY)


# ------------------------------------------------------------------------------
# Hold change
# ------------------------------------------------------------------------------

FIRST_EDGE = 2e-9
EARLY      = 275e-12
LATE       = 425e-12
RECORD     = np.arange(0, 70e-9, 1e-12)


def sine(time):
    return 0.5 * np.sin(2 * np.pi * FREQUENCY * time)


def test_hold_change_of_clean_hold_is_zero():
    value = track_and_hold(RECORD, sine, FIRST_EDGE, PERIOD)
    figure = hold_change_pct(RECORD, value, FIRST_EDGE, PERIOD, EARLY, LATE, LENGTH, 1.0)
    assert figure == pytest.approx(0.0, abs=1e-9)


def test_hold_change_with_edge_off_by_half_period():
    value = track_and_hold(RECORD, sine, FIRST_EDGE, PERIOD)
    figure = hold_change_pct(RECORD, value, FIRST_EDGE + PERIOD / 2, PERIOD, EARLY, LATE, LENGTH, 1.0)
    assert figure > 0.5


def test_hold_change_of_ramp_that_never_holds():
    value = 1e8 * RECORD
    figure = hold_change_pct(RECORD, value, FIRST_EDGE, PERIOD, EARLY, LATE, LENGTH, 2.0)
    assert figure == pytest.approx(100 * 1e8 * 150e-12 / 2.0, rel=1e-6)


def test_hold_change_of_sine_that_never_holds():
    figure = hold_change_pct(RECORD, sine(RECORD), FIRST_EDGE, PERIOD, EARLY, LATE, LENGTH, 1.0)
    slope = 0.5 * 2 * np.pi * FREQUENCY
    assert figure == pytest.approx(100 * slope * 150e-12, rel=5e-3)


def test_hold_change_swapped_readings_raise():
    with pytest.raises(MeasureError, match="before"):
        hold_change_pct(RECORD, sine(RECORD), FIRST_EDGE, PERIOD, LATE, EARLY, LENGTH, 1.0)


# ------------------------------------------------------------------------------
# SFDR at two read instants
# ------------------------------------------------------------------------------

def drifting_holds(start_dbc, end_dbc):
    # Each hold carries a third-harmonic spur whose size moves linearly
    # from start_dbc at the edge to end_dbc one period later
    index = np.clip(np.floor((RECORD - FIRST_EDGE) / PERIOD), 0, None)
    phase = (RECORD - FIRST_EDGE) / PERIOD - index
    spur = dbc(start_dbc) + (dbc(end_dbc) - dbc(start_dbc)) * phase
    angle = 2 * np.pi * index / LENGTH
    return 0.5 * np.sin(SIGNAL_BIN * angle) + 0.5 * spur * np.sin(29 * angle)


@pytest.mark.parametrize("start, end", [(-50.0, -70.0), (-70.0, -50.0)])
def test_read_spread_of_drifting_spur_either_direction(start, end):
    value = drifting_holds(start, end)
    early, late, spread = read_spread_db(RECORD, value, FIRST_EDGE, PERIOD, 0.2e-9, 0.45e-9, LENGTH, SIGNAL_BIN)
    expected = [-20 * np.log10(dbc(start) + (dbc(end) - dbc(start)) * read) for read in (0.2, 0.45)]
    assert early == pytest.approx(expected[0], abs=0.05)
    assert late == pytest.approx(expected[1], abs=0.05)
    assert spread == pytest.approx(abs(expected[1] - expected[0]), abs=0.1)
    assert spread > 2


def test_read_spread_of_steady_hold_is_zero():
    value = drifting_holds(-60.0, -60.0)
    early, late, spread = read_spread_db(RECORD, value, FIRST_EDGE, PERIOD, 0.2e-9, 0.45e-9, LENGTH, SIGNAL_BIN)
    assert early == pytest.approx(60.0, abs=0.05)
    assert spread == pytest.approx(0.0, abs=1e-6)


def test_read_spread_swapped_readings_raise():
    with pytest.raises(MeasureError, match="before"):
        read_spread_db(RECORD, sine(RECORD), FIRST_EDGE, PERIOD, 0.45e-9, 0.2e-9, LENGTH, SIGNAL_BIN)
