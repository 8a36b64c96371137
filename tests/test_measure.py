"""Short tests of scripts/measure.py: known answers, both orders of a pick, bad input."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def butterworth_db(freq, fc, order=5, dc_db=-6.0206):
    return dc_db - 10 * np.log10(1 + (freq / fc) ** (2 * order))


def sweep():
    return np.logspace(4, 8, 801)


def test_cutoff_of_fifth_order_butterworth():
    f = sweep()
    fc = measure.cutoff(f, butterworth_db(f, 4.3e6))
    assert fc == pytest.approx(4.3e6, rel=2e-3)


def test_cutoff_of_one_pole_lowpass_catches_factor_of_two():
    f = sweep()
    gain = -10 * np.log10(1 + (f / 1e6) ** 2)
    fc = measure.cutoff(f, gain)
    # relative to the gain at 100 kHz (-0.043 dB): 1 + x^2 = 2 * (1 + 0.1^2)
    assert fc == pytest.approx(1e6 * math.sqrt(1.02), rel=2e-3)
    assert not fc == pytest.approx(2e6, rel=0.2)


def test_attenuation_at_twice_cutoff_is_30_1_db():
    f = sweep()
    gain = butterworth_db(f, 4.3e6)
    assert measure.attenuation(f, gain, 8.6e6) == pytest.approx(10 * math.log10(1 + 2**10), abs=0.05)
    # sign: attenuation is positive for a low-pass, negative for a high-pass
    assert measure.attenuation(f, -gain, 8.6e6) < 0


def test_cutoff_needs_a_falling_response():
    f = sweep()
    with pytest.raises(MeasureError):
        measure.cutoff(f, np.zeros_like(f))
    with pytest.raises(MeasureError):
        measure.cutoff(f, 10 * np.log10(1 + (f / 1e6) ** 2))  # a rising response


def test_sweep_input_checks():
    f = sweep()
    with pytest.raises(MeasureError):
        measure.cutoff(f[::-1], butterworth_db(f, 4.3e6)[::-1])
    with pytest.raises(MeasureError):
        measure.gain_at(f, butterworth_db(f, 4.3e6), 1e9)
    gain = butterworth_db(f, 4.3e6)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        measure.cutoff(f, gain)


def sampled(f0, periods, per_period, parts):
    n = periods * per_period
    t = np.arange(n) / (f0 * per_period)
    v = sum(a * np.sin(2 * math.pi * k * f0 * t + k * 0.3) for k, a in parts)
    return t, v


def test_tone_amplitude_known():
    t, v = sampled(1e6, 2, 256, [(1, 0.15), (16, 0.02)])
    assert measure.tone(t, v, 1e6) == pytest.approx(0.15, rel=1e-6)
    assert measure.tone(t, v, 16e6) == pytest.approx(0.02, rel=1e-6)


def test_thd_known_answer():
    t, v = sampled(1e6, 2, 512, [(1, 0.3), (2, 0.0015), (3, 0.003)])
    expected = 100 * math.hypot(0.0015, 0.003) / 0.3  # 1.118 %
    assert measure.thd(t, v + 0.26, 1e6) == pytest.approx(expected, rel=1e-4)


def test_thd_of_pure_tone_is_zero():
    t, v = sampled(1e6, 1, 512, [(1, 0.3)])
    assert measure.thd(t, v, 1e6) < 1e-6


def test_window_with_both_ends_as_linearize_writes_it():
    t, v = sampled(1e6, 2, 256, [(1, 0.15), (3, 0.0015)])
    step = t[1] - t[0]
    t = np.append(t, t[-1] + step)
    v = np.append(v, v[0])
    assert measure.thd(t, v, 1e6) == pytest.approx(1.0, rel=1e-4)


def test_window_must_be_whole_periods():
    t, v = sampled(1e6, 2, 256, [(1, 0.15)])
    with pytest.raises(MeasureError):
        measure.thd(t[:-40], v[:-40], 1e6)


def test_uneven_samples_fail():
    t, v = sampled(1e6, 2, 256, [(1, 0.15)])
    t = t.copy()
    t[5] += 0.3 * (t[1] - t[0])
    with pytest.raises(MeasureError):
        measure.tone(t, v, 1e6)


def test_too_few_samples_for_harmonics():
    t, v = sampled(1e6, 2, 12, [(1, 0.15)])
    with pytest.raises(MeasureError):
        measure.thd(t, v, 1e6, harmonics=9)


def test_nearest_code_both_orders():
    assert measure.nearest_code({15: 4.20e6, 16: 4.35e6}, 4.3e6) == 16
    assert measure.nearest_code({16: 4.35e6, 15: 4.20e6}, 4.3e6) == 16
    assert measure.nearest_code({20: 4.25e6, 21: 4.40e6}, 4.3e6) == 20
    assert measure.nearest_code({21: 4.40e6, 20: 4.25e6}, 4.3e6) == 20


def test_nearest_code_bad_input():
    with pytest.raises(MeasureError):
        measure.nearest_code({}, 4.3e6)
    with pytest.raises(MeasureError):
        measure.nearest_code({16: float("nan")}, 4.3e6)


def test_read_columns_good_and_bad(tmp_path):
    good = os.path.join(CASES, "wrdata_ac.txt")
    data = measure.read_columns(good, 2)
    assert data.shape == (5, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(good, 4)
    with pytest.raises(MeasureError):
        measure.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), 2)
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_columns(str(empty), 2)


def trim_curve(k16_fc, up=1.0177, down=1.0226):
    """Cutoff against code for a geometric trim: fc(16) = k16_fc."""
    return lambda code: k16_fc * (up ** (code - 16) if code >= 16 else down ** (code - 16))


def test_search_code_known_answers():
    calls = []

    def counted(curve):
        def fc(code):
            calls.append(code)
            return curve(code)
        return fc

    # untrimmed 4.675 MHz (the tt figure): 4.3/4.675 -> about 3.7 steps of 2.26 % down
    curve = trim_curve(4.675e6)
    code = measure.search_code(counted(curve), 4.3e6)
    best = min(range(32), key=lambda c: abs(math.log(curve(c) / 4.3e6)))
    assert code == best == 12
    assert len(calls) <= 5
    # slow: untrimmed 3.6 MHz -> code above 16
    curve = trim_curve(3.6e6)
    assert measure.search_code(curve, 4.3e6) == min(range(32), key=lambda c: abs(math.log(curve(c) / 4.3e6)))


def test_search_code_ends_of_range():
    assert measure.search_code(trim_curve(2.0e6), 4.3e6) == 31
    assert measure.search_code(trim_curve(9.0e6), 4.3e6) == 0


def test_search_code_guess_off_by_several_steps():
    # real steps 1 %, the search assumes ~2 %: it must still walk to the bracket
    curve = lambda code: 4.0e6 * 1.01 ** (code - 16)
    assert measure.search_code(curve, 4.3e6) == min(range(32), key=lambda c: abs(math.log(curve(c) / 4.3e6)))


def test_search_code_failures():
    with pytest.raises(MeasureError):  # a cutoff that falls with the code
        measure.search_code(lambda code: 5e6 - 0.1e6 * code, 4.3e6)
    with pytest.raises(MeasureError):  # too many runs
        measure.search_code(lambda code: 4.0e6 * 1.001 ** (code - 16), 4.3e6, max_runs=4)
    with pytest.raises(MeasureError):  # a dead filter gives no cutoff
        measure.search_code(lambda code: float("nan"), 4.3e6)


def test_integrated_rms_known():
    f = np.logspace(6, np.log10(20e6), 1301)
    flat = np.full(len(f), 1e-6)                      # 1 uV/rtHz from 1 to 20 MHz
    assert measure.integrated_rms(f, flat) == pytest.approx(1e-6 * math.sqrt(19e6), rel=1e-6)
    # a density twice as high gives twice the rms, not four times
    assert measure.integrated_rms(f, 2 * flat) == pytest.approx(2e-6 * math.sqrt(19e6), rel=1e-6)
    with pytest.raises(MeasureError):
        measure.integrated_rms(f[::-1], flat)          # falling frequencies
    bad = flat.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        measure.integrated_rms(f, bad)


def test_search_level_finds_a_linear_and_a_bent_level():
    x, value = measure.search_level(lambda v: 500.0 * v, 50.0, 0.2)
    assert x == pytest.approx(0.1, rel=1e-9) and value == pytest.approx(50.0)
    # G = Kp dVc (1 + dVc): a few secant steps
    x, value = measure.search_level(lambda v: 400.0 * v * (1 + v), 50.0, 0.05)
    assert 400.0 * x * (1 + x) == pytest.approx(50.0, rel=2e-3)
    assert x == pytest.approx(0.11237, abs=2e-4)


def test_search_level_refuses_a_falling_or_dead_value():
    with pytest.raises(measure.MeasureError):
        measure.search_level(lambda v: 50.0 - 100.0 * v, 40.0, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.search_level(lambda v: float("nan"), 50.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.search_level(lambda v: 500.0 * v, 50.0, 0.2, max_runs=1)
