# ==============================================================================
# test_model.py    Tests of the error model against known answers
# ==============================================================================

import copy
import json

import numpy as np
import pytest

from measure.sampling import fit_sine
from model import ModelError
from model.__main__ import main
from model.bench import sfdr_error_db
from model.blocks import (buffer_delay, capacitance, feedthrough, hold_errors, hold_probe, sef_current, switch_response,
                          switch_terms)
from model.terms import single_pole
from model.track_hold import PERIOD, SAMPLES, Half, Parameters, coherent_bin, figures, held_samples, thermal_voltage

SLOW = 15.625e6
FAST = 484.375e6


def linear(**changes):
    """A half circuit with unit gain after the buffer, no delay and poles too fast to matter."""
    half = Half(level_zero=2.9, hold_zero=2.1, buffer=[2.9, 0.3], buffer_delay=[0.0], follower=[2.1, 1.0],
                output=[1.3, 1.0], sef_current=3.2e-3, sef_capacitance=2e-13, hold_tau=1e-15)
    parameters = Parameters(corner="tt", temp_c=27.0, first_read=200e-12, half=half, pedestal=[0.0], drift=[0.0],
                            feedthrough=[[1e6, 0.0, 0.0], [1e10, 0.0, 0.0]], noise_v=0.0)
    for name, value in changes.items():
        setattr(half if hasattr(half, name) else parameters, name, value)
    return parameters


def edge_times():
    return (np.arange(SAMPLES) + 1) * PERIOD


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------


def test_linear_model_gains_and_holds_exactly():
    samples = held_samples(linear(), SLOW)
    expected = 0.6 * 0.5 * np.sin(2 * np.pi * SLOW * edge_times())
    assert samples == pytest.approx(expected, abs=5e-5)


@pytest.mark.parametrize("cubic", [-0.02, 0.02])
def test_cubic_buffer_gives_textbook_hd3(cubic):
    # Each side adds c x^3, so the differential output is 0.6 x + 2 c x^3
    result = figures(linear(buffer=[2.9, 0.3, 0.0, cubic]), SLOW)
    amplitude = 0.5
    expected = 20 * np.log10(abs(2 * cubic) * amplitude ** 3 / 4 / (0.6 * amplitude + 6 * cubic * amplitude ** 3 / 4))
    assert result["hd3_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(-expected, abs=0.01)


@pytest.mark.parametrize("delay", [-20e-12, 30e-12])
def test_constant_delay_shifts_the_phase_and_leaves_sfdr(delay):
    buffer = [2.9, 0.3, 0.0, 0.02]
    plain, delayed = (linear(buffer=buffer, buffer_delay=[value]) for value in (0.0, delay))
    assert figures(delayed, FAST)["sfdr_db"] == pytest.approx(figures(plain, FAST)["sfdr_db"], abs=1e-6)
    shift = fit_sine(edge_times(), held_samples(delayed, FAST), FAST)[1] - fit_sine(
        edge_times(), held_samples(plain, FAST), FAST)[1]
    assert shift == pytest.approx(-2 * np.pi * FAST * delay, abs=1e-6)


@pytest.mark.parametrize("curvature", [-2e-10, 2e-10])
def test_delay_moving_with_the_level_gives_textbook_hd3(curvature):
    # sin(wt - w d2 a^2 sin^2(wt)) carries (w d2 a^2/4) cos(3wt), a = 0.15 V at L
    result = figures(linear(buffer_delay=[0.0, 0.0, curvature]), FAST)
    expected = 20 * np.log10(2 * np.pi * FAST * abs(curvature) * 0.15 ** 2 / 4)
    assert result["hd3_dbc"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("tau", [50e-12, 105e-12])
def test_hold_pole_gives_textbook_phase(tau):
    # The hold node's pole after the SEF emitter's own, C V_T/I_T
    samples = held_samples(linear(hold_tau=tau), FAST)
    amplitude, phase, _, _ = fit_sine(edge_times(), samples, FAST)
    response = single_pole(FAST, tau) * single_pole(FAST, 2e-13 * thermal_voltage(27.0) / 3.2e-3)
    assert amplitude == pytest.approx(0.3 * abs(response), rel=1e-3)
    assert phase == pytest.approx(np.angle(response), abs=2e-3)


@pytest.mark.parametrize("capacitance", [1e-12, 0.5e-12])
def test_sef_charging_current_gives_its_third_harmonic(capacitance):
    # V_T ln(1 + u) on each side, u = C w A cos(wt)/I_T: the cubic term gives
    # V_T u^3/12 over the amplitude A of one side
    side = 0.15
    swing = capacitance * 2 * np.pi * FAST * side / 3.2e-3
    expected = 20 * np.log10(thermal_voltage(27.0) * swing ** 3 / 12 / side)
    assert figures(linear(sef_capacitance=capacitance), FAST)["hd3_dbc"] == pytest.approx(expected, abs=0.2)


def test_pedestal_cubic_adds_its_own_hd3():
    result = figures(linear(pedestal=[0.0, 0.0, 0.0, 0.05]), SLOW)
    output = 0.3
    expected = 20 * np.log10(0.05 * output ** 3 / 4 / (output + 3 * 0.05 * output ** 3 / 4))
    assert result["hd3_dbc"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("slope", [-2e8, 2e8])
def test_drift_acts_until_the_read(slope):
    samples = held_samples(linear(drift=[0.0, slope]), SLOW)
    amplitude = fit_sine(edge_times(), samples, SLOW)[0]
    assert amplitude == pytest.approx(0.3 * (1 + slope * 175e-12), rel=1e-6)


def test_noise_lowers_sndr_and_not_sfdr():
    quiet, noisy = (figures(linear(buffer=[2.9, 0.3, 0.0, 0.0005], noise_v=noise), FAST) for noise in (0.0, 3e-4))
    assert noisy["sfdr_db"] == quiet["sfdr_db"]
    assert noisy["sndr_db"] < quiet["sndr_db"] - 10
    assert noisy["sndr_db"] == pytest.approx(20 * np.log10(0.3 / np.sqrt(2) / 3e-4), abs=0.1)


def test_feedthrough_adds_the_input_at_the_read():
    ratio = 1e-3 * np.exp(0.5j)
    parameters = linear(feedthrough=[[1e6, ratio.real, ratio.imag], [1e10, ratio.real, ratio.imag]])
    leak = held_samples(parameters, SLOW) - held_samples(linear(), SLOW)
    instants = edge_times() + 375e-12
    assert leak == pytest.approx(0.5e-3 * np.sin(2 * np.pi * SLOW * instants + 0.5), abs=1e-12)


@pytest.mark.parametrize("frequency", [16e6, 500e6, 31.25e6, 1e9])
def test_tone_must_be_coherent(frequency):
    with pytest.raises(ModelError):
        coherent_bin(frequency)


# ------------------------------------------------------------------------------
# Parameters as JSON
# ------------------------------------------------------------------------------


def test_parameters_survive_json():
    parameters = linear(buffer=[2.9, 0.3, 0.0, -0.01])
    assert Parameters.from_json(parameters.to_json()) == parameters


@pytest.mark.parametrize("change", [
    lambda data: data.pop("noise_v"),
    lambda data: data["half"].pop("follower"),
    lambda data: data["half"].update(extra=[1.0]),
    lambda data: data.update(noise_v=float("nan")),
    lambda data: data["half"].update(buffer=[]),
    lambda data: data["half"].update(buffer=["a"]),
    lambda data: data["half"].update(buffer_delay=[float("nan")]),
    lambda data: data["half"].update(buffer_tau=data["half"].pop("buffer_delay")),
    lambda data: data.update(feedthrough=[[1e6, 0.0, 0.0]]),
    lambda data: data["half"].update(sef_current=-1e-3),
    lambda data: data["half"].update(sef_capacitance=1e-16),
])
def test_garbled_parameters_are_refused(change):
    data = json.loads(linear().to_json())
    change(data)
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(data))


def test_cut_json_is_refused():
    with pytest.raises(ModelError):
        Parameters.from_json(linear().to_json()[:-10])


def test_command_line_prints_a_row_a_tone(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    path.write_text(linear(buffer=[2.9, 0.3, 0.0, 0.02]).to_json())
    assert main([str(path), "--tone", "484.375", "--tone", "46.875"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[1].split()[0] == "484.375"


def test_command_line_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.json")]) == 1


# ------------------------------------------------------------------------------
# Block records
# ------------------------------------------------------------------------------


def track_log(levels, level_delay, hold_ratio):
    lines = []
    for level in levels:
        for frequency in (FAST, 3 * FAST):
            applied = 1.0 + 0j
            positive = 0.3 * np.exp(-2j * np.pi * frequency * level_delay(level)) * applied
            negative = -0.3 * np.exp(-2j * np.pi * frequency * level_delay(-level)) * applied
            numbers = [applied, positive, negative, positive * hold_ratio(frequency), negative * hold_ratio(frequency)]
            parts = " ".join(f"{value.real:.12g} {value.imag:.12g}" for value in numbers)
            lines.append(f"track {level / 2:g} {frequency:.6g} {parts}")
    return "\n".join(lines) + "\n"


def curves():
    sweep = np.linspace(-0.3, 0.3, 61)
    return {"sweep": sweep, "level": 2.9 + 0.6 * sweep, "hold": 2.1 + 0.6 * sweep, "level_zero": 2.9, "hold_zero": 2.1}


@pytest.mark.parametrize("centre, slope, curvature", [(13e-12, 1e-12, 2e-12), (-8.6e-12, -1e-12, -2e-12)])
def test_buffer_delay_follows_the_level(centre, slope, curvature):
    def law(level):
        return centre + slope * level + curvature * level ** 2

    track = buffer_delay(track_log(np.linspace(-0.5, 0.5, 11), law, lambda frequency: 1.0), curves())
    # The positive side's L sits 0.3 V above its zero for each volt of input
    for level in (-0.4, 0.4):
        assert np.polynomial.polynomial.polyval(0.3 * level, track["buffer_delay"]) == pytest.approx(law(level),
                                                                                                  rel=1e-6)


def test_buffer_delay_refuses_a_quarter_period():
    log = track_log(np.linspace(-0.5, 0.5, 11), lambda level: 0.6e-9, lambda frequency: 1.0)
    with pytest.raises(ModelError, match="is no delay"):
        buffer_delay(log, curves())


@pytest.mark.parametrize("log, message", [("", "no track lines"), ("track 0 4.84375e8 1 0 x\n", "garbled"),
                                          ("track 0 4.84375e8 1 0\n", "expected 12")])
def test_track_log_must_be_whole(log, message):
    with pytest.raises(ModelError, match=message):
        buffer_delay(log, curves())


@pytest.mark.parametrize("hold_tau", [60e-12, 95e-12])
def test_switch_fit_finds_the_hold_pole(hold_tau):
    thermal = thermal_voltage(27.0)

    def ratio(frequency):
        return switch_response(frequency, 0.99, 3.2e-3, 1.2e-12, hold_tau, thermal)

    switch = buffer_delay(track_log(np.linspace(-0.5, 0.5, 11), lambda level: 13e-12, ratio), curves())["switch"]
    probe = f"probe 1e8 0 {-1 / (2 * np.pi * 1e8 * 1.2e-12):.12g}\n"
    terms = switch_terms(probe, 3.2e-3, switch, 0.99, thermal)
    assert terms["hold_tau"] == pytest.approx(hold_tau, rel=1e-3)
    assert terms["sef_capacitance"] == pytest.approx(1.2e-12, rel=1e-9)
    assert terms["fit_error"] < 1e-3


@pytest.mark.parametrize("log", ["", "probe 1e8 0 1\n", "probe 1e8 0 -1\nprobe 1e8 0 -1\n"])
def test_hold_probe_must_be_one_capacitor(log):
    with pytest.raises(ModelError):
        capacitance(*hold_probe(log))


@pytest.mark.parametrize("log", ["sef -1e-3\n" * 7, "sef -1e-3\n" * 7 + "sef 1e-3\n", "sef x\n" * 8])
def test_sef_current_needs_eight_units(log):
    with pytest.raises(ModelError):
        sef_current(log)


def test_sef_current_is_half_the_units():
    assert sef_current("sef -0.8e-3\n" * 8) == pytest.approx(3.2e-3)


def test_feedthrough_is_output_over_input():
    ratio = feedthrough("feedthrough 1e8 2 0 0.002 0.001\nfeedthrough 1e9 1 1 0 0.001\n")
    assert np.array(ratio) == pytest.approx(np.array([[1e8, 1e-3, 0.5e-3], [1e9, 0.5e-3, 0.5e-3]]))


def test_hold_record_must_reach_the_reads(tmp_path):
    path = tmp_path / "model_hold.dat"
    path.write_text("time v(outp) v(outn)\n0 1.3 1.3\n1e-9 1.3 1.3\n")
    with pytest.raises(ModelError, match="misses the reads"):
        hold_errors(path)


def test_missing_hold_record_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        hold_errors(tmp_path / "model_hold.dat")


# ------------------------------------------------------------------------------
# Comparison with the transistors
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("model, transistors", [(78.2, 81.2), (81.2, 78.2)])
def test_sfdr_error_is_absolute(model, transistors):
    assert sfdr_error_db(model, transistors) == pytest.approx(3.0, abs=1e-12)
