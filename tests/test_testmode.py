"""Tests of the testmode bench's decision (scripts/testmode.py, evaluate): on synthetic
waveforms of a known start, amplitude and frequency it prints start_us and ratio; a signal that
never grows, or a run where valid never rises, gives no value and says why."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import testmode  # noqa: E402
from oscmeas import MeasureError  # noqa: E402

VDD = 1.2
FC = 4.3e6
T_EN = 2e-6
STEP = 2e-9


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
    figures, why, t_en, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, code, 50e-6)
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
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 0, 50e-6)
    assert "start_us" not in figures and "ratio" not in figures
    assert why


def test_valid_never_rises_gives_no_value():
    t, vd, osc, tm_en, valid = waves(valid_at=None)
    figures, why, _, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 50e-6)
    assert valid_at is None
    assert "start_us" not in figures and "ratio" not in figures
    assert "valid did not rise" in why


def test_valid_high_before_enable_does_not_count():
    # valid high from the start (a stale result) and never rising after tm_en
    t, vd, osc, tm_en, valid = waves(valid_at=None)
    valid = np.full(len(t), VDD)
    figures, why, _, valid_at = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 50e-6)
    assert valid_at is None and "ratio" not in figures


def test_small_or_noisy_amplitude_gives_no_value():
    t, vd, osc, tm_en, valid = waves(amp=0.04)          # 40 mV peak differential < 50
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 50e-6)
    assert "ratio" not in figures and "50 mV" in why
    t, vd, osc, tm_en, valid = waves()
    figures, why, _, _ = testmode.evaluate(t, vd, osc, tm_en, valid, VDD, FC, 136, 1e-3)   # 80 mV < 100 x 1 mV
    assert "ratio" not in figures and "100 x" in why


def test_no_enable_fails():
    t, vd, osc, tm_en, valid = waves()
    with pytest.raises(MeasureError):
        testmode.evaluate(t, vd, osc, 0 * tm_en, valid, VDD, FC, 136, 50e-6)
