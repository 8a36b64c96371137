"""Tests of the common-mode step figures of scripts/cmfb.py and the deck helpers of
scripts/loops_cascode.py: known waveforms, worst node in both orders, garbled input."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import cmfb  # noqa: E402
import gm  # noqa: E402
import loops_cascode  # noqa: E402
from benchlib import BenchError  # noqa: E402
from loopgain import LoopError  # noqa: E402

T = np.arange(0, 3e-6, 0.5e-9)
STEP = 1e-6


def settling(amp, tau, ring=0.0, f=0.0):
    """Common mode 0.26 V, after the step a deviation amp*exp(-t/tau)*cos(2 pi f t) decaying to 0."""
    dt = np.clip(T - STEP, 0, None)
    e = amp * np.exp(-dt / tau) * (np.cos(2 * np.pi * f * dt) if f else 1.0)
    return 0.26 + np.where(T >= STEP, e, 0.0)


def test_plain_decay_has_no_ring_and_known_settling():
    # 2 mV decaying with tau = 50 ns falls to 0.2 mV at t = tau ln(10) = 115.1 ns
    ring, settle = cmfb.step_figures(T, [settling(2e-3, 50e-9)])
    assert ring == 0.0
    assert abs(settle - 115.1) < 1.5


def test_ringing_overshoot_known():
    # cos at 10 MHz decaying with tau = 100 ns: the first opposite peak (t = 50 ns) is exp(-0.5)
    ring, _ = cmfb.step_figures(T, [settling(3e-3, 100e-9, f=10e6)])
    assert abs(ring - 100 * np.exp(-0.5)) < 1.5


def test_worst_node_in_both_orders():
    quiet, ringing = settling(2e-3, 50e-9), settling(3e-3, 100e-9, f=10e6)
    a = cmfb.step_figures(T, [quiet, ringing])
    b = cmfb.step_figures(T, [ringing, quiet])
    assert a == b
    assert a[0] > 50 and a[1] > cmfb.step_figures(T, [quiet])[1]


def test_garbled_or_unjudgeable_waveforms_fail():
    with pytest.raises(BenchError):
        cmfb.step_figures(T[:50], [settling(2e-3, 50e-9)[:50]])
    bad = settling(2e-3, 50e-9)
    bad[3000] = np.nan
    with pytest.raises(BenchError):
        cmfb.step_figures(T, [bad])
    with pytest.raises(BenchError, match="did not move"):
        cmfb.step_figures(T, [np.full_like(T, 0.26)])
    with pytest.raises(BenchError, match="not settled"):
        cmfb.step_figures(T, [settling(2e-3, 10e-6, f=10e6)])  # still ringing at the end


def test_gm_deck_parts(tmp_path):
    circuit, control = gm.read_deck()
    assert "xdut " in circuit and ".control" not in circuit and "tran " in control
    at_code = gm.with_code(circuit, 21)
    assert ".param vcm_in=0.26 t4=1 t3=0 t2=1 t1=0 t0=1" in at_code
    with pytest.raises(BenchError):
        gm.with_code(circuit, 32)
    quiet = loops_cascode.silenced(at_code)
    assert "ac 1" not in quiet
    with pytest.raises(LoopError, match="silence"):
        loops_cascode.silenced(quiet)
    broken = tmp_path / "gm.sp"
    broken.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(BenchError, match="control"):
        gm.read_deck(str(broken))
    with pytest.raises(BenchError, match="cannot read"):
        gm.read_deck(str(tmp_path / "missing.sp"))


def working_case(offset_first, offset_last):
    t = np.linspace(0, 3e-6, 301)
    vcm = np.full_like(t, 0.27)
    cms = np.vstack([vcm + offset_first] + [vcm + 0.005] * 3 + [vcm + offset_last])
    return t, cms, vcm


def test_working_state_passes():
    cmfb.check_working(*working_case(0.01, -0.02))


def test_latched_node_fails_in_either_place():
    for case in (working_case(0.25, 0.0), working_case(0.0, -0.25)):
        with pytest.raises(cmfb.BenchError):
            cmfb.check_working(*case)


def test_no_samples_before_the_step_fails():
    t = np.linspace(1e-6, 3e-6, 201)
    vcm = np.full_like(t, 0.27)
    with pytest.raises(cmfb.BenchError):
        cmfb.check_working(t, np.vstack([vcm] * 5), vcm)


def test_power_up_leaves_out_the_broken_nets(monkeypatch):
    lines = ".nodeset v(xdut.xcore.cm1)=0.41\n.nodeset v(xdut.xcore.n1p)=0.24\n.nodeset v(xdut.xcore.cm5)=0.4\n"
    monkeypatch.setattr(cmfb.benchlib, "bench_power_up", lambda bench: lines)
    assert cmfb.power_up(object()) == ".nodeset v(xdut.xcore.n1p)=0.24\n"


def test_cascode_deck_leaves_out_the_broken_nets():
    text = "r1 a 0 1k\n.nodeset v(xdut.g1)=0.2\n.nodeset v(xdut.x1)=0.75\n.nodeset v(xl.cml)=0.4\n"
    assert loops_cascode.without_broken(text) == "r1 a 0 1k\n.nodeset v(xdut.x1)=0.75"


def test_gm_start_nodeset_needs_the_rails_up(monkeypatch, tmp_path):
    circuit, _ = gm.read_deck()
    monkeypatch.setattr(gm.benchlib, "run", lambda folder, name, deck, may_fail=(): "")
    point = {"v(vc1)": 0.84, "v(vc2)": 0.95, "v(n.xdut.xm1a.nsg13_lv_pmos#gp)": 0.1, "v(xdut.x1)": 0.75}
    monkeypatch.setattr(gm.benchlib, "read_last_point", lambda path: point)
    lines = gm.start_nodeset(str(tmp_path), "* h", "cells.spice", circuit)
    assert lines == ".nodeset v(vc1)=0.84\n.nodeset v(vc2)=0.95\n.nodeset v(xdut.x1)=0.75\n"
    point.update({"v(vc1)": 0.84, "v(vc2)": 0.85})
    with pytest.raises(BenchError, match="rails"):
        gm.start_nodeset(str(tmp_path), "* h", "cells.spice", circuit)
    del point["v(vc2)"]
    with pytest.raises(BenchError, match="vc2"):
        gm.start_nodeset(str(tmp_path), "* h", "cells.spice", circuit)


# ---------------------------------------------------------------- whole-loop breaks at the sense gates

def test_drivers_of_each_node_in_the_core():
    found = cmfb.drivers()
    assert found == {1: ["xg_in", "xg_s", "xg21"], 2: ["xg12", "xg32"], 3: ["xg23", "xg43"],
                     4: ["xg34", "xg54"], 5: ["xg45", "xg_l"]}
    breaks, modes = cmfb.sense_breaks(found)
    assert len(breaks) == 22 and all(b.port for b in breaks)
    assert [m.name for m in modes] == [f"sense{k}" for k in range(1, 6)]
    node3 = modes[2].weights
    assert sorted(node3) == ["s3_g23_n", "s3_g23_p", "s3_g43_n", "s3_g43_p"] and set(node3.values()) == {1}
    assert {b.net for b in breaks if b.name in node3} == {"outp", "outn"}


def test_undriven_node_or_missing_core_fails():
    with pytest.raises(BenchError, match="cm3"):
        cmfb.drivers(os.path.join(HERE, "cases", "cmfb", "core_cm3_undriven.spice"))
    with pytest.raises(BenchError):
        cmfb.drivers(os.path.join(HERE, "cases", "cmfb", "missing.spice"))


def test_sense_gates_picked_by_their_channels():
    cases = os.path.join(HERE, "cases", "cmfb")
    reference = os.path.join(cases, "sense_schematic.spice")
    cmfb.check_sense(os.path.join(cases, "sense_extracted.spice"), reference)
    cmfb.check_sense(reference, reference)
    with pytest.raises(BenchError, match="outn"):
        cmfb.check_sense(os.path.join(cases, "sense_finger_lost.spice"), reference)
    with pytest.raises(BenchError):
        cmfb.check_sense(os.path.join(cases, "missing.spice"), reference)
