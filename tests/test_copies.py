"""Tests of scripts/copies.py: net resolution through the levels, instance parsing, bad input."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import copies  # noqa: E402
from copies import CopyError, Level  # noqa: E402

CORE = """.subckt core a b vdd vss
xg1 a b n1 vdd vss cell
xg2 n1 b a vdd vss cell
r1 a b 1k
.ends core
"""
CELL = """.subckt cell inp inn out vdd vss
XM1 out inp mid vss sg13_lv_nmos w=2u l=0.5u
XM2 mid inn vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends cell
"""


def levels(inst):
    nets = copies.instances(CORE, "core", "cell")[inst]
    return [Level("xdut", copies.subckt_ports(CORE, "core"), ["top_a", "top_b", "vdd", "0"]),
            Level(inst, copies.subckt_ports(CELL, "cell"), nets)]


def test_nets_resolve_through_each_level():
    assert copies.resolve("mid", levels("xg1")) == "xdut.xg1.mid"
    assert copies.resolve("out", levels("xg1")) == "xdut.n1"
    assert copies.resolve("inp", levels("xg1")) == "top_a"
    assert copies.resolve("out", levels("xg2")) == "top_a"
    assert copies.resolve("vss", levels("xg2")) == "0"


def test_copy_follows_the_right_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    cell = copies.devices(str(path))
    assert cell["xm2"] == ("sg13_lv_nmos", "mid", "inn", "vss", "vss", "w=4u l=1u ng=2")
    lines = copies.copy_lines("g2_m1", "xm1", cell, levels("xg2"))
    assert lines[0] == "ecp_g2_m1_d cp_g2_m1_d 0 top_a 0 1"
    assert lines[1] == "ecp_g2_m1_g cp_g2_m1_g 0 xdut.n1 0 1"
    assert lines[2] == "ecp_g2_m1_s cp_g2_m1_s 0 xdut.xg2.mid 0 1"
    assert lines[-1] == "xcp_g2_m1 cp_g2_m1_d cp_g2_m1_g cp_g2_m1_s cp_g2_m1_b sg13_lv_nmos w=2u l=0.5u"
    assert copies.quantity("g2_m1", "sg13_lv_nmos", "ids") == "@n.xcp_g2_m1.nsg13_lv_nmos[ids]"


def test_bad_input_fails(tmp_path):
    with pytest.raises(CopyError):
        copies.devices(str(tmp_path / "missing.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends\n")
    with pytest.raises(CopyError):
        copies.devices(str(empty))
    with pytest.raises(CopyError):
        copies.instances(CORE, "nocore", "cell")
    with pytest.raises(CopyError):
        Level("x", ["a", "b"], ["n1"])
    with pytest.raises(CopyError):
        copies.copy_lines("t", "xm9", copies.devices(str(tmp_path / "c.spice")) if False else {}, levels("xg1"))


def test_the_transconductor_has_its_cascodes():
    cell = copies.devices()
    assert cell["xmca"][0] == "sg13_lv_pmos" and cell["xmca"][3] == "x1"
    assert cell["xmcb"][3] == "x2"


def test_followed_nets_must_be_in_the_simulated_cell(tmp_path):
    cell = copies.devices()
    shaped = tmp_path / "shaped.spice"
    text = open(copies.CELL).read()
    # the extraction keeps the nets (devices renamed and swapped do not matter)
    shaped.write_text(text.replace("XMCa outp g1 x1 x1", "X7 x1 g1 outp x1"))
    copies.require_nets(str(shaped), cell, ["xmca", "xma1a", "xpo2b"])
    # a net left without its label: a1a is gone
    unlabelled = tmp_path / "unlabelled.spice"
    unlabelled.write_text(re.sub(r"\ba1a\b", "a_12_34#", text))
    with pytest.raises(CopyError, match="a1a"):
        copies.require_nets(str(unlabelled), cell, ["xmca", "xma1a"])
    copies.require_nets(str(unlabelled), cell, ["xmca"])
    with pytest.raises(CopyError):
        copies.require_nets(str(tmp_path / "missing.spice"), cell, ["xmca"])
    with pytest.raises(CopyError):
        copies.require_nets(os.path.join(HERE, "cases", "netlist", "schematic.spice"), cell, ["xmca"])
