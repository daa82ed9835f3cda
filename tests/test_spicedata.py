# ==============================================================================
# test_spicedata.py    Tests of the wrdata table reader
# ==============================================================================

import pytest

from measure import MeasureError
from measure.spicedata import column, read_table, voltage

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
