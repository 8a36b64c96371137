"""Tests of scripts/loopgain.py: synthetic loops of known gain, probed and simulated in ngspice,
the margin rule on known curves, and inputs that must fail."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import loopgain  # noqa: E402
from loopgain import Break, LoopError, Mode  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def expected(freq_t, fmin=1e1, fmax=1e9):
    """Crossover and margin of an analytic T(f) by bisection on |T| = 1 (one crossing)."""
    lo, hi = math.log10(fmin), math.log10(fmax)
    for _ in range(200):
        mid = (lo + hi) / 2
        if abs(freq_t(10 ** mid)) > 1:
            lo = mid
        else:
            hi = mid
    fc = 10 ** lo
    return 180 + math.degrees(np.angle(freq_t(fc))), fc


def one_pole(f):
    return 100 * 1e6 / (1e6 + 1) / (1 + 1j * f / 1e3)


def two_pole(f):
    return 200 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6))


def norton(f):
    zl = 1 / (1 / 1e6 + 1 / 100 + 2j * math.pi * f * 318.31e-12)
    return 10 / (1 + 1j * f / 1e3) * 0.1 * zl


def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the loop-gain tests cannot run")


# ---------------------------------------------------------------- margin rule, known curves

def test_margin_one_pole_analytic():
    f = np.logspace(1, 8, 701)
    pm, fc = loopgain.margin(f, one_pole(f))
    pm0, fc0 = expected(one_pole)
    assert abs(pm - pm0) < 0.05 and abs(pm0 - 90.573) < 0.01
    assert abs(fc / fc0 - 1) < 0.002


def test_margin_two_pole_analytic_and_factor_two():
    f = np.logspace(1, 9, 801)
    pm, fc = loopgain.margin(f, two_pole(f))
    pm0, fc0 = expected(two_pole)
    assert abs(pm - pm0) < 0.1 and abs(fc / fc0 - 1) < 0.005
    # twice the gain gives a clearly lower margin: the check can tell them apart
    pm2, _ = loopgain.margin(f, 2 * two_pole(f))
    assert pm - pm2 > 5


def test_margin_refuses_positive_feedback():
    f = np.logspace(1, 8, 300)
    with pytest.raises(LoopError, match="not a negative-feedback"):
        loopgain.margin(f, -one_pole(f))


def test_margin_refuses_no_crossing():
    f = np.logspace(1, 8, 300)
    with pytest.raises(LoopError, match="no crossover"):
        loopgain.margin(f, 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(LoopError, match="widen the sweep"):
        loopgain.margin(f, 1e9 / (1 + 1j * f / 1e3))  # still above 1 at the top of the sweep


def all_crossings(freq_t, f):
    """Independent reference: margin 180 - |phase| at every crossing, by bisection on a dense grid."""
    out = []
    mags = np.abs(freq_t(f))
    phase = np.degrees(np.unwrap(np.angle(freq_t(f))))
    for i in np.nonzero((mags[1:] > 1) != (mags[:-1] > 1))[0]:
        lo, hi = math.log10(f[i]), math.log10(f[i + 1])
        up = mags[i] > 1
        for _ in range(100):
            mid = (lo + hi) / 2
            if (abs(freq_t(10 ** mid)) > 1) == up:
                lo = mid
            else:
                hi = mid
        fc = 10 ** lo
        ph = phase[i] + (phase[i + 1] - phase[i]) * (lo - math.log10(f[i])) / math.log10(f[i + 1] / f[i])
        out.append((180 - abs(ph), fc))
    return out


def peaky(f):
    """One-pole loop with a resonant lift: |T| falls through 1, rises again near 1 MHz, falls."""
    s = 1j * f / 1e6
    return 3 / (1 + 1j * f / 1e4) + 5 * (s / 100) / (1 + s / 100 + s * s)


def test_margin_several_crossings_takes_the_least():
    f = np.logspace(1, 8, 2001)
    ref = all_crossings(peaky, f)
    assert len(ref) == 3
    pm, fc = loopgain.margin(f, peaky(f))
    pm0, fc0 = min(ref)
    assert abs(pm - pm0) < 0.3 and abs(fc / fc0 - 1) < 0.01
    # the same curve with the resonance turned to lag more: the least margin moves with it
    lagged = peaky(f) * np.exp(-1j * f / 4e6)
    ref2 = all_crossings(lambda x: peaky(x) * np.exp(-1j * x / 4e6), f)
    pm2, _ = loopgain.margin(f, lagged)
    assert abs(pm2 - min(ref2)[0]) < 0.3 and pm2 < pm - 5


def test_margin_low_gain_at_dc_rising_through_one():
    # held near DC by another loop (|T| < 1), above 1 in mid band: two crossings, both judged
    f = np.logspace(2, 9, 1401)
    def bandlift(x):
        return 4 * (1j * x / 1e5) / ((1 + 1j * x / 1e5) * (1 + 1j * x / 1e7) * (1 + 1j * x / 2e7))
    ref = all_crossings(bandlift, f)
    assert len(ref) == 2
    pm, fc = loopgain.margin(f, bandlift(f))
    assert abs(pm - min(ref)[0]) < 0.3 and abs(fc / min(ref)[1] - 1) < 0.01


def test_margin_unstable_loop_is_negative():
    # three equal poles, DC gain 20: the phase passes -180 deg before |T| = 1 (unstable)
    f = np.logspace(2, 9, 1401)
    def three(x):
        return 20 / (1 + 1j * x / 1e5) ** 3
    pm, fc = loopgain.margin(f, three(f))
    ref = all_crossings(three, f)
    assert pm < 0 and abs(pm - ref[0][0]) < 0.3


def test_margin_refuses_garbled_arrays():
    f = np.logspace(1, 8, 300)
    t = one_pole(f)
    with pytest.raises(LoopError):
        loopgain.margin(f[:-1], t)
    bad = t.copy()
    bad[10] = np.nan
    with pytest.raises(LoopError):
        loopgain.margin(f, bad)
    with pytest.raises(LoopError):
        loopgain.margin(f[::-1], t)


def test_middlebrook_combination():
    # driver u = -A0 v_B behind Zs, load Zl: Tv = A0 + Zs/Zl, Ti = (A0 + 1) Zl/Zs, T = A0 Zl/(Zs + Zl)
    a0, zs, zl = 50.0, 3.0, 1.0
    t = loopgain.middlebrook(a0 + zs / zl, (a0 + 1) * zl / zs)
    assert abs(t - a0 * zl / (zs + zl)) < 1e-9
    a0, zs, zl = 50.0, 1.0, 3.0
    t = loopgain.middlebrook(a0 + zs / zl, (a0 + 1) * zl / zs)
    assert abs(t - 37.5) < 1e-9


def test_worst_in_both_orders():
    a = loopgain.LoopResult("a", None, None, None, None, 61.0, 1e6)
    b = loopgain.LoopResult("b", None, None, None, None, 48.5, 2e6)
    assert loopgain.worst([a, b]) == ("b", 48.5, 2e6)
    assert loopgain.worst([b, a]) == ("b", 48.5, 2e6)
    assert loopgain.worst({"b": b, "a": a})[0] == "b"
    with pytest.raises(LoopError):
        loopgain.worst([])
    c = loopgain.LoopResult("c", None, None, None, None, float("nan"), float("nan"), error="no crossover")
    with pytest.raises(LoopError):
        loopgain.worst([a, c])


# ---------------------------------------------------------------- probed netlists in ngspice

def test_one_pole_two_levels_down(tmp_path):
    ngspice_present()
    brk = Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])
    res = loopgain.analyse(case("loop_one_pole.sp"), [brk], str(tmp_path), fstart=10, fstop=1e8, points=50)
    pm0, fc0 = expected(one_pole)
    r = res["n"]
    assert abs(r.pm_deg - pm0) < 0.3
    assert abs(r.f_cross / fc0 - 1) < 0.01
    assert abs(r.dc_db - 40.0) < 0.05


def test_two_pole_equal_loading_needs_both_injections(tmp_path):
    ngspice_present()
    brk = Break("n", "", "n", [("rl", 0), ("g1", 2)])
    res = loopgain.analyse(case("loop_two_pole.sp"), [brk], str(tmp_path), fstart=100, fstop=1e9, points=100)
    pm0, fc0 = expected(two_pole)
    r = res["n"]
    assert abs(r.pm_deg - pm0) < 0.3, (r.pm_deg, pm0)
    assert abs(r.f_cross / fc0 - 1) < 0.01
    # either injection alone is a factor of 2 or more off at DC
    assert abs(r.tv[0]) / abs(r.t[0]) > 1.9
    assert abs(r.ti[0]) / abs(r.t[0]) > 1.9


def test_current_driven_break(tmp_path):
    ngspice_present()
    brk = Break("n", "xn", "n", lambda element, model, index, nodes: element in ("rl", "cl") or (element, index) == ("g1", 2))
    res = loopgain.analyse(case("loop_norton.sp"), [brk], str(tmp_path), fstart=10, fstop=1e9, points=50)
    pm0, fc0 = expected(norton)
    r = res["n"]
    assert abs(r.pm_deg - pm0) < 0.3
    assert abs(r.f_cross / fc0 - 1) < 0.01
    assert abs(r.tv[0]) / abs(r.t[0]) > 100  # voltage injection alone would be far off here


def test_two_breaks_and_a_mode_in_one_run(tmp_path):
    ngspice_present()
    breaks = [Break("a", "xa", "n", [("rl", 0), ("g1", 2)]), Break("b", "xb", "n", [("rl", 0), ("g1", 2)])]
    modes = [Mode("same", {"a": 1, "b": 1}), Mode("alt", {"a": 1, "b": -1})]
    res = loopgain.analyse(case("loop_pair.sp"), breaks, str(tmp_path), fstart=10, fstop=1e8, points=50,
                           modes=modes)
    pm0, _ = expected(one_pole)
    for name in ("a", "b", "same", "alt"):
        assert abs(res[name].pm_deg - pm0) < 0.3, name


def test_break_on_a_port_net_both_halves_as_one_mode(tmp_path):
    ngspice_present()
    breaks = [Break("a", "xl.xs", "n", [("ga", 2), ("rla", 0)], port=True),
              Break("b", "xl.xs", "n", [("gb", 2), ("rlb", 0)], port=True)]
    res = loopgain.analyse(case("loop_port.sp"), breaks, str(tmp_path), fstart=10, fstop=1e8, points=50,
                           modes=[Mode("whole", {"a": 1, "b": 1})], singles=False)
    assert sorted(res) == ["whole"]
    pm0, fc0 = expected(one_pole)
    r = res["whole"]
    assert abs(r.pm_deg - pm0) < 0.3 and abs(r.f_cross / fc0 - 1) < 0.01
    assert abs(r.dc_db - 40.0) < 0.05  # half the gain (one half broken alone) would read 34 dB
    # one half alone: the other half stays closed around it, so its loop gain is a different one
    alone = loopgain.analyse(case("loop_port.sp"), breaks[:1], str(tmp_path), fstart=10, fstop=1e8, points=50,
                             strict=False)
    assert alone["a"].dc_db < 3


def test_lenient_mode_keeps_the_reason(tmp_path):
    ngspice_present()
    # swept too high to see the crossover: strict raises, lenient records why
    brk = Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])
    with pytest.raises(LoopError, match="n: "):
        loopgain.analyse(case("loop_one_pole.sp"), [brk], str(tmp_path), fstart=1e6, fstop=1e9)
    res = loopgain.analyse(case("loop_one_pole.sp"), [brk], str(tmp_path), fstart=1e6, fstop=1e9, strict=False)
    assert math.isnan(res["n"].pm_deg) and "no crossover" in res["n"].error


# ---------------------------------------------------------------- inputs that must fail

def test_bad_break_specs(tmp_path):
    deck = case("loop_one_pole.sp")
    with pytest.raises(LoopError, match="not on net"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xin", "n", [("rl", 1)])], CASES)
    with pytest.raises(LoopError, match="instances named"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xnone", "n", [("rl", 0)])], CASES)
    with pytest.raises(LoopError, match="port"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xin", "gnd", [("rl", 1)])], CASES)
    with pytest.raises(LoopError, match="not a port"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xin", "n", [("rl", 0)], port=True)], CASES)
    with pytest.raises(LoopError, match="nothing to analyse"):
        loopgain.analyse(deck, [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])], str(tmp_path), singles=False)
    with pytest.raises(LoopError, match="names no break"):
        loopgain.analyse(deck, [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])], str(tmp_path), singles=["m"])
    with pytest.raises(LoopError, match="side A"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xin", "n", lambda e, m, i, n: True)], CASES)
    with pytest.raises(LoopError, match="unique"):
        loopgain.probe_deck(deck, [Break("n", "xtop.xin", "n", [("rl", 0)])] * 2, CASES)
    with pytest.raises(LoopError, match="control"):
        loopgain.probe_deck(deck + ".control\nop\n.endc\n", [Break("n", "xtop.xin", "n", [("rl", 0)])], CASES)
    with pytest.raises(LoopError, match="AC value"):
        loopgain.probe_deck(deck + "vextra q 0 dc 0 ac 1\n", [Break("n", "xtop.xin", "n", [("rl", 0)])], CASES)
    loopgain.probe_deck(deck + "vextra q 0 dc 0 ac 0\n", [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])], CASES)
    with pytest.raises(LoopError, match="no definition"):
        loopgain.probe_deck("title\nx1 0 nothere\n", [Break("n", "x1", "n", [("rl", 0)])], CASES)
    with pytest.raises(LoopError, match="cannot read included"):
        loopgain.probe_deck("title\n.include nofile.spice\nx1 0 sub\n", [Break("n", "x1", "n", [("r", 0)])], CASES)


def test_probed_copy_leaves_the_original_alone():
    deck = case("loop_one_pole.sp")
    out = loopgain.probe_deck(deck, [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])], CASES)
    assert ".subckt onepole gnd" in out  # the product subcircuit is kept as it was
    assert ".subckt onepole__prb_xtop_xin gnd prb_n_a prb_n_b" in out
    assert "xtop 0 prb_n_a prb_n_b outer__prb_xtop" in out
    assert "rl prb_n_b gnd 1meg" in out and "rs m prb_n_a 1" in out


def test_failed_simulation_and_garbled_output(tmp_path):
    ngspice_present()
    deck = case("loop_one_pole.sp").replace("cx x gnd 15.9155n", "cx x gnd 15.9155n\nxbad x gnd nosuchsub")
    with pytest.raises(LoopError):
        loopgain.analyse(deck, [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])], str(tmp_path),
                         fstart=10, fstop=1e8)
    # a run that writes garbage where the data should be
    def garbling_runner(workdir, label, text):
        for k in ("0v", "0i"):
            with open(os.path.join(workdir, f"{label}_{k}.txt"), "w") as stream:
                stream.write("1.0 2.0 nonsense\n")
        return ""
    with pytest.raises(LoopError, match="not a row of numbers"):
        loopgain.analyse(case("loop_one_pole.sp"), [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])],
                         str(tmp_path), runner=garbling_runner)
    def silent_runner(workdir, label, text):
        return ""
    with pytest.raises(LoopError, match="cannot read"):
        loopgain.analyse(case("loop_one_pole.sp"), [Break("n", "xtop.xin", "n", [("rl", 0), ("g1", 2)])],
                         str(tmp_path / "x"), runner=silent_runner, base_dir=CASES)
