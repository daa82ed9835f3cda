# ==============================================================================
# benches.py    Figures of the track-and-hold benches
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.clock import crossing, falling, rising, smallest_where, value_at
from measure.netlist import block_view, hbts, read_library
from measure.noise import hold_noise_uv, integrate_density
from measure.report import main
from measure.sampling import (coherent_bin, fit_sine, harmonic_fold, held_harmonic_dbc, held_samples, hold_change_pct,
                               largest_spur_bin, read_spread_db, sample_error_pct, sfdr_db)
from measure.spicedata import column, read_raw, read_table, voltage
from measure.transfer import gain_error_pct, harmonic_dbc, input_offset_mv, testmode_gain
from measure.vce import largest_vce

# ------------------------------------------------------------------------------
# Sampling grid
# ------------------------------------------------------------------------------

# Track-to-hold edges fall on whole nanoseconds at the clock pins. The first
# 16 periods let the bias and the hold nodes settle.
PERIOD       = 1e-9
FIRST_EDGE   = 16e-9
READ_DELAY   = 0.375e-9
EARLY_READ   = 0.275e-9
LATE_READ    = 0.425e-9
FIRST_READ   = 0.200e-9
LAST_READ    = 0.450e-9
SAMPLES      = 64
SLOW_TONE    = 15.625e6
NYQUIST_TONE = 484.375e6
FULL_SCALE   = 0.5

LOAD_FREQUENCY = 100e6

TOP       = "track_hold"
TOP_NETS  = ["vcc", "0", "inp", "inn", "clkp", "clkn", "tm", "outp", "outn"]
# The reference sink's current, from the drop on its unit source resistor at
# the resistor's typical value: an extraction renumbers the sink itself
BIAS_NODE  = "xdut.xbias_sref"
UNIT_OHM   = 272.0

# Held reads of the hold_gain bench, three at each DC level: edges 3 to 5 ns
# before the input steps, 8 to 10 ns after it
HOLD_GAIN_EDGES = (3e-9, 8e-9)
HOLD_GAIN_READS = 3

# TM input levels of the pin table
TM_LOW  = 0.8
TM_HIGH = 2.0


def macro_hbts(folder):
    return hbts([folder / "cells.spice"], TOP, "xdut", TOP_NETS)


def differential(names, table, positive, negative):
    return voltage(names, table, positive) - voltage(names, table, negative)


def bias_ua(names, table):
    return float(voltage(names, table, BIAS_NODE)[-1]) / UNIT_OHM * 1e6


def supply_power_mw(names, table, vdd, start):
    time = table[:, 0]
    current = -column(names, table, "vcc#branch")
    window = time >= start
    if window.sum() < 2:
        raise MeasureError("supply record ends before the measuring window")
    energy = np.trapezoid(current[window], time[window])
    return vdd * energy / (time[window][-1] - time[window][0]) * 1e3


def sfdr_tone():
    """Tone of the sfdr bench and its bin: the deck's 484.375 MHz unless a run sets tone."""
    text = os.environ.get("SIGNOFF_TONE")
    if text is None:
        frequency = NYQUIST_TONE
    else:
        try:
            frequency = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_TONE is {text!r}") from None
    return frequency, coherent_bin(frequency, PERIOD, SAMPLES)


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name} is {text!r}") from None


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sfdr(folder):
    frequency, signal_bin = sfdr_tone()
    names, table = read_table(folder / "sfdr_tran.dat")
    time = table[:, 0]
    output = differential(names, table, "outp", "outn")

    samples = held_samples(time, output, FIRST_EDGE, PERIOD, READ_DELAY, SAMPLES)
    instants = FIRST_EDGE + np.arange(SAMPLES) * PERIOD + READ_DELAY
    amplitude = fit_sine(instants, samples, frequency)[0]
    vce, _ = largest_vce(names, table, macro_hbts(folder))
    first, last, spread = read_spread_db(time, output, FIRST_EDGE, PERIOD, FIRST_READ, LAST_READ, SAMPLES,
                                         signal_bin)

    # A harmonic that folds onto DC or the fundamental is not printed
    harmonics = {f"hd{order}_dbc": held_harmonic_dbc(samples, signal_bin, SAMPLES, order)
                 for order in (2, 3, 5) if not harmonic_fold(order, signal_bin, SAMPLES)}

    return {
        "sfdr_db":         sfdr_db(samples, signal_bin, SAMPLES),
        "sfdr_200ps_db":   first,
        "sfdr_450ps_db":   last,
        "sfdr_spread_db":  spread,
        "hold_change_pct": hold_change_pct(time, output, FIRST_EDGE, PERIOD, EARLY_READ, LATE_READ,
                                           SAMPLES, 2 * amplitude),
        "output_vpp":      2 * amplitude,
        "vce_max_v":       vce,
        "power_mw":        supply_power_mw(names, table, corner_value("VDD"), FIRST_EDGE),
        "bias_ua":         bias_ua(names, table),
        "signal_bin":      signal_bin,
        **harmonics,
        "spur_bin":        largest_spur_bin(samples, signal_bin, SAMPLES),
    }


def overdrive(folder):
    names, table = read_table(folder / "overdrive_tran.dat")
    vce, _ = largest_vce(names, table, macro_hbts(folder))
    return {"vce_max_v": vce, "bias_ua": bias_ua(names, table)}


def function(folder):
    names, table = read_table(folder / "function_dc.dat")
    vin = differential(names, table, "inp", "inn")
    vout = differential(names, table, "outp", "outn")
    gain_dc = testmode_gain(vin, vout)
    offset = input_offset_mv(vin, vout)
    vce_dc, _ = largest_vce(names, table, macro_hbts(folder))

    names, table = read_table(folder / "function_tran.dat")
    time = table[:, 0]
    instants = FIRST_EDGE + np.arange(SAMPLES) * PERIOD + READ_DELAY
    held = held_samples(time, differential(names, table, "outp", "outn"),
                        FIRST_EDGE, PERIOD, READ_DELAY, SAMPLES)
    applied = held_samples(time, differential(names, table, "inp", "inn"),
                           FIRST_EDGE, PERIOD, READ_DELAY, SAMPLES)
    gain_sampled = fit_sine(instants, held, SLOW_TONE)[0] / fit_sine(instants, applied, SLOW_TONE)[0]
    vce_tran, _ = largest_vce(names, table, macro_hbts(folder))

    return {
        "sample_error_pct": sample_error_pct(instants, held, SLOW_TONE),
        "gain_error_pct":   gain_error_pct(gain_dc, gain_sampled),
        "testmode_gain":    gain_dc,
        "sampled_gain":     gain_sampled,
        "offset_mv":        offset,
        "vce_max_v":        max(vce_dc, vce_tran),
        "bias_ua":          bias_ua(names, table),
    }


def hold_gain(folder):
    names, table = read_table(folder / "hold_gain_dc.dat")
    vin = differential(names, table, "inp", "inn")
    vout = differential(names, table, "outp", "outn")
    if len(vin) != 2 or vin[0] == vin[1]:
        raise MeasureError(f"hold_gain_dc.dat holds {len(vin)} test-mode points, expected two levels")
    gain_dc = float((vout[1] - vout[0]) / (vin[1] - vin[0]))

    names, table = read_table(folder / "hold_gain_tran.dat")
    time = table[:, 0]
    output = differential(names, table, "outp", "outn")
    applied = differential(names, table, "inp", "inn")
    held, level = [], []
    for first_edge in HOLD_GAIN_EDGES:
        held.append(held_samples(time, output, first_edge, PERIOD, READ_DELAY, HOLD_GAIN_READS).mean())
        level.append(held_samples(time, applied, first_edge, PERIOD, READ_DELAY, HOLD_GAIN_READS).mean())
    if level[0] == level[1]:
        raise MeasureError("the clocked run holds one input level only")
    gain_sampled = float((held[1] - held[0]) / (level[1] - level[0]))

    return {
        "gain_error_pct": gain_error_pct(gain_dc, gain_sampled),
        "testmode_gain":  gain_dc,
        "sampled_gain":   gain_sampled,
        "bias_ua":        bias_ua(names, table),
    }


def offset_sweep(folder):
    """Offset and gain of the offset bench's test-mode DC sweep."""
    names, table = read_table(folder / "offset_dc.dat")
    vin = differential(names, table, "inp", "inn")
    vout = differential(names, table, "outp", "outn")
    return {"offset_mv": input_offset_mv(vin, vout), "testmode_gain": testmode_gain(vin, vout)}


def offset(folder):
    figures = offset_sweep(folder)

    names, table = read_table(folder / "offset_tran.dat")
    figures["bias_ua"] = bias_ua(names, table)
    return figures


def hold(folder):
    """Feedthrough with the clock resting in hold: the worst of four reads.

    The full-scale tone from the resting operating point is read over four
    tone periods from 2 ns, and AC runs about the resting operating point
    read the clock held by the generator, balanced and with its pins open.
    Each is the output at the tone over the input at the pins, referred to
    the track-mode gain at the same frequency.
    """
    start = 2e-9
    stop = start + 4 / NYQUIST_TONE
    log = (folder / "run.log").read_text()
    track_gain = figure_from_log(log, "track_gain")
    if not track_gain > 0:
        raise MeasureError(f"track gain is {track_gain}")

    names, table = read_table(folder / "hold_tran.dat")
    time = table[:, 0]
    window = (time >= start) & (time <= stop)
    if time[-1] < stop or window.sum() < 20:
        raise MeasureError("hold record does not cover the feedthrough window")
    output = fit_sine(time[window], differential(names, table, "outp", "outn")[window], NYQUIST_TONE)[0]
    applied = fit_sine(time[window], differential(names, table, "inp", "inn")[window], NYQUIST_TONE)[0]

    def decibels(gain):
        if not gain > 0:
            raise MeasureError(f"held gain is {gain}")
        return 20 * np.log10(gain / track_gain)

    reads = {
        "feedthrough_tran_db":     decibels(output / applied),
        "feedthrough_ac_db":       decibels(figure_from_log(log, "held_gain")),
        "feedthrough_balanced_db": decibels(figure_from_log(log, "balanced_gain")),
        "feedthrough_open_db":     decibels(figure_from_log(log, "open_gain")),
    }
    return {
        "feedthrough_db": max(reads.values()),
        **reads,
        "bias_ua":        bias_ua(names, table),
    }


def noise(folder):
    log = (folder / "run.log").read_text()
    c_hold = figure_from_log(log, "c_hold_ff") * 1e-15
    temp_c = analysis_temperature(log)

    frequency, sampled = sampled_density(folder)
    track = integrate_density(frequency, sampled, 50e9)
    names, table = read_table(folder / "noise_hold.dat")
    held = integrate_density(table[:, 0], column(names, table, "onoise_spectrum"), 5e9)

    return {
        "hold_noise_uv":  hold_noise_uv(track, c_hold, temp_c, held),
        "track_noise_uv": track * 1e6,
        "output_noise_uv": held * 1e6,
        "load_noise_nv":  load_noise_nv(folder),
    }


def sampled_density(folder):
    # The SEF and R_d are left out because the sampling is counted as 2kT/C_h.
    # An extraction renumbers them, so they are found by their nets.
    sefs, dampers, path = sampling_devices(folder / "cells.spice")
    names, table = read_raw(folder / "noise_parts.raw")
    parts = [f"onoise_q.{path}.{name}.qnpn13g2" for name in sefs]
    parts += [f"onoise_n.{path}.{name}.nr1" for name in dampers]
    removed = sum(column(names, table, part) ** 2 for part in parts)
    remainder = column(names, table, "onoise_spectrum") ** 2 - removed
    if np.any(remainder < 0) or not np.all(np.isfinite(remainder)):
        raise MeasureError("the SEF and R_d parts exceed the total track noise")
    return column(names, table, "frequency"), np.sqrt(remainder)


def sampling_devices(cells):
    """SEF units and R_d of the switch, and the path that ngspice names them under."""
    instances, path = block_view(cells, "sample_switch")
    sefs = [instance.name.lower() for instance in instances
            if instance.subckt == "npn13g2" and tuple(instance.nodes[:3]) in (("c", "inp", "ep"), ("c", "inn", "en"))]
    dampers = [instance.name.lower() for instance in instances
               if instance.subckt == "rppd" and sorted(instance.nodes[:2]) in (["ep", "holdp"], ["en", "holdn"])]
    if len(sefs) != 8 or len(dampers) != 2:
        raise MeasureError(f"{cells}: sample_switch has {len(sefs)} SEF units and {len(dampers)} R_d, "
                           "expected 8 and 2")
    return sefs, dampers, path


def load_noise_nv(folder):
    # An extracted block renumbers its resistors, so the load is found by its nets
    name, path = load_resistor(folder / "cells.spice")
    names, table = read_raw(folder / "noise_parts.raw")
    frequency = column(names, table, "frequency")
    at = int(np.argmin(np.abs(frequency - LOAD_FREQUENCY)))
    if abs(frequency[at] / LOAD_FREQUENCY - 1) > 1e-3:
        raise MeasureError(f"noise record has no point at {LOAD_FREQUENCY:.4g} Hz")
    density = column(names, table, f"onoise_n.{path}.{name}.nr1")[at]
    if not np.isfinite(density) or density < 0:
        raise MeasureError(f"load noise density is {density}")
    return float(density) * 1e9


def load_resistor(cells):
    """The input buffer's outn load, and the path that ngspice names it under."""
    instances, path = block_view(cells, "input_buffer")
    loads = [instance.name for instance in instances
             if instance.subckt == "rppd" and sorted(instance.nodes[:2]) == ["outn", "vcc"]]
    if len(loads) != 1:
        raise MeasureError(f"{cells}: input_buffer has {len(loads)} rppd from vcc to outn")
    return loads[0], path


def analysis_temperature(log):
    # ngspice states the temperature of every analysis it runs
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if len(temperatures) != 1:
        raise MeasureError(f"run.log names {len(temperatures)} analysis temperatures")
    return float(temperatures.pop())


def figure_from_log(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise MeasureError(f"run.log has {len(values)} lines for {name}")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"run.log: {name} is {values[0].strip()!r}") from None


def clock_dc(folder):
    devices = macro_hbts(folder)

    def lines(names, table):
        return differential(names, table, "xdut.xch_ck_track", "xdut.xch_ck_hold")

    # clock both ways, then TM up with the clock balanced, in one slow ramp
    names, table = read_table(folder / "clock_dc_sweep.dat")
    sweep = lines(names, table)
    pins = differential(names, table, "clkp", "clkn")
    generator = voltage(names, table, "ckd")
    tm = voltage(names, table, "tm")
    rise, fall = rising(generator), falling(generator)
    # TM carries a few microvolts of the clock's edges while the clock moves,
    # which is not its rise
    tm_rise = rising(tm) & (generator == 0)
    vce = [largest_vce(names, table, devices)[0]]
    figures = {
        "clk_rise_mv": crossing(pins[rise], sweep[rise]) * 1e3,
        "clk_fall_mv": crossing(pins[fall], sweep[fall]) * 1e3,
        "tm_rise_v":   crossing(tm[tm_rise], sweep[tm_rise]),
    }

    # hold with a balanced clock and with TM below VIL, track with TM above VIH
    holds = [-value_at(generator[part], sweep[part], 0.0) for part in (rise, fall)]
    holds.append(smallest_where(-sweep[tm_rise], tm[tm_rise] <= TM_LOW, "at TM below VIL"))
    tracks = [smallest_where(sweep[tm_rise], tm[tm_rise] >= TM_HIGH, "at TM above VIH")]

    # TM ramped up and down with the clock balanced, and the clock pins open.
    # Hold is read in the last nanosecond of each run, after TM has settled.
    for record in ("ramp", "open"):
        names, table = read_table(folder / f"clock_dc_{record}.dat")
        difference = lines(names, table)
        settled = table[:, 0] >= table[-1, 0] - 1e-9
        holds.append(smallest_where(-difference, settled, "in the last nanosecond"))
        vce.append(largest_vce(names, table, devices)[0])
        if record == "ramp":
            tm = voltage(names, table, "tm")
            tracks.append(smallest_where(difference, tm >= TM_HIGH, "at TM above VIH"))

    figures["hold_margin_v"] = min(holds)
    figures["tm_track_margin_v"] = min(tracks)
    figures["vce_max_v"] = max(vce)
    figures["bias_ua"] = bias_ua(names, table)
    return figures


def clock_window(folder):
    names, table = read_table(folder / "clock_window.dat")
    time = table[:, 0]
    cases = sorted(int(found.group(1)) for found in (re.fullmatch(r"(?:v\()?ckt(\d+)\)?", name) for name in names)
                   if found)
    if not cases:
        raise MeasureError("clock_window.dat holds no case")

    # Settled lines in the last 150 ps of each phase, cycles 3 to 7, and the
    # track-to-hold edge at 5 ns
    track = np.zeros(len(time), dtype=bool)
    hold = np.zeros(len(time), dtype=bool)
    for cycle in range(3, 8):
        start = cycle * PERIOD
        track |= (time >= start + 0.80e-9) & (time <= start + 0.95e-9)
        hold |= (time >= start + 0.30e-9) & (time <= start + 0.45e-9)
    edge = (time >= 4.9e-9) & (time <= 5.3e-9)

    margins, delays, vce = [], [], []
    for case in cases:
        lines = differential(names, table, f"ckt{case}", f"ckh{case}")
        pins = differential(names, table, f"clkp{case}", f"clkn{case}")
        margins.append(min(smallest_where(lines, track, "in track"), smallest_where(-lines, hold, "in hold")))
        delays.append((crossing(time[edge], lines[edge]) - crossing(time[edge], pins[edge])) * 1e12)
        nets = ["vccb", "0", f"clkp{case}", f"clkn{case}", "0", f"ckt{case}", f"ckh{case}", "vbn"]
        devices = hbts([folder / "cells.spice"], "clock_buffer", f"xcase{case}", nets)
        vce.append(largest_vce(names, table, devices)[0])

    return {
        "swing_min_v":  min(margins),
        "delay_min_ps": min(delays),
        "delay_max_ps": max(delays),
        "vce_max_v":    max(vce),
    }


def input_buffer(folder):
    figures = {}
    for name, temperature in (("dc", ""), ("cold", "_cold"), ("hot", "_hot")):
        names, table = read_table(folder / f"input_buffer_{name}.dat")
        vin = differential(names, table, "inp", "inn")
        vout = differential(names, table, "outp", "outn")
        figures[f"hd3{temperature}_dbc"] = harmonic_dbc(vin, vout, FULL_SCALE, 3)
        if name == "dc":
            full = np.abs(vin) <= FULL_SCALE
            tails = [voltage(names, table, f"xdut.{node}") for node in ("sa1", "sa2", "sb1", "sb2")]
            cascodes = [column(names, table, side) for side in ("cascp", "cascn")]
            figures["gain"] = testmode_gain(vin, vout)
            figures["tail_min_v"] = float(min(tail.min() for tail in tails))
            figures["cascode_min_ma"] = float(min(current[full].min() for current in cascodes)) * 1e3
    return figures


BENCHES = {"input_buffer": input_buffer, "sfdr": sfdr, "overdrive": overdrive, "function": function, "hold": hold,
           "hold_gain": hold_gain, "noise": noise, "clock_dc": clock_dc, "clock_window": clock_window, "offset": offset}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.benches {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    main(BENCHES[sys.argv[1]])
