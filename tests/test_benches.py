# ==============================================================================
# test_benches.py    Tests of the bench figure helpers
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import (BIAS_NODE, NYQUIST_TONE, UNIT_OHM, analysis_temperature, figure_from_log, hold, hold_gain,
                             load_noise_nv, load_resistor, offset, sampled_density, sampling_devices)
from test_spicedata import write_raw

LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
track_gain = 0.571
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
c_hold_ff = 1158.7
"""


def test_temperature_read_from_every_analysis():
    assert analysis_temperature(LOG) == 85.0


def test_temperatures_that_disagree_fail():
    with pytest.raises(MeasureError):
        analysis_temperature(LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_missing_temperature_fails():
    with pytest.raises(MeasureError):
        analysis_temperature("track_gain = 0.571\n")


def test_figure_read_by_exact_name():
    assert figure_from_log(LOG, "track_gain") == pytest.approx(0.571)
    assert figure_from_log(LOG, "c_hold_ff") == pytest.approx(1158.7)


def test_figure_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        figure_from_log(LOG, "track")
    with pytest.raises(MeasureError):
        figure_from_log(LOG + "track_gain = 0.6\n", "track_gain")
    with pytest.raises(MeasureError):
        figure_from_log("track_gain = nan-ish\n", "track_gain")


# ------------------------------------------------------------------------------
# Load resistor of the noise bench
# ------------------------------------------------------------------------------

# The top cell as a schematic, whose blocks are subcircuits of their own
HIERARCHY = """.subckt channel vcc vss inp inn clkp clkn tm outp outn vbn vbn_ptat vcasc vcasc_hold
.ends channel
.subckt track_hold vcc vss inp inn clkp clkn tm outp outn
Xch vcc vss inp inn clkp clkn tm outp outn vbn vbn_ptat vcasc vcasc_hold channel
.ends track_hold
"""

CELLS = HIERARCHY + """* input_buffer, extracted
.subckt input_buffer vcc vss inp inn outp outn vbn vbn_ptat vcasc
X8 ea1 sa1 vss rppd l=1.27u w=4u b=0
X23 vcc outn vss rppd l=3.88u w=4u b=0
X64 outp vcc vss rppd l=3.88u w=4u b=0
Cw0 outn vss 1.2e-15
.ends input_buffer
"""


def noise_folder(tmp_path, cells=CELLS, frequencies=(1e6, 1e8, 1e9)):
    (tmp_path / "cells.spice").write_text(cells)
    names = ["frequency", "onoise_n.xdut.xch.xin.x64.nr1", "onoise_n.xdut.xch.xin.x23.nr1"]
    rows = [[f, 9e-9, 2.5e-9 if f == 1e8 else 7e-9] for f in frequencies]
    write_raw(tmp_path / "noise_parts.raw", names, rows)
    return tmp_path


def test_load_found_by_its_nets_in_either_order(tmp_path):
    assert load_noise_nv(noise_folder(tmp_path)) == pytest.approx(2.5)
    swapped = CELLS.replace("X23 vcc outn", "X23 outn vcc")
    assert load_noise_nv(noise_folder(tmp_path, swapped)) == pytest.approx(2.5)


def test_schematic_load_name_kept(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("X23 ", "XRLP "))
    assert load_resistor(tmp_path / "cells.spice") == ("xrlp", "xdut.xch.xin")


def test_load_found_in_flat_extraction(tmp_path):
    flat = """.subckt track_hold vcc vss inp inn clkp clkn tm outp outn
X3 xch_xin_ea1 xch_xin_sa1 vss rppd l=1.27u w=4u b=0
X9 vcc xch_ln vss rppd l=8.02u w=8u b=0
X12 xch_lp vcc vss rppd l=8.02u w=8u b=0
.ends track_hold
"""
    (tmp_path / "cells.spice").write_text(flat)
    assert load_resistor(tmp_path / "cells.spice") == ("x9", "xdut")


@pytest.mark.parametrize("cells", [
    CELLS.replace("X23 vcc outn", "X23 vcc outp"),
    CELLS.replace("X8 ea1 sa1", "X8 outn vcc"),
    CELLS.replace("input_buffer", "output_buffer"),
])
def test_no_single_load_raises(tmp_path, cells):
    with pytest.raises(MeasureError):
        load_noise_nv(noise_folder(tmp_path, cells))


def test_record_without_100_mhz_or_raw_raises(tmp_path):
    with pytest.raises(MeasureError, match="no point"):
        load_noise_nv(noise_folder(tmp_path, frequencies=(1e6, 1.2e8, 1e9)))
    (tmp_path / "noise_parts.raw").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        load_noise_nv(tmp_path)


# ------------------------------------------------------------------------------
# Sampled part of the track noise
# ------------------------------------------------------------------------------

SWITCH = HIERARCHY + """* sample_switch, extracted
.subckt sample_switch vcc vss inp inn holdp holdn ck_track ck_hold vbn vbn_ptat vcasc_hold
X65 holdn en vss rppd l=0.88u w=2u b=0
X125 ep holdp vss rppd l=0.88u w=2u b=0
X7 skp vss vss rppd l=15.3u w=1u b=0
X161 holdp holdp inn vss npn13g2 nx=2
""" + "".join(f"X{170 + k} c inp ep vss npn13g2 nx=2\n" for k in range(4)) + \
    "".join(f"X{180 + k} c inn en vss npn13g2 nx=2\n" for k in range(4)) + """XQTP ep ck_track tp vss npn13g2 nx=4
.ends sample_switch
"""
SEFS = [f"x{170 + k}" for k in range(4)] + [f"x{180 + k}" for k in range(4)]


def track_noise_folder(tmp_path, cells=SWITCH, sef=1e-9, damper=2e-9, total=5e-9):
    (tmp_path / "cells.spice").write_text(cells)
    names = ["frequency", "onoise_spectrum", "onoise_q.xdut.xch.xsw.x161.qnpn13g2", "onoise_n.xdut.xch.xsw.x7.nr1"]
    names += [f"onoise_q.xdut.xch.xsw.{name}.qnpn13g2" for name in SEFS]
    names += ["onoise_n.xdut.xch.xsw.x65.nr1", "onoise_n.xdut.xch.xsw.x125.nr1"]
    rows = [[f, total, 3e-9, 3e-9] + [sef] * 8 + [damper] * 2 for f in (1e6, 1e9)]
    write_raw(tmp_path / "noise_parts.raw", names, rows)
    return tmp_path


def test_sef_and_damper_taken_out_by_power(tmp_path):
    frequency, sampled = sampled_density(track_noise_folder(tmp_path))
    # 25 - 8 * 1 - 2 * 4 = 9, in (nV/rtHz)^2
    assert frequency.tolist() == [1e6, 1e9]
    assert sampled == pytest.approx([3e-9, 3e-9], rel=1e-9)


def test_sampling_devices_found_by_nets_either_order(tmp_path):
    swapped = SWITCH.replace("X65 holdn en", "X65 en holdn")
    frequency, sampled = sampled_density(track_noise_folder(tmp_path, swapped))
    assert sampled == pytest.approx([3e-9, 3e-9], rel=1e-9)


def test_sampling_devices_found_in_flat_extraction(tmp_path):
    flat = """.subckt track_hold vcc vss inp inn clkp clkn tm outp outn
X65 xch_hn xch_xsw_en vss rppd l=0.88u w=2u b=0
X125 xch_xsw_ep xch_hp vss rppd l=0.88u w=2u b=0
X7 xch_xsw_skp vss vss rppd l=15.3u w=1u b=0
X161 xch_hp xch_hp xch_ln vss npn13g2 nx=2
""" + "".join(f"X{170 + k} xch_xsw_c xch_lp xch_xsw_ep vss npn13g2 nx=2\n" for k in range(4)) + \
        "".join(f"X{180 + k} xch_xsw_c xch_ln xch_xsw_en vss npn13g2 nx=2\n" for k in range(4)) + """.ends track_hold
"""
    (tmp_path / "cells.spice").write_text(flat)
    assert sampling_devices(tmp_path / "cells.spice") == (SEFS, ["x65", "x125"], "xdut")


@pytest.mark.parametrize("cells", [
    SWITCH.replace("X170 c inp ep", "X170 c inp en"),
    SWITCH.replace("X65 holdn en", "X65 holdn ep"),
    SWITCH.replace("sample_switch", "output_buffer"),
])
def test_sampling_devices_miscounted_raise(tmp_path, cells):
    with pytest.raises(MeasureError):
        sampled_density(track_noise_folder(tmp_path, cells))


def test_parts_larger_than_total_raise(tmp_path):
    with pytest.raises(MeasureError, match="exceed"):
        sampled_density(track_noise_folder(tmp_path, total=3e-9))


# Offset bench
# ------------------------------------------------------------------------------

def write_offset_run(folder, offset_v, bias_a=50e-6):
    sweep = np.linspace(-0.25, 0.25, 101)
    vin = 2 * sweep
    vout = 0.6 * (vin - offset_v)
    rows = np.column_stack([sweep, 2.2 + sweep, 2.2 - sweep, 1.3 + vout / 2, 1.3 - vout / 2])
    header = "v-sweep v(inp) v(inn) v(outp) v(outn)"
    np.savetxt(folder / "offset_dc.dat", rows, header=header, comments="")
    time = np.linspace(0, 20e-9, 5)
    np.savetxt(folder / "offset_tran.dat", np.column_stack([time, np.full(5, bias_a * UNIT_OHM)]),
               header=f"time v({BIAS_NODE})", comments="")


def test_offset_read_with_its_sign(tmp_path):
    write_offset_run(tmp_path, 0.004)
    figures = offset(tmp_path)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["testmode_gain"] == pytest.approx(0.6)
    assert figures["bias_ua"] == pytest.approx(50.0)

    write_offset_run(tmp_path, -0.004, bias_a=25e-6)
    figures = offset(tmp_path)
    assert figures["offset_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["bias_ua"] == pytest.approx(25.0)


def test_offset_without_its_transient_fails(tmp_path):
    write_offset_run(tmp_path, 0.004)
    (tmp_path / "offset_tran.dat").unlink()
    with pytest.raises(MeasureError):
        offset(tmp_path)


def test_offset_with_a_garbled_sweep_fails(tmp_path):
    write_offset_run(tmp_path, 0.004)
    text = (tmp_path / "offset_dc.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[3], "nan")
    (tmp_path / "offset_dc.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        offset(tmp_path)


# ------------------------------------------------------------------------------
# Hold gain bench
# ------------------------------------------------------------------------------

def write_tran(path, time, applied, output):
    """A whole-macro transient record: differential input and output about
    their common modes, and the bias cell's reference at its 367 uA."""
    rows = np.column_stack([time, 2.2 + applied / 2, 2.2 - applied / 2, 1.3 + output / 2, 1.3 - output / 2,
                            np.full(len(time), 367e-6 * UNIT_OHM)])
    header = f"time v(inp) v(inn) v(outp) v(outn) v({BIAS_NODE})"
    np.savetxt(path, rows, header=header, comments="")


def write_hold_gain_run(folder, testmode=0.6, sampled=0.603, levels=(0.4, -0.4), step=5.45e-9):
    vin = np.array(levels)
    vout = testmode * vin
    rows = np.column_stack([vin / 2, 2.2 + vin / 2, 2.2 - vin / 2, 1.3 + vout / 2, 1.3 - vout / 2])
    np.savetxt(folder / "hold_gain_dc.dat", rows, header="v-sweep v(inp) v(inn) v(outp) v(outn)", comments="")

    # Held output reads sampled gain times the applied level; between the
    # holds it carries a large swing that no read may see
    time = np.arange(0, 10.5e-9 + 1e-12, 5e-12)
    applied = np.where(time < step, levels[0], levels[1])
    phase = (time % 1e-9) / 1e-9
    output = np.where((phase > 0.1) & (phase < 0.45), sampled * applied, 5.0)
    write_tran(folder / "hold_gain_tran.dat", time, applied, output)


def test_hold_gain_against_test_mode_both_ways(tmp_path):
    write_hold_gain_run(tmp_path, testmode=0.6, sampled=0.603)
    figures = hold_gain(tmp_path)
    assert figures["sampled_gain"] == pytest.approx(0.603)
    assert figures["testmode_gain"] == pytest.approx(0.6)
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 - 0.6 / 0.603))
    assert figures["bias_ua"] == pytest.approx(367.0)

    write_hold_gain_run(tmp_path, testmode=0.6, sampled=0.588)
    assert hold_gain(tmp_path)["gain_error_pct"] == pytest.approx(100 * (0.6 / 0.588 - 1))


def test_hold_gain_levels_in_either_order(tmp_path):
    write_hold_gain_run(tmp_path, sampled=0.612, levels=(-0.4, 0.4))
    assert hold_gain(tmp_path)["sampled_gain"] == pytest.approx(0.612)


def test_hold_gain_without_a_record_or_with_one_level_fails(tmp_path):
    write_hold_gain_run(tmp_path)
    (tmp_path / "hold_gain_tran.dat").unlink()
    with pytest.raises(MeasureError):
        hold_gain(tmp_path)

    write_hold_gain_run(tmp_path, levels=(0.4, 0.4))
    with pytest.raises(MeasureError):
        hold_gain(tmp_path)


# ------------------------------------------------------------------------------
# Hold bench
# ------------------------------------------------------------------------------

def write_hold_run(folder, tran=1e-3, held=5e-4, balanced=5e-4, opened=5e-4, track=0.5, end=10.5e-9):
    """A resting hold: the output carries tran times the pin input, and the
    AC runs print the held gains; every figure is referred to track."""
    gains = {"track_gain": track, "held_gain": held * track, "balanced_gain": balanced * track,
             "open_gain": opened * track}
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in gains.items()))
    time = np.arange(0, end + 1e-12, 10e-12)
    applied = 0.5 * np.sin(2 * np.pi * NYQUIST_TONE * time)
    output = tran * track * applied
    write_tran(folder / "hold_tran.dat", time, applied, output)


def test_hold_reads_the_worst_resting_state(tmp_path):
    write_hold_run(tmp_path)
    figures = hold(tmp_path)
    assert figures["feedthrough_tran_db"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["feedthrough_ac_db"] == pytest.approx(20 * np.log10(5e-4))
    assert figures["feedthrough_db"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(367.0)

    for key, worse in (("held", "feedthrough_ac_db"), ("balanced", "feedthrough_balanced_db"),
                       ("opened", "feedthrough_open_db")):
        write_hold_run(tmp_path, **{key: 10 ** (-45 / 20)})
        figures = hold(tmp_path)
        assert figures["feedthrough_db"] == pytest.approx(-45.0)
        assert figures[worse] == pytest.approx(-45.0)


def test_hold_without_a_read_or_a_long_enough_record_fails(tmp_path):
    write_hold_run(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("open_gain", "opened"))
    with pytest.raises(MeasureError):
        hold(tmp_path)

    write_hold_run(tmp_path, end=6e-9)
    with pytest.raises(MeasureError):
        hold(tmp_path)

    write_hold_run(tmp_path, held=0.0)
    with pytest.raises(MeasureError):
        hold(tmp_path)
