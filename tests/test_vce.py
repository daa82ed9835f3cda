# ==============================================================================
# test_vce.py    Tests of the largest collector-emitter voltage
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.netlist import hbts
from measure.spicedata import read_table
from measure.vce import largest_vce

NAMES = ["time", "v(c1)", "v(e1)", "v(c2)", "e2"]
TWO_DEVICES = [("xa", "c1", "e1"), ("xb", "c2", "e2")]

# Largest v(xdut.mid_n) - v(xdut.tail), printed by ngspice itself when the record was made
TINY_VCE = 2.038971


def table(first, second):
    time = np.linspace(0, 1, 5)
    return np.column_stack([time, first + 0 * time, 0 * time, second * np.sin(np.pi * time), 0 * time])


@pytest.mark.parametrize("first, second, expected", [(1.2, 1.4, (1.4, "xb")), (1.4, 1.2, (1.4, "xa"))])
def test_largest_vce_either_order(first, second, expected):
    value, path = largest_vce(NAMES, table(first, second), TWO_DEVICES)
    assert (round(value, 12), path) == expected


def test_ground_emitter_reads_zero_volts():
    value, path = largest_vce(NAMES, table(0.5, 0.3), [("xg", "c1", "0")])
    assert (value, path) == (0.5, "xg")


def test_missing_node_raises():
    with pytest.raises(MeasureError, match="xdut.absent"):
        largest_vce(NAMES, table(1.0, 1.0), [("xa", "c1", "xdut.absent")])


def test_tiny_record_from_ngspice(cases):
    names, data = read_table(cases / "tiny_record.dat")
    value, path = largest_vce(names, data, hbts([cases / "tiny_top.spice"], "tiny_top"))
    assert path == "xdut.xpair.xq1"
    assert value == pytest.approx(TINY_VCE, abs=2e-6)


def test_tiny_hierarchy_through_ngspice(cases, tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib"
    if shutil.which("ngspice") is None or not models.is_file():
        pytest.skip("ngspice or the IHP SG13G2 PDK is not installed")

    root = Path(__file__).resolve().parent.parent
    probes = tmp_path / "probes.inc"
    subprocess.run([sys.executable, root / "scripts/probes.py", cases / "tiny_top.spice",
                    "--top", "tiny_top", "--output", probes, "--nets", "vcc", "0", "inp", "inn", "outp", "outn"],
                   check=True)
    deck = tmp_path / "tiny.sp"
    deck.write_text(f"""* tiny hierarchy record
.lib {models} hbt_typ
.include {cases / "tiny_top.spice"}
.include {probes}
vcc vcc 0 3.3
vp inp 0 sin(2.0 0.3 10meg)
vn inn 0 sin(2.0 -0.3 10meg)
xdut vcc 0 inp inn outp outn tiny_top
.control
set num_threads=1
tran 2n 100n
set wr_singlescale
set wr_vecnames
wrdata {tmp_path / "record.dat"} all
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck], check=True, capture_output=True, cwd=tmp_path, timeout=120)
    names, data = read_table(tmp_path / "record.dat")
    value, path = largest_vce(names, data, hbts([cases / "tiny_top.spice"], "tiny_top"))
    assert path == "xdut.xpair.xq1"
    assert value == pytest.approx(TINY_VCE, abs=2e-6)
