# ==============================================================================
# transfer.py    DC transfer fit, test-mode gain and offset
# ==============================================================================

import numpy as np

from measure import MeasureError

TESTMODE_LOW  = -0.5
TESTMODE_HIGH = 0.5


def transfer_curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} inputs against {len(y)} outputs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite value in the transfer curve")
    return x, y


def line_fit(x, y, low, high):
    x, y = transfer_curve(x, y)

    inside = (x >= low) & (x <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {low} and {high}")
    if np.ptp(x[inside]) == 0:
        raise MeasureError(f"no spread of input between {low} and {high}")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    return float(slope), float(intercept)


def testmode_gain(vin, vout):
    slope, _ = line_fit(vin, vout, TESTMODE_LOW, TESTMODE_HIGH)
    return slope


def input_offset_mv(vin, vout):
    slope, intercept = line_fit(vin, vout, TESTMODE_LOW, TESTMODE_HIGH)
    if slope == 0:
        raise MeasureError("zero test-mode gain leaves the offset undefined")
    return -intercept / slope * 1000


def gain_error_pct(testmode, sampled):
    if not (np.isfinite(testmode) and np.isfinite(sampled)) or sampled == 0:
        raise MeasureError(f"cannot compare test-mode gain {testmode} with sampled gain {sampled}")
    return float(100 * abs(testmode / sampled - 1))


def harmonic_dbc(vin, vout, amplitude, order, points=64):
    # A full-scale sine read through the static transfer curve
    vin, vout = transfer_curve(vin, vout)
    if len(vin) < 3:
        raise MeasureError("transfer curve needs three points or more")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer input must rise monotonically")
    if amplitude <= 0 or -amplitude < vin[0] or amplitude > vin[-1]:
        raise MeasureError(f"amplitude {amplitude} V lies outside the sweep {vin[0]} to {vin[-1]} V")
    if not 2 <= order < points // 2:
        raise MeasureError(f"harmonic {order} outside 2 to {points // 2 - 1}")

    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(amplitude * np.cos(phase), vin, vout)))
    if spectrum[1] == 0:
        raise MeasureError("no fundamental through the transfer curve")
    return float(20 * np.log10(max(spectrum[order], 1e-300) / spectrum[1]))
