# ==============================================================================
# clock.py    Clock-line thresholds and margins from DC sweeps
# ==============================================================================

import numpy as np

from measure import MeasureError


def crossing(sweep, difference):
    sweep = np.asarray(sweep, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if len(sweep) != len(difference) or len(sweep) < 2:
        raise MeasureError("sweep and difference must be equal records of two points or more")

    # A sweep that crosses more than once has no single threshold
    above = difference > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise MeasureError(f"the lines cross {len(changes)} times over the sweep, not once")

    index = changes[0]
    x0, x1 = sweep[index], sweep[index + 1]
    y0, y1 = difference[index], difference[index + 1]
    return float(x0 + (x1 - x0) * (0 - y0) / (y1 - y0))


def value_at(sweep, difference, point):
    sweep = np.asarray(sweep, dtype=float)
    difference = np.asarray(difference, dtype=float)
    order = np.argsort(sweep)
    sweep, difference = sweep[order], difference[order]
    reach = 1e-9 * (sweep[-1] - sweep[0])
    if not sweep[0] - reach <= point <= sweep[-1] + reach:
        raise MeasureError(f"{point} lies outside the sweep from {sweep[0]} to {sweep[-1]}")
    return float(np.interp(point, sweep, difference))


def smallest_where(values, mask, what):
    values = np.asarray(values, dtype=float)[np.asarray(mask, dtype=bool)]
    if len(values) == 0:
        raise MeasureError(f"no point of the sweep {what}")
    return float(values.min())



def _steps(stimulus):
    stimulus = np.asarray(stimulus, dtype=float)
    if len(stimulus) < 2:
        raise MeasureError("a sweep needs two points or more")

    # Each point goes with the step that reaches it, the first with the step
    # after it. Steps below a billionth of the span are a transient's rounding.
    step = np.diff(stimulus)
    step[np.abs(step) <= 1e-9 * np.ptp(stimulus)] = 0
    return np.concatenate([step[:1], step])


def rising(stimulus):
    part = _steps(stimulus) > 0
    if not part.any():
        raise MeasureError("the stimulus never rises")
    return part


def falling(stimulus):
    part = _steps(stimulus) < 0
    if not part.any():
        raise MeasureError("the stimulus never falls")
    return part
