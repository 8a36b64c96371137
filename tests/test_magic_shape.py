"""Tests of scripts/magic_shape.py: the schematic in Magic's shape keeps its circuit."""

import os
import sys
from collections import Counter

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import magic_shape  # noqa: E402
import netlist  # noqa: E402

CASES = os.path.join(HERE, "cases", "netlist")
SCHEMATIC = os.path.join(CASES, "schematic.spice")


def shaped(tmp_path, *flags):
    out = tmp_path / "shaped.spice"
    assert magic_shape.main(["magic_shape.py", *flags, SCHEMATIC, "cell", str(out)]) == 0
    return netlist.read(str(out))[0]["cell"]


def widths(cell):
    """Gate width by (model, gate, bulk, channel nets in either order, l), dummies left out."""
    found = Counter()
    for device in cell.elements:
        if device.is_mos and len(set(device.nodes)) > 1:
            d, g, s, b = device.nodes
            found[(device.model, g, b, frozenset((d, s)), round(device.size("l") * 1e9))] += device.size("w")
    return {key: pytest.approx(value) for key, value in found.items()}


def test_kit_junctions_known_answers():
    assert magic_shape.kit_junctions(3e-6, 1) == pytest.approx((1.02e-12, 1.02e-12, 6.68e-6, 6.68e-6))
    assert magic_shape.kit_junctions(16e-6, 2) == pytest.approx((5.44e-12, 3.04e-12, 33.36e-6, 16.76e-6))


def test_same_circuit_in_fingers(tmp_path):
    original = netlist.read(SCHEMATIC)[0]["cell"]
    cell = shaped(tmp_path)
    assert cell.ports == original.ports
    assert widths(cell) == widths(original)
    xp2 = [d for d in cell.elements if d.is_mos and d.nodes[1] == "a" and "out" in d.nodes]
    assert [d.size("w") for d in xp2] == pytest.approx([8e-6, 8e-6])
    area = sum(d.size("as") + d.size("ad") for d in xp2)
    assert area == pytest.approx(sum(magic_shape.kit_junctions(16e-6, 2)[:2]))
    # renumbered, some written drain and source exchanged, one dummy on vss and one on vdd
    mos = [d for d in cell.elements if d.is_mos]
    assert all(d.name.startswith("x") and d.name[1:].isdigit() for d in cell.elements if d.name.startswith("x"))
    assert any(d.nodes[0] == "vdd" and d.nodes[2] != "vdd" for d in mos)
    assert any(d.nodes[2] == "vdd" and d.nodes[0] != "vdd" for d in mos)
    dummies = sorted(d.nodes[0] for d in mos if len(set(d.nodes)) == 1)
    assert dummies == ["vdd", "vss"]
    # the wire load is a plain capacitor
    assert not any(d.model == "cparasitic" for d in cell.elements)
    assert [(c.nodes, c.value) for c in cell.elements if c.name.startswith("c")] == [(["out", "vss"], "5f")]


def test_wide_single_device_cut_only_on_request(tmp_path):
    text = ".subckt a d g s b\nXW d g s b sg13_lv_nmos w=12u l=1u\n.ends\n"
    cell = netlist.parse(text)[0]["a"]
    assert len([x for x in magic_shape.reshape(cell) if " sg13_lv_nmos " in x and " d " in f" {x} "]) == 1
    cut = [x for x in magic_shape.reshape(cell, cut_wide=True) if "w=3u" in x]
    assert len(cut) == 4


def test_bad_input_fails(tmp_path):
    out = str(tmp_path / "out.spice")
    assert magic_shape.main(["magic_shape.py", os.path.join(CASES, "garbled.spice"), "cell", out]) == 1
    assert magic_shape.main(["magic_shape.py", os.path.join(CASES, "missing.spice"), "cell", out]) == 1
    assert magic_shape.main(["magic_shape.py", SCHEMATIC, "nocell", out]) == 1
    assert magic_shape.main(["magic_shape.py", SCHEMATIC, "cell"]) == 2
    assert not os.path.exists(out)


def test_pre_layout_as_magic_writes_it_unless_asked(tmp_path):
    assert {d.params["pre_layout"] for d in shaped(tmp_path).elements if d.is_mos} == {"0"}
    assert {d.params["pre_layout"] for d in shaped(tmp_path, "--pre-layout").elements if d.is_mos} == {"1"}
