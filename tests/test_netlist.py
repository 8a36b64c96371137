"""Tests of scripts/netlist.py: a schematic and its Magic-shaped extraction read by nets."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

CASES = os.path.join(HERE, "cases", "netlist")


def cell(name):
    return netlist.read(os.path.join(CASES, name))[0]["cell"]


def test_numbers():
    assert netlist.number("3u") == pytest.approx(3e-6)
    assert netlist.number("1.02p") == pytest.approx(1.02e-12)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("1000n") == pytest.approx(1e-6)
    assert netlist.number("5f") == pytest.approx(5e-15)
    with pytest.raises(NetlistError):
        netlist.number("u3")
    with pytest.raises(NetlistError):
        netlist.number("8..1")


def test_schematic_reads_with_continuations():
    cells, top = netlist.read(os.path.join(CASES, "schematic.spice"))
    assert cells["cell"].ports == ["inp", "inn", "out", "vdd", "vss"]
    xn1 = next(e for e in cells["cell"].elements if e.name == "xn1")
    assert xn1.nodes == ["a", "inp", "vss", "vss"] and xn1.model == "sg13_lv_nmos"
    assert xn1.size("w") == pytest.approx(2e-6) and xn1.size("l") == pytest.approx(1e-6)
    assert xn1.polarity == "n" and not next(e for e in cells["cell"].elements if e.name == "xcc").is_mos
    assert [e.name for e in top] == ["xdut", "xrep"]


def test_paths_to_every_instance():
    cells, top = netlist.read(os.path.join(CASES, "schematic.spice"))
    assert netlist.instance_paths(cells, top, "cell") == ["xdut.xg1", "xdut.xg2", "xrep"]
    assert netlist.instance_paths(cells, top, "core") == ["xdut"]
    assert netlist.instance_paths(cells, top, "nothere") == []


def test_supply_devices_of_the_schematic():
    picked = netlist.supply_devices(cell("schematic.spice"), "vdd")
    assert [d.name for d in picked] == ["xp1", "xp2"]
    assert netlist.channel_current("xdut.xg1", picked[1]) == "@n.xdut.xg1.xp2.nsg13_lv_pmos[ids]"
    # the far end of the channel narrows the choice
    assert [d.name for d in netlist.supply_devices(cell("schematic.spice"), "vdd", ("out",))] == ["xp2"]
    assert netlist.supply_devices(cell("schematic.spice"), "vdd", ("vc1",)) == []


def test_supply_devices_of_the_extraction_take_every_finger_in_either_order():
    picked = netlist.supply_devices(cell("extracted.spice"), "vdd")
    # X1 is XP2's finger with drain and source exchanged, X7 a dummy (every pin on vdd)
    assert sorted(d.name for d in picked) == ["x1", "x2", "x5"]
    assert sum(d.size("w") for d in picked) == pytest.approx(19e-6)
    assert sorted(d.name for d in netlist.supply_devices(cell("extracted.spice"), "vdd", ("out",))) == ["x1", "x2"]
    assert sorted(d.name for d in netlist.supply_devices(cell("extracted.spice"), "vss")) == ["x10", "x6", "x8", "x9"]


def test_extraction_keeps_its_capacitors():
    caps = [e for e in cell("extracted.spice").elements if e.name.startswith("c")]
    assert [(c.nodes, c.value) for c in caps] == [(["out", "vss"], "4.2f"), (["g", "x1"], "0.31f"),
                                                  (["a", "vss"], "1.1f")]


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.read(os.path.join(CASES, "missing.spice"))
    with pytest.raises(NetlistError):
        netlist.read(os.path.join(CASES, "garbled.spice"))       # cut short: no .ends
    with pytest.raises(NetlistError):
        netlist.parse("+ w=1u\n")
    with pytest.raises(NetlistError):
        netlist.parse(".subckt a p q\n.subckt b p\n.ends\n.ends\n")
    with pytest.raises(NetlistError):
        netlist.parse(".subckt a p q\nx1 sub\n.ends\n")           # an instance without nodes
    cells, top = netlist.parse(".subckt a p q\nr1 p q 1k\n.ends\nx1 n1 a\n")
    with pytest.raises(NetlistError):
        netlist.instance_paths(cells, top, "a")                   # one node for two ports
    with pytest.raises(NetlistError):
        netlist.supply_devices(netlist.parse(".subckt a p q\nx1 p q sg13_lv_nmos w=1u l=1u\n.ends\n")[0]["a"], "p")
