# ==============================================================================
# blocks.py    Model parameters from the block simulations
# ==============================================================================

import numpy as np

from measure import MeasureError
from measure.spicedata import read_table, voltage
from model import ModelError
from model.terms import fit_polynomial, phase_delay
from model.track_hold import Half, Parameters, thermal_voltage

# Nodes of the half circuit that the model keeps
LEVEL  = "xdut.xch_lp"
HOLD   = "xdut.xch_hp"
OUTPUT = "outp"

BUFFER_DEGREE   = 7
FOLLOWER_DEGREE = 3
OUTPUT_DEGREE   = 3
DELAY_DEGREE    = 2
HOLD_DEGREE     = 3

# The hold bench reads the last of each three holds of a level
HOLD_EDGES = 18e-9 + 3e-9 * np.arange(7)
TRACKED    = -5e-12
FIRST_READ = 200e-12
READ       = 375e-12
TRACK_TONE = 484.375e6


def _table(path):
    try:
        return read_table(path)
    except (MeasureError, OSError) as error:
        raise ModelError(str(error)) from None


def _echoed(log, keyword, count):
    """Rows of numbers from lines that start with the keyword."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"garbled {keyword} line: {line.strip()!r}") from None
        if len(values) != count or not np.all(np.isfinite(values)):
            raise ModelError(f"{keyword} line holds {len(values)} numbers, expected {count}: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ModelError(f"no {keyword} lines in the log")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Track bench: static curves, delay, poles and feedthrough
# ------------------------------------------------------------------------------

def static_curves(path):
    """Static input-buffer, follower and output-buffer curves, TM high."""
    names, table = _table(path)
    sweep = table[:, 0]
    vin = voltage(names, table, "inp") - voltage(names, table, "inn")
    if not vin.min() < 0 < vin.max():
        raise ModelError("the static sweep does not cross zero input")
    level, hold, output = (voltage(names, table, node) for node in (LEVEL, HOLD, OUTPUT))
    if np.any(np.diff(vin) <= 0):
        raise ModelError("the static sweep's input does not rise")
    level_zero = float(np.interp(0, vin, level))
    hold_zero = float(np.interp(0, vin, hold))
    return {
        "sweep":      sweep,
        "level":      level,
        "hold":       hold,
        "level_zero": level_zero,
        "hold_zero":  hold_zero,
        "buffer":     fit_polynomial(vin, level, BUFFER_DEGREE),
        "follower":   fit_polynomial(level - level_zero, hold, FOLLOWER_DEGREE),
        "output":     fit_polynomial(hold - hold_zero, output, OUTPUT_DEGREE),
    }


def buffer_delay(log, curves):
    """Delay at L against L, and the transfer from L to the hold node at zero input.

    A track line holds the source level, the frequency and the real and
    imaginary parts of the differential input, L and the hold node of each
    side, positive first.
    """
    rows = _echoed(log, "track", 12)
    zero = rows[rows[:, 0] == 0]
    rows = rows[np.abs(rows[:, 1] / TRACK_TONE - 1) < 1e-6]
    if len(rows) <= DELAY_DEGREE or len(zero) < 2:
        raise ModelError(f"{len(rows)} track lines at {TRACK_TONE:.6g} Hz and {len(zero)} at zero input")
    delays, levels = [], []
    for row in rows:
        delays.append(phase_delay(row[1], complex(row[4], row[5]) / complex(row[2], row[3])))
        levels.append(np.interp(row[0], curves["sweep"], curves["level"]) - curves["level_zero"])
    switch = [(row[1], complex(row[8], row[9]) / complex(row[4], row[5])) for row in zero]
    return {"buffer_delay": fit_polynomial(levels, delays, DELAY_DEGREE), "switch": switch}


def hold_probe(log):
    """Hold-node voltage for 1 A in hold: (frequency, complex)."""
    rows = _echoed(log, "probe", 3)
    if len(rows) != 1:
        raise ModelError(f"{len(rows)} probe lines, expected one")
    return rows[0, 0], complex(rows[0, 1], rows[0, 2])


def sef_current(log):
    """Emitter current of one side's SEF in track, from the operating point.

    A sef line holds one unit's emitter current, which flows out of the
    device and so is negative. The units of both sides are listed.
    """
    currents = [-value for value in _echoed(log, "sef", 1)[:, 0]]
    if len(currents) != 8 or min(currents) <= 0:
        raise ModelError(f"{len(currents)} SEF units with emitter currents {currents}, expected eight positive")
    return sum(currents) / 2


def capacitance(frequency, impedance):
    if not impedance.imag < 0:
        raise ModelError(f"impedance {impedance:.4g} at {frequency:.4g} Hz is not capacitive")
    return -1 / (2 * np.pi * frequency * impedance.imag)


def switch_response(frequency, gain, current, capacitance_, hold_tau, thermal):
    """Linearised switch from L to the hold node:

        H/L = G / ((1 + s C V_T/I_T)(1 + s tau_H))
    """
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s * capacitance_ * thermal / current) * (1 + s * hold_tau))


def switch_terms(log, current, switch, gain, thermal):
    """Capacitance that the SEF charges, and the hold node's own pole.

    The capacitance is what the hold node reads in hold. The pole is the
    one that fits the measured transfer from L to the hold node best, on a
    grid refined three times around its best point.
    """
    total = capacitance(*hold_probe(log))
    frequency = np.array([point for point, _ in switch])
    measured = np.array([ratio for _, ratio in switch])

    def misfit(hold_tau):
        response = switch_response(frequency[:, None], gain, current, total, hold_tau[None, :], thermal)
        return np.max(np.abs(response - measured[:, None]) / np.abs(measured[:, None]), axis=0)

    taus = np.linspace(0, 1e-9, 1001)
    for _ in range(4):
        best = taus[np.argmin(misfit(taus))]
        step = taus[1] - taus[0]
        taus = np.linspace(max(best - step, 0), best + step, 41)
    if not 0 < best < 1e-9:
        raise ModelError(f"the hold node's pole fits at the end of its range ({best:.4g} s)")
    worst = float(misfit(np.array([best]))[0])
    if worst > 0.1:
        raise ModelError(f"the switch model misses the measured transfer by {worst:.1%}")
    return {"sef_capacitance": total, "hold_tau": float(best), "fit_error": worst}


def feedthrough(log):
    """Output over input in hold, against frequency."""
    rows = _echoed(log, "feedthrough", 5)
    applied = rows[:, 1] + 1j * rows[:, 2]
    if np.any(applied == 0):
        raise ModelError("feedthrough line with no input")
    ratio = (rows[:, 3] + 1j * rows[:, 4]) / applied
    return [[float(f), float(r.real), float(r.imag)] for f, r in zip(rows[:, 0], ratio)]


# ------------------------------------------------------------------------------
# Hold bench: pedestal and drift
# ------------------------------------------------------------------------------

def hold_errors(path):
    """Pedestal and drift of the differential output against its tracked value.

    Each level is held after a settled track of itself, so the pedestal
    leaves out what a different previous sample would leave.
    """
    names, table = _table(path)
    time = table[:, 0]
    if time[0] > HOLD_EDGES[0] + TRACKED or time[-1] < HOLD_EDGES[-1] + READ:
        raise ModelError(f"hold record {time[0]:.4g} to {time[-1]:.4g} s misses the reads")
    output = voltage(names, table, "outp") - voltage(names, table, "outn")
    tracked, first, read = (np.interp(HOLD_EDGES + delay, time, output) for delay in (TRACKED, FIRST_READ, READ))
    return {"pedestal": fit_polynomial(tracked, first - tracked, HOLD_DEGREE),
            "drift":    fit_polynomial(tracked, (read - first) / (READ - FIRST_READ), HOLD_DEGREE)}


# ------------------------------------------------------------------------------
# All together
# ------------------------------------------------------------------------------

def parameters(corner, temp_c, track_data, track_log, sef_log, hold_data, noise_v):
    curves = static_curves(track_data)
    track = buffer_delay(track_log, curves)
    current = sef_current(sef_log)
    switch = switch_terms(track_log, current, track["switch"], curves["follower"][1], thermal_voltage(temp_c))
    fit_error = switch.pop("fit_error")
    errors = hold_errors(hold_data)
    half = Half(level_zero=curves["level_zero"], hold_zero=curves["hold_zero"],
                buffer=curves["buffer"].tolist(), buffer_delay=track["buffer_delay"].tolist(),
                follower=curves["follower"].tolist(), output=curves["output"].tolist(), sef_current=current,
                **switch)
    result = Parameters(corner=corner, temp_c=float(temp_c), first_read=FIRST_READ, half=half,
                        pedestal=errors["pedestal"].tolist(), drift=errors["drift"].tolist(),
                        feedthrough=feedthrough(track_log), noise_v=float(noise_v))
    result.check()
    return result, fit_error
