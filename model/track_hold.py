# ==============================================================================
# track_hold.py    Held samples, SFDR and SNDR of the track-and-hold model
# ==============================================================================

import json
from dataclasses import asdict, dataclass, fields
from math import exp

import numpy as np

from measure import MeasureError, sampling
from measure.noise import BOLTZMANN, KELVIN
from measure.sampling import held_harmonic_dbc, sfdr_db
from model import ModelError
from model.terms import evaluate, follow, sndr_db

PERIOD     = 1e-9
SAMPLES    = 64
FULL_SCALE = 0.5
READ_DELAY = 0.375e-9
STEP       = 1e-12
SEF_STEPS  = 2
SETTLE     = 8
CHARGE     = 1.602176634e-19


@dataclass
class Half:
    """One side of the differential path, as polynomials in rising order.

    A curve's argument is the differential input, or a node's distance from
    its level at zero input (V). The other side is the same with the input
    negated, so the model has no mismatch.
    """
    level_zero:      float   # L at zero input (V)
    hold_zero:       float   # hold node at zero input (V)
    buffer:          list    # L against the differential input
    buffer_delay:    list    # delay at L (s) against L, negative for a lead
    follower:        list    # hold node in track against L, at DC
    output:          list    # output against the hold node
    sef_current:     float   # SEF emitter current in track (A)
    sef_capacitance: float   # charged by the SEF (F)
    hold_tau:        float   # pole from the SEF emitter to the hold node (s)


@dataclass
class Parameters:
    corner:      str
    temp_c:      float
    first_read:  float   # pedestal reading after the edge (s)
    half:        Half
    pedestal:    list    # held minus tracked output at the first read, against the tracked output
    drift:       list    # output slope after the first read (V/s), against the tracked output
    feedthrough: list    # [frequency, real, imaginary] of output over input in hold
    noise_v:     float   # held noise, differential rms (V)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        names = [field.name for field in fields(Half)]
        try:
            data = json.loads(text)
            if set(data["half"]) != set(names):
                raise ModelError(f"the half circuit does not hold exactly {', '.join(names)}")
            half = Half(**data["half"])
            parameters = cls(**{**{field.name: data[field.name] for field in fields(cls)}, "half": half})
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            raise ModelError(f"model parameters are garbled: {error!r}") from None
        parameters.check()
        return parameters

    def check(self):
        for name in ("temp_c", "first_read", "noise_v"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"{name} is {value!r}")
        if not 0 < self.first_read < READ_DELAY or self.noise_v < 0:
            raise ModelError(f"bad first read {self.first_read} or noise {self.noise_v}")
        try:
            table = np.asarray(self.feedthrough, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("feedthrough is not a table of numbers") from None
        if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
            raise ModelError("feedthrough must be rows of rising frequency, real and imaginary part")
        for name in ("sef_current", "sef_capacitance", "hold_tau"):
            value = getattr(self.half, name)
            if not isinstance(value, (int, float)) or not 0 < value < np.inf:
                raise ModelError(f"{name} is {value!r}")
        # The emitter takes explicit steps, which need its time constant
        emitter_tau = self.half.sef_capacitance * thermal_voltage(self.temp_c) / self.half.sef_current
        if emitter_tau < 2 * STEP / SEF_STEPS:
            raise ModelError(f"the SEF emitter's time constant {emitter_tau:.3g} s is shorter than two steps")
        curves = [(name, getattr(self.half, name)) for name in ("buffer", "buffer_delay", "follower", "output")]
        for name, value in [*curves, ("pedestal", self.pedestal), ("drift", self.drift)]:
            try:
                values = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"{name} is not numeric") from None
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} is empty or not finite")


def feedthrough_ratio(parameters, frequency):
    """Output over input in hold, interpolated in magnitude and phase against log frequency."""
    table = np.asarray(parameters.feedthrough, dtype=float)
    if not table[0, 0] <= frequency <= table[-1, 0]:
        raise ModelError(f"feedthrough is known from {table[0, 0]:.4g} to {table[-1, 0]:.4g} Hz, "
                         f"not at {frequency:.4g} Hz")
    ratio = table[:, 1] + 1j * table[:, 2]
    where = np.log(table[:, 0])
    magnitude = np.interp(np.log(frequency), where, np.abs(ratio))
    phase = np.interp(np.log(frequency), where, np.unwrap(np.angle(ratio)))
    return magnitude * np.exp(1j * phase)


# ------------------------------------------------------------------------------
# One half circuit
# ------------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def tracked(half, tone, times, thermal):
    """Hold node of one half circuit in track, for an input tone(t) known at every instant.

    L follows the buffer's static curve with a delay that moves with its
    level, so it holds a lag or a lead alike. The delay is taken at the
    undelayed level, which changes L only to second order. The SEF's
    emitter current is exponential in its base-emitter drive against the
    constant tail I_T, and charges the capacitance C on the emitter side.
    The hold node follows the emitter through its own pole:

        L(t) = buffer(x(t - d(L)))
        C dV_E/dt = I_T (exp((follower(L) - V_E)/V_T) - 1)
        tau_H dV_H/dt = V_E - V_H
    """
    undelayed = evaluate(half.buffer, tone(times))
    delays = evaluate(half.buffer_delay, undelayed - half.level_zero)
    levels = evaluate(half.buffer, tone(times - delays))
    # Plain floats, because numpy is slow on one number at a time
    drives = evaluate(half.follower, levels - half.level_zero).tolist()
    current, hold_tau = half.sef_current, half.hold_tau
    substep = STEP / SEF_STEPS
    charge = substep / half.sef_capacitance

    emitter = hold = drives[0]
    nodes = np.empty(len(times))
    nodes[0] = hold
    for index in range(1, len(times)):
        start, end = drives[index - 1], drives[index]
        for part in range(SEF_STEPS):
            # Midpoint step of the emitter, exact step of the hold node
            drive = start + (end - start) * (part + 0.5) / SEF_STEPS
            middle = emitter + current * (exp((drive - emitter) / thermal) - 1) * charge / 2
            reached_emitter = emitter + current * (exp((drive - middle) / thermal) - 1) * charge
            hold = follow(hold, emitter, reached_emitter, hold_tau, substep)
            emitter = reached_emitter
        nodes[index] = hold
    return nodes


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def held_samples(parameters, frequency, amplitude=FULL_SCALE, read_delay=READ_DELAY):
    """Differential output at each read, for a sine of this frequency at the input.

    Each half circuit tracks the input through its delay, its poles and its
    static curves. At the edge the output takes the pedestal and the drift up
    to the read, and feedthrough adds the input at the read instant.
    """
    if not frequency > 0 or not amplitude > 0 or not read_delay >= parameters.first_read:
        raise ModelError(f"bad tone {frequency}, amplitude {amplitude} or read delay {read_delay}")
    steps = int(round(PERIOD / STEP))
    times = np.arange(-SETTLE * steps, SAMPLES * steps + 1) * STEP
    edge_index = (SETTLE + 1 + np.arange(SAMPLES)) * steps
    half = parameters.half
    thermal = thermal_voltage(parameters.temp_c)
    outputs = []
    for sign in (1, -1):
        def tone(instants):
            return sign * amplitude * np.sin(2 * np.pi * frequency * instants)
        edges = tracked(half, tone, times, thermal)[edge_index]
        outputs.append(evaluate(half.output, edges - half.hold_zero))
    output = outputs[0] - outputs[1]
    output = output + evaluate(parameters.pedestal, output) + evaluate(parameters.drift, output) * (
        read_delay - parameters.first_read)

    instants = (np.arange(SAMPLES) + 1) * PERIOD + read_delay
    phasor = feedthrough_ratio(parameters, frequency) * amplitude
    leak = np.abs(phasor) * np.sin(2 * np.pi * frequency * instants + np.angle(phasor))
    return output + leak


# ------------------------------------------------------------------------------
# Figures against frequency
# ------------------------------------------------------------------------------

def coherent_bin(frequency):
    try:
        return sampling.coherent_bin(frequency, PERIOD, SAMPLES)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def figures(parameters, frequency):
    signal_bin = coherent_bin(frequency)
    samples = held_samples(parameters, frequency)
    result = {
        "sfdr_db": sfdr_db(samples, signal_bin, SAMPLES),
        "sndr_db": sndr_db(samples, signal_bin, parameters.noise_v),
    }
    for order in (2, 3, 5):
        result[f"hd{order}_dbc"] = held_harmonic_dbc(samples, signal_bin, SAMPLES, order)
    return result
