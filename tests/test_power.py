"""Tests of scripts/power.py: each block's devices on vdd found by nets, in the schematic and in
a Magic-shaped transconductor."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import magic_shape  # noqa: E402
import power  # noqa: E402
from benchlib import BenchError  # noqa: E402

BLOCKS = ["bias_gen", "transconductor", "input_mux", "neg_gm", "test_comparator", "out_buffer"]


def cells(tmp_path, transconductor=None):
    """All the cells in one netlist, as signoff hands them to a command bench."""
    texts = []
    for name in BLOCKS:
        path = transconductor if name == "transconductor" and transconductor else os.path.join(ROOT, "cells",
                                                                                                 f"{name}.spice")
        with open(path) as stream:
            texts.append(stream.read())
    out = tmp_path / "cells.spice"
    out.write_text("\n".join(texts))
    return str(out)


def test_schematic_devices_on_vdd(tmp_path):
    saves, lets, counts = power.probes(power.circuit_text(cells(tmp_path)))
    assert counts == {"irail": (1, 2), "icell": (12, 10), "ibuf": (1, 2), "icmp": (1, 4), "ineg": (1, 5)}
    assert "let irail = irail + @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]" in lets
    assert "save @n.xdut.xrep.xktn.nsg13_lv_pmos[ids]" in saves
    assert "@n.xdut.xcore.xg_l.xpo2b.nsg13_lv_pmos[ids]" in lets
    assert not re.search(r"xg_in\.x(ma|mc|nm|no|ks|kr)", lets)


def test_magic_shaped_transconductor(tmp_path):
    shaped = tmp_path / "transconductor.spice"
    assert magic_shape.main(["magic_shape.py", os.path.join(ROOT, "cells", "transconductor.spice"),
                             "transconductor", str(shaped)]) == 0
    saves, lets, counts = power.probes(power.circuit_text(cells(tmp_path, str(shaped))))
    # the ten devices on vdd as eighteen fingers (the mirrors have two), half written drain
    # first, and not the dummy on vdd
    assert counts["icell"] == (12, 18)
    names = set(re.findall(r"xdut\.xcore\.xg21\.(x\d+)\.", lets))
    text = shaped.read_text()
    for name in names:
        line = re.search(rf"(?mi)^{name} (\S+) \S+ (\S+) ", text)
        assert (line[1] == "vdd") != (line[2] == "vdd")
    assert {re.search(rf"(?mi)^{n} (\S+) ", text)[1] == "vdd" for n in names} == {True, False}


def test_missing_block_or_netlist_fails(tmp_path):
    text = power.circuit_text(cells(tmp_path))
    with pytest.raises(BenchError):
        power.probes(text.replace(".subckt out_buffer", ".subckt out_buffer_old"))
    with pytest.raises(BenchError):
        power.probes(text.replace("XMSp outp vbp vdd vdd", "XMSp outp vbp vdd2 vdd").replace(
            "XMSn outn vbp vdd vdd", "XMSn outn vbp vdd2 vdd"))
    with pytest.raises(BenchError):
        power.probes(text + "\n.subckt cut a b\n")
    with pytest.raises(BenchError):
        power.circuit_text(str(tmp_path / "missing.spice"))
