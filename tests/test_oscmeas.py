"""Tests of scripts/oscmeas.py: waveforms of known envelope, start and frequency; a signal
that never grows and a run where valid never rises give no value; garbled input fails; where
it picks the first or the worst, unequal values in both orders."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import oscmeas  # noqa: E402
from oscmeas import MeasureError  # noqa: E402

F0 = 4.3e6
STEP = 2e-9


def growing(t, amp, t_half, tau, f=F0, t_on=0.0):
    """A sine whose envelope is logistic: exactly amp/2 at t_half; zero before t_on."""
    env = amp / (1 + np.exp(-(t - t_half) / tau))
    env[t < t_on] = 0.0
    return env * np.sin(2 * math.pi * f * t)


def test_start_and_amplitude_known():
    t = np.arange(0, 60e-6, STEP)
    v = growing(t, 0.080, 9e-6, 0.6e-6, t_on=2e-6)
    t_env, env = oscmeas.envelope(t, v, 2 / F0)
    amp, stray = oscmeas.settled(t_env, env, 40e-6, 60e-6)
    assert amp == pytest.approx(0.080, rel=0.005)
    assert stray < 0.01
    start = oscmeas.first_reach(t_env, env, amp / 2, 2e-6) - 2e-6
    # half the settled amplitude at 9 us, 7 us after the enable at 2 us; envelope windows of
    # 2/f0 = 0.47 us with interpolation between them: within 0.3 us
    assert start == pytest.approx(7e-6, abs=0.3e-6)


def test_frequency_known_with_noise():
    t = np.arange(0, 40e-6, STEP)
    rng = np.random.default_rng(3)
    v = 0.04 * np.sin(2 * math.pi * F0 * t + 0.3) + 1e-3 * rng.standard_normal(len(t))
    f = oscmeas.frequency(t, v, 5e-6, 35e-6, -0.01, 0.01)
    assert f == pytest.approx(F0, rel=2e-4)
    # half and double are far away
    assert abs(f / F0 - 1) < 0.01


def test_square_wave_frequency():
    t = np.arange(0, 40e-6, STEP)
    osc = 1.2 * (np.sin(2 * math.pi * 5.6e6 * t) > 0)
    f = oscmeas.frequency(t, osc, 2e-6, 38e-6, 0.36, 0.84)
    assert f == pytest.approx(5.6e6, rel=2e-4)


def test_first_rise_is_the_rising_edge():
    t = np.arange(0, 10e-6, STEP)
    # high at first, falls at 3 us, rises at 7 us: the rising edge is at 7 us
    v = np.where((t < 3e-6) | (t >= 7e-6), 1.2, 0.0)
    assert oscmeas.first_rise(t, v, 0.6, 0.0) == pytest.approx(7e-6, abs=STEP)
    # a signal that only falls never rises
    assert oscmeas.first_rise(t, np.where(t < 3e-6, 1.2, 0.0), 0.6, 0.0) is None
    # a signal already high at `after` has not risen after it
    assert oscmeas.first_rise(t, np.full(len(t), 1.2), 0.6, 1e-6) is None


def test_first_reach_picks_the_first_in_either_order():
    t_env = np.arange(10) * 1e-6
    early = np.array([0, 1, 5, 9, 9, 9, 3, 9, 9, 9], float)   # reaches 5 at 2 us
    late = np.array([0, 1, 2, 3, 4, 9, 9, 9, 1, 9], float)    # reaches 5 at 4.2 us
    assert oscmeas.first_reach(t_env, early, 5, -1) == pytest.approx(2e-6)
    assert oscmeas.first_reach(t_env, late, 5, -1) == pytest.approx(4e-6 + 0.2e-6)
    with pytest.raises(MeasureError):
        oscmeas.first_reach(t_env, late, 10, -1)


def test_settled_worst_departure_in_both_orders():
    t_env = np.arange(20) * 1e-6
    flat = np.full(20, 0.08)
    dip_early = flat.copy()
    dip_early[11] = 0.06
    dip_late = flat.copy()
    dip_late[18] = 0.06
    for env in (dip_early, dip_late):
        amp, stray = oscmeas.settled(t_env, env, 10e-6, 19e-6)
        assert amp == pytest.approx(0.08)
        assert stray == pytest.approx(0.25)
    bump = flat.copy()
    bump[15] = 0.1
    assert oscmeas.settled(t_env, bump, 10e-6, 19e-6)[1] == pytest.approx(0.25)


def test_signal_that_never_grows_gives_no_value():
    t = np.arange(0, 60e-6, STEP)
    rng = np.random.default_rng(7)
    # resonator-filtered noise: a narrow band around f0, ~1 mV, never growing
    noise = np.convolve(rng.standard_normal(len(t)), np.sin(2 * math.pi * F0 * t[:2000]) * np.exp(-t[:2000] / 2e-6),
                        mode="same")
    noise *= 1e-3 / np.std(noise)
    t_env, env = oscmeas.envelope(t, noise, 2 / F0)
    amp, stray = oscmeas.settled(t_env, env, 40e-6, 60e-6)
    ok, why = oscmeas.gate(True, amp, 1e-3 / 3, settled=stray <= 0.1)
    assert not ok and "mV peak differential" in why


def test_gate_reasons():
    assert oscmeas.gate(True, 0.08, 50e-6) == (True, "")
    ok, why = oscmeas.gate(False, 0.08, 50e-6)
    assert not ok and "valid did not rise" in why
    ok, why = oscmeas.gate(True, 0.049, 50e-6)
    assert not ok and "< 50 mV" in why
    ok, why = oscmeas.gate(True, 0.08, 1e-3)          # 80 mV < 100 x 1 mV
    assert not ok and "100 x" in why
    ok, why = oscmeas.gate(True, 0.08, 50e-6, settled=False)
    assert not ok and "not settled" in why
    for bad in (float("nan"), -1.0, None):
        with pytest.raises(MeasureError):
            oscmeas.gate(True, bad, 50e-6)
    with pytest.raises(MeasureError):
        oscmeas.gate(True, 0.08, 0.0)


def test_garbled_input_fails():
    t = np.arange(0, 10e-6, STEP)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError):
        oscmeas.envelope(t[:10], v[:10], 2 / F0)           # too short
    uneven = t.copy()
    uneven[100] += 0.5 * STEP
    with pytest.raises(MeasureError):
        oscmeas.envelope(uneven, v, 2 / F0)                  # not evenly spaced
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        oscmeas.frequency(t, bad, 0, 10e-6, -0.5, 0.5)       # not finite
    with pytest.raises(MeasureError):
        oscmeas.envelope(t, v, 0.0)                          # no period
    with pytest.raises(MeasureError):
        oscmeas.frequency(t, v[::-1].copy(), 0, 10e-6, 0.5, -0.5)   # levels swapped
    with pytest.raises(MeasureError):
        oscmeas.frequency(t, 0 * v, 0, 10e-6, -0.5, 0.5)     # no crossings
