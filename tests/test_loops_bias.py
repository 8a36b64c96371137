"""Tests of scripts/loops_bias.py: its deck, its breaks against the product netlists, its failures."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402
import loops_bias  # noqa: E402

CELLS = ["transconductor", "bias_gen", "input_mux", "neg_gm", "test_comparator", "out_buffer"]


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".include {os.path.join(ROOT, 'cells', c + '.spice')}\n" for c in CELLS))
    return str(path)


def test_trim_lines_bit_order():
    assert "vtrim4 trim4 0 {vdd*1}" in loops_bias.trim_lines(16)
    assert "vtrim0 trim0 0 {vdd*0}" in loops_bias.trim_lines(16)
    one = loops_bias.trim_lines(1)
    assert "vtrim0 trim0 0 {vdd*1}" in one and "vtrim4 trim4 0 {vdd*0}" in one
    assert loops_bias.trim_lines(31).count("{vdd*1}") == 5
    for bad in (-1, 32, 1.0):
        with pytest.raises(loopgain.LoopError):
            loops_bias.trim_lines(bad)


def test_breaks_exist_in_the_product(tmp_path):
    deck = loops_bias.deck(".param vdd=1.2", netlist(tmp_path), 16)
    probed = loopgain.probe_deck(deck, loops_bias.BREAKS, str(tmp_path))
    for brk in loops_bias.BREAKS:
        assert f"vprb_{brk.name}_vz prb_{brk.name}_b prb_{brk.name}_j" in probed
    # the servo break moves exactly the pass device's gate to side B
    assert "XMP2 vc2 prb_bias_servo_b vdd vdd sg13_lv_pmos" in probed


def test_wrong_break_fails(tmp_path):
    deck = loops_bias.deck(".param vdd=1.2", netlist(tmp_path), 16)
    wrong = [loopgain.Break("bias_servo", "xdut.xbias", "pg2", [("xmp1", 1)])]
    with pytest.raises(loopgain.LoopError):
        loopgain.probe_deck(deck, wrong, str(tmp_path))


def test_missing_inputs_fail(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loops_bias.py")],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "unset" in done.stderr
    env.update(SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "none"),
               SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loops_bias.py")],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "pm_deg" not in done.stdout


def test_raw_last_point_known_answer():
    last = loops_bias.read_last_point(os.path.join(ROOT, "tests", "cases", "loops_bias_raw_3pt.txt"))
    # the last point, not the first: vc1 0.84 and vc2 0.95 (a swap would read 0.95 and 0.84)
    assert last["time"] == pytest.approx(2e-6)
    assert last["v(xdut.vc1)"] == pytest.approx(0.84)
    assert last["v(xdut.vc2)"] == pytest.approx(0.95)


def test_raw_truncated_or_missing_fails(tmp_path):
    with pytest.raises(loopgain.LoopError):
        loops_bias.read_last_point(os.path.join(ROOT, "tests", "cases", "loops_bias_raw_truncated.txt"))
    with pytest.raises(loopgain.LoopError):
        loops_bias.read_last_point(str(tmp_path / "none.raw"))
    garbled = tmp_path / "garbled.raw"
    with open(os.path.join(ROOT, "tests", "cases", "loops_bias_raw_3pt.txt")) as stream:
        garbled.write_text(stream.read().replace("9.500000000000000e-01", "nine-and-a-half"))
    with pytest.raises(loopgain.LoopError):
        loops_bias.read_last_point(str(garbled))


def test_startup_transient_names_its_largest_step(tmp_path, monkeypatch):
    # Without a fourth time, ngspice takes (tstop - tstart)/50 = 2 ns from the saved window as the
    # largest step of the whole transient: ten times the steps. The step given must lie between
    # that and the print step (no coarser than the deck asks for).
    seen = {}

    def fake_run(workdir, label, text):
        seen["text"] = text
        raise loopgain.LoopError("stopped by the test")

    monkeypatch.setattr(loopgain, "run_ngspice", fake_run)
    with pytest.raises(loopgain.LoopError):
        loops_bias.started_nodeset(".param vdd=1.2", netlist(tmp_path), 0, str(tmp_path))
    tran = [line.split() for line in seen["text"].splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and len(tran[0]) == 6 and tran[0][-1] == "uic"
    scale = {"n": 1e-9, "u": 1e-6}
    tstep, tstop, tstart, tmax = (float(t[:-1]) * scale[t[-1]] for t in tran[0][1:5])
    assert tstart < tstop and (tstop - tstart) / 50 < tmax <= tstep


def test_trim_span_known_answer():
    k0, k31 = loops_bias.trim_span({0: 0.7012, 16: 1.0031, 31: 1.3065})
    assert k0 == pytest.approx(0.7012 / 1.0031) and k31 == pytest.approx(1.3065 / 1.0031)
    # a swapped pair of codes shows: k0 above 1, k31 below 1
    k0s, k31s = loops_bias.trim_span({0: 1.3065, 16: 1.0031, 31: 0.7012})
    assert k0s > 1 > k31s


def test_trim_span_needs_every_code_and_positive_ratios():
    with pytest.raises(loopgain.LoopError):
        loops_bias.trim_span({0: 0.7, 31: 1.3})
    with pytest.raises(loopgain.LoopError):
        loops_bias.trim_span({0: -0.7, 16: 1.0, 31: 1.3})
