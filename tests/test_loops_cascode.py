"""Tests of the by-net side B of scripts/loops_cascode.py: every finger, in either order, and
never a pin that the loop drives."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402
import loops_cascode  # noqa: E402
import magic_shape  # noqa: E402
from loopgain import Break, LoopError  # noqa: E402

CASES = os.path.join(HERE, "cases", "netlist")
CELL = os.path.join(ROOT, "cells", "transconductor.spice")
DUT = "xdut inp inn outp outn cmo cmi vc1 vc2 vcm vx vbn vbp vdd 0 transconductor\n"


def sides(deck, brk):
    """{element: (pins on side A, pins on side B)} of the probed copy of xdut's subcircuit."""
    probed = loopgain.probe_deck(deck, [brk], CASES)
    body = re.search(r"(?ms)^\.subckt \w+__prb_xdut .*?^\.ends", probed)[0].splitlines()[1:-1]
    found = {}
    for line in body:
        tokens = line.split()
        a, b = tokens.count(f"prb_{brk.name}_a"), tokens.count(f"prb_{brk.name}_b")
        if a or b:
            found[tokens[0].lower()] = (a, b)
    return found


def shaped(tmp_path):
    path = tmp_path / "transconductor.spice"
    assert magic_shape.main(["magic_shape.py", CELL, "transconductor", str(path)]) == 0
    return str(path)


def test_extracted_fingers_in_either_order_go_to_side_b():
    deck = "title\n.include extracted.spice\nxdut i1 i2 o vdd 0 cell\n"
    cascode = Break("g", "xdut", "g", loops_cascode.gates("p", [("out", "x1")]))
    # X3, X4: the cascode's two fingers (one written source first); X10 the driver, X11 and C1 caps
    assert sides(deck, cascode) == {"x3": (0, 1), "x4": (0, 1), "x10": (1, 0), "x11": (1, 0), "c1": (1, 0)}
    sinks = Break("cml", "xdut", "cml", loops_cascode.gates("n", [("x1", "vss")]))
    # X8 the sink (drain and source exchanged); the diode X9 stays whole on side A
    assert sides(deck, sinks) == {"x8": (0, 1), "x9": (2, 0)}


@pytest.mark.parametrize("shape", ["schematic", "magic"])
def test_transconductor_side_b(tmp_path, shape):
    path = CELL if shape == "schematic" else shaped(tmp_path)
    deck = f"title\n.include {path}\n{DUT}"
    fingers = 1 if shape == "schematic" else 2
    for brk, side_b in zip(loops_cascode.BREAKS[:3], (2 * fingers, 2 * fingers, 2)):
        found = sides(deck, brk)
        assert sum(b for a, b in found.values()) == side_b
        assert all(a + b == 1 or brk.net == "cml" for a, b in found.values())
    # the cml side A: the diode (drain and gate), the CMFB pairs' drains (two fingers each when
    # shaped), the offload sink
    cml = sides(deck, loops_cascode.BREAKS[2])
    assert sum(a for a, b in cml.values()) == (5 if shape == "schematic" else 7)


def test_side_b_width_against_the_schematic(tmp_path):
    cell = loops_cascode.netlist.read(CELL)[0]["transconductor"]
    assert [loops_cascode.side_b_width(cell, b.net, b.load) for b in loops_cascode.BREAKS[:3]] == \
        pytest.approx([13.4e-6, 13.4e-6, 4e-6])
    loops_cascode.check_side_b(CELL)
    path = shaped(tmp_path)
    loops_cascode.check_side_b(path)
    # one cascode finger on another gate net: its width is missing from side B
    with open(path) as stream:
        text = stream.read()
    finger = re.search(r"(?m)^(X\d+ (?:outp g1 x1|x1 g1 outp) x1 .*)$", text)[1]
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(finger, finger.replace(" g1 ", " g2 ", 1)))
    with pytest.raises(LoopError):
        loops_cascode.check_side_b(str(broken))
    with pytest.raises(LoopError):
        loops_cascode.check_side_b(os.path.join(CASES, "garbled.spice"))
    with pytest.raises(LoopError):
        loops_cascode.check_side_b(os.path.join(CASES, "schematic.spice"))   # no transconductor
