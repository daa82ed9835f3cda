# ==============================================================================
# test_netlist.py    Tests of the subcircuit reader and HBT lister
# ==============================================================================

import pytest

from measure import MeasureError
from measure.netlist import hbts, read_library

# Node names as ngspice 45 lists them for the tiny hierarchy under xdut
TINY_HBTS = [
    ("xdut.xpair.xq1", "xdut.mid_n", "xdut.tail"),
    ("xdut.xpair.xq2", "xdut.mid_p", "xdut.tail"),
    ("xdut.xqt",       "xdut.tail",  "0"),
    ("xdut.xqb",       "xdut.base",  "0"),
    ("xdut.xfp.xqf",   "vcc",        "outp"),
    ("xdut.xfn.xqf",   "vcc",        "outn"),
]


def write(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def test_tiny_hierarchy_hbts(cases):
    assert hbts([cases / "tiny_top.spice"], "tiny_top") == TINY_HBTS


def test_file_named_twice_is_read_once(cases):
    devices = hbts([cases / "tiny_top.spice", cases / "tiny_pair.spice"], "TINY_TOP", "XDUT")
    assert devices == TINY_HBTS


def test_ports_follow_the_bench_nets(cases):
    nets = ["vdd", "0", "in_p", "in_n", "out_p", "out_n"]
    devices = hbts([cases / "tiny_top.spice"], "tiny_top", "x1", nets)
    assert devices[4] == ("x1.xfp.xqf", "vdd", "out_p")
    assert devices[0] == ("x1.xpair.xq1", "x1.mid_n", "x1.tail")


def test_parameters_continuations_and_comments(cases):
    library, _ = read_library([cases / "tiny_top.spice"])
    assert library["tiny_top"].ports == ["vcc", "vss", "inp", "inn", "outp", "outn"]
    assert library["tiny_top"].params == {"bias": "20k"}
    assert library["tiny_follower"].params == {"load": "5k"}
    follower = library["tiny_top"].instances[3]
    assert (follower.name, follower.subckt, follower.params) == ("xfp", "tiny_follower", {"load": "4k"})
    first = library["tiny_pair"].instances[0]
    assert (first.name, first.nodes, first.subckt) == ("xq1", ["outn", "inp", "tail", "vss"], "npn13g2")
    assert library["tiny_follower"].instances[0].subckt == "npn13g2"


def test_global_and_gnd_nodes(tmp_path):
    path = write(tmp_path, ".global vbias\n.subckt cell a\nxq a vbias gnd 0 npn13G2\nxr Mid a vbias rppd\n.ends\n")
    assert hbts([path], "cell", "xdut") == [("xdut.xq", "a", "0")]


@pytest.mark.parametrize("text, message", [
    (".subckt cell a b\nxq a b mystery\n.ends\n", "undefined subcircuit mystery"),
    (".subckt cell a b\nxq a b b npn13G2\n.ends\n", "3 nodes, npn13g2 has 4"),
    (".subckt leaf a b\n.ends\n.subckt cell a b\nxl a leaf\n.ends\n", "1 nodes, leaf has 2"),
    (".subckt cell a b\nxq a b b 0 npn13G2\n", "has no .ends"),
    (".ends\n", "without .subckt"),
    (".subckt cell a b\nxs a b cell\n.ends\n", "instantiates itself"),
    (".include absent.spice\n", "no such file"),
])
def test_bad_netlist_raises(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        hbts([write(tmp_path, text)], "cell")


def test_undefined_top_raises(cases):
    with pytest.raises(MeasureError, match="not defined"):
        hbts([cases / "tiny_top.spice"], "track_hold")


def test_first_definition_kept_as_ngspice_does(tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text(".subckt cell a b\nX1 a b 0 npn13G2\n.ends cell\n"
                    ".subckt cell a b\nX2 b a 0 npn13G2\n.ends cell\n")
    library, _ = read_library([deck])
    assert [instance.name for instance in library["cell"].instances] == ["x1"]
