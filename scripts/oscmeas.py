"""Measurements on the test-mode oscillator's waveform (testmode bench).

Every function fails (raises MeasureError) rather than return a number it could not
establish: samples that are not a rising, evenly spaced, finite time series; an envelope that
never settles; a level never reached; too few cycles to give a frequency.

Functions
  check_wave(t, v)               the arrays as floats, or MeasureError
  envelope(t, v, period)         peak |v| in consecutive windows of one period: (t_mid, peak)
  settled(t_env, env, t_from, t_to)
                                 the median envelope in [t_from, t_to] and the largest
                                 relative departure from it there (a settled oscillation's
                                 is small; noise's or a growing signal's is not)
  first_reach(t_env, env, level, after)
                                 the first time after `after` at which the envelope reaches
                                 level, interpolated between windows
  rising_crossings(t, v, low, high)
                                 times at which v rises through (low + high)/2, counted as a
                                 Schmitt trigger would (low, then high), against noise
  frequency(t, v, t_from, t_to, low, high)
                                 mean frequency from the first to the last rising crossing
  first_rise(t, v, level, after) the first time after `after` at which v rises through level,
                                 having been below it after `after`; None if it never does
  gate(valid_rose, amp_pk_diff, noise_rms, settled=True, min_pk=0.05, min_ratio=100)
                                 whether start_us and ratio may be printed, and why not
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


# the sweep and waveform measures share one error and one waveform check
MeasureError = measure.MeasureError
check_wave = measure.check_wave


def envelope(t, v, period):
    """Peak of |v| in consecutive windows of one period, from the first sample on."""
    t, v = check_wave(t, v)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive number")
    step = t[1] - t[0]
    per = int(round(period / step))
    if per < 8:
        raise MeasureError(f"{period / step:.1f} samples a period: too few for an envelope")
    count = len(t) // per
    if count < 2:
        raise MeasureError("the waveform holds fewer than two periods")
    t_win = t[: count * per].reshape(count, per)
    v_win = np.abs(v[: count * per]).reshape(count, per)
    return t_win.mean(axis=1), v_win.max(axis=1)


def settled(t_env, env, t_from, t_to):
    """(median envelope over [t_from, t_to], largest relative departure from it there)."""
    t_env, env = np.asarray(t_env, float), np.asarray(env, float)
    inside = (t_env >= t_from) & (t_env <= t_to)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than 3 envelope windows between {t_from:g} s and {t_to:g} s")
    part = env[inside]
    level = float(np.median(part))
    if not level > 0:
        raise MeasureError("the envelope is zero where it should have settled")
    return level, float(np.max(np.abs(part / level - 1)))


def first_reach(t_env, env, level, after):
    """First time after `after` at which the envelope reaches level (linear between windows)."""
    t_env, env = np.asarray(t_env, float), np.asarray(env, float)
    idx = np.nonzero(t_env > after)[0]
    if len(idx) == 0:
        raise MeasureError(f"no envelope window after {after:g} s")
    for k in idx:
        if env[k] >= level:
            if k == idx[0] or env[k - 1] >= level:
                return float(t_env[k])
            frac = (level - env[k - 1]) / (env[k] - env[k - 1])
            return float(t_env[k - 1] + frac * (t_env[k] - t_env[k - 1]))
    raise MeasureError(f"the envelope never reaches {level:g} after {after:g} s")


def rising_crossings(t, v, low, high):
    """Rising crossings of the middle level, counted as a Schmitt trigger would.

    A crossing counts when v, having been at or below low, rises to at or above high; its time
    is the last rise through (low + high)/2 before it reached high, interpolated.
    """
    t, v = check_wave(t, v, least=2)
    if not low < high:
        raise MeasureError("the lower level must lie below the upper one")
    mid = 0.5 * (low + high)
    times = []
    state_low = v[0] <= low
    last_mid = None
    for i in range(1, len(v)):
        if v[i - 1] < mid <= v[i]:
            frac = (mid - v[i - 1]) / (v[i] - v[i - 1])
            last_mid = t[i - 1] + frac * (t[i] - t[i - 1])
        if state_low and v[i] >= high:
            if last_mid is not None:
                times.append(last_mid)
            state_low = False
        elif not state_low and v[i] <= low:
            state_low = True
            last_mid = None
    return np.array(times)


def frequency(t, v, t_from, t_to, low, high):
    """Mean frequency over [t_from, t_to], from the first to the last rising crossing."""
    t, v = check_wave(t, v)
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 16:
        raise MeasureError(f"too few samples between {t_from:g} s and {t_to:g} s")
    times = rising_crossings(t[inside], v[inside], low, high)
    if len(times) < 3:
        raise MeasureError(f"{len(times)} rising crossings between {t_from:g} s and {t_to:g} s: no frequency")
    return float((len(times) - 1) / (times[-1] - times[0]))


def first_rise(t, v, level, after):
    """First rising crossing of level after `after`, from below it; None if there is none."""
    t, v = check_wave(t, v, least=2)
    idx = np.nonzero(t >= after)[0]
    if len(idx) < 2:
        raise MeasureError(f"no samples after {after:g} s")
    below = False
    for i in idx[1:]:
        if v[i - 1] < level:
            below = True
        if below and v[i - 1] < level <= v[i]:
            frac = (level - v[i - 1]) / (v[i] - v[i - 1])
            return float(t[i - 1] + frac * (t[i] - t[i - 1]))
    return None


def gate(valid_rose, amp_pk_diff, noise_rms, settled=True, min_pk=0.05, min_ratio=100.0):
    """(True, '') when start_us and ratio may be printed, else (False, the reason).

    The testmode figures count only if valid rose in this run and the settled amplitude is at
    least min_pk peak differential and min_ratio times the rms of the injected noise; an
    amplitude that has not settled (settled False) has no settled value to judge.
    """
    for name, value in (("amplitude", amp_pk_diff), ("noise rms", noise_rms)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"{name} {value!r} is not a number >= 0")
    if not noise_rms > 0:
        raise MeasureError("the injected noise has no rms: it was not sized")
    reasons = []
    if not settled:
        reasons.append("the amplitude has not settled")
    if not valid_rose:
        reasons.append("valid did not rise in this run")
    if amp_pk_diff < min_pk:
        reasons.append(f"settled amplitude {1e3 * amp_pk_diff:.3g} mV peak differential < {1e3 * min_pk:g} mV")
    if amp_pk_diff < min_ratio * noise_rms:
        reasons.append(f"settled amplitude {1e3 * amp_pk_diff:.3g} mV < {min_ratio:g} x the injected noise "
                       f"({1e6 * noise_rms:.3g} uV rms)")
    return (not reasons), "; ".join(reasons)
