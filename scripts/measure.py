"""Measurements on ngspice output for the SOLWAY-LADDER benches.

Every function here fails (raises MeasureError) rather than return a number it could not
establish: a missing or garbled file, a response that never crosses its level, a window that
is not a whole number of periods. The benches turn that into a non-zero exit, so signoff sees
a check that could not run, never a zero.

Functions
  read_columns(path, ncols)      ngspice `wrdata` text: x y [x y ...] rows, all finite
  gain_at(freq, gain_db, f)      gain in dB at f, by interpolation in log frequency
  cutoff(freq, gain_db, ref, drop)
                                 first frequency above ref where the gain has fallen by drop
                                 dB (default 3.0103) below its value at ref
  attenuation(freq, gain_db, f, ref)
                                 gain at ref minus gain at f, in dB
  tone(t, v, f)                  amplitude (peak) of the component at f over the whole
                                 window, which must hold a whole number of periods of f
  thd(t, v, f0, harmonics)       sqrt(sum of harmonic amplitudes^2) / fundamental, percent
  nearest_code(fc_of_code, target)
                                 the trim code whose cutoff lies nearest the target
  search_code(fc, target, middle, max_runs)
                                 that code, found with few calls of fc(code) on a cutoff that
                                 rises with the code
"""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made: the bench must fail, not print a number."""


def read_columns(path, ncols):
    """Rows of an ngspice `wrdata` file as an array of shape (rows, ncols)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != ncols:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {ncols}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def _check_sweep(freq, gain_db):
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or len(freq) < 2:
        raise MeasureError("frequency and gain must be two 1-D arrays of one length, 2 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("a frequency or a gain is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, gain_db


def integrated_rms(freq, density):
    """rms over the sweep of a noise density (per root hertz) given at rising frequencies:
    the square root of the trapezoid integral of the density squared."""
    freq, density = _check_sweep(freq, density)
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return float(np.sqrt(np.sum(0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(freq))))


def gain_at(freq, gain_db, f):
    freq, gain_db = _check_sweep(freq, gain_db)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(f), np.log10(freq), gain_db))


def cutoff(freq, gain_db, ref=100e3, drop=3.0103):
    """The first frequency above ref where the gain is drop dB below the gain at ref."""
    freq, gain_db = _check_sweep(freq, gain_db)
    level = gain_at(freq, gain_db, ref) - drop
    logf = np.log10(freq)
    for i in range(len(freq) - 1):
        if freq[i + 1] <= ref:
            continue
        a, b = gain_db[i] - level, gain_db[i + 1] - level
        if a >= 0 > b:
            x = logf[i] + (logf[i + 1] - logf[i]) * a / (a - b)
            return float(10 ** x)
    raise MeasureError(f"the gain never falls {drop:g} dB below its value at {ref:g} Hz within the sweep")


def attenuation(freq, gain_db, f, ref=100e3):
    return gain_at(freq, gain_db, ref) - gain_at(freq, gain_db, f)


def check_wave(t, v, least=16):
    """The arrays as floats: one length (least or more), finite, evenly sampled in rising time
    (as ngspice's linearize writes them); else MeasureError."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < least:
        raise MeasureError(f"time and value must be two 1-D arrays of one length, {least} or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a time or a value is not finite")
    step = np.diff(t)
    if np.any(step <= 0):
        raise MeasureError("time must rise")
    if np.max(step) > 1.01 * np.min(step):
        raise MeasureError("the samples are not evenly spaced (use ngspice's linearize)")
    return t, v


def _check_wave(t, v, f):
    t, v = check_wave(t, v)
    if f <= 0:
        raise MeasureError("the frequency must be positive")
    closed = (t[-1] - t[0]) * f
    if closed >= 0.999 and abs(closed - round(closed)) <= 1e-6 * max(1.0, closed):
        t, v = t[:-1], v[:-1]  # both ends given (as linearize writes them): drop the repeated one
    span = (t[-1] - t[0]) + (t[1] - t[0])  # samples stand for intervals of one step
    periods = span * f
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3 * max(1.0, periods):
        raise MeasureError(f"the window of {span:g} s holds {periods:.4f} periods of {f:g} Hz, not a whole number")
    if (len(t) / periods) < 8:
        raise MeasureError(f"{len(t) / periods:.1f} samples a period of {f:g} Hz: too few")
    return t, v


def tone(t, v, f):
    """Peak amplitude of the component at f; the window must be whole periods of f."""
    t, v = _check_wave(t, v, f)
    phase = 2 * math.pi * f * t
    c = 2 * np.mean(v * np.cos(phase))
    s = 2 * np.mean(v * np.sin(phase))
    return float(math.hypot(c, s))


def thd(t, v, f0, harmonics=9):
    """Total harmonic distortion in percent: harmonics 2 .. harmonics+1 against the fundamental."""
    t, v = _check_wave(t, v, f0)
    samples_per_period = len(t) / ((t[-1] - t[0] + t[1] - t[0]) * f0)
    if samples_per_period < 2 * (harmonics + 1) + 1:
        raise MeasureError(f"{samples_per_period:.1f} samples a period cannot resolve harmonic {harmonics + 1}")
    v = v - np.mean(v)
    fundamental = tone(t, v, f0)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(tone(t, v, n * f0) ** 2 for n in range(2, harmonics + 2)))
    return 100.0 * rest / fundamental


def nearest_code(fc_of_code, target):
    """The code whose cutoff is nearest the target; of two equally near, the lower code.

    fc_of_code maps each code tried to its cutoff. A tie between two codes is resolved the
    same way whatever the order in which they were tried.
    """
    if not fc_of_code:
        raise MeasureError("no code was tried")
    for code, fc in fc_of_code.items():
        if not (isinstance(code, int) and math.isfinite(fc) and fc > 0):
            raise MeasureError(f"code {code!r} has no valid cutoff ({fc!r})")
    return min(sorted(fc_of_code), key=lambda code: abs(math.log(fc_of_code[code] / target)))


def search_code(fc, target, middle=16, max_runs=12, codes=32, up_step=1.0177, down_step=1.0226):
    """The code in 0..codes-1 whose cutoff fc(code) lies nearest target; fc rises with the code.

    A first guess from fc(middle) and the nominal geometric steps of the trim (up_step above
    the middle code, down_step below); then single steps until two neighbours bracket the
    target; then the nearer of them. fc is called at most max_runs times (each call is a
    simulation); more, or a cutoff that falls with the code, raises MeasureError.
    """
    seen = {}

    def at(code):
        if code not in seen:
            if len(seen) >= max_runs:
                raise MeasureError(f"no bracket of {target:g} after {max_runs} runs: {sorted(seen.items())}")
            value = fc(code)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"code {code} gave no cutoff ({value!r})")
            seen[code] = float(value)
            ordered = [seen[c] for c in sorted(seen)]
            if any(b < a for a, b in zip(ordered, ordered[1:])):
                raise MeasureError(f"the cutoff falls as the code rises: {sorted(seen.items())}")
        return seen[code]

    ratio = target / at(middle)
    step = math.log(up_step if ratio > 1 else down_step)
    code = min(codes - 1, max(0, middle + round(math.log(ratio) / step)))
    while True:
        if at(code) >= target:
            if code == 0:
                return 0
            if at(code - 1) < target:
                return nearest_code({code - 1: at(code - 1), code: at(code)}, target)
            code -= 1
        else:
            if code == codes - 1:
                return code
            code += 1


def search_level(g, target, start, max_runs=8, tolerance=2e-3):
    """The level x (a control voltage) at which g(x), rising with x and about proportional to
    it, equals target within the relative tolerance: first x = start, then secant steps (the
    first through the origin). g is called at most max_runs times; a g that does not rise with
    x, or no level within the tolerance after max_runs calls, raises MeasureError."""
    seen = []

    def at(x):
        if len(seen) >= max_runs:
            raise MeasureError(f"no level within {tolerance:g} of {target:g} after {max_runs} runs: {seen}")
        value = g(x)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"level {x:g} gave no value ({value!r})")
        seen.append((x, float(value)))
        return float(value)

    x, value = start, at(start)
    previous = (0.0, 0.0)
    while abs(value / target - 1) > tolerance:
        (x0, g0), (x1, g1) = previous, (x, value)
        if x1 == x0 or (g1 - g0) / (x1 - x0) <= 0:
            raise MeasureError(f"the value does not rise with the level: {seen}")
        previous = (x, value)
        x = x1 + (target - g1) * (x1 - x0) / (g1 - g0)
        if x <= 0:
            raise MeasureError(f"the secant step left the positive levels: {seen}")
        value = at(x)
    return x, value
