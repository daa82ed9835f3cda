# ==============================================================================
# test_spicedata.py    Tests of the wrdata table reader
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.spicedata import column, read_raw, read_table, voltage

# Header as ngspice 45 writes it for `wrdata f v(xdut.xsw.n) V(OUT) in`
NGSPICE_TABLE = """\
 time            v(xdut.xsw.n)   V(OUT)          in             \n\
 0.00000000e+00  1.00000000e+00  2.00000000e+00 -3.00000000e+00 \n\
 1.00000000e-10  1.50000000e+00  2.50000000e+00 -3.50000000e+00 \n\
"""


def write(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    return path


def test_reads_ngspice_header_and_values(tmp_path):
    names, table = read_table(write(tmp_path, NGSPICE_TABLE))
    assert names == ["time", "v(xdut.xsw.n)", "v(out)", "in"]
    assert table.shape == (2, 4)
    assert column(names, table, "V(out)").tolist() == [2.0, 2.5]
    assert column(names, table, "in").tolist() == [-3.0, -3.5]


def test_voltage_takes_either_name_form_and_ground(tmp_path):
    names, table = read_table(write(tmp_path, NGSPICE_TABLE))
    assert voltage(names, table, "xdut.xsw.n").tolist() == [1.0, 1.5]
    assert voltage(names, table, "in").tolist() == [-3.0, -3.5]
    assert voltage(names, table, "0").tolist() == [0.0, 0.0]


def test_repeated_scale_of_wrdata_all_is_dropped(cases):
    names, table = read_table(cases / "tiny_record.dat")
    assert names.count("time") == 1
    assert table.shape[1] == len(names) == 8


def test_repeated_name_with_other_data_raises(tmp_path):
    path = write(tmp_path, " frequency v(out) v(out)\n 1 0.5 0.1\n 2 0.4 0.2\n")
    with pytest.raises(MeasureError, match="twice"):
        read_table(path)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" time v(out)\n", "no data"),
    (" time v(out)\n 0 1\n 1\n", "values under"),
    (" time v(out)\n 0 1\n 1 2 3\n", "values under"),
    (" time v(out)\n 0 1\n 1 abc\n", "not a number"),
    (" time v(out)\n 0 nan\n", "non-finite"),
])
def test_garbled_table_raises(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_absent_column_raises(tmp_path):
    names, table = read_table(write(tmp_path, NGSPICE_TABLE))
    with pytest.raises(MeasureError, match="no column"):
        column(names, table, "v(outp)")
    with pytest.raises(MeasureError, match="no column"):
        voltage(names, table, "xdut.mid")


# ------------------------------------------------------------------------------
# Binary rawfile
# ------------------------------------------------------------------------------

def write_raw(path, names, rows, flags="real", declared=None):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names) if declared is None else declared}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_raw_names_with_spaces_and_values(tmp_path):
    path = write_raw(tmp_path / "parts.raw", ["frequency", "onoise_n.x1.nr1", "onoise_n.x1.nr1_body 1/f noise"],
                     [[1e6, 2e-9, 1e-12], [1e8, 3e-9, 5e-13]])
    names, table = read_raw(path)
    assert names == ["frequency", "onoise_n.x1.nr1", "onoise_n.x1.nr1_body 1/f noise"]
    assert column(names, table, "onoise_n.x1.nr1").tolist() == [2e-9, 3e-9]
    assert column(names, table, "frequency").tolist() == [1e6, 1e8]


def test_raw_garbled_or_missing_raises(tmp_path):
    rows = [[1e6, 2e-9], [1e8, 3e-9]]
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "missing.raw")
    with pytest.raises(MeasureError, match="flags"):
        read_raw(write_raw(tmp_path / "complex.raw", ["frequency", "v"], rows, flags="complex"))
    with pytest.raises(MeasureError, match="declared"):
        read_raw(write_raw(tmp_path / "count.raw", ["frequency", "v"], rows, declared=3))
    path = write_raw(tmp_path / "cut.raw", ["frequency", "v"], rows)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="values"):
        read_raw(path)
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(MeasureError, match="binary"):
        read_raw(tmp_path / "text.raw")
