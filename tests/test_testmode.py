"""Tests of the testmode bench (scripts/testmode.py): its decision on synthetic waveforms of a
known start, amplitude and frequency (a signal that never grows, or a run where valid never
rises, gives no value and says why); the start signal and the rms it makes at n1; the noise
current; the deck templates and their fields."""

import math
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import testmode  # noqa: E402
from benchlib import BenchError  # noqa: E402
from oscmeas import MeasureError  # noqa: E402

VDD = 1.2
FC = 4.3e6
T_EN = 2e-6
STEP = 2e-9
START = 0.4e-3     # rms of the start signal alone at n1
NOISE = 3.6e-3     # the circuit's own noise at n1 (.noise)


def waves(amp=0.08, t_half=9e-6, f=4.25e6, valid_at=55.3e-6, grow=True):
    t = np.arange(0, 60e-6 + STEP / 2, STEP)
    if grow:
        env = amp / (1 + np.exp(-(t - t_half) / 0.6e-6))
        env[t < T_EN] = 0
    else:
        env = np.full(len(t), amp)
    vd = env * np.sin(2 * math.pi * f * t)
    osc = np.where(vd > 0, VDD, 0.0) if grow else np.zeros(len(t))
    tm_en = np.where(t >= T_EN, VDD, 0.0)
    valid = np.where(t >= valid_at, VDD, 0.0) if valid_at else np.zeros(len(t))
    return t, vd, osc, tm_en, valid


def test_known_oscillation():
    t, vd, osc, tm_en, valid = waves()
    code = 136
    figures, why, t_en, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, code, START, NOISE)
    assert why == ""
    assert t_en == pytest.approx(T_EN, abs=STEP)
    assert valid_at == pytest.approx(55.3e-6, abs=STEP)
    assert figures["amp_mv"] == pytest.approx(40.0, rel=0.01)      # a side: half of 80 mV
    assert figures["start_us"] == pytest.approx(7.0, abs=0.3)       # 9 us - 2 us
    assert figures["ratio"] == pytest.approx(136 / (32 * 4.3), rel=1e-9)
    assert figures["fosc_mhz"] == pytest.approx(4.25, rel=1e-3)
    assert figures["code_err"] == pytest.approx(136 - 32 * 4.25, abs=0.2)


def test_dead_oscillator_gives_no_value():
    rng = np.random.default_rng(11)
    t, _, osc, tm_en, valid = waves()
    vd = 2e-3 * rng.standard_normal(len(t))          # noise only, valid still rises
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 0, START, NOISE)
    assert "start_us" not in figures and "ratio" not in figures
    assert why


def test_valid_never_rises_gives_no_value():
    t, vd, osc, tm_en, valid = waves(valid_at=None)
    figures, why, _, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, NOISE)
    assert valid_at is None
    assert "start_us" not in figures and "ratio" not in figures
    assert "valid did not rise" in why


def test_valid_high_before_enable_does_not_count():
    # valid high from the start (a stale result) and never rising after tm_en
    t, vd, osc, tm_en, valid = waves(valid_at=None)
    valid = np.full(len(t), VDD)
    figures, why, _, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, NOISE)
    assert valid_at is None and "ratio" not in figures


def test_small_or_noisy_amplitude_gives_no_value():
    t, vd, osc, tm_en, valid = waves(amp=0.04)          # 40 mV peak differential < 50
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, NOISE)
    assert "ratio" not in figures and "50 mV" in why
    t, vd, osc, tm_en, valid = waves()
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 1e-3, NOISE)   # 80 mV < 100 x 1 mV
    assert "ratio" not in figures and "100 x" in why


def test_no_enable_fails():
    t, vd, osc, tm_en, valid = waves()
    with pytest.raises(MeasureError):
        testmode.evaluate(t, vd, osc, 0 * tm_en, valid, VDD, FC, 136, START, NOISE)


def test_gate_takes_the_start_signal_not_the_circuit_noise():
    # 80 mV peak differential: 200 x a 0.4 mV start signal, 22 x the circuit's 3.6 mV
    t, vd, osc, tm_en, valid = waves()
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, NOISE)
    assert why == "" and "ratio" in figures
    assert figures["amp_over_noise"] == pytest.approx(0.08 / NOISE, rel=0.01)
    # the same oscillation against a start signal of 1 mV rms: 80 < 100 x 1 mV
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 1e-3, 1e-4)
    assert "ratio" not in figures and "100 x" in why
    for bad in (0.0, float("nan"), None):
        with pytest.raises(MeasureError):
            testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, bad)


def test_dead_oscillator_driven_by_its_start_signal_gives_no_value():
    # what a dead oscillator shows: the start signal's response alone, 0.4 mV rms near fc
    rng = np.random.default_rng(5)
    t, _, osc, tm_en, valid = waves()
    phases = rng.uniform(0, 2 * math.pi, 40)
    freqs = FC + (np.arange(40) - 20) * 20e3
    vd = sum(np.sin(2 * math.pi * f * t + p) for f, p in zip(freqs, phases))
    vd *= START / np.std(vd)
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, START, NOISE)
    assert "start_us" not in figures and "ratio" not in figures
    assert "100 x" in why and "50 mV" in why


def test_tone_grid_known():
    f1, f2, count = testmode.tone_grid(4.3e6)
    assert (f1, f2, count) == (pytest.approx(2.15e6), pytest.approx(6.45e6), 216)
    assert (f2 - f1) / (count - 1) <= testmode.TONE_SPACING
    for bad in (0.0, -4.3e6, float("nan"), None):
        with pytest.raises(BenchError):
            testmode.tone_grid(bad)


def test_start_tones_and_rms_known():
    grid = (1e6, 2e6, 51)                       # 20 kHz apart
    freq, amplitude, phases = testmode.start_tones(1e-12, grid)
    assert freq[0] == 1e6 and freq[-1] == 2e6 and len(freq) == 51
    assert amplitude == pytest.approx(1e-12 * math.sqrt(2 * 20e3), rel=1e-12)
    assert np.all((phases >= 0) & (phases < 2 * math.pi))
    # white density 1 pA/rtHz through a flat 100 kohm over 51 x 20 kHz: 1e-12 * 1e5 * sqrt(1.02e6)
    rms = testmode.start_rms(amplitude, np.full(51, 1e5))
    assert rms == pytest.approx(1e-12 * 1e5 * math.sqrt(51 * 20e3), rel=1e-9)
    # |Z| twice as large at one half of the tones only: the power there four times
    zmag = np.where(np.arange(51) < 25, 2e5, 1e5)
    assert testmode.start_rms(amplitude, zmag) == pytest.approx(amplitude * math.sqrt((25 * 4e10 + 26 * 1e10) / 2))
    assert testmode.start_rms(amplitude, zmag[::-1]) == pytest.approx(amplitude * math.sqrt((25 * 4e10 + 26 * 1e10) / 2))


def test_start_tones_seeded():
    grid = (1e6, 2e6, 51)
    first = testmode.start_tones(1e-12, grid)[2]
    assert np.array_equal(first, testmode.start_tones(1e-12, grid)[2])
    assert not np.array_equal(first, testmode.start_tones(1e-12, grid, seed=1)[2])


def test_start_source_text_is_the_signal():
    grid = (1e6, 2e6, 51)
    freq, amplitude, phases = testmode.start_tones(1e-12, grid)
    text = testmode.start_source(freq, amplitude, phases)
    first, *rest = text.splitlines()
    assert first.startswith("bstart xdut.xcore.n1n xdut.xcore.n1p i = ")
    assert all(line.startswith("+ ") for line in rest)
    expression = first.split(" i = ", 1)[1] + "".join(line[2:] for line in rest)
    # evaluate the deck's expression over one whole period of the grid (50 us)
    t = np.arange(0, 50e-6, 2e-9)
    value = eval(expression.replace("sin", "np.sin"), {"np": np, "time": t})
    assert len(re.findall(r"sin\(", expression)) == 51
    assert np.sqrt(np.mean(value ** 2)) == pytest.approx(amplitude * math.sqrt(51 / 2), rel=1e-3)
    spectrum = np.abs(np.fft.rfft(value)) / len(t) * 2
    assert spectrum[50] == pytest.approx(amplitude, rel=1e-3)          # the 1 MHz tone
    assert spectrum[49] < 1e-3 * amplitude                            # nothing between tones


def test_start_signal_fails_on_garbled_input():
    for bad in (0.0, -1e-12, float("nan"), None):
        with pytest.raises(BenchError):
            testmode.start_tones(bad, (1e6, 2e6, 51))
    with pytest.raises(BenchError):
        testmode.start_tones(1e-12, (2e6, 1e6, 51))
    with pytest.raises(BenchError):
        testmode.start_rms(1e-10, np.array([1e5, np.nan, 1e5]))
    with pytest.raises(BenchError):
        testmode.start_rms(1e-10, np.array([1e5, 0.0, 1e5]))
    with pytest.raises(BenchError):
        testmode.start_rms(0.0, np.full(5, 1e5))


def test_equivalent_current_known():
    # a resonator of 3 uS and 1.16 pF at 4.2 MHz driven by 10 pA/rtHz: density / |Z| everywhere
    f = np.logspace(6, np.log10(20e6), 1301)
    c = 1.16e-12
    l_inv = (2 * math.pi * 4.2e6) ** 2 * c
    def zmag(freq):
        return 1 / np.abs(3e-6 + 1j * 2 * math.pi * freq * c + l_inv / (1j * 2 * math.pi * freq))
    grid = np.linspace(2.15e6, 6.45e6, 216)
    dens = 10e-12 * zmag(f)
    assert testmode.equivalent_current(f, dens, 4.3e6, grid, zmag(grid)) == pytest.approx(10e-12, rel=0.01)
    assert testmode.equivalent_current(f, 2 * dens, 4.3e6, grid, zmag(grid)) == pytest.approx(20e-12, rel=0.01)
    with pytest.raises(BenchError):
        testmode.equivalent_current(f[:100], dens[:100], 4.3e6, grid, zmag(grid))    # no points near fc
    with pytest.raises(BenchError):
        testmode.equivalent_current(f, dens, 4.3e6, grid[120:], zmag(grid[120:]))   # |Z| not near fc
    bad = dens.copy()
    bad[np.argmin(abs(f - 4.3e6))] = np.nan
    with pytest.raises(BenchError):
        testmode.equivalent_current(f, bad, 4.3e6, grid, zmag(grid))


def test_fill_and_templates():
    assert testmode.fill("a @x@ b @y@ @x@", x=1, y="z") == "a 1 b z 1"
    with pytest.raises(BenchError):
        testmode.fill("a @x@ b @y@", x=1)                 # a field without a value
    with pytest.raises(BenchError):
        testmode.fill("a @x@", x=1, y=2)                  # a value without a field
    fields = {
        "cap": {"trim", "mode", "opraw"},
        "loss": {"trim", "en", "points", "f1", "f2", "out"},
        "noise": {"trim", "out"},
        "tran": {"trim", "t_en", "t_en_top", "vhalf", "vsup", "logic", "start_signal", "solver", "step", "t_stop",
                 "tmax", "t_read", "t_check", "out"},
    }
    for name, keys in fields.items():
        title, body = testmode.template(name)
        assert title.startswith("testmode")
        assert set(testmode.PLACEHOLDER.findall(body)) == keys
        assert ".end\n" not in body and ".endc" in body
    with pytest.raises(BenchError):
        testmode.template("missing")


def test_transient_window_holds_the_count():
    # valid rises 424 reference cycles (160 + 256 + 8) after tm_en, plus the clock's phase and
    # the enable's synchroniser (53.19 us seen at tt)
    valid_at = testmode.T_EN + 426 / 8e6
    assert valid_at == pytest.approx(54.25e-6)
    assert testmode.T_STOP - 0.1e-6 > valid_at + 0.5e-6
    assert testmode.T_STOP - testmode.SETTLE_SPAN > testmode.T_EN + 20e-6


def test_check_op_refuses_a_point_mid_oscillation():
    def log(cm, vcm, diff):
        return f"n1cm_v = {cm}\nvcm_v = {vcm}\nn1d_v = {diff}\n"
    assert testmode.check_op(log(0.27, 0.27, 1e-3), "x") == pytest.approx(1e-3)
    assert testmode.check_op(log(0.27, 0.27, -4e-3), "x") == pytest.approx(-4e-3)
    for diff in (0.067, -0.067, 6e-3):
        with pytest.raises(BenchError):
            testmode.check_op(log(0.245, 0.244, diff), "x")
        assert testmode.check_op(log(0.245, 0.244, diff), "x", at_rest=False) == pytest.approx(diff)
    with pytest.raises(BenchError):
        testmode.check_op(log(0.40, 0.27, 0.0), "x", at_rest=False)       # latched common mode
    with pytest.raises(BenchError):
        testmode.check_op("n1cm_v = 0.27\nvcm_v = 0.27\n", "x")           # no differential printed


def test_test_start_leaves_neg_gm_free_until_an_operating_point_is_kept(monkeypatch):
    lines = ".nodeset v(xdut.xcore.n1p)=0.24\n.nodeset v(xdut.xcore.xneg.t1)=0.1\n"
    asked = []
    monkeypatch.setattr(testmode.benchlib, "bench_power_up", lambda bench, test=False: asked.append(test) or lines)

    class Bench:
        pass

    bench = Bench()
    assert testmode.test_start(bench, 0) == lines
    assert testmode.test_start(bench, 1) == ".nodeset v(xdut.xcore.n1p)=0.24\n"
    assert asked == [True, True]
    bench.op_nodesets = {1: ".nodeset v(xdut.xcore.n1p)=0.2441\n"}
    assert testmode.test_start(bench, 1) == ".nodeset v(xdut.xcore.n1p)=0.2441\n"
    assert testmode.test_start(bench, 0) == lines
